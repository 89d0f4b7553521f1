# LOOP

# Bands that held 6.4 GHz inside the inner thresholds at each corner in recorded runs. The search
# starts there and still walks.
loop_first_band() {
    case "${SIGNOFF_CORNER:-tt}" in
        ss) echo 7 ;;
        ff) echo 11 ;;
        *) echo 8 ;;
    esac
}

# band_ends BAND: the band's frequencies at 0.30 and 0.85 V, from a run of its two end points
band_ends() {
    [ -f "$SIGNOFF_DIR/band$1/run.log" ] || run "band$1" bench/vco_band.sp "band=$1" "vvar=$vvar_corner" points=2
    echo "$(value "band$1" freq_ghz_1) $(value "band$1" "freq_ghz_$(band_last_point "$1")")"
}

band_last_point() { grep -q '^freq_ghz_7 =' "$SIGNOFF_DIR/band$1/run.log" && echo 7 || echo 2; }

# centre_band: the band whose fine range holds the target. The first band gets its whole table,
# the walk only each band's ends, and the band found its whole table if it lacks one.
centre_band() {
    local band step ends
    band=$(loop_first_band)
    band_run "$band"
    for step in 1 2 3 4 5 6; do
        ends=$(band_ends "$band")
        if awk -v t="$target_ghz" -v f="${ends% *}" 'BEGIN { exit !(t < f) }'; then
            band=$((band - 1))
        elif awk -v t="$target_ghz" -v f="${ends#* }" 'BEGIN { exit !(t > f) }'; then
            band=$((band + 1))
        else
            [ "$(band_last_point "$band")" = 7 ] || { rm -rf "${SIGNOFF_DIR:?}/band$band"; band_run "$band"; }
            echo "$band"
            return 0
        fi
        [ "$band" -ge 0 ] && [ "$band" -le 15 ] || fail "no band holds $target_ghz GHz"
    done
    fail "no band found for $target_ghz GHz within six steps"
}

# fit_band: the cubic fit of $band's finished run, and its lock voltage
fit_band() {
    band_rows "$band" > "$SIGNOFF_DIR/centre.txt"
    "$measure" fit "$SIGNOFF_DIR/centre.txt" --band "$band" --target "$target_ghz" > "$SIGNOFF_DIR/fit.txt"
    vlock=$(figure "$SIGNOFF_DIR/fit.txt" vlock_v)
}

# PRE-ROLL AND TEN-CYCLE RUNS
# The pre-roll holds the PFD while the oscillator starts. Its oscillator frequency and mean vctrl over
# the last 2 ns of the hold give the oscillator agreement and a Newton step for the ten-cycle preset.
preroll_figures() {
    "$measure" preroll "$SIGNOFF_DIR/preroll/wave.txt" --osc osc --vctrl "v(x1.vctrl)" --table "$SIGNOFF_DIR/centre.txt" \
        --band "$band" --target "$target_ghz" --preset "$vlock" --from "$(awk -v r="$release" 'BEGIN { print r - 2e-9 }')" \
        --to "$release" > "$SIGNOFF_DIR/preroll.txt"
}

# The first feedback edge comes within a period of the release and the averages end ten periods after it, so the
# run ends 11.5 periods after the release
ten_run() {
    local sign=1
    [ "$1" = lag ] && sign=-1
    run "ten_$1" bench/loop_tran.sp "band=$band" "trim=$trim" "vlock=$(figure "$SIGNOFF_DIR/preroll.txt" preset_vctrl_v)" \
        "kick=$(figure "$SIGNOFF_DIR/preroll.txt" start_kick_v)" "trel=$release" "offset=$(awk -v s="$sign" -v d="$offset" 'BEGIN { print s * d }')" \
        "tstop=$(awk -v r="$release" -v p="$period" 'BEGIN { print r + 11.5 * p }')"
}

