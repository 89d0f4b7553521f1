# LOOP MODEL
# Runs after the oscillator, pump and noise parts have written their parameters at this corner.

model_figures() {
    local tool=$root/build/bin/timba_model calculator=$root/build/bin/timba_loop folder=$SIGNOFF_DIR/params
    local out=$SIGNOFF_DIR/model
    [ -x "$tool" ] || fail "$tool is missing, run make tools"
    [ -x "$calculator" ] || fail "$calculator is missing, run make tools"
    mkdir -p "$out"

    "$tool" keys "$folder" || fail "the model's parameters in $folder are incomplete"
    "$tool" lock "$folder" --temp "$SIGNOFF_TEMP" --trace "$out/lock_trace.txt" || fail "the model's lock run failed"

    # Both orders of calibration and drift over every target, with the locked points for the small-signal rows
    if ! "$tool" drift "$folder" --lock-points "$out/lock_points.txt" 2> "$out/drift.log"; then
        cat "$out/drift.log" >&2
        fail "the model's drift runs failed"
    fi
    "$calculator" rows "$folder" --lock-points "$out/lock_points.txt" --ref-floor-dbc -150 \
        --trim-table "$root/rtl/timba_trim_table.svh" --temp "$SIGNOFF_TEMP" ||
        fail "the small-signal rows failed"
}
