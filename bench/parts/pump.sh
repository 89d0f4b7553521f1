# PUMP

pump_grid="0.30 0.575 0.85"
pump_trim=7
pump_slide=1p

# The blocks bench needs the gain near lock and the static offset, which +-20 ps holds at every corner.
# The pump bench judges the gain over the whole +-50 ps.
pump_span=20p

pump_runs() {
    echo pump:spur pump:gain_0.30 pump:gain_0.85 pump:table pump:cal_path pump:filter
}

pump_gain_run() {
    run "pump_gain_$1" bench/pump_gain.sp "vctrl=$1" "trim=$pump_trim" "slide=$pump_slide" "span=$pump_span"
}

# pump_gain_options RUN: the sliding edge of a finished gain run, as pump_measure options
pump_gain_options() {
    echo --col pump --first "$(value "$1" gain_first_s)" --period "$(value "$1" gain_tref_s)" \
        --slide "$(value "$1" gain_slide_s)" --span "$(value "$1" gain_span_s)" --settle "$(value "$1" gain_settle)"
}

# The spur run sits at the static offset that the gain run at mid-range finds, so it follows that run.
pump_spur_run() {
    local offset
    pump_gain_run 0.575
    offset=$("$root/build/bin/pump_measure" offset "$SIGNOFF_DIR/pump_gain_0.575/pump_gain.txt" \
        $(pump_gain_options pump_gain_0.575) | sed -n 's/^static_offset_s = //p')
    [ -n "$offset" ] || fail "no static offset from pump_gain_0.575"
    run pump_spur bench/spur.sp vlock=0.575 "trim=$pump_trim" "offset=$offset"
}

pump_run() {
    case "$1" in
        spur) pump_spur_run ;;
        gain_*) pump_gain_run "${1#gain_}" ;;
        table) run pump_table bench/pump_table.sp ;;
        pump_cal) run pump_cal bench/pump_cal.sp ;;
        cal_path) run pump_cal_path bench/cal_path.sp "trim=$pump_trim" ;;
        filter) run pump_filter bench/filter.sp ;;
        *) fail "no pump run $1" ;;
    esac
}

# pump_table_entry SIDE POINT CODE: a DC current of the table, in A
pump_table_entry() {
    local found
    found=$(sed -n -E "s/^table $1 $2 $3 = ([-+0-9.eE]+) *\$/\\1/p" "$SIGNOFF_DIR/pump_table/run.log" | tail -n 1)
    [ -n "$found" ] || fail "the pump table holds no $1 current at point $2, code $3"
    echo "$found"
}

# pump_gain_measure RUN UP_A DOWN_A: the gain figures of a finished gain run, against its DC currents
pump_gain_measure() {
    local measure_pump=$root/build/bin/pump_measure
    [ -x "$measure_pump" ] || fail "$measure_pump is missing, run make tools"
    "$measure_pump" gain "$SIGNOFF_DIR/$1/pump_gain.txt" $(pump_gain_options "$1") --up "$2" --down "$3" \
        --window 11 --lock 10e-12 --up-col "v(up)" --dn-col "v(dn)" --supply "$SIGNOFF_VDD" ||
        fail "pump_measure gain failed on $1"
}

# pump_gain_figures: the gain runs' figures; sets pump_ratios, pump_lows, pump_highs and pump_reset
pump_gain_figures() {
    local point=1 vctrl figures
    pump_ratios="" pump_lows="" pump_highs="" pump_reset=""
    for vctrl in $pump_grid; do
        figures=$(pump_gain_measure "pump_gain_$vctrl" "$(pump_table_entry up $point $pump_trim)" \
            "$(pump_table_entry dn $point $pump_trim)") || exit 1
        echo "$figures" | sed "s/^/pump_${vctrl}_/" >&2
        pump_ratios="$pump_ratios $(figure <(echo "$figures") gain_ratio)"
        pump_lows="$pump_lows $(figure <(echo "$figures") gain_min)"
        pump_highs="$pump_highs $(figure <(echo "$figures") gain_max)"
        if [ "$vctrl" = 0.575 ]; then
            pump_reset=$(figure <(echo "$figures") reset_s)
            echo "pfd_reset_ps = $(figure <(echo "$figures") reset_ps)"
        fi
        point=$((point + 1))
    done
}

pump_figures() {
    local measure_pump=$root/build/bin/pump_measure file code side point
    pump_gain_figures

    # REFERENCE SPUR
    [ -r "$SIGNOFF_DIR/tuning.txt" ] || fail "no tuning table for the oscillator gain"
    "$measure_pump" spur "$SIGNOFF_DIR/pump_spur/spur.txt" --col "v(vctrl)" --fref "$fref" \
        --from "$(value pump_spur spur_from_s)" --cycles "$(value pump_spur spur_cycles)" \
        --table "$SIGNOFF_DIR/tuning.txt" --target "$target_ghz" --centre 0.575 || fail "pump_measure spur failed"

    # MODEL PARAMETERS
    file=$(params pump)
    echo "pump_vctrl_v = $pump_grid" >> "$file"
    for code in $(seq 0 15); do
        for side in up dn; do
            echo "pump_${side}_trim${code}_a = $(for point in 1 2 3; do pump_table_entry $side $point $code; done | xargs)" >> "$file"
        done
    done
    echo "pump_gain_ratio =$pump_ratios" >> "$file"
    echo "pfd_reset_s = $pump_reset" >> "$file"
    "$measure_pump" filter "$SIGNOFF_DIR/pump_filter/filter.txt" --g g --b b >> "$file" || fail "pump_measure filter failed"
    echo "cal_path_ohm = $(value pump_cal_path cal_path_ohm)" >> "$file"
}

# PUMP BENCH
# The gain over +-50 ps at every control voltage, and the calibration offset, for the project's own rows
pump_bench_run() {
    case "$1" in
        gain_*) pump_gain_run "${1#gain_}" ;;
        table) run pump_table bench/pump_table.sp ;;
        pump_cal) run pump_cal bench/pump_cal.sp ;;
    esac
}

pump_bench() {
    pump_span=50p
    side_by_side pump_bench_run pump_cal gain_0.30 gain_0.575 gain_0.85 table
    pump_gain_figures
    echo "pump_gain_min = $(printf '%s\n' $pump_lows | sort -g | head -n 1)"
    echo "pump_gain_max = $(printf '%s\n' $pump_highs | sort -g | tail -n 1)"
    echo "cal_offset_mv = $(value pump_cal cal_offset_mv)"
}
