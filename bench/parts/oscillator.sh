# OSCILLATOR, DIVIDER AND BUFFER

# Bands simulated on the whole vctrl grid. The others are simulated at the grid's two ends, which
# is all that the range and overlap rows judge, and their inner points come from the 1/f^2
# capacitance relation with the full bands' shapes.
full_bands="0 8 15"
extreme_full_bands="8"
oscillator_measure=$root/build/bin/oscillator_measure

is_full() { case " $2 " in *" $1 "*) return 0 ;; esac; return 1; }

other_extremes() {
    local temperature
    for temperature in -40 125; do
        [ "$temperature" != "$corner_temp" ] && echo "$temperature"
    done
    return 0
}

# band_run BAND: the whole grid at the corner, 0.30 to 0.85 V in 7 points
band_run() { run "band$1" bench/vco_band.sp "band=$1" "vvar=$vvar_corner"; }

# band_rows BAND [RUN]: the band's lines of a tuning table, from RUN (band$BAND by default)
band_rows() {
    local run=${2:-band$1} k=1
    while grep -q "^vctrl_v_$k = " "$SIGNOFF_DIR/$run/run.log"; do
        echo "$1 $(value "$run" "vctrl_v_$k") $(value "$run" "freq_ghz_$k")"
        k=$((k + 1))
    done
    [ "$k" -gt 2 ] || fail "$run printed fewer than two points"
}

# Band 15 also runs up to vctrl at the supply, where the divider must still count.
corner_band_run() {
    local extra=()
    [ "$1" = 15 ] && extra=("vextra=$SIGNOFF_VDD")
    if is_full "$1" "$full_bands"; then
        run "band$1" bench/vco_band.sp "band=$1" "vvar=$vvar_corner" "${extra[@]}"
    else
        run "band$1" bench/vco_band.sp "band=$1" "vvar=$vvar_corner" points=2 "${extra[@]}"
    fi
}

# The model's tables at the other temperature extremes
extreme_run() {
    local band=${1%_*} temperature=${1#*_} points=2
    is_full "$band" "$extreme_full_bands" && points=7
    run "band${band}_$temperature" bench/vco_band.sp "band=$band" "vvar=$(vvar_at "$temperature")" \
        "temp=$temperature" "points=$points"
}

startup_run() {
    local band=${1%_*} temperature=${1#*_}
    run "startup_$1" bench/vco_startup.sp "band=$band" "vvar=$(vvar_at "$temperature")" "temp=$temperature"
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

extreme_cases() {
    local band temperature
    for temperature in $(other_extremes); do
        for band in 0 8 15; do
            echo "${band}_$temperature"
        done
    done
}

# The full bands first, because they take longest
oscillator_runs() {
    local band
    for band in $full_bands; do echo "oscillator:band$band"; done
    extreme_cases | sed 's/^/oscillator:extreme_/'
    startup_cases | sed 's/^/oscillator:startup_/'
    echo oscillator:vctrl_load
    for band in $(seq 0 15); do
        is_full "$band" "$full_bands" || echo "oscillator:band$band"
    done
    echo oscillator:buffer oscillator:vco_op
}

oscillator_run() {
    case "$1" in
        band*) corner_band_run "${1#band}" ;;
        extreme_*) extreme_run "${1#extreme_}" ;;
        startup_*) startup_run "${1#startup_}" ;;
        vctrl_cap) run vctrl_cap bench/vctrl_cap.sp "band=$(loop_first_band)" "vvar=$vvar_corner" ;;
        vctrl_load) run vctrl_load bench/vctrl_load.sp ;;
        buffer) run buffer bench/buffer.sp ;;
        vco_op) run vco_op bench/vco_op.sp "vvar=$vvar_corner" ;;
        *) fail "no oscillator run $1" ;;
    esac
}

# values NAME RUN...: the figure NAME of every RUN
values() {
    local name=$1 run
    shift
    for run in "$@"; do value "$run" "$name"; done
}

# vctrl_capacitance figures|params: the tank's, from its ramp up and back, and the idle pump's and
# the window monitor's, at the points of vctrl_load
vctrl_capacitance() {
    local loads points
    loads=$(values load_cap_pf_1 vctrl_load; values load_cap_pf_2 vctrl_load; values load_cap_pf_3 vctrl_load)
    points=$(values load_vctrl_v_1 vctrl_load; values load_vctrl_v_2 vctrl_load; values load_vctrl_v_3 vctrl_load)
    "$oscillator_measure" capacitance "$SIGNOFF_DIR/vctrl_cap/ramp.txt" --vctrl 'v(vctrl)' --current charging \
        --osc osc --at "$(echo $points | tr ' ' ,)" --span 0.04 --passes 2 --add-pf "$(echo $loads | tr ' ' ,)" \
        --print "$1"
}

oscillator_figures() {
    local band case runs=() starts=() amplitude lowest highest fastest file temperature
    # The rows judge the simulated ends, and later parts read the table filled to the whole grid
    for band in $(seq 0 15); do band_rows "$band"; done > "$SIGNOFF_DIR/tuning_simulated.txt"
    "$measure" tuning "$SIGNOFF_DIR/tuning_simulated.txt" --target "$target_ghz"
    "$oscillator_measure" fill "$SIGNOFF_DIR/tuning_simulated.txt" > "$SIGNOFF_DIR/tuning.txt"

    for case in $(startup_cases); do starts+=("startup_$case"); done
    "$oscillator_measure" largest startup_ns $(values startup_ns "${starts[@]}")

    # The divider is swept from below the lowest band at the smallest tank amplitude of any band run
    for band in $(seq 0 15); do runs+=("band$band"); done
    for case in $(extreme_cases); do runs+=("band$case"); done
    amplitude=$("$oscillator_measure" smallest amp_v $(values amp_v "${runs[@]}"))
    amplitude=${amplitude##*= }
    lowest=$(value band0 freq_ghz_1)
    highest=$(value band15 freq_ghz_extra)
    run divider bench/divider.sp "tankamp=$amplitude" "flowest=${lowest}e9" "fhighest=${highest}e9"
    fastest=$(value divider fmax_ghz)
    echo "divider_amp_v = $amplitude"
    echo "top_frequency_ghz = $highest"
    "$oscillator_measure" margin --fmax "$fastest" --highest "$highest"

    echo "output_swing_mvppd = $(value buffer output_swing_mvppd)"
    echo "gm_ratio = $(value vco_op gm_ratio)"
    vctrl_capacitance figures

    # MODEL PARAMETERS
    file=$(params oscillator)
    "$oscillator_measure" tuning "$SIGNOFF_DIR/tuning_simulated.txt" --temp "$corner_temp" --bands all --grid yes >> "$file"
    for temperature in $(other_extremes); do
        for band in 0 8 15; do band_rows "$band" "band${band}_$temperature"; done > "$SIGNOFF_DIR/tuning_$temperature.txt"
        "$oscillator_measure" tuning "$SIGNOFF_DIR/tuning_$temperature.txt" --temp "$temperature" --bands 0,8,15 \
            --grid no >> "$file"
    done
    vctrl_capacitance params >> "$file"
    "$oscillator_measure" largest startup_s $(values startup_s "${starts[@]}") >> "$file"
}
