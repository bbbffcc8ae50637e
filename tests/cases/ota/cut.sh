#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 TABLES OUT" >&2
    exit 2
fi
tables=$1
out=$2

# CUT
lengths="0.5 1 2"
bodies="0 0.1 0.2 0.4 0.8"
gates="0 0.225 0.45 0.675 0.9 1.125 1.35 1.575 1.8 1.98"
drains="0 0.09 0.18 0.36 0.72 1.08 1.44 1.8 1.98"

for name in nfet_01v8_tt pfet_01v8_tt; do
    table=$tables/$name.tsv
    [ -f "$table" ] || { echo "cut.sh: $table not found" >&2; exit 1; }
    awk -F '\t' -v name="$name" -v lists="$lengths|$bodies|$gates|$drains" '
        function fail(message) {
            printf "cut.sh: %s:%d: %s\n", FILENAME, FNR, message > "/dev/stderr"
            failed = 1
            exit 1
        }

        BEGIN {
            split("l_um vsb vgs vds", axis_names, " ")
            split(lists, axis_lists, "|")
            for (slot = 1; slot <= 4; slot++) {
                wanted_count[slot] = split(axis_lists[slot], values, " ")
                for (k = 1; k <= wanted_count[slot]; k++) wanted[slot, values[k]] = 1
            }
            print "# Cut by tests/cases/ota/cut.sh from the char/sweep.sh table " name ".tsv"
        }

        # AXIS LINES
        /^# (l_um|vsb|vgs|vds) / {
            count = split($0, words, " ")
            for (slot = 1; slot <= 4; slot++) if (words[2] == axis_names[slot]) break
            line = "# " words[2]
            points = 0
            for (k = 3; k <= count; k++) {
                if ((slot, words[k]) in wanted) {
                    line = line " " words[k]
                    points++
                }
            }
            if (points != wanted_count[slot]) fail("the " words[2] " axis lacks a point of the cut")
            kept_points[slot] = points
            print line
            next
        }

        # ROW COUNT
        /^# rows / {
            rows = 1
            for (slot = 1; slot <= 4; slot++) {
                if (!(slot in kept_points)) fail("no " axis_names[slot] " axis ahead of the row count")
                rows *= kept_points[slot]
            }
            print "# rows " rows
            next
        }

        /^#/ || $1 == "l_um" { print; next }

        # ROWS
        ((1, $1) in wanted) && ((2, $2) in wanted) && ((3, $3) in wanted) && ((4, $4) in wanted) {
            print
            written++
        }

        END {
            if (failed) exit 1
            if (rows == "" || written != rows) {
                printf "cut.sh: %s: %d rows cut, the header gives %s\n", FILENAME, written, rows > "/dev/stderr"
                exit 1
            }
        }' "$table" > "$out/$name.tsv.partial" || { rm -f "$out/$name.tsv.partial"; echo "cut.sh: $name failed" >&2; exit 1; }
    mv "$out/$name.tsv.partial" "$out/$name.tsv"
done
