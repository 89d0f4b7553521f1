# PUMP

pump_grid="0.30 0.575 0.85"
pump_trim=7

# One slide of the feedback edge on the loop filter, at 2 ps over +-50 ps at every control voltage, serves the
# model's charge table near lock, the project's rows on the pump's gain and memory, and the spur run's offset.
# Beyond it the table closes with streams held at one offset each, out to a whole period, where the PFD
# saturates and the pump's DC current stands. The model runs reach that far in acquisition. A second table,
# from single pulses after hold, serves the first cycle after hold or calibration.
# Every second cycle of the previous release's 1 ps slides gave the same least and greatest slopes within 0.006
# at tt, ss and ff, on a source and on the filter, at half the cost.
charge_step=2p
charge_span=50p # the rows' span, which also holds the static offset, -25 to -28 ps at 0.30 V at ss and ff
# Beyond the reset pulse the charge is nearly proportional to the offset, so three sizes close the table. Six
# sizes 2.2 times apart gave the model the same lock, drift and small-signal figures at tt, ss and ff.
stream_sizes="2.27n 470p 97p"
stream_cycles=4 # the fourth cycle lies within 1% of the fifth at tt, but for the up side at the greatest offset
rest_sizes="0 10p 20p $stream_sizes"
rest_cycles=1 # within 0.1% of 20 cycles at +-50 ps at tt, where one straight from the operating point is 3% short

# The memory row compares the first pulse after 20 cycles under hold with the same offset in the slide.
memory_cycles=20
memory_offset=50p
memory_at=-50e-12,50e-12

pump_runs() {
    echo pump:slide_0.575 pump:slide_0.30 pump:slide_0.85 pump:gain_0.575 pump:gain_0.30 pump:gain_0.85 \
        pump:stream_0.575 pump:stream_0.30 pump:stream_0.85 pump:rest_0.575 pump:rest_0.30 pump:rest_0.85 \
        pump:memory_0.575 pump:memory_0.30 pump:memory_0.85 pump:pump_cal pump:table pump:cal_path pump:filter \
        pump:nodes
}

pump_gain_run() {
    run "pump_gain_$1" bench/pump_gain.sp "vctrl=$1" "trim=$pump_trim" "slide=$charge_step" "span=$charge_span"
}

# slide_options RUN: the sliding edge of a finished gain or charge run, as pump_measure options
slide_options() {
    echo --col pump --first "$(value "$1" gain_first_s)" --period "$(value "$1" gain_tref_s)" \
        --slide "$(value "$1" gain_slide_s)" --span "$(value "$1" gain_span_s)" --settle "$(value "$1" gain_settle)"
}

# tank_cap VCTRL: the tank's capacitance on vctrl in F, from the finished vctrl_cap run of this corner
tank_cap() {
    local found
    found=$("$oscillator_measure" capacitance "$SIGNOFF_DIR/vctrl_cap/ramp.txt" --vctrl "v(vctrl)" --current charging \
        --osc osc --at "$1" --span 0.04 --passes 2 --add-pf 0 --print figures | sed -n 's/^vctrl_cap_pf_1 = //p')
    [ -n "$found" ] || fail "no tank capacitance at $1 V"
    awk -v c="$found" 'BEGIN { print c * 1e-12 }'
}

# charge_slide_run VCTRL SLIDE SPAN: the pump on the filter over a sliding feedback edge
charge_slide_run() {
    run "charge_slide_$1" bench/pump_charge.sp "vctrl=$1" "trim=$pump_trim" "cvctrl=$(tank_cap "$1")" "slide=$2" "span=$3"
}

