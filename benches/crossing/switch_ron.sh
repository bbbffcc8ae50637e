#!/usr/bin/env bash
set -euo pipefail

if [ $# -lt 3 ] || [ $# -gt 4 ] || ! [[ $3 =~ ^[1-9][0-9]*$ ]]; then
    echo "usage: $0 NETLIST OUT JOBS [BENCH]" >&2
    exit 2
fi
netlist=$1
out=$2
jobs=$3

crossing_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$crossing_dir/../.." && pwd)
bench=${4:-$root/benches/switch_ron.sp}
bias=$root/build/bench/bias.spice
sizing=$root/build/sizing.toml
source "$root/char/ngspice_run.sh"
source "$crossing_dir/checks.sh"

# BIAS
# make writes VREF and VCM from the sizing. The run stops without them, because
# a value put in their place would not be the design's.
[ -f "$bias" ] || { echo "switch_ron.sh: $bias not found; make writes it from build/sizing.toml" >&2; exit 1; }
bias_values=$(awk -f "$crossing_dir/bias.awk" -v tag=switch_ron.sh -v plain="vref vcm" "$bias") ||
    { echo "switch_ron.sh: no bias in $bias" >&2; exit 1; }
read -r vref vcm <<< "$bias_values"

# BENCH AND NETLIST
crossing_bench switch_ron.sh "$bench" vref vcm || exit 1
crossing_ports switch_ron.sh "$netlist" switches "VDD VSS VCM VREF P R Q SUM S1SEL S2SEL S3SEL" || exit 1

# KIT AND TOOLS
library=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice
crossing_kit switch_ron.sh "$library" "$sizing" || exit 1

mkdir -p "$out/run"
out=$(cd "$out" && pwd)
netlist=$(cd "$(dirname "$netlist")" && pwd)/$(basename "$netlist")
bench=$(cd "$(dirname "$bench")" && pwd)/$(basename "$bench")

# BENCH BODY
body=$out/switch_ron_body.sp
awk -f "$crossing_dir/body.awk" -v root="$root" "$bench" > "$body"

# ONE RUN
run_one() {
    local name=$1 process=$2 vdd=$3 temp=$4
    local folder=$out/run/$name

    ngspice_folder "$folder"
    {
        echo "switch_ron at $process, $vdd V, $temp C"
        echo ".lib \"$library\" $process"
        echo ".temp $temp"
        echo ".param vdd=$vdd"
        echo ".include \"$netlist\""
        cat "$body"
    } > "$folder/switch_ron.sp"

    ngspice_run switch_ron.sh "$folder" switch_ron.sp

    awk -f "$crossing_dir/switch_ron_figures.awk" -v point="$name" -v process="$process" -v vdd="$vdd" \
        -v temp="$temp" "$folder/ngspice.log" > "$folder/result.tsv"
}
export -f run_one ngspice_folder ngspice_run
export out library netlist body crossing_dir

# POINTS
# Name, process, VDD and temperature. The first three are the sign-off corners.
list=$out/points.txt
cat > "$list" <<'EOF'
tt tt 1.8 27
ss_cold ss 1.62 -40
ff_hot ff 1.98 125
ff_1v62_125c ff 1.62 125
ss_1v98_m40c ss 1.98 -40
ss_1v62_125c ss 1.62 125
ff_1v62_m40c ff 1.62 -40
sf_1v80_27c sf 1.8 27
fs_1v80_27c fs 1.8 27
sf_1v62_m40c sf 1.62 -40
fs_1v62_m40c fs 1.62 -40
EOF

# RUNS
started=$(date +%s.%N)
xargs -P "$jobs" -L 1 bash -c 'set -euo pipefail; run_one "$@"' run_one < "$list" ||
    { echo "switch_ron.sh: a run failed" >&2; exit 1; }

# TABLE
table=$out/results.tsv
ngspice_collect switch_ron.sh "$out/run" "$list" "$(printf 'point\tprocess\tvdd_v\ttemp_c\tthrow\tron_ohm')" > "$table"

# SUMMARY
status=0
{
    echo "netlist $netlist, sha256 $(sha256sum < "$netlist" | cut -c1-16)"
    echo "bench $bench, sha256 $(sha256sum < "$bench" | cut -c1-16)"
    echo "bias vref = $vref V, vcm = $vcm V"
    echo
    awk -f "$crossing_dir/switch_ron_summary.awk" -v reference=ss_cold "$sizing" "$table" || status=$?
} > "$out/summary.txt"
cat "$out/summary.txt"
awk -v started="$started" -v ended="$(date +%s.%N)" 'BEGIN { printf "switch_ron.sh: %.1f s\n", ended - started }'
case $status in
    0) ;;
    3) echo "switch_ron.sh: a throw does not settle in the time available" >&2; exit 3 ;;
    *) echo "switch_ron.sh: summary failed" >&2; exit 1 ;;
esac