# CAPACITANCE ON VCTRL AND PUMP CURRENTS
# The tank's share with the tank oscillating, from its ramp up and back, and the idle pump's and the
# window monitor's from their small-signal admittance
vctrl_cap_run() {
    local loads
    run vctrl_cap bench/vctrl_cap.sp "band=$band" "vvar=$vvar_corner"
    run vctrl_load bench/vctrl_load.sp "trim=$trim" v1=0.30 "v2=$vlock" v3=0.85
    "$oscillator_measure" capacitance "$SIGNOFF_DIR/vctrl_cap/ramp.txt" --vctrl "v(vctrl)" --current charging --osc osc \
        --at "$vlock" --span 0.04 --passes 2 --add-pf 0 --print figures | sed 's/^vctrl_cap_pf_1/tank_cap_pf/' \
        > "$SIGNOFF_DIR/vctrl_cap.txt"
    loads=$(value vctrl_load load_cap_pf_1),$(value vctrl_load load_cap_pf_2),$(value vctrl_load load_cap_pf_3)
    "$oscillator_measure" capacitance "$SIGNOFF_DIR/vctrl_cap/ramp.txt" --vctrl "v(vctrl)" --current charging --osc osc \
        --at "0.30,$vlock,0.85" --span 0.04 --passes 2 --add-pf "$loads" --print params > "$SIGNOFF_DIR/vctrl_cap_params.txt"
}

pump_run_trim() { run "pump_trim$1" bench/pump_current.sp "vctrl=$vlock" "trim=$1"; }

# POOL
# With two jobs the lag run follows the settling run in the second lane, and with three it has a lane
# of its own. Either way it waits for the pre-roll of the first lane.
wait_preroll() {
    while [ ! -s "$SIGNOFF_DIR/preroll.txt" ]; do
        [ -e "$SIGNOFF_DIR/preroll.failed" ] && fail "the pre-roll failed, so the lag run has no preset"
        sleep 5
    done
}

loop_lane() {
    local trim_code
    case "$1" in
        first)
            trap 'touch "$SIGNOFF_DIR/preroll.failed"' EXIT
            run preroll bench/loop_tran.sp "band=$band" "trim=$trim" "vlock=$vlock" kick=0 "trel=$release" "tstop=$release"
            preroll_figures
            trap - EXIT
            ten_run lead
            ;;
        second|blocks)
            vctrl_cap_run
            for trim_code in $(seq 0 15); do pump_run_trim "$trim_code"; done
            loop_model_runs
            run settle bench/loop_settle.sp "trim=$trim" "vlock=$vlock" "dvctrl=$settle_offset" "phase0=$settle_phase" \
                "step2=$small_step" "tstep2=$small_at" "tcheck=$settle_stop" "tstop=$settle_end" "tmax=$settle_step" "cvctrl=$(figure "$SIGNOFF_DIR/vctrl_cap.txt" tank_cap_pf)p" "${fit[@]}"
            if [ "$1" = second ]; then
                wait_preroll
                ten_run lag
            fi
            ;;
        lag)
            wait_preroll
            ten_run lag
            ;;
    esac
}

