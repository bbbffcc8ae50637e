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

# MODELS
# Writes OUT/POINT.spice for each line "point process vdd temp rescap" of the
# points, from section process+suffix of the library, and checks that every
# file it includes exists.
crossing_models() {
    local tag=$1 library=$2 out=$3 suffix=$4 points=$5
    local folder point process vdd temp rescap card path
    folder=$(dirname "$library")
    while read -r point process vdd temp rescap; do
        awk -f "$(dirname "${BASH_SOURCE[0]}")/models.awk" -v tag="$tag" -v section="$process$suffix" \
            -v folder="$folder" -v rescap="$rescap" "$library" > "$out/$point.spice" || return 1
        while read -r card path; do
            if [ "$card" = .include ] && ! [ -f "$path" ]; then
                echo "$tag: $path not found, which section $process$suffix of $library includes" >&2
                return 1
            fi
        done < "$out/$point.spice"
    done <<< "$points"
}
