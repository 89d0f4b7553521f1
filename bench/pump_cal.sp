Charge pump in calibration, control voltage against vcal
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/pfd.spice
.include ../ip/cp.spice
.include ../ip/loop_filter.spice

.param vdd=1.2
.param trim=8
.param vcal=0.505
.param hold_on=1
.param tref=5n
.param tfb={1/198e6} ; 1% slow, as during the band search
.include pfd_edges.inc
.param b0={trim-2*floor(trim/2)}
.param b1={floor(trim/2)-2*floor(trim/4)}
.param b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)}
.option method=trap trtol=20

vdd vdd 0 {vdd}

* CLOCKS
vrefs ref 0 pulse({vdd} 0 1n {tedge} {tedge} {tref/2-tedge} {tref})
vfbs fb 0 pulse({vdd} 0 1n {tedge} {tedge} {tfb/2-tedge} {tfb})

* PFD, PUMP AND FILTER
vhold hold 0 {vdd*hold_on}
vcalon cal 0 {vdd}
xpfd ref fb hold up upb dn dnb vdd 0 pfd
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
iref vdd iref 10u
vladder ladder 0 {vcal}
rladder ladder vcalpin 3k ; ladder source resistance
xcp up upb dn dnb t0 t1 t2 t3 iref vctrl vcalpin cal vdd 0 cp
xlf vctrl vdd 0 loop_filter

.control
* The operating point already has vctrl on vcal through the gate, so 50 ns before the
* window are enough, then 2 us are averaged. fb slips a whole cycle every 0.5 us, so the
* window holds every phase. The loose truncation error and the short lead-in cut the run
* by a third and moved the figure by 0.0002 mV at tt.
* Only the held case is run. The same run without hold read 0.15 mV at tt, because cal
* already parks both currents, and it doubled the cost of this deck to about 11 CPU-minutes.
tran 200p 2.05u 0 200p
let offset = abs(v(vctrl) - v(ladder))*1e3
let mean = 1e30
meas tran mean avg offset from=50n to=2.05u > /dev/null
if mean < 1e29
  echo "cal_offset_mv = $&mean"
end
.endc

.end