# size_params SIZE...: the parameters size0, size1 and on of the stream and rest decks, which hold 10
size_params() {
    local k=0 size
    [ $# -le 10 ] || fail "the pulse decks take at most 10 sizes, not $#"
    for size in "$@"; do
        echo "size$k=$size"
        k=$((k + 1))
    done
}

# stream_run VCTRL: the table's streams beyond the slide
stream_run() {
    run "charge_stream_$1" bench/pump_stream.sp "vctrl=$1" "trim=$pump_trim" "cvctrl=$(tank_cap "$1")" \
        "cycles=$stream_cycles" $(size_params $stream_sizes)
}

# rest_run NAME VCTRL CYCLES SIZE...: the first pulse after CYCLES cycles under hold, at minus and plus every size
rest_run() {
    local name=$1 vctrl=$2 cycles=$3
    shift 3
    run "$name" bench/pump_memory.sp "vctrl=$vctrl" "trim=$pump_trim" "cvctrl=$(tank_cap "$vctrl")" "cycles=$cycles" \
        $(size_params "$@")
}

# The spur run sits at the static offset of the pump on the filter at mid-range, so it follows that run.
pump_spur_run() {
    local offset
    charge_slide_run 0.575 "$charge_step" "$charge_span"
    offset=$("$root/build/bin/pump_measure" offset "$SIGNOFF_DIR/charge_slide_0.575/pump_charge.txt" \
        $(slide_options charge_slide_0.575) | sed -n 's/^static_offset_s = //p')
    [ -n "$offset" ] || fail "no static offset from charge_slide_0.575"
    run pump_spur bench/spur.sp vlock=0.575 "trim=$pump_trim" "offset=$offset"
}

pump_run() {
    case "$1" in
        slide_0.575) pump_spur_run ;;
        slide_*) charge_slide_run "${1#slide_}" "$charge_step" "$charge_span" ;;
        gain_*) pump_gain_run "${1#gain_}" ;;
        stream_*) stream_run "${1#stream_}" ;;
        rest_*) rest_run "charge_rest_${1#rest_}" "${1#rest_}" "$rest_cycles" $rest_sizes ;;
        memory_*) rest_run "memory_${1#memory_}" "${1#memory_}" "$memory_cycles" "$memory_offset" ;;
        table) run pump_table bench/pump_table.sp ;;
        pump_cal) run pump_cal bench/pump_cal.sp ;;
        cal_path) run pump_cal_path bench/cal_path.sp "trim=$pump_trim" ;;
        filter) run pump_filter bench/filter.sp ;;
        nodes) run cp_nodes bench/cp_nodes.sp "trim=$pump_trim" ;;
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

# gain_window RUN: the cycles of a finished slide that span 10 ps, at least three
gain_window() {
    awk -v s="$(value "$1" gain_slide_s)" 'BEGIN { n = int(10e-12 / s + 1.5); print (n < 3) ? 3 : n }'
}

# pump_gain_measure RUN FILE UP_A DOWN_A: the gain figures of a finished slide, against its DC currents. A slide on the
# filter also prints each window's mean vctrl.
pump_gain_measure() {
    local measure_pump=$root/build/bin/pump_measure vctrl=()
    [ -x "$measure_pump" ] || fail "$measure_pump is missing, run make tools"
    [ "$2" = pump_charge.txt ] && vctrl=(--vctrl "v(vctrl)")
    "$measure_pump" gain "$SIGNOFF_DIR/$1/$2" $(slide_options "$1") --up "$3" --down "$4" \
        --window "$(gain_window "$1")" --lock 10e-12 --up-col "v(up)" --dn-col "v(dn)" --supply "$SIGNOFF_VDD" "${vctrl[@]}" ||
        fail "pump_measure gain failed on $1"
}