loop() {
    local case sign before after from to first_fb low high block
    local -A correction
    bias_run "corner_$corner_temp"
    vvar_corner=$(vvar_at "$corner_temp")
    band=$(centre_band)
    fit_band

    # As the window monitor will: one band step when the lock voltage is outside the inner thresholds
    step=$(awk -v v="$vlock" 'BEGIN { print (v > 0.68) ? 1 : (v < 0.47) ? -1 : 0 }')
    if [ "$step" != 0 ] && [ $((band + step)) -ge 0 ] && [ $((band + step)) -le 15 ]; then
        band=$((band + step))
        rm -rf "${SIGNOFF_DIR:?}/band$band"
        band_run "$band"
        fit_band
    fi
    grep -E '^(band|vlock_v|kvco_mhz_per_v|kvco_spread_pct) =' "$SIGNOFF_DIR/fit.txt" | sed 's/^band =/lock_band =/'
    fit=()
    for term in 0 1 2 3; do
        fit+=("fit_c$term=$(figure "$SIGNOFF_DIR/fit.txt" "fit_c$term")")
    done
    trim=7
    release=12e-9
    period=5e-9
    offset=150e-12
    settle_offset=0.03
    settle_phase=0.02
    settle_stop=1.4e-6
    settle_step=20e-12
    small_step=50e-12
    small_at=1.4025e-6
    settle_end=1.5e-6
    level=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

    rm -f "$SIGNOFF_DIR/preroll.txt" "$SIGNOFF_DIR/preroll.failed"
    if [ "$jobs" -ge 3 ]; then
        side_by_side loop_lane first lag blocks
    elif [ "$jobs" -ge 2 ]; then
        side_by_side loop_lane first second
    else
        loop_lane first
        loop_lane second
    fi
    grep -E '^(oscillator_agreement_pct|preroll_frequency_hz|preroll_vctrl_v|table_frequency_hz|preset_vctrl_v|start_kick_v) =' "$SIGNOFF_DIR/preroll.txt"
    echo "tank_cap_pf = $(figure "$SIGNOFF_DIR/vctrl_cap.txt" tank_cap_pf)"

    # SETTLING RUN
    "$measure" settle "$SIGNOFF_DIR/settle/settle.txt" --ref "v(ref)" --fb "v(fb)" --level "$level" \
        --fref "$fref" --end "$settle_stop" --freq-window 1e-6 --cycles 20
    echo "settle_window_out_ns = $(value settle settle_window_out_ns)"

    # TEN CYCLES ON TRANSISTORS
    # The PFD's input edges: the slower of the two runs' rise times, and the larger alternation of their periods
    low=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print 0.2 * v }')
    high=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print 0.8 * v }')
    for case in lead lag; do
        "$measure" edges "$SIGNOFF_DIR/ten_$case/wave.txt" --fb "v(x1.fb)" --ref "v(x1.refb)" --low "$low" --high "$high" \
            --level "$level" --from "$release" > "$SIGNOFF_DIR/edges_$case.txt" || fail "no edges in the $case run"
        sed "s/^/${case}_/" "$SIGNOFF_DIR/edges_$case.txt"
    done
    # The benches that drive the PFD from sources take edge_benches_ps, picked by the supply
    cat "$SIGNOFF_DIR"/edges_{lead,lag}.txt | awk -F' = ' -v deck="$(value ten_lead edge_benches_ps)" '
        $1 == "fb_edge_ps" && $2 > edge { edge = $2 }
        $1 ~ /_edge_ps$/ { error = 100 * ($2 / deck - 1); if (error < 0) error = -error; if (error > miss) miss = error }
        $1 ~ /_alternation_ps$/ && $2 > alternation { alternation = $2 }
        END { printf "fb_edge_ps = %g\nedge_alternation_ps = %g\nedge_benches_ps = %g\nedge_benches_pct = %g\n", edge, alternation, deck, miss }'

    # vctrl is averaged over the feedback cycle before the first reference edge after the release,
    # which stops 0.2 ns short of the first feedback edge, and over the ten whole cycles after it.
    for case in lead lag; do
        sign=1
        [ "$case" = lag ] && sign=-1
        wave=$SIGNOFF_DIR/ten_$case/wave.txt
        first_fb=$(value "ten_$case" tfb)
        "$measure" count "$wave" --fb "v(x1.fb)" --osc osc --level "$level" --osc-level 0 --from "$release" --cycles 10 |
            sed 's/^vco_cycles/tran_vco_cycles/'
        from=$(awk -v t="$first_fb" -v p="$period" 'BEGIN { print t - p }')
        to=$(awk -v t="$first_fb" 'BEGIN { print t - 0.2e-9 }')
        before=$("$measure" average "$wave" --col "v(x1.vctrl)" --from "$from" --to "$to")
        to=$(awk -v t="$first_fb" -v p="$period" 'BEGIN { print t + 10 * p }')
        after=$("$measure" average "$wave" --col "v(x1.vctrl)" --from "$first_fb" --to "$to")
        correction[$case]=$(awk -v s="$sign" -v b="${before##*= }" -v a="${after##*= }" 'BEGIN { printf "%.4f", s * (a - b) * 1000 }')
        echo "tran_correction_mv = ${correction[$case]}"
        if [ "$case" = lead ]; then
            "$measure" power "$wave" --current supply --vdd "$SIGNOFF_VDD" --from "$first_fb" --to "$to"
            for block in bias oscillator output_buffer divider clocks detector pump window; do
                "$measure" power "$wave" --current "$block" --vdd "$SIGNOFF_VDD" --from "$first_fb" --to "$to" |
                    sed "s/^power_mw/power_${block}_mw/"
            done
        fi
    done

    loop_model
}

