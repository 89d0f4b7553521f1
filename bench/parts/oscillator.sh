# OSCILLATOR, DIVIDER AND BUFFER

vctrl_points="0.30 0.391667 0.483333 0.575 0.666667 0.758333 0.85"

band_run() { run "band$1" bench/vco_band.sp "band=$1" "vvar=$vvar_corner"; }

# band_rows BAND: the band's lines of the tuning table
band_rows() {
    local k=1 v frequency
    for v in $vctrl_points; do
        frequency=$(value "band$1" "freq_ghz_$k")
        echo "$1 $v $frequency"
        k=$((k + 1))
    done
}

startup_run() {
    local band=${1%_*} temperature=${1#*_} vvar
    vvar=$(vvar_at "$temperature")
    run "startup_$1" bench/vco_startup.sp "band=$band" "vvar=$vvar" "temp=$temperature" tstop=60n
}

# Start-up of bands 0 and 15 at the corner's temperature and both extremes
startup_cases() {
    local band temperature
    for band in 0 15; do
        for temperature in -40 27 125; do
            [ "$temperature" = 27 ] && [ "$corner_temp" != 27 ] && continue
            echo "${band}_$temperature"
        done
    done
}

oscillator_runs() {
    echo oscillator:divider
    printf 'oscillator:band%s\n' $(seq 0 15)
    startup_cases | sed 's/^/oscillator:startup_/'
    echo oscillator:top oscillator:buffer oscillator:vco_op
}

oscillator_run() {
    case "$1" in
        band*) band_run "${1#band}" ;;
        startup_*) startup_run "${1#startup_}" ;;
        top) run top bench/vco_band.sp band=15 "vvar=$vvar_corner" vlow=0.30 "vhigh=$SIGNOFF_VDD" ;;
        divider) run divider bench/divider.sp ;;
        buffer) run buffer bench/buffer.sp ;;
        vco_op) run vco_op bench/vco_op.sp "vvar=$vvar_corner" ;;
        *) fail "no oscillator run $1" ;;
    esac
}

oscillator_figures() {
    local band case worst=0 startup highest fastest
    for band in $(seq 0 15); do band_rows "$band"; done > "$SIGNOFF_DIR/tuning.txt"
    "$measure" tuning "$SIGNOFF_DIR/tuning.txt" --target "$target_ghz"
    for case in $(startup_cases); do
        startup=$(value "startup_$case" startup_ns)
        worst=$(awk -v a="$worst" -v b="$startup" 'BEGIN { print (b > a) ? b : a }')
    done
    echo "startup_ns = $worst"

    # The divider must count the top band with vctrl at the supply
    highest=$(value top freq_ghz_7)
    fastest=$(value divider fmax_ghz)
    awk -v f="$fastest" -v h="$highest" 'BEGIN { printf "divider_margin_pct = %.3f\n", (f / h - 1) * 100 }'

    echo "output_swing_mvppd = $(value buffer output_swing_mvppd)"
    echo "gm_ratio = $(value vco_op gm_ratio)"
}
