#!/usr/bin/env bash
# Measure chb_lsup_dcvs_1 in ngspice at its corners, and with "sweep" each size in candidates.txt too.
# "powerup" instead reads X after VDD ramps up with VDDL at 0 V, at the five MOS corners.
# Everything is written under OUT (default /tmp/chb_lsup_dcvs_1_sizing), never into the repository.
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
cdl=$here/../chb_lsup_dcvs_1.cdl
out=${OUT:-/tmp/chb_lsup_dcvs_1_sizing}
: "${PDK_ROOT:?PDK_ROOT must point at the kit root}"
export PDK=ihp-sg13g2

# name, process, temperature, VDD, VDDL, input frequency
corners=(
    "typ_1p20V_25C tt 25 1.20 0.40 1e7"
    "slow_1p08V_125C ss 125 1.08 0.36 1e7"
    "slow_1p08V_m40C ss -40 1.08 0.36 1e5"
    "slow_125C_1p32V ss 125 1.32 0.36 1e7"
)

# The power-up run keeps 25 C and 1.20 V and varies the MOS corner alone.
powerup_corners=(
    "tt tt 25 1.20 0 1e7"
    "ss ss 25 1.20 0 1e7"
    "ff ff 25 1.20 0 1e7"
    "sf sf 25 1.20 0 1e7"
    "fs fs 25 1.20 0 1e7"
)

# Write the CDL as a simulation netlist, with the kit's devices as subcircuit instances.
# Overrides such as "MN1=3.60u MP1=150.00n/2.00u" replace the named devices' W and L.
netlist() {
    awk -v overrides="$2" '
        BEGIN {
            n = split(overrides, list, " ")
            for (i = 1; i <= n; i++) {
                split(list[i], pair, "=")
                split(pair[2], size, "/")
                w[pair[1]] = size[1]
                if (size[2] != "") l[pair[1]] = size[2]
            }
        }
        /^M/ {
            for (f = 1; f <= NF; f++) {
                if ($1 in w && $f ~ /^w=/) $f = "w=" w[$1]
                if ($1 in l && $f ~ /^l=/) $f = "l=" l[$1]
            }
            print "X" $0
            next
        }
        { print }
    ' "$cdl" > "$1"
}

# Run one deck in a folder at one VDDL and print its RESULT lines as "name value".
simulate() {
    local dir=$1 deck=$2 vddl=$3
    read -r _ process temp vdd _ freq <<< "$corner"
    cat > "$dir/corner.inc" <<EOF
.lib cornerMOSlv.lib mos_$process
.temp $temp
.param vdd = $vdd
.param vddl = $vddl
.param period = {1/$freq}
EOF
    (cd "$dir" && OMP_NUM_THREADS=1 ngspice -b "$deck" > "${deck%.sp}.log" 2>&1) || {
        echo "ngspice failed in $dir on $deck" >&2
        return 1
    }
    awk '$1 == "RESULT" { print $2, $3 }' "$dir/${deck%.sp}.log"
}

# One value from simulate's output, or "fail" when the measurement failed.
pick() {
    awk -v name="$2" '$1 == name { v = $2 } END { print (v == "" || v == -1) ? "fail" : v }' <<< "$1"
}

# Converts when X is within 10 % of each rail half a period after each edge of A.
converts() {
    local result vdd
    result=$(simulate "$1" tran.sp "$2")
    read -r _ _ _ vdd _ _ <<< "$corner"
    awk -v vdd="$vdd" -v high="$(pick "$result" x_high)" -v low="$(pick "$result" x_low)" \
        'BEGIN { exit !(high != "fail" && low != "fail" && high >= 0.9 * vdd && low <= 0.1 * vdd) }'
}

# Lowest converting VDDL in mV, by bisection to 5 mV between 100 mV and VDD.
vddl_min() {
    local dir=$1 low=0.100 high vdd
    read -r _ _ _ vdd _ _ <<< "$corner"
    high=$vdd
    if ! converts "$dir" "$high"; then echo "none"; return; fi
    if converts "$dir" "$low"; then echo "<100"; return; fi
    while awk -v a="$low" -v b="$high" 'BEGIN { exit !(b - a > 0.005) }'; do
        local middle
        middle=$(awk -v a="$low" -v b="$high" 'BEGIN { printf "%.4f", (a + b) / 2 }')
        if converts "$dir" "$middle"; then high=$middle; else low=$middle; fi
    done
    awk -v v="$high" 'BEGIN { printf "%.0f", v * 1000 }'
}