# MODEL COMPARISON
# The model's parameters from this bench's own runs: the locked band's table, the pump at the lock voltage, its
# charge on the filter against offset with the reset pulse, the calibration path, the band's start-up, the filter
# and the capacitance on vctrl. The model then takes the settling run's two starts and the ten-cycle runs' starts,
# whose largest offset is 150 ps. The charge comes from the slide, a stream of pulses, and the first cycle after
# hold from single pulses after hold over the same span.
loop_model_runs() {
    # A table of every second point of a 2 ps slide moved the model's corrections by under 0.01 mV, and 5 ps
    # still gives cycles at +-150 ps for the memory row
    charge_slide_run "$vlock" 5p 160p
    loop_rest_runs "$vlock"
    run pump_cal_path bench/cal_path.sp "trim=$trim"
    startup_run "${band}_$corner_temp"
}

loop_params() {
    local file k output gain up down table memory
    file=$(params loop)
    for output in vcal vth_in_hi vth_in_lo vth_out_hi vth_out_lo; do
        echo "${output}_v = $(value "bias_corner_$corner_temp" "${output}_v")" >> "$file"
    done
    "$oscillator_measure" tuning "$SIGNOFF_DIR/centre.txt" --temp "$corner_temp" --bands "$band" --grid yes >> "$file"
    echo "iref_cp_a = $(awk -v i="$(value "bias_corner_$corner_temp" iref_cp_ua)" 'BEGIN { print i * 1e-6 }')" >> "$file"
    echo "pump_iref_a = $(value "pump_trim$trim" pump_iref_a)" >> "$file"
    echo "pump_vctrl_v = $vlock" >> "$file"
    for k in $(seq 0 15); do
        echo "pump_up_trim${k}_a = $(awk -v i="$(value "pump_trim$k" icp_up_ua)" 'BEGIN { print i * 1e-6 }')" >> "$file"
        echo "pump_dn_trim${k}_a = $(awk -v i="$(value "pump_trim$k" icp_dn_ua)" 'BEGIN { print i * 1e-6 }')" >> "$file"
    done
    up=$(awk -v i="$(value "pump_trim$trim" icp_up_ua)" 'BEGIN { print i * 1e-6 }')
    down=$(awk -v i="$(value "pump_trim$trim" icp_dn_ua)" 'BEGIN { print i * 1e-6 }')
    gain=$(pump_gain_measure "charge_slide_$vlock" pump_charge.txt "$up" "$down") || exit 1
    echo "$gain" | sed 's/^/loop_pump_/' >&2
    static_offset=$(awk -v p="$(figure <(echo "$gain") static_offset_ps)" 'BEGIN { print p * 1e-12 }')
    table=$(charge_table "$vlock" "$up" "$down") || exit 1
    echo "pump_charge_vctrl_v = $vlock" >> "$file"
    echo "$table" | sed -e 's/^offset_s = /pump_charge_offset_s = /' -e 's/^charge_s = /pump_charge_s_1 = /' >> "$file"
    table=$(rest_table "charge_rest_$vlock" "$up" "$down") || exit 1
    echo "pump_rest_vctrl_v = $vlock" >> "$file"
    echo "$table" | sed -e 's/^offset_s = /pump_rest_offset_s = /' -e 's/^charge_s = /pump_rest_s_1 = /' >> "$file"
    memory=$(memory_figure "charge_slide_$vlock" "memory_$vlock" -150e-12,150e-12) || exit 1
    echo "pump_memory_lock_pct = $(figure <(echo "$memory") pump_memory_pct)"
    echo "pfd_reset_s = $(figure <(echo "$gain") reset_s)" >> "$file"
    echo "cal_path_ohm = $(value pump_cal_path cal_path_ohm)" >> "$file"
    echo "startup_s = $(value "startup_${band}_$corner_temp" startup_s)" >> "$file"
    for output in filter_r_ohm filter_c1_f; do
        echo "$output = $(value settle "$output")" >> "$file"
    done
    echo "filter_c2_f = 0" >> "$file"
    cat "$SIGNOFF_DIR/vctrl_cap_params.txt" >> "$file"
}