# charge_table VCTRL UP_A DOWN_A [STREAM_RUN]: the model's charge table at VCTRL, lines offset_s and charge_s, from the
# slide and any streams beyond it, which close it with the saturated PFD at a whole period
charge_table() {
    local streams=()
    [ $# -ge 4 ] && streams=(--stream "$SIGNOFF_DIR/$4/run.log")
    "$root/build/bin/pump_measure" table "$SIGNOFF_DIR/charge_slide_$1/pump_charge.txt" \
        $(slide_options "charge_slide_$1") "${streams[@]}" --up "$2" --down "$3" || fail "pump_measure table failed at $1 V"
}

# rest_table RUN UP_A DOWN_A [PERIOD_S]: the table of a finished rest_run, lines offset_s and charge_s, closed with the
# saturated PFD at PERIOD_S when it is given
rest_table() {
    local period=()
    [ $# -ge 4 ] && period=(--period "$4")
    "$root/build/bin/pump_measure" rest "$SIGNOFF_DIR/$1/run.log" "${period[@]}" --up "$2" --down "$3" ||
        fail "pump_measure rest failed on $1"
}

# memory_figure SLIDE_RUN REST_RUN OFFSETS: pump_memory_pct of the rest pulses at OFFSETS (s, comma-separated)
# against the slide's cycles there, with each point on stderr
memory_figure() {
    "$root/build/bin/pump_measure" memory "$SIGNOFF_DIR/$1/pump_charge.txt" $(slide_options "$1") --vctrl "v(vctrl)" \
        --rest "$SIGNOFF_DIR/$2/run.log" --at "$3" || fail "pump_measure memory failed on $1 and $2"
}

# loop_rest_runs VLOCK: for the loop bench, the rest table at its lock voltage over its +-160 ps slide, and the
# memory points at +-150 ps after 20 cycles under hold
loop_rest_runs() {
    rest_run "charge_rest_$1" "$1" "$rest_cycles" 0 20p 50p 100p 150p 160p
    rest_run "memory_$1" "$1" "$memory_cycles" 150p
}

# gain_figures KIND FILE: the gain figures of the slides pump_gain_V (on a source) or charge_slide_V (on the filter)
# at every point of the grid; sets gain_lows, gain_highs, and gain_reset from mid-range
gain_figures() {
    local point=1 vctrl figures
    gain_lows="" gain_highs="" gain_reset=""
    for vctrl in $pump_grid; do
        figures=$(pump_gain_measure "$1_$vctrl" "$2" "$(pump_table_entry up $point $pump_trim)" \
            "$(pump_table_entry dn $point $pump_trim)") || exit 1
        echo "$figures" | sed "s/^/$1_${vctrl}_/" >&2
        gain_lows="$gain_lows $(figure <(echo "$figures") gain_min)"
        gain_highs="$gain_highs $(figure <(echo "$figures") gain_max)"
        [ "$vctrl" = 0.575 ] && gain_reset=$(figure <(echo "$figures") reset_s)
        point=$((point + 1))
    done
}

pump_figures() {
    local measure_pump=$root/build/bin/pump_measure file code side point vctrl table up down offsets="" rest_offsets=""
    local figures memory_pcts=""

    # GAIN AND MEMORY
    gain_figures pump_gain pump_gain.txt
    echo "pump_gain_min = $(printf '%s\n' $gain_lows | sort -g | head -n 1)"
    echo "pump_gain_max = $(printf '%s\n' $gain_highs | sort -g | tail -n 1)"
    gain_figures charge_slide pump_charge.txt
    echo "pump_loop_gain_min = $(printf '%s\n' $gain_lows | sort -g | head -n 1)"
    echo "pump_loop_gain_max = $(printf '%s\n' $gain_highs | sort -g | tail -n 1)"
    echo "pfd_reset_ps = $(awk -v r="$gain_reset" 'BEGIN { print r * 1e12 }')"
    for vctrl in $pump_grid; do
        figures=$(memory_figure "charge_slide_$vctrl" "memory_$vctrl" "$memory_at") || exit 1
        memory_pcts="$memory_pcts $(figure <(echo "$figures") pump_memory_pct)"
    done
    echo "pump_memory_pct = $(printf '%s\n' $memory_pcts | sort -g | tail -n 1)"
    echo "cal_offset_mv = $(value pump_cal cal_offset_mv)"
    echo "switched_up_ff = $(value cp_nodes switched_up_ff)"
    echo "switched_down_ff = $(value cp_nodes switched_down_ff)"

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
    echo "pump_iref_a = $(value pump_table pump_iref_a)" >> "$file"
    echo "pump_charge_vctrl_v = $pump_grid" >> "$file"
    echo "pump_rest_vctrl_v = $pump_grid" >> "$file"
    point=1
    for vctrl in $pump_grid; do
        up=$(pump_table_entry up $point $pump_trim)
        down=$(pump_table_entry dn $point $pump_trim)
        table=$(charge_table "$vctrl" "$up" "$down" "charge_stream_$vctrl") || exit 1
        [ -z "$offsets" ] && offsets=$(echo "$table" | sed -n 's/^offset_s = //p') && echo "pump_charge_offset_s = $offsets" >> "$file"
        [ "$(echo "$table" | sed -n 's/^offset_s = //p')" = "$offsets" ] || fail "the charge tables' offsets differ at $vctrl V"
        echo "$table" | sed -n "s/^charge_s = /pump_charge_s_$point = /p" >> "$file"
        table=$(rest_table "charge_rest_$vctrl" "$up" "$down" "$(value "charge_slide_$vctrl" gain_tref_s)") || exit 1
        [ -z "$rest_offsets" ] && rest_offsets=$(echo "$table" | sed -n 's/^offset_s = //p') &&
            echo "pump_rest_offset_s = $rest_offsets" >> "$file"
        [ "$(echo "$table" | sed -n 's/^offset_s = //p')" = "$rest_offsets" ] || fail "the rest tables' offsets differ at $vctrl V"
        echo "$table" | sed -n "s/^charge_s = /pump_rest_s_$point = /p" >> "$file"
        point=$((point + 1))
    done
    echo "pfd_reset_s = $gain_reset" >> "$file"
    "$measure_pump" filter "$SIGNOFF_DIR/pump_filter/filter.txt" --g g --b b >> "$file" || fail "pump_measure filter failed"
    echo "cal_path_ohm = $(value pump_cal_path cal_path_ohm)" >> "$file"
}
