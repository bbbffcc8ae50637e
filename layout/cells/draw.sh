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
rcfile=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

# Stop on a missing rcfile, because Magic without it falls back to a default technology and still exits cleanly.
if [ ! -f "$rcfile" ]; then
    echo "draw.sh: $rcfile not found" >&2
    exit 1
fi

# Cells are drawn into a sibling folder and moved in only after Magic succeeds, so a failed draw leaves the old set
# whole. The folder is also Magic's working folder, which keeps stray .mag files from being picked up.
stage=$outdir.draw.$$
mkdir "$stage"
trap 'rm -rf "$stage"' EXIT
trap 'exit 1' HUP INT TERM

# DRAW
status=0
(
    cd "$stage" &&
        BORLET_CELL_PARAMS=$params BORLET_CELL_OUTDIR=$stage \
            magic -dnull -noconsole -rcfile "$rcfile" "$here/draw.tcl" </dev/null >"$stage/draw.log" 2>&1
) || status=$?
if [ $status -eq 0 ] && [ ! -f "$stage/cells.toml" ]; then
    echo "draw.sh: Magic exited without writing cells.toml" >>"$stage/draw.log"
    status=1
fi
if [ $status -ne 0 ]; then
    cat "$stage/draw.log" >&2
    exit $status
fi

# MOVE INTO PLACE
# The old cells.toml goes first and the new one last. An interrupted move then leaves no cells.toml, and the tiler
# stops rather than mix old and new cells.
rm -f "$outdir/cells.toml"
rm -f "$outdir"/*.gds
for cell in "$stage"/*.gds; do
    mv "$cell" "$outdir/"
done
mv "$stage/draw.log" "$outdir/draw.log"
mv "$stage/cells.toml" "$outdir/cells.toml"
grep "^draw.tcl" "$outdir/draw.log"
