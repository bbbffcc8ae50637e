#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 5 ] || ! [[ $3 =~ ^[1-3]$ ]] || ! [[ $4 =~ ^[0-9.]+p$ ]] || ! [[ $5 =~ ^([2-9]|[1-9][0-9]+)$ ]]; then
    echo "usage: $0 NETLIST OUT JOBS(1-3) MAX_STEP(e.g. 5p) SEEDS(2 or more)" >&2
    exit 2
fi
netlist=$1
out=$2
jobs=$3
max_step=$4
seeds=$5

study_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
source "$study_dir/../../char/ngspice_run.sh"
deck=$study_dir/s3_charge_mismatch.sp
library=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice
for tool in ngspice awk xargs; do
    command -v "$tool" > /dev/null || { echo "s3_charge_mismatch.sh: $tool not found" >&2; exit 1; }
done
for file in "$library" "$deck" "$netlist"; do
    [ -f "$file" ] || { echo "s3_charge_mismatch.sh: $file not found" >&2; exit 1; }
done

mkdir -p "$out/run"
out=$(cd "$out" && pwd)
netlist=$(cd "$(dirname "$netlist")" && pwd)/$(basename "$netlist")

# IDEAL DRIVE NETLIST
# A copy of the cell in which an ideal source drives S3SELB as the exact
# complement of S3SEL. The S3 inverter stays on a spare output, so every
# device draws the same mismatch from a given seed as in the cell.
ideal_netlist=$out/switches_ideal_drive.spice
awk '
    /^Xs3_inv_[np]_1 S3SELB / { sub(/ S3SELB /, " S3SELB_SPARE "); moved++ }
    { print }
    /^\.subckt switches / {
        print "Vs3selb S3SELB VSS pulse({s3_high} {s3_low} {delay} {edge} {edge} {period/2-edge} {period})"
        header++
    }
    END { if (moved != 2 || header != 1) exit 1 }
' "$netlist" > "$ideal_netlist" || { echo "s3_charge_mismatch.sh: S3 inverter not found in $netlist" >&2; exit 1; }

# ONE RUN
# Arguments: name, library section, drive (cell or ideal), S3SEL (switching,
# high or low) and seed.
run_one() {
    local name=$1 section=$2 drive=$3 select=$4 seed=$5
    local folder=$out/run/$name
    local temp vdd low high cell

    case $section in
        tt) temp=27; vdd=1.8 ;;
        ff|ff_mm) temp=125; vdd=1.98 ;;
        *) echo "s3_charge_mismatch.sh: unknown section $section" >&2; return 1 ;;
    esac
    case $drive in
        cell) cell=$netlist ;;
        ideal) cell=$ideal_netlist ;;
        *) echo "s3_charge_mismatch.sh: unknown drive $drive" >&2; return 1 ;;
    esac
    case $select in
        switching) low=0; high=$vdd ;;
        high) low=$vdd; high=$vdd ;;
        low) low=0; high=0 ;;
        *) echo "s3_charge_mismatch.sh: unknown S3SEL mode $select" >&2; return 1 ;;
    esac

    ngspice_folder "$folder" "set rndseed=$seed"
    cat > "$folder/setup.spice" <<EOF
.lib "$library" $section
.temp $temp
.include "$cell"
.param vdd=$vdd s3_low=$low s3_high=$high max_step=$max_step stop=2.4u
EOF

    ngspice_run s3_charge_mismatch.sh "$folder" "$deck"

    local keys="rndseed points q_total_aC q_connect_aC q_release_aC i_vcm_A i_sum_A dvt_vcm_n_mV dvt_sum_n_mV dvt_vcm_p_mV dvt_sum_p_mV"
    if [ "$select" = switching ]; then
        keys="$keys skew_connect_ps skew_release_ps"
    fi
    awk -v keys="$keys" -v name="$name" -v section="$section" -v drive="$drive" -v select="$select" \
        -v seed="$seed" -v step="$max_step" '
        $1 == "result" && NF == 3 { value[$2] = $3 }
        END {
            count = split(keys, key, " ")
            number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
            for (k = 1; k <= count; k++) {
                if (!(key[k] in value) || value[key[k]] !~ number) {
                    printf "s3_charge_mismatch.sh: %s has no number for %s\n", name, key[k] > "/dev/stderr"
                    exit 1
                }
            }
            if (value["rndseed"] != seed) {
                printf "s3_charge_mismatch.sh: %s ran with seed %s, not %s\n", name, value["rndseed"], seed > "/dev/stderr"
                exit 1
            }
            leak = (value["i_vcm_A"] + value["i_sum_A"]) * 0.5e-6 * 1e18
            printf "%s\t%s\t%s\t%s\t%s\t%s", name, section, drive, select, seed, step
            printf "\t%s\t%s\t%s\t%.6g\t%.6g", value["q_total_aC"], value["q_connect_aC"], value["q_release_aC"], leak, value["q_total_aC"] - leak
            printf "\t%s\t%s\t%s\t%s", value["dvt_vcm_n_mV"], value["dvt_sum_n_mV"], value["dvt_vcm_p_mV"], value["dvt_sum_p_mV"]
            if (select == "switching")
                printf "\t%s\t%s", value["skew_connect_ps"], value["skew_release_ps"]
            else
                printf "\tn/a\tn/a"
            printf "\t%s\n", value["points"]
        }' "$folder/ngspice.log" > "$folder/result.tsv"
}
export -f run_one ngspice_folder ngspice_run
export out deck library netlist ideal_netlist max_step

# RUN LIST
list=$out/runs.txt
{
    echo "ff_nominal ff cell switching 1"
    echo "ff_hold_vcm ff cell high 1"
    echo "ff_hold_sum ff cell low 1"
    echo "tt_nominal tt cell switching 1"
    echo "tt_hold_vcm tt cell high 1"
    echo "tt_hold_sum tt cell low 1"
    echo "ff_ideal_nominal ff ideal switching 1"
    for seed in $(seq 1 "$seeds"); do
        printf "ff_mm_seed%02d ff_mm cell switching %d\n" "$seed" "$seed"
        printf "ff_mm_ideal_seed%02d ff_mm ideal switching %d\n" "$seed" "$seed"
    done
} > "$list"

# RUNS
started=$(date +%s.%N)
xargs -P "$jobs" -L 1 bash -c 'set -euo pipefail; run_one "$@"' run_one < "$list" ||
    { echo "s3_charge_mismatch.sh: a run failed" >&2; exit 1; }

# TABLE
table=$out/results.tsv
header=$(printf 'run\tsection\tdrive\ts3sel\tseed\tmax_step\tq_total_aC\tq_connect_aC\tq_release_aC\tleak_aC')
header+=$(printf '\tq_switching_aC\tdvt_vcm_n_mV\tdvt_sum_n_mV\tdvt_vcm_p_mV\tdvt_sum_p_mV')
header+=$(printf '\tskew_connect_ps\tskew_release_ps\tpoints')
ngspice_collect s3_charge_mismatch.sh "$out/run" "$list" "$header" > "$table"

# SUMMARY
awk -f "$(dirname "${BASH_SOURCE[0]}")/s3_charge_summary.awk" -v limit=5 -v seeds="$seeds" -v step="$max_step" \
    "$table" > "$out/summary.txt" || { echo "s3_charge_mismatch.sh: summary failed" >&2; exit 1; }
cat "$out/summary.txt"
awk -v started="$started" -v ended="$(date +%s.%N)" 'BEGIN { printf "s3_charge_mismatch.sh: %.0f s\n", ended - started }'
