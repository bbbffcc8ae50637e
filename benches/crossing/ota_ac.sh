#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 3 ] || ! [[ $3 =~ ^[1-9][0-9]*$ ]]; then
    echo "usage: $0 NETLIST OUT JOBS, with JOBS at least 1" >&2
    exit 2
fi
netlist=$1
out=$2
jobs=$3

crossing_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$crossing_dir/../.." && pwd)
bench=$root/benches/ota_ac.sp
bias=$root/build/bench/bias.spice
sizing=$root/build/sizing.toml
spec=$root/signoff/frontend.toml
spec_limits=$root/signoff/frontend.limits.toml
source "$root/char/ngspice_run.sh"
source "$crossing_dir/checks.sh"

# BIAS
[ -f "$bias" ] || { echo "ota_ac.sh: $bias not found; make writes it from build/sizing.toml" >&2; exit 1; }
bias_values=$(awk -f "$crossing_dir/bias.awk" -v tag=ota_ac.sh -v plain="vcm swing" -v scaled="ibias cload" "$bias") ||
    { echo "ota_ac.sh: no bias in $bias" >&2; exit 1; }
read -r vcm swing ibias cload <<< "$bias_values"

# BENCH AND NETLIST
crossing_bench ota_ac.sh "$bench" vcm swing ibias cload || exit 1
crossing_ports ota_ac.sh "$netlist" ota "VDD VSS IBIAS INP INN OUT" || exit 1

# KIT AND TOOLS
library=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice
crossing_kit ota_ac.sh "$library" "$sizing" "$spec" "$spec_limits" || exit 1

# LIMITS
# Each limit is read from its row of the specification, which holds ota_gain
# in the limits file and the own rows in frontend.toml.
gain_min_db=$(awk -f "$crossing_dir/spec_limit.awk" -v tag=ota_ac.sh -v bound=min -v row=ota_gain "$spec" "$spec_limits") || exit 1
pm_min_deg=$(awk -f "$crossing_dir/spec_limit.awk" -v tag=ota_ac.sh -v bound=min -v row=ota_phase_margin "$spec" "$spec_limits") || exit 1
swing_min_db=$(awk -f "$crossing_dir/spec_limit.awk" -v tag=ota_ac.sh -v bound=min -v row=ota_swing_gain "$spec" "$spec_limits") || exit 1

# POINTS
# Name, process, VDD, temperature and the res and cap corner. The first three are
# the sign-off corners, and nom stands for the kit's nominal res and cap files.
points=$(cat <<'EOF'
tt tt 1.8 27 nom
ss_cold ss 1.62 -40 low
ff_hot ff 1.98 125 low
ff_1v62_125c ff 1.62 125 low
ss_1v62_125c ss 1.62 125 low
sf_1v62_125c sf 1.62 125 low
fs_1v62_m40c fs 1.62 -40 low
ss_1v98_m40c ss 1.98 -40 low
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
# Each point takes the section of its process from the combined library, as
# sign-off does for a run without mismatch. The OTA and its testbench hold no kit
# passive device, so the res and cap corner should leave every figure unchanged.
# It is applied all the same, so that the deck equals sign-off's at the sign-off
# corners and the summary can show the equality.
crossing_models ota_ac.sh "$library" "$out/models" "" "$points" || exit 1

# SNAPSHOT
# The netlist, bias, testbench and sizing are copied once, so that a rebuild
# during the runs cannot give two points different inputs.
cp "$netlist" "$out/ota.spice"
cp "$bias" "$out/bias.spice"
cp "$bench" "$out/ota_ac.sp"
cp "$sizing" "$out/sizing.toml"
body=$out/ota_ac_body.sp
awk -f "$crossing_dir/body.awk" -v root="$root" -v bias="$out/bias.spice" "$out/ota_ac.sp" > "$body"

# ONE RUN
run_one() {
    local point=$1 process=$2 vdd=$3 temp=$4 rescap=$5
    local folder=$out/run/$point

    ngspice_folder "$folder"
    {
        echo "ota_ac at $point: $process, $vdd V, $temp C, res $rescap, cap $rescap"
        cat "$out/models/$point.spice"
        echo ".temp $temp"
        echo ".param vdd=$vdd"
        echo ".include \"$out/ota.spice\""
        cat "$body"
    } > "$folder/ota_ac.sp"

    ngspice_run ota_ac.sh "$folder" ota_ac.sp

    awk -f "$crossing_dir/ota_ac_figures.awk" -f "$crossing_dir/figures.awk" -v point="$point" -v process="$process" \
        -v vdd="$vdd" -v temp="$temp" -v rescap="$rescap" "$folder/ngspice.log" > "$folder/result.tsv"
}
export -f run_one ngspice_folder ngspice_run
export out body crossing_dir

# RUNS
list=$out/points.txt
echo "$points" > "$list"

started=$(date +%s.%N)
xargs -P "$jobs" -L 1 bash -c 'set -euo pipefail; run_one "$@"' run_one < "$list" ||
    { echo "ota_ac.sh: a run failed" >&2; exit 1; }
ended=$(date +%s.%N)

# TABLE
table=$out/results.tsv
header=$(printf 'point\tprocess\tvdd_v\ttemp_c\trescap\tgain_db\tgain_vv\tgbw_hz\tpm_deg\tgain_min_swing_db')
ngspice_collect ota_ac.sh "$out/run" "$list" "$header" > "$table"

# SUMMARY
status=0
{
    echo "netlist $netlist, sha256 $(sha256sum < "$out/ota.spice" | cut -c1-16)"
    echo "bench $bench, sha256 $(sha256sum < "$out/ota_ac.sp" | cut -c1-16)"
    echo "bias vcm = $vcm V, swing = $swing V, ibias = $ibias, cload = $cload"
    echo "limits from $spec and $spec_limits: ota_gain $gain_min_db dB, ota_phase_margin $pm_min_deg deg, ota_swing_gain $swing_min_db dB"
    echo "$(wc -l < "$list") runs, one a point without mismatch, $jobs at a time"
    echo
    awk -f "$crossing_dir/ota_ac_summary.awk" -v references="tt ss_cold ff_hot" -v gain_min_db="$gain_min_db" \
        -v pm_min_deg="$pm_min_deg" -v swing_min_db="$swing_min_db" "$out/sizing.toml" "$table" || status=$?
} > "$out/summary.txt"
cat "$out/summary.txt"
awk -v started="$started" -v ended="$ended" 'BEGIN { printf "ota_ac.sh: runs took %.1f s\n", ended - started }'
case $status in
    0) ;;
    3) echo "ota_ac.sh: a point misses a limit" >&2; exit 3 ;;
    *) echo "ota_ac.sh: summary failed" >&2; exit 1 ;;
esac
