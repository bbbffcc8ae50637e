#!/bin/sh
set -eu
if [ $# -ne 2 ]; then
    echo "usage: draw.sh OUTDIR PARAMS" >&2
    exit 2
fi
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
outdir=$(cd "$1" && pwd)
params=$(cd "$(dirname "$2")" && pwd)/$(basename "$2")
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# Magic leaves nothing behind, but runs in a scratch folder so no stray .mag is picked up
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$work"
BORLET_CELL_PARAMS=$params BORLET_CELL_OUTDIR=$outdir \
    magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    "$here/draw.tcl" </dev/null >"$outdir/draw.log" 2>&1 || {
    status=$?
    cat "$outdir/draw.log" >&2
    exit $status
}
grep "^draw.tcl" "$outdir/draw.log"
