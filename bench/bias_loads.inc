* RECEIVERS
vicp iref_cp icp_in 0
xrcp icp_in icp_in 0 0 sg13_lv_nmos w=6u l=6u ; pump reference diode
vidiv ibias_div idiv_in 0
xrdiv idiv_in idiv_in 0 0 sg13_lv_nmos w=1u l=0.13u ; divider bias diode
xcdiv idiv_in 0 cap_cmim w=10u l=10u
vibuf ibias_buf ibuf_in 0
xrbuf ibuf_in ibuf_in 0 0 sg13_lv_nmos w=2u l=0.5u ; buffer bias diode
viwin ibias_win iwin_in 0
xrwin iwin_in iwin_in 0 0 sg13_lv_nmos w=2u l=2u ; window monitor bias diode

* varactor gate bias resistors, with the tank's coupling capacitors taken to ground
xrvp vvar gp 0 rppd w=0.5u l=4.6u
xrvn vvar gn 0 rppd w=0.5u l=4.6u
xcvp gp 0 cap_cmim w=25u l=25u
xcvn gn 0 cap_cmim w=25u l=25u

* comparator and transmission gate inputs on the taps
xct1 vth_in_hi 0 cap_cmim w=5u l=5u
xct2 vth_in_lo 0 cap_cmim w=5u l=5u
xct3 vth_out_hi 0 cap_cmim w=5u l=5u
xct4 vth_out_lo 0 cap_cmim w=5u l=5u
xct5 vcal 0 cap_cmim w=5u l=5u
