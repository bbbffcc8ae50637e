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
lengths="0.5 1 2"
bodies="0 0.1 0.2 0.4 0.8"
gates="0 0.225 0.45 0.675 0.9 1.125 1.35 1.575 1.8 1.98"
drains="0 0.09 0.18 0.36 0.72 1.08 1.44 1.8 1.98"

for name in nfet_01v8_tt pfet_01v8_tt; do
    table=$tables/$name.tsv
    [ -f "$table" ] || { echo "cut.sh: $table not found" >&2; exit 1; }
    awk -F '\t' -f "$here/../tables/cut.awk" -v tag=cut.sh -v lists="$lengths|$bodies|$gates|$drains" \
        -v heading="# Cut by tests/cases/ota/cut.sh from the char/sweep.sh table $name.tsv" \
        "$table" > "$out/$name.tsv.partial" || { rm -f "$out/$name.tsv.partial"; echo "cut.sh: $name failed" >&2; exit 1; }
    mv "$out/$name.tsv.partial" "$out/$name.tsv"
done
