# Sourced by the synthetic parameter scripts. charge_table NAME: the pump's charge table pump_NAME_* at 0.30, 0.575
# and 0.85 V, a slope of one DC current and a static offset of 5 ps, from -5 to 5 ns at 1 ps steps within 50 ps and
# 50 ps beyond. The stream (charge) and the first cycle after hold (rest) get the same table.
charge_table() {
    echo "pump_$1_vctrl_v = 0.30 0.575 0.85"
    awk -v name="$1" 'BEGIN {
        for (ps = -5000; ps < -50; ps += 50) offsets[n++] = ps
        for (ps = -50; ps < 50; ps++) offsets[n++] = ps
        for (ps = 50; ps <= 5000; ps += 50) offsets[n++] = ps
        line = "pump_" name "_offset_s ="
        for (i = 0; i < n; i++) line = line sprintf(" %.6e", offsets[i] * 1e-12)
        print line
        for (point = 1; point <= 3; point++) {
            line = "pump_" name "_s_" point " ="
            for (i = 0; i < n; i++) line = line sprintf(" %.6e", (offsets[i] - 5) * 1e-12)
            print line
        }
    }'
}
