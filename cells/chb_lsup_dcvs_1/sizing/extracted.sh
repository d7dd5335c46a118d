#!/usr/bin/env bash
# Run the shifter bench on the extracted chb_lsup_dcvs_1, as drawn and with device sizes edited in the netlist.
# The netlist comes from `make extract`; runs and the summary go under OUT (default /tmp/chb_lsup_dcvs_1_extracted).
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
extracted=$root/build/extracted/chb_lsup_dcvs_1.spice
out=${OUT:-/tmp/chb_lsup_dcvs_1_extracted}
models=${PDK_ROOT:?PDK_ROOT must point at the kit root}/ihp-sg13g2/libs.tech/ngspice/models
[[ -f $extracted ]] || { echo "no $extracted: run make extract first" >&2; exit 1; }

# Pull-down fingers of MN1 (gate A) and MN2 (gate AN), found by their nets in the extracted netlist.
pulldown='/^X[0-9]+ (VSS A nb|nb A VSS|n an VSS|VSS an n) VSS sg13_lv_nmos/'
cross='/sg13_lv_pmos .*l=2u/'
output_p='/^X[0-9]+ X nb VDD VDD sg13_lv_pmos/'
output_n='/^X[0-9]+ X nb VSS VSS sg13_lv_nmos/'

# name, then a sed program that edits the netlist
variants=(
    "drawn|"
    "no_wiring|/^Cw/d"
    "no_junction|s/ ad=[^ ]+ pd=[^ ]+ as=[^ ]+ ps=[^ ]+//"
    "cross_l1|$cross s/l=2u/l=1u/"
    "cross_l3|$cross s/l=2u/l=3u/"
    "fingers_1.2|$pulldown s/w=0.9u/w=1.2u/"
    "fingers_1.5|$pulldown s/w=0.9u/w=1.5u/"
    "fingers_1.5_cross_l3|$pulldown s/w=0.9u/w=1.5u/; $cross s/l=2u/l=3u/"
    "output_half|$output_p s/w=1u/w=0.5u/; $output_n s/w=0.9u/w=0.45u/"
    "fingers_1.5_output_half|$pulldown s/w=0.9u/w=1.5u/; $output_p s/w=1u/w=0.5u/; $output_n s/w=0.9u/w=0.45u/"
    "fingers_1.5_output_0.3|$pulldown s/w=0.9u/w=1.5u/; $output_p s/w=1u/w=0.3u/; $output_n s/w=0.9u/w=0.3u/"
)

# process, temperature, VDD, VDDL, input frequency
corners=(
    "tt 25 1.20 0.40 1e7"
    "ss 125 1.08 0.36 1e7"
    "ss 125 1.32 0.36 1e7"
)

# One bench run, as signoff would start it, with its figures on one line.
bench() {
    local name=$1 process temp vdd vddl freq dir
    read -r process temp vdd vddl freq <<< "$2"
    dir=$out/$name/${process}_${temp}C_${vdd}V
    mkdir -p "$dir"
    printf '.lib %s/cornerMOSlv.lib mos_%s\n.temp %s\n.option seed=1\n' "$models" "$process" "$temp" > "$dir/header.spice"
    if SIGNOFF_VDD=$vdd SIGNOFF_VDDL=$vddl SIGNOFF_FREQ_HZ=$freq SIGNOFF_HEADER=$dir/header.spice \
        SIGNOFF_NETLIST=$out/$name.spice SIGNOFF_DIR=$dir \
        python3 "$root/benches/shifter.py" > "$dir/figures.txt" 2> "$dir/error.txt"; then
        awk -v row="$name $process ${temp}C ${vdd}V" '
            { value[$1] = $3 }
            END { printf "%-43s %8.2f %8.2f %8.1f %8.1f\n", row, value["tpd_lh_ns"], value["tpd_hl_ns"],
                  value["static_power_pw"], value["vddl_min_mv"] }' "$dir/figures.txt"
    else
        printf '%-43s %s\n' "$name $process ${temp}C ${vdd}V" "$(tail -1 "$dir/error.txt" | sed 's/^shifter bench: chb_lsup_dcvs_1: //')"
    fi
}

mkdir -p "$out"
limit=${JOBS:-$(nproc)}
rows=()
for variant in "${variants[@]}"; do
    name=${variant%%|*}
    sed -E "${variant#*|}" "$extracted" > "$out/$name.spice"
    for corner in "${corners[@]}"; do
        row=$out/$name.${corner// /_}.row
        rows+=("$row")
        while (( $(jobs -rp | wc -l) >= limit )); do wait -n; done
        bench "$name" "$corner" > "$row" &
    done
done
wait

{
    printf '%-43s %8s %8s %8s %8s\n' "variant and corner" tpd_lh tpd_hl static vddl_min
    cat "${rows[@]}"
} | tee "$out/summary.txt"