# held_mean CASE COLUMN: the mean of a column of a ten-cycle run from 2.5 to 1.5 ns before the release
held_mean() {
    "$measure" average "$SIGNOFF_DIR/ten_$1/wave.txt" --col "$2" --from "$(awk -v r="$release" 'BEGIN { print r - 2.5e-9 }')" \
        --to "$(awk -v r="$release" 'BEGIN { print r - 1.5e-9 }')" | sed -n 's/^average = //p'
}

# loop_model: model_error_pct, from the settling run's two starts and the two ten-cycle starts
loop_model() {
    local model=$root/build/bin/timba_model phase_step model_start case sign c1_offset
    loop_params
    [ -x "$model" ] || fail "$model is missing, run make tools"
    phase_step=$(awk -v p="$settle_phase" -v f="$fref" 'BEGIN { print p / f }')

    # The settling deck sets its phase at t = 0, and the 30 mV drift and the reference's own delay move it by the
    # first edge. The model starts from the transistors' first phase error at the same distance from its own
    # settled error (the pump's static offset), as the reference less the feedback edge.
    "$measure" start "$SIGNOFF_DIR/settle/settle.txt" --ref "v(ref)" --fb "v(fb)" --level "$level" --fref "$fref" \
        --from 2e-9 --end "$settle_stop" --cycles 20 > "$SIGNOFF_DIR/settle_start.txt" || fail "no start of the settling run"
    model_start=$(awk -v e="$(figure "$SIGNOFF_DIR/settle_start.txt" start_error_s)" \
        -v s="$(figure "$SIGNOFF_DIR/settle_start.txt" settled_error_s)" -v p="$static_offset" \
        'BEGIN { print -(p + e - s) }')
    echo "model_start_ps = $(awk -v m="$model_start" 'BEGIN { print m * 1e12 }')"
    "$model" step "$SIGNOFF_DIR/params" --temp "$corner_temp" --band "$band" --trim "$trim" --vlock "$vlock" \
        --phase-step "$model_start" --freq-offset-v "$settle_offset" --second-step "$small_step" --second-at "$small_at" \
        --out "$SIGNOFF_DIR/model_step.txt" > "$SIGNOFF_DIR/model_step.log" || fail "the model's phase step failed"
    # The oscillator's start-up kick leaves vctrl above C1 at the release, and vctrl relaxes through R over the first
    # cycles. The model starts 2 ns before its release with the difference that the transistors had at that time.
    for case in lead lag; do
        sign=1
        [ "$case" = lag ] && sign=-1
        c1_offset=$(awk -v v="$(held_mean "$case" "v(x1.vctrl)")" -v z="$(held_mean "$case" "v(x1.xlf.zero)")" \
            'BEGIN { if (v == "" || z == "") exit 1; print v - z }') ||
            fail "no vctrl or C1 voltage before the release of ten_$case"
        echo "ten_${case}_c1_offset_mv = $(awk -v d="$c1_offset" 'BEGIN { print d * 1e3 }')"
        "$model" correction "$SIGNOFF_DIR/params" --temp "$corner_temp" --band "$band" --trim "$trim" \
            --target-ghz "$target_ghz" --offset "$(awk -v s="$sign" -v d="$offset" 'BEGIN { print s * d }')" --cycles 10 \
            --c1-offset-v "$c1_offset" --out "$SIGNOFF_DIR/model_$case.wave" > "$SIGNOFF_DIR/model_$case.txt" ||
            fail "the model's $case correction failed"
        echo "model_correction_${case}_mv = $(figure "$SIGNOFF_DIR/model_$case.txt" model_correction_mv)"
    done
    "$measure" compare "$SIGNOFF_DIR/settle/settle.txt" --ref "v(ref)" --fb "v(fb)" --level "$level" --fref "$fref" \
        --from 2e-9 --model "$SIGNOFF_DIR/model_step.txt" --step "$phase_step" --final-cycles 20 --second-at "$small_at" \
        --cycles 3 --lead "$SIGNOFF_DIR/ten_lead/wave.txt" --lead-model "$SIGNOFF_DIR/model_lead.wave" \
        --lag "$SIGNOFF_DIR/ten_lag/wave.txt" --lag-model "$SIGNOFF_DIR/model_lag.wave" --ten-ref "v(x1.refb)" \
        --ten-fb "v(x1.fb)" --ten-from "$release"
}
