# BIAS OVER SUPPLY AND TEMPERATURE

bias_run() {
    local supply=${1%_*} temperature=${1#*_}
    [ "$1" = vvar_settle ] && { run vvar_settle bench/vvar_settle.sp; return; }
    [ "$1" = restart ] && { run bias_restart bench/bias_restart.sp; return; }
    [ "$supply" = corner ] && supply=$SIGNOFF_VDD
    run "bias_$1" bench/bias.sp "vdd=$supply" "temp=$temperature"
}

# The varactor bias that the bias block gives at the corner's supply and a temperature
vvar_at() { value "bias_corner_$1" vvar_v; }

bias() {
    local supply_cases="1.14_-40 1.14_125 1.26_-40 1.26_125" temperature_cases="corner_-40 corner_27 corner_125"
    local case output nominal measured error worst=0 products="" restarted
    side_by_side bias_run $supply_cases $temperature_cases vvar_settle restart
    for case in $supply_cases; do
        for output in vcal:0.505 vth_in_hi:0.68 vth_in_lo:0.47 vth_out_hi:0.82 vth_out_lo:0.33; do
            nominal=${output#*:}
            measured=$(value "bias_$case" "${output%:*}_v")
            error=$(awk -v m="$measured" -v n="$nominal" 'BEGIN { e = (m - n) * 1000; print (e < 0) ? -e : e }')
            worst=$(awk -v a="$worst" -v b="$error" 'BEGIN { print (b > a) ? b : a }')
        done
    done
    echo "bias_error_mv = $worst"
    for case in $temperature_cases; do
        measured=$(value "bias_$case" icp_r_v)
        products="$products $measured"
    done
    echo "$products" | awk '{ low = high = $1; for (k = 2; k <= NF; k++) { if ($k < low) low = $k; if ($k > high) high = $k }
        printf "icp_r_spread_pct = %.4f\n", (high - low) / (high + low) * 100 }'
    echo "vvar_settle_mv = $(value vvar_settle vvar_settle_mv)"
    restarted=$(value bias_restart restart_vref_v)
    nominal=$(value "bias_corner_$corner_temp" vref_v)
    awk -v r="$restarted" -v n="$nominal" 'BEGIN { e = (r - n) * 1000; printf "bias_restart_mv = %.4f\n", (e < 0) ? -e : e }'
    vvar_corner=$(vvar_at "$corner_temp")
    bias_params
}

# Model parameters: the ladder's outputs at the corner, and vvar at each temperature
bias_params() {
    local file output temperature
    file=$(params bias)
    for output in vcal vth_in_hi vth_in_lo vth_out_hi vth_out_lo; do
        echo "${output}_v = $(value "bias_corner_$corner_temp" "${output}_v")" >> "$file"
    done
    for temperature in -40 27 125; do
        echo "vvar_t${temperature/-/m}_v = $(vvar_at "$temperature")" >> "$file"
    done
    echo "iref_cp_a = $(awk -v i="$(value "bias_corner_$corner_temp" iref_cp_ua)" 'BEGIN { print i * 1e-6 }')" >> "$file"
}
