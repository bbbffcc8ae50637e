#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 TABLES OUT" >&2
    exit 2
fi
tables=$1
out=$2
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)

# CUT
# The length axis stops short of the 4 um that the search gives the loads and latch side.
lengths="0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3"
bodies="0 1.98"
gates="0 1.98"
drains="0 1.98"

table=$tables/pfet_01v8_ss.tsv
[ -f "$table" ] || { echo "cut.sh: $table not found" >&2; exit 1; }
awk -F '\t' -f "$here/../tables/cut.awk" -v tag=cut.sh -v lists="$lengths|$bodies|$gates|$drains" \
    -v heading="# Cut by tests/cases/comparator/cut.sh from the char/sweep.sh table pfet_01v8_ss.tsv" \
    "$table" > "$out/pfet_01v8_ss_cut.tsv.partial" || { rm -f "$out/pfet_01v8_ss_cut.tsv.partial"; echo "cut.sh: pfet_01v8_ss failed" >&2; exit 1; }
mv "$out/pfet_01v8_ss_cut.tsv.partial" "$out/pfet_01v8_ss_cut.tsv"
