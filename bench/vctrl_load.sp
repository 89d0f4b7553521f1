Timba capacitance on vctrl of the idle pump and the window monitor input
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/cp.spice
.include ../ip/window_monitor.spice

.param vdd=1.2
.param trim=7 vpoint=0.575 ftest=20e6
.param v1=0.30 v2=0.575 v3=0.85
.option method=trap

* The tank's share is measured with it oscillating (vctrl_cap.sp). These blocks hold still while the
* loop is locked, so their share is the small-signal admittance at their operating point.

* SUPPLIES
vdd vdd 0 {vdd}
vctrl vctrl 0 dc {vpoint} ac 1

* IDLE PUMP
* Up and down off, cal off, the trim of the loop bench, and vcal from the ladder's 3 kohm.
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3 t3 0 {vdd*floor(trim/8)}
vcal cal 0 0
vcalsource vcalsource 0 0.505
rcal vcalsource vcal 3k
iref vdd iref 10u
xcp up upb dn dnb t0 t1 t2 t3 iref vctrl vcal cal vdd 0 cp

* WINDOW MONITOR
vinner inner 0 {vdd}
vthih vth_in_hi 0 0.68
vthil vth_in_lo 0 0.47
vthoh vth_out_hi 0 0.82
vthol vth_out_lo 0 0.33
iwin vdd ibias_win 10u
xwin vctrl inner hi lo ibias_win vth_in_hi vth_in_lo vth_out_hi vth_out_lo vdd 0 window_monitor

.csparam ftest={ftest}
.csparam v1={v1}
.csparam v2={v2}
.csparam v3={v3}
.control
let points = vector(3)
let points[0] = v1
let points[1] = v2
let points[2] = v3
let k = 0
while k lt 3
  let vpoint = points[k]
  alterparam vpoint = $&vpoint
  reset
  ac lin 1 $&ftest $&ftest
  let admittance = -i(vctrl)
  let capacitance = imag(admittance)/(2*pi*ftest)*1e12
  let index = k + 1
  echo "load_vctrl_v_$&index = $&vpoint"
  echo "load_cap_pf_$&index = $&capacitance"
  destroy all
  let k = k + 1
end
.endc
.end