# All figures of one size at one corner, as one row of the summary.
measure() {
    local name=$1 overrides=$2 dir tran static
    read -r cname _ _ vdd vddl _ <<< "$corner"
    dir=$out/$name/$cname
    mkdir -p "$dir"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
    cp "$here/tran.sp" "$here/static.sp" "$here/powerup.sp" "$dir/"
    netlist "$dir/dut.spi" "$overrides"

    tran=$(simulate "$dir" tran.sp "$vddl")
    static=$(simulate "$dir" static.sp "$vddl")
    awk -v name="$name" -v corner="$cname" -v vdd="$vdd" \
        -v lh="$(pick "$tran" tpd_lh)" -v hl="$(pick "$tran" tpd_hl)" \
        -v plow="$(pick "$static" static_low)" -v phigh="$(pick "$static" static_high)" \
        -v xlow="$(pick "$static" x_at_low)" -v xhigh="$(pick "$static" x_at_high)" \
        -v nhigh="$(pick "$tran" n_high)" -v nlow="$(pick "$tran" n_low)" \
        -v vmin="$(vddl_min "$dir")" '
        function ns(t) { return t == "fail" ? "fail" : sprintf("%.2f", t * 1e9) }
        function pw(p) { return p == "fail" ? "fail" : sprintf("%.0f", p * 1e12) }
        BEGIN {
            # A static state where X does not follow A is no leakage figure.
            if (xlow == "fail" || xlow > 0.1 * vdd) plow = "fail"
            if (xhigh == "fail" || xhigh < 0.9 * vdd) phigh = "fail"
            tpd = (lh == "fail" || hl == "fail") ? "fail" : (lh > hl ? lh : hl)
            mean = (plow == "fail" || phigh == "fail") ? "fail" : (plow + phigh) / 2
            # N within 10 % of each rail before the next edge: the latch has finished switching.
            settled = (nhigh != "fail" && nlow != "fail" && nhigh >= 0.9 * vdd && nlow <= 0.1 * vdd) ? "yes" : "no"
            printf "%-8s %-16s %9s %9s %7s %13s %14s %9s %11s %7s\n", name, corner,
                ns(lh), ns(hl), ns(tpd), pw(plow), pw(phigh), pw(mean), vmin, settled
        }'
}

# X at the end of the power-up run, at each MOS corner.
powerup() {
    local dir result
    read -r cname _ _ vdd _ _ <<< "$corner"
    dir=$out/powerup/$cname
    mkdir -p "$dir"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$here/powerup.sp" "$dir/"
    netlist "$dir/dut.spi" ""
    result=$(simulate "$dir" powerup.sp 0)
    awk -v corner="$cname" -v x="$(pick "$result" x_end)" \
        'BEGIN { printf "%-8s %-16s %11s\n", "chosen", corner, x == "fail" ? "fail" : sprintf("%.1f", x * 1000) }'
}

if [[ ${1:-} == powerup ]]; then
    mkdir -p "$out/powerup"
    limit=${JOBS:-$(nproc)}
    rows=()
    for corner in "${powerup_corners[@]}"; do
        row=$out/powerup/${corner%% *}.row
        rows+=("$row")
        while (( $(jobs -rp | wc -l) >= limit )); do wait -n; done
        powerup > "$row" &
    done
    wait
    {
        printf "%-8s %-16s %11s\n" size corner power_up_mv
        cat "${rows[@]}"
    } | tee "$out/powerup.txt"
    exit 0
fi

# Chosen size from the CDL, then the candidates when asked.
sizes=("chosen|")
if [[ ${1:-} == sweep ]]; then
    while read -r name overrides; do
        [[ -z $name || $name == \#* ]] && continue
        sizes+=("$name|$overrides")
    done < "$here/candidates.txt"
fi

# One single-threaded ngspice per size and corner, JOBS of them at a time.
mkdir -p "$out"
limit=${JOBS:-$(nproc)}
rows=()
for size in "${sizes[@]}"; do
    for corner in "${corners[@]}"; do
        row=$out/${size%%|*}.${corner%% *}.row
        rows+=("$row")
        while (( $(jobs -rp | wc -l) >= limit )); do wait -n; done
        measure "${size%%|*}" "${size#*|}" > "$row" &
    done
done
wait

{
    printf "%-8s %-16s %9s %9s %7s %13s %14s %9s %11s %7s\n" size corner \
        tpd_lh_ns tpd_hl_ns tpd_ns static_low_pw static_high_pw static_pw vddl_min_mv settled
    cat "${rows[@]}"
    ngspice -v | awk '/ngspice-/ { print "simulator:", $2 }'
} | tee "$out/summary.txt"
