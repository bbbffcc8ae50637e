# Checks that every crossing runner makes before its first run. Each takes the
# runner's name first, for its messages, and returns 1 after saying what failed.

# BENCH
# The bench must take its bias from the sizing's file, once, and set none of
# the named parameters itself.
crossing_bench() {
    local tag=$1 bench=$2
    shift 2
    local names="$*"
    [ -f "$bench" ] || { echo "$tag: $bench not found" >&2; return 1; }
    if [ "$(grep -cE '^\.include +"?\$ROOT/build/bench/bias\.spice"? *$' "$bench")" != 1 ]; then
        echo "$tag: $bench does not include \$ROOT/build/bench/bias.spice exactly once" >&2
        return 1
    fi
    if grep -qiE "^\.param\b.*\b(${names// /|}) *=" "$bench"; then
        echo "$tag: $bench sets ${names// / or } itself, so its bias would not be the sizing's" >&2
        return 1
    fi
}

# NETLIST
# The bench connects the cell by position, so an extracted netlist must keep
# the schematic's port order.
crossing_ports() {
    local tag=$1 netlist=$2 cell=$3 ports=$4 found
    [ -f "$netlist" ] || { echo "$tag: $netlist not found" >&2; return 1; }
    found=$(awk -f "$(dirname "${BASH_SOURCE[0]}")/ports.awk" -v cell="$cell" "$netlist") ||
        { echo "$tag: $netlist has no single .subckt $cell" >&2; return 1; }
    if [ "$found" != "$ports" ]; then
        echo "$tag: $netlist has ports '$found', the bench expects '$ports'" >&2
        return 1
    fi
}

# KIT AND TOOLS
crossing_kit() {
    local tag=$1 file tool
    shift
    for file in "$@"; do
        [ -f "$file" ] || { echo "$tag: $file not found" >&2; return 1; }
    done
    for tool in ngspice awk xargs sha256sum; do
        command -v "$tool" > /dev/null || { echo "$tag: $tool not found" >&2; return 1; }
    done
}
