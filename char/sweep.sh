#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 2 ] || ! [[ $2 =~ ^[1-9][0-9]*$ ]]; then
    echo "usage: $0 OUT JOBS" >&2
    exit 2
fi
out=$1
jobs=$2

char_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
source "$char_dir/ngspice_run.sh"
library=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice
for tool in ngspice awk xargs; do
    command -v "$tool" > /dev/null || { echo "sweep.sh: $tool not found" >&2; exit 1; }
done
[ -f "$library" ] || { echo "sweep.sh: $library not found" >&2; exit 1; }

mkdir -p "$out/run"
out=$(cd "$out" && pwd)

# GRID
# The lengths set the fingers in setup.spice, and the other lists must match
# the sweeps in gmid.spice. table.awk checks every row against all of them and
# writes them into the table header as the grid that borlet reads.
lengths="0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3 4"
bodies="0 0.1 0.2 0.3 0.4 0.6 0.8 1 1.2 1.5 1.98"
steps() {
    awk -v count="$1" -v step="$2" 'BEGIN {
        for (k = 0; k < count; k++) {
            text = sprintf("%.6f", k * step); sub(/0+$/, "", text); sub(/\.$/, "", text)
            printf "%s%s", (k ? " " : ""), text
        }
    }'
}
gates=$(steps 45 0.045)
drains=$(steps 23 0.09)
width_um=1.0
strip_um=0.55
area_um2=$(awk -v w="$width_um" -v s="$strip_um" 'BEGIN { printf "%g", w * s }')
perimeter_um=$(awk -v w="$width_um" -v s="$strip_um" 'BEGIN { printf "%g", 2 * (w + s) }')
count() { set -- $1; echo $#; }
finger_count=$(count "$lengths")
body_count=$(count "$bodies")
rows=$(( finger_count * body_count * $(count "$gates") * $(count "$drains") ))

# ONE RUN
run_one() {
    local device=$1 corner=$2 temp=$3 set=$4
    local name=${device}_$set
    local folder=$out/run/$name
    local nmos
    case $corner in
        tt | ss | ff | sf | fs) ;;
        *) echo "sweep.sh: unknown corner $corner" >&2; return 1 ;;
    esac
    [[ $temp =~ ^-?[0-9]+$ ]] || { echo "sweep.sh: temperature '$temp' is not a whole number" >&2; return 1; }
    case $device in
        nfet_01v8) nmos=1 ;;
        pfet_01v8) nmos=0 ;;
        *) echo "sweep.sh: unknown device $device" >&2; return 1 ;;
    esac

    ngspice_folder "$folder"

    # The sizes must be literal numbers, as in borlet's netlists. W = 1 um sits
    # on a bin edge, and ngspice can take the other bin when a size comes from
    # a parameter expression.
    {
        echo ".lib \"$library\" $corner"
        echo ".temp $temp"
        echo ".param nmos=$nmos"
        local number=0 length
        for length in $lengths; do
            number=$((number + 1))
            echo "X$number d g 0 b sky130_fd_pr__$device w=$width_um l=$length nf=1 ad=$area_um2 as=$area_um2 pd=$perimeter_um ps=$perimeter_um"
        done
    } > "$folder/setup.spice"

    ngspice_run sweep.sh "$folder" "$char_dir/gmid.spice"

    local inputs=() n k file
    for n in $(seq 1 "$finger_count"); do
        inputs+=("$folder/series_$n.txt")
        for k in $(seq 0 $((body_count - 1))); do
            inputs+=("$folder/sweep_${n}_$k.txt")
        done
    done
    for file in "${inputs[@]}"; do
        [ -s "$file" ] || { echo "sweep.sh: $file is missing or empty" >&2; return 1; }
    done

    {
        echo "# borlet gm/ID table"
        echo "# device sky130_fd_pr__$device"
        echo "# corner $corner"
        echo "# temp $temp"
        echo "# w_um $width_um"
        awk -f "$char_dir/table.awk" -v lengths="$lengths" -v bodies="$bodies" \
            -v gates="$gates" -v drains="$drains" -v width_um="$width_um" "${inputs[@]}"
    } > "$folder/table.tsv" || { echo "sweep.sh: table for $name failed" >&2; return 1; }
    mv "$folder/table.tsv" "$out/$name.tsv"
}
export -f run_one ngspice_folder ngspice_run
export out char_dir library lengths bodies gates drains width_um area_um2 perimeter_um finger_count body_count

# SETS
# Process, temperature and the name of the set. The first three are the sign-off
# corners at their own temperatures. The others are crossings of the supply and
# temperature ranges at which borlet also sizes the OTA (design/frontend.toml).
sets="tt 27 tt
ss -40 ss
ff 125 ff
ss 125 ss_125c
sf 125 sf_125c
fs -40 fs_m40c"

# SWEEPS
started=$(date +%s.%N)
list=$out/run/sweeps.txt
: > "$list"
for device in nfet_01v8 pfet_01v8; do
    while read -r corner temp set; do
        rm -f "$out/${device}_$set.tsv"
        echo "$device $corner $temp $set" >> "$list"
    done <<< "$sets"
done
xargs -P "$jobs" -L 1 bash -c 'set -euo pipefail; run_one "$@"' run_one < "$list" || { echo "sweep.sh: a sweep failed" >&2; exit 1; }

# SUMMARY
for device in nfet_01v8 pfet_01v8; do
    for set in $(cut -d ' ' -f 3 <<< "$sets"); do
        table=$out/${device}_$set.tsv
        [ -f "$table" ] || { echo "sweep.sh: $table is missing" >&2; exit 1; }
        awk -v rows="$rows" -v name="${device}_$set" -F '\t' '
            /^# rows / { split($0, words, " "); header_rows = words[3] }
            /^#/ || $1 == "l_um" { next }
            { count++ }
            $1 == "0.15" && $2 == "0" && $3 == "1.8" && $4 == "1.8" { id = $5; gm_id = $6; ft = $12 }
            END {
                if (count != rows || header_rows != rows || id == "") {
                    printf "sweep.sh: %s has %d rows and a header of \"# rows %s\", grid has %d\n", name, count, header_rows, rows > "/dev/stderr"
                    exit 1
                }
                printf "%s: %d rows, l=0.15 vsb=0 vgs=vds=1.8: id_per_w %s A/um, gm_id %s 1/V, ft %s Hz\n", name, count, id, gm_id, ft
            }' "$table"
    done
done
awk -v started="$started" -v ended="$(date +%s.%N)" 'BEGIN { printf "sweep.sh: %.1f s\n", ended - started }'
