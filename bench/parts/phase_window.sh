# PHASE WINDOW
# The lock detector's window either side of the reference edge, from the feedback edge slid across it

phase_window_runs() { echo phase_window:slide; }

phase_window_run() { run phase_window bench/phase_window.sp; }

phase_window_figures() {
    local early late file
    [ "$(value phase_window phase_window_hold_ok)" = 1 ] || fail "the phase window's output was not low under hold"
    early=$(value phase_window phase_window_early_ps)
    late=$(value phase_window phase_window_late_ps)
    echo "phase_window_early_ps = $early"
    echo "phase_window_late_ps = $late"
    awk -v a="$early" -v b="$late" 'BEGIN { printf "phase_window_min_ps = %g\nphase_window_max_ps = %g\n", (a < b ? a : b), (a > b ? a : b) }'
    echo "phase_window_settle_ps = $(value phase_window phase_window_settle_ps)"
    echo "phase_window_current_ua = $(value phase_window phase_window_current_ua)"

    file=$(params phase_window)
    echo "phase_window_early_s = ${early}e-12" >> "$file"
    echo "phase_window_late_s = ${late}e-12" >> "$file"
}
