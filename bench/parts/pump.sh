# PUMP

pump_runs() { echo pump:pump_cal; }

pump_run() {
    case "$1" in
        pump_cal) run pump_cal bench/pump_cal.sp ;;
        *) fail "no pump run $1" ;;
    esac
}

pump_figures() {
    echo "cal_offset_mv = $(value pump_cal cal_offset_mv)"
}
