# NOISE SOURCES
# Estimates from .noise at frozen bias points and the oscillator's impulse sensitivity, because the
# simulator has no periodic noise analysis and its devices are silent in a transient.

noise_tool=$root/build/bin/noise_measure
noise_points=16
vvar_step=0.04

noise_runs() { echo noise:vco noise:divider noise:reset noise:pump noise:vvar noise:vvar_low noise:vvar_high; }

noise_run() {
    case "$1" in
        vco) noise_vco ;;
        divider) run noise_divider bench/noise_divider.sp ;;
        reset) run noise_reset bench/noise_reset.sp ;;
        pump) run noise_pump bench/noise_pump.sp ;;
        vvar) run noise_vvar bench/noise_vvar.sp band=8 vctrl=0.575 ;;
        vvar_low) vvar_band "$1" -0.5 ;;
        vvar_high) vvar_band "$1" 0.5 ;;
        *) fail "no noise run $1" ;;
    esac
}

# The noise deck's frozen points are read from the kicked run's waveform, so the two run in turn
noise_vco() {
    local folder=$SIGNOFF_DIR/vco_isf
    [ -x "$noise_tool" ] || fail "$noise_tool is missing, run make tools"
    run vco_isf bench/vco_isf.sp "vvar=$vvar_corner"
    "$noise_tool" points "$folder/isf_wave.txt" --log "$folder/run.log" --points "$noise_points" \
        --out "$folder/points.txt" || fail "no frozen points from the kicked run"
    run vco_noise bench/vco_noise.sp "vvar=$vvar_corner" $(cat "$folder/points.txt")
}

# Band 8 at vvar half a step either side of the corner's, at two vctrl points around the lock point
vvar_band() {
    local shifted
    shifted=$(awk -v v="$vvar_corner" -v s="$vvar_step" -v k="$2" 'BEGIN { printf "%.6f", v + k * s }')
    run "$1" bench/vco_band.sp band=8 "vvar=$shifted" vlow=0.55 vhigh=0.60 points=2
}

noise_figures() {
    local file name
    [ -x "$noise_tool" ] || fail "$noise_tool is missing, run make tools"
    "$noise_tool" vco "$SIGNOFF_DIR/vco_isf/isf_wave.txt" --log "$SIGNOFF_DIR/vco_isf/run.log" \
        --noise-log "$SIGNOFF_DIR/vco_noise/run.log" --coil-henry 1e-9 --offset 1e6 --target-hz "${target_ghz}e9" \
        > "$SIGNOFF_DIR/noise_vco.txt" || fail "the oscillator noise estimate failed"
    "$noise_tool" pump "$SIGNOFF_DIR/noise_pump/run.log" --reset-log "$SIGNOFF_DIR/noise_reset/run.log" \
        --fref "$fref" --fit-from 1e4 --white-from 1e7 --white-to 1e8 \
        > "$SIGNOFF_DIR/noise_pump.txt" || fail "the pump noise estimate failed"
    "$noise_tool" divider "$SIGNOFF_DIR/noise_divider/run.log" --fref "$fref" \
        > "$SIGNOFF_DIR/noise_divider.txt" || fail "the divider and PFD noise estimate failed"
    "$noise_tool" vvar "$SIGNOFF_DIR/noise_vvar/run.log" --low-log "$SIGNOFF_DIR/vvar_low/run.log" \
        --high-log "$SIGNOFF_DIR/vvar_high/run.log" --step "$vvar_step" \
        > "$SIGNOFF_DIR/noise_vvar.txt" || fail "the varactor bias noise estimate failed"
    cat "$SIGNOFF_DIR/noise_vco.txt" "$SIGNOFF_DIR/noise_pump.txt" "$SIGNOFF_DIR/noise_divider.txt"
    grep -v '^noise_vvar_[fv]' "$SIGNOFF_DIR/noise_vvar.txt"
    echo "vvar_follow = $(value noise_vvar vvar_follow)"

    file=$(params noise)
    echo "noise_vco_1mhz_dbc = $(figure "$SIGNOFF_DIR/noise_vco.txt" vco_pn_1mhz_dbc)" >> "$file"
    echo "noise_vco_corner_hz = $(figure "$SIGNOFF_DIR/noise_vco.txt" vco_corner_hz)" >> "$file"
    for name in noise_pump_white_a2hz noise_pump_corner_hz; do
        echo "$name = $(figure "$SIGNOFF_DIR/noise_pump.txt" "$name")" >> "$file"
    done
    for name in noise_divider_pfd_s2hz noise_divider_pfd_corner_hz; do
        echo "$name = $(figure "$SIGNOFF_DIR/noise_divider.txt" "$name")" >> "$file"
    done

    # The density at vvar goes in as a table, because the filter behind xriso rolls it off inside the loop's band
    echo "noise_vvar_kvco_ratio = $(figure "$SIGNOFF_DIR/noise_vvar.txt" noise_vvar_kvco_ratio)" >> "$file"
    for name in noise_vvar_f_hz noise_vvar_v2hz; do
        grep -E "^$name = [-+0-9.eE ]+\$" "$SIGNOFF_DIR/noise_vvar.txt" >> "$file" ||
            fail "$SIGNOFF_DIR/noise_vvar.txt holds no $name"
    done
}
