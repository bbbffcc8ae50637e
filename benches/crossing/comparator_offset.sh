#!/usr/bin/env bash
set -euo pipefail

if [ $# -lt 3 ] || [ $# -gt 4 ] || ! [[ $3 =~ ^[1-9][0-9]*$ ]] || ! [[ ${4:-20} =~ ^[1-9][0-9]*$ ]] || [ "${4:-20}" -lt 2 ]; then
    echo "usage: $0 NETLIST OUT JOBS [SAMPLES], with JOBS at least 1 and SAMPLES at least 2 (20 if not given)" >&2
    exit 2
fi
netlist=$1
out=$2
jobs=$3
samples=${4:-20}

crossing_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$crossing_dir/../.." && pwd)
bench=$root/benches/comparator_offset.sp
bias=$root/build/bench/bias.spice
sizing=$root/build/sizing.toml
spec=$root/signoff/frontend.toml
spec_limits=$root/signoff/frontend.limits.toml
source "$root/char/ngspice_run.sh"
source "$crossing_dir/checks.sh"


# BIAS
[ -f "$bias" ] || { echo "comparator_offset.sh: $bias not found; make writes it from build/sizing.toml" >&2; exit 1; }
bias_values=$(awk -f "$crossing_dir/bias.awk" -v tag=comparator_offset.sh -v plain=vcm -v scaled="ibias cint tclk" "$bias") ||
    { echo "comparator_offset.sh: no bias in $bias" >&2; exit 1; }
read -r vcm ibias cint tclk <<< "$bias_values"

# BENCH AND NETLIST
crossing_bench comparator_offset.sh "$bench" vcm ibias cint tclk || exit 1
crossing_ports comparator_offset.sh "$netlist" comparator "VDD VSS IBIAS INP INN CLK CMP" || exit 1

# KIT AND TOOLS
library=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice
crossing_kit comparator_offset.sh "$library" "$sizing" "$spec" "$spec_limits" || exit 1

# LIMITS
# The offset row is the limits file's and the hysteresis and kick rows are our
# own. delay_small must stay within the half clock period less the gaps.
limit() {
    awk -f "$crossing_dir/spec_limit.awk" -v tag=comparator_offset.sh -v bound=max -v row="$1" "$spec" "$spec_limits"
}
max_sigma_mv=$(limit comparator_offset) || exit 1
max_hysteresis_mv=$(limit comparator_hysteresis) || exit 1
max_kickback_uv=$(limit comparator_kickback) || exit 1
max_delay_small_ns=498

# POINTS
# Name, process, VDD, temperature and the res and cap corner. The first three are
# the sign-off corners, and nom stands for the kit's nominal res and cap files.
points=$(cat <<'EOF'
tt tt 1.8 27 nom
ss_cold ss 1.62 -40 low
ff_hot ff 1.98 125 low
ss_1v62_m40c ss 1.62 -40 nom
ff_1v62_125c ff 1.62 125 nom
ss_1v62_125c ss 1.62 125 nom
sf_1v62_125c sf 1.62 125 nom
fs_1v62_m40c fs 1.62 -40 nom
ss_1v98_m40c ss 1.98 -40 nom
ss_1v62_m40c_high ss 1.62 -40 high
ff_1v98_125c_high ff 1.98 125 high
sf_1v80_27c sf 1.8 27 nom
fs_1v80_27c fs 1.8 27 nom
EOF
)

mkdir -p "$out"
out=$(cd "$out" && pwd)
rm -rf "$out/run" "$out/models"
mkdir -p "$out/run" "$out/models"

# MODELS
# Each point takes the mismatch section of its process from the combined library,
# as sign-off does, with the res and cap files of its corner in place of the
# nominal ones. The kit pairs its passive corners only with tt.
crossing_models comparator_offset.sh "$library" "$out/models" "_mm" "$points" || exit 1

# SNAPSHOT
# The netlist and the bias are copied once, so that a rebuild during the runs
# cannot give two samples different inputs. The title line of the bench is
# dropped and its bias include is replaced by the bias itself, as sign-off does.
cp "$netlist" "$out/comparator.spice"
cp "$bias" "$out/bias.spice"
cp "$bench" "$out/comparator_offset.sp"
body=$out/comparator_offset_body.sp
awk -f "$crossing_dir/body.awk" -v root="$root" -v bias="$out/bias.spice" "$bench" > "$body"

# ONE RUN
run_one() {
    local name=$1 point=$2 process=$3 vdd=$4 temp=$5 rescap=$6 seed=$7
    local folder=$out/run/$name

    ngspice_folder "$folder"
    {
        echo "comparator_offset at $point: $process, $vdd V, $temp C, res $rescap, cap $rescap, seed $seed"
        cat "$out/models/$point.spice"
        echo ".option seed=$seed"
        echo ".temp $temp"
        echo ".param vdd=$vdd"
        echo ".include \"$out/comparator.spice\""
        cat "$body"
    } > "$folder/comparator_offset.sp"

    ngspice_run comparator_offset.sh "$folder" comparator_offset.sp

    awk -f "$crossing_dir/comparator_offset_figures.awk" -f "$crossing_dir/figures.awk" -v point="$point" \
        -v process="$process" -v vdd="$vdd" -v temp="$temp" -v rescap="$rescap" -v seed="$seed" "$folder/ngspice.log" > "$folder/result.tsv"
}
export -f run_one ngspice_folder ngspice_run
export out body crossing_dir

# RUNS
# One run a point and seed, named point/seed.
list=$out/runs.txt
while read -r point process vdd temp rescap; do
    for ((seed = 1; seed <= samples; seed++)); do
        echo "$point/$seed $point $process $vdd $temp $rescap $seed"
    done
done <<< "$points" > "$list"

started=$(date +%s.%N)
xargs -P "$jobs" -L 1 bash -c 'set -euo pipefail; run_one "$@"' run_one < "$list" ||
    { echo "comparator_offset.sh: a run failed" >&2; exit 1; }
ended=$(date +%s.%N)

# TABLE
table=$out/results.tsv
header=$(printf 'point\tprocess\tvdd_v\ttemp_c\trescap\tseed\toffset_mv\thysteresis_mv\tdelay_ns\tdelay_small_ns\tkickback_uv\ttrip_up_mv\ttrip_down_mv')
ngspice_collect comparator_offset.sh "$out/run" "$list" "$header" > "$table"

# SUMMARY
status=0
{
    echo "netlist $netlist, sha256 $(sha256sum < "$out/comparator.spice" | cut -c1-16)"
    echo "bench $bench, sha256 $(sha256sum < "$out/comparator_offset.sp" | cut -c1-16)"
    echo "bias vcm = $vcm V, ibias = $ibias, cint = $cint, tclk = $tclk"
    echo "limits from $spec and $spec_limits: comparator_offset $max_sigma_mv mV, comparator_hysteresis $max_hysteresis_mv mV, comparator_kickback $max_kickback_uv uV"
    echo "$(wc -l < "$list") runs, $samples samples a point with seeds 1 to $samples, $jobs at a time"
    echo
    awk -f "$crossing_dir/comparator_offset_summary.awk" -v references="tt ss_cold ff_hot" -v samples="$samples" \
        -v max_sigma_mv="$max_sigma_mv" -v max_hysteresis_mv="$max_hysteresis_mv" \
        -v max_kickback_uv="$max_kickback_uv" -v max_delay_small_ns="$max_delay_small_ns" "$sizing" "$table" || status=$?
} > "$out/summary.txt"
cat "$out/summary.txt"
awk -v started="$started" -v ended="$ended" 'BEGIN { printf "comparator_offset.sh: runs took %.1f s\n", ended - started }'
case $status in
    0) ;;
    3) echo "comparator_offset.sh: a point misses a limit" >&2; exit 3 ;;
    *) echo "comparator_offset.sh: summary failed" >&2; exit 1 ;;
esac
