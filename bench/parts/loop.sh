# LOOP

# centre_band: the band whose fine range holds the target, walking from the middle code
centre_band() {
    local band=8 step low high
    for step in 1 2 3 4 5 6; do
        band_run "$band"
        low=$(value "band$band" freq_ghz_1)
        high=$(value "band$band" freq_ghz_7)
        if awk -v t="$target_ghz" -v f="$low" 'BEGIN { exit !(t < f) }'; then
            band=$((band - 1))
        elif awk -v t="$target_ghz" -v f="$high" 'BEGIN { exit !(t > f) }'; then
            band=$((band + 1))
        else
            echo "$band"
            return 0
        fi
        [ "$band" -ge 0 ] && [ "$band" -le 15 ] || fail "no band holds $target_ghz GHz"
    done
    fail "no band found for $target_ghz GHz within six steps"
}

# ten_run lead|lag: ten reference cycles from hold release, ref ahead of or behind fb
ten_run() {
    local sign=1 start
    [ "$1" = lag ] && sign=-1
    start=$(awk -v t="$first_fb" -v s="$sign" -v d="$offset" -v p="$period" 'BEGIN { x = t - s * d - 15e-12; x -= p * int(x / p); print x }')
    run "ten_$1" bench/loop_tran.sp "band=$band" "trim=$trim" "vlock=$vlock" "trel=$release" "tref=$start" "tstop=$ten_stop"
}

# The pre-roll finds the first feedback edge after hold falls. The two runs then place the
# reference edge 150 ps ahead of it or behind it; until hold falls both runs are the pre-roll.
transistor_runs() {
    local running kvco
    run preroll bench/loop_tran.sp "band=$band" "trim=$trim" "vlock=$vlock" "trel=$release" "tstop=$(awk -v r="$release" -v p="$period" 'BEGIN { print r + 1e-9 + 1.2 * p }')"
    first_fb=$(value preroll tfb)

    # The tuning table comes from the oscillator bench, whose loads differ slightly from the loop's.
    # One Newton step on the oscillator's frequency in the pre-roll, under hold, presets the filter.
    running=$("$measure" frequency "$SIGNOFF_DIR/preroll/wave.txt" --col osc --level 0 \
        --from "$(awk -v r="$release" 'BEGIN { print r - 5e-9 }')" --to "$release")
    kvco=$(figure "$SIGNOFF_DIR/fit.txt" kvco_mhz_per_v)
    vlock=$(awk -v v="$vlock" -v f="${running##*= }" -v t="$target_ghz" -v k="$kvco" 'BEGIN { print v + (t * 1e9 - f) / (k * 1e6) }')
    echo "$vlock" > "$SIGNOFF_DIR/preset.txt"
    ten_stop=$(awk -v t="$first_fb" -v p="$period" 'BEGIN { print t + 10.5 * p }')
    side_by_side ten_run lead lag
}

loop_run() {
    case "$1" in
        settle) run settle bench/loop_settle.sp "trim=$trim" "vlock=$vlock" "phase0=0.02" "tstop=2u" "tsave=0" "${fit[@]}" ;;
        transistors) transistor_runs ;;
    esac
}

# fit_band: the cubic fit of $band's finished run, and its lock voltage
fit_band() {
    band_rows "$band" > "$SIGNOFF_DIR/centre.txt"
    "$measure" fit "$SIGNOFF_DIR/centre.txt" --band "$band" --target "$target_ghz" > "$SIGNOFF_DIR/fit.txt"
    vlock=$(figure "$SIGNOFF_DIR/fit.txt" vlock_v)
}

loop() {
    local level term coefficient case sign before after from to
    bias_run "corner_$corner_temp"
    vvar_corner=$(vvar_at "$corner_temp")
    band=$(centre_band)
    fit_band

    # As the window monitor will: one band step when the lock voltage is outside the inner thresholds
    step=$(awk -v v="$vlock" 'BEGIN { print (v > 0.68) ? 1 : (v < 0.47) ? -1 : 0 }')
    if [ "$step" != 0 ] && [ $((band + step)) -ge 0 ] && [ $((band + step)) -le 15 ]; then
        band=$((band + step))
        band_run "$band"
        fit_band
    fi
    grep -E '^(band|vlock_v|kvco_mhz_per_v|kvco_spread_pct) =' "$SIGNOFF_DIR/fit.txt" | sed 's/^band =/lock_band =/'
    fit=()
    for term in 0 1 2 3; do
        coefficient=$(figure "$SIGNOFF_DIR/fit.txt" "fit_c$term")
        fit+=("fit_c$term=$coefficient")
    done
    trim=7
    release=12e-9
    period=5e-9
    offset=150e-12
    level=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

    # The settling run and the transistor runs are independent
    side_by_side loop_run settle transistors
    vlock=$(cat "$SIGNOFF_DIR/preset.txt")
    echo "preset_vctrl_v = $vlock"

    # SETTLING RUN
    "$measure" settle "$SIGNOFF_DIR/settle/settle.txt" --ref "v(ref)" --fb "v(fb)" --level "$level" \
        --fref "$fref" --end 2e-6 --freq-window 1e-6 --cycles 20

    # TEN CYCLES ON TRANSISTORS
    # vctrl is averaged over whole feedback cycles: the one before hold falls, and the ten after.
    first_fb=$(value preroll tfb)
    for case in lead lag; do
        sign=1
        [ "$case" = lag ] && sign=-1
        wave=$SIGNOFF_DIR/ten_$case/wave.txt
        "$measure" count "$wave" --fb "v(x1.fb)" --osc osc --level "$level" --osc-level 0 --from "$release" --cycles 10 |
            sed 's/^vco_cycles/tran_vco_cycles/'
        from=$(awk -v t="$first_fb" -v p="$period" 'BEGIN { print t - 2 * p }')
        to=$(awk -v t="$first_fb" -v p="$period" 'BEGIN { print t - p }')
        before=$("$measure" average "$wave" --col "v(x1.vctrl)" --from "$from" --to "$to")
        from=$first_fb
        to=$(awk -v t="$first_fb" -v p="$period" 'BEGIN { print t + 10 * p }')
        after=$("$measure" average "$wave" --col "v(x1.vctrl)" --from "$from" --to "$to")
        awk -v s="$sign" -v b="${before##*= }" -v a="${after##*= }" 'BEGIN { printf "tran_correction_mv = %.4f\n", s * (a - b) * 1000 }'
        if [ "$case" = lead ]; then
            "$measure" power "$wave" --current supply --vdd "$SIGNOFF_VDD" --from "$first_fb" --to "$to"
        fi
    done
}

