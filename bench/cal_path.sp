Calibration path, resistance from vctrl to the ladder through the cal gate
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../ip/bias.spice
.include ../ip/cp.spice

.param vdd=1.2
.param trim=7
.param itest=2u ; pushed into and then drawn from vctrl, small enough to keep the gate linear
.param b0={trim-2*floor(trim/2)}
.param b1={floor(trim/2)-2*floor(trim/4)}
.param b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)}
.option method=trap
.csparam itest={itest}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.1u 0 0.3u {vdd})

* BIAS AND PUMP
* The pump takes its reference from the bias block, and both currents are parked in the dummy branch.
* The varactor bias bypass is closed, as at start-up.
xbias en en iref_cp ibias_div ibias_buf ibias_win vcal vvar vth_in_hi vth_in_lo vth_out_hi vth_out_lo vdd 0 bias
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcalon cal 0 {vdd}
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
xcp up upb dn dnb t0 t1 t2 t3 iref_cp vctrl vcal cal vdd 0 cp

* LOADS ON THE OTHER BIAS OUTPUTS
xrdiv ibias_div ibias_div 0 0 sg13_lv_nmos w=1u l=0.13u ; divider bias diode
xrbuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=2u l=0.5u ; buffer bias diode
xrwin ibias_win ibias_win 0 0 sg13_lv_nmos w=2u l=2u ; window monitor bias diode

* TEST CURRENT
itest 0 vctrl pwl(0 0 2u 0 2.001u {itest} 2.5u {itest} 2.501u {-itest} 3u {-itest})

.control
tran 2n 3u 0 2n
let high = 1e30
let low = 1e30
meas tran high avg v(vctrl) from=2.3u to=2.5u > /dev/null
meas tran low avg v(vctrl) from=2.8u to=3u > /dev/null
if high < 1e29
  if low < 1e29
    let path = (high - low)/(2*itest)
    echo "cal_path_ohm = $&path"
  end
end
.endc

.end
