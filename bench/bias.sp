bias testbench: start-up, reference, ladder, currents and varactor bias
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../ip/bias.spice

.param vdd=1.2
.param t_en=1u
.option method=trap

* SUPPLY AND ENABLE
* en ramps over 0.2 us from t_en, so it crosses half supply at 1.1 us. The varactor bias bypass
* opens 4 us later, as the controller opens it.
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {t_en} 0 {t_en+0.2u} {vdd})
vfast vvar_fast 0 pwl(0 {vdd} {t_en+4.1u} {vdd} {t_en+4.13u} 0)

xdut en vvar_fast iref_cp ibias_div ibias_buf ibias_win vcal vvar vth_in_hi vth_in_lo vth_out_hi vth_out_lo vdd 0 bias

.include bias_loads.inc

* LOOP FILTER RESISTOR
* Same geometry as the reference resistor units, read at 0.12 V for icp_r_v
vrf rf 0 0.12
xrf rf 0 0 rppd w=1u l=44.2u

.control
tran 10n 30u
let last = length(time) - 1

* SETTLED VALUES
* Currents are averaged over the last 100 steps, because trap alternates the charge of the
* small load capacitors from one step to the next.
let vref_v = v(xdut.vref)[last]
let vcal_v = v(vcal)[last]
let vth_in_hi_v = v(vth_in_hi)[last]
let vth_in_lo_v = v(vth_in_lo)[last]
let vth_out_hi_v = v(vth_out_hi)[last]
let vth_out_lo_v = v(vth_out_lo)[last]
let vvar_v = v(vvar)[last]
let iref_cp_ua = mean(i(vicp)[last-100,last]) * 1e6
let ibias_div_ua = mean(i(vidiv)[last-100,last]) * 1e6
let ibias_buf_ua = mean(i(vibuf)[last-100,last]) * 1e6
let ibias_win_ua = mean(i(viwin)[last-100,last]) * 1e6
let power_mw = -mean(i(vdd)[last-100,last]) * v(vdd)[last] * 1e3

* ICP TIMES THE FILTER RESISTOR
let r_filter = 0.12 / abs(i(vrf)[last])
let icp_r_v = iref_cp_ua * 1e-6 * r_filter

* START-UP
* settle_ns runs from en at half supply to the last time an output is outside its band
let late = 0 * time
let late = late + (abs(v(vcal) - vcal_v) gt 2m)
let late = late + (abs(v(vth_out_hi) - vth_out_hi_v) gt 2m)
let late = late + (abs(v(vth_out_lo) - vth_out_lo_v) gt 2m)
let late = late + (abs(v(vvar) - vvar_v) gt 5m)
let late = late + (abs(i(vicp) * 1e6 / iref_cp_ua - 1) gt 0.01)
let settle_ns = (maximum(time * (late gt 0)) - 1.1u) * 1e9
let multiplier_ua = v(xdut.msrc)[last] / 51k * 1e6
let start_ok = (multiplier_ua gt 0.5) * (abs(vref_v - 0.68) lt 0.05)

if time[last] lt 29.9u
  echo "bias testbench: the transient stopped at $&time[last] s"
else
  echo "vref_v = $&vref_v"
  echo "vcal_v = $&vcal_v"
  echo "vth_in_hi_v = $&vth_in_hi_v"
  echo "vth_in_lo_v = $&vth_in_lo_v"
  echo "vth_out_hi_v = $&vth_out_hi_v"
  echo "vth_out_lo_v = $&vth_out_lo_v"
  echo "vvar_v = $&vvar_v"
  echo "iref_cp_ua = $&iref_cp_ua"
  echo "ibias_div_ua = $&ibias_div_ua"
  echo "ibias_buf_ua = $&ibias_buf_ua"
  echo "ibias_win_ua = $&ibias_win_ua"
  echo "icp_r_v = $&icp_r_v"
  echo "power_mw = $&power_mw"
  echo "settle_ns = $&settle_ns"
  echo "start_ok = $&start_ok"
end
.endc
.end
