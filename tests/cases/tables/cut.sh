#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 2 ] || ! [[ $1 =~ ^(slices|ota|comparator)$ ]]; then
    echo "usage: $0 slices|ota|comparator TABLES" >&2
    exit 2
fi
cut=$1
tables=$2
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)

# CUTS
# An empty list keeps every point of that axis.
case $cut in
    slices)
        names="nfet_01v8_tt nfet_01v8_ss nfet_01v8_ff pfet_01v8_tt pfet_01v8_ss pfet_01v8_ff"
        out=$here
        suffix=""
        lists="0.15 0.18|0 0.1 0.8 1.98||0 0.09 0.18"
        ;;
    ota)
        names="nfet_01v8_tt pfet_01v8_tt"
        out=$here/../ota
        suffix=""
        lists="0.5 1 2|0 0.1 0.2 0.4 0.8|0 0.225 0.45 0.675 0.9 1.125 1.35 1.575 1.8 1.98|0 0.09 0.18 0.36 0.72 1.08 1.44 1.8 1.98"
        ;;
    comparator)
        # The length axis stops short of the 4 um that the search gives the loads and latch side
        names="pfet_01v8_ss"
        out=$here/../comparator
        suffix="_cut"
        lists="0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3|0 1.98|0 1.98|0 1.98"
        ;;
esac

for name in $names; do
    table=$tables/$name.tsv
    target=$out/$name$suffix.tsv
    [ -f "$table" ] || { echo "cut.sh: $table not found" >&2; exit 1; }
    awk -F '\t' -f "$here/cut.awk" -v tag=cut.sh -v lists="$lists" \
        -v heading="# Cut by tests/cases/tables/cut.sh $cut from the char/sweep.sh table $name.tsv" \
        "$table" > "$target.partial" || { rm -f "$target.partial"; echo "cut.sh: $name failed" >&2; exit 1; }
    mv "$target.partial" "$target"
done
