window monitor testbench: trip points, kickback and power, thresholds from the bias block
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../ip/bias.spice
.include ../ip/window_monitor.spice

.param vdd=1.2
.param inner=1
.option method=trap

* SUPPLIES
* The monitor has its own supply source, so that its power is measured apart from the bias block.
vdd vdd 0 {vdd}
vddw vddw 0 {vdd}
vinner inner 0 {inner*vdd}
ven en 0 pwl(0 0 0.5u 0 0.7u {vdd})

* BIAS BLOCK AND ITS OTHER LOADS
* The varactor bias bypass is open, as in lock
xbias en 0 iref_cp ibias_div ibias_buf ibias_win vcal vvar vth_in_hi vth_in_lo vth_out_hi vth_out_lo vdd 0 bias
xrcp iref_cp iref_cp 0 0 sg13_lv_nmos w=6u l=6u ; pump reference diode
xrdiv ibias_div ibias_div 0 0 sg13_lv_nmos w=1u l=0.13u ; divider bias diode
xrbuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=2u l=0.5u ; buffer bias diode
viwin ibias_win ibias_mon 0

* CONTROL VOLTAGE
* A triangle from 0.25 to 0.95 V and back, 10 mV/us, through the filter's resistor onto its 8 pF.
* The unloaded copy gives the node as it would be without the monitor, for the kickback figure.
vramp ramp 0 pwl(0 0.25 5u 0.25 75u 0.95 145u 0.25 150u 0.25)
xrf ramp vctrl 0 rppd w=1u l=44.2u ; 11.4 kohm, the filter resistor
xcf vctrl 0 cap_cmim w=73u l=73u ; 8 pF
xrf_copy ramp vctrl_copy 0 rppd w=1u l=44.2u
xcf_copy vctrl_copy 0 cap_cmim w=73u l=73u

xdut vctrl inner hi lo ibias_mon vth_in_hi vth_in_lo vth_out_hi vth_out_lo vddw 0 window_monitor

* LOGIC INPUTS
xsyh1 hi_b hi vddw vddw sg13_lv_pmos w=1u l=0.13u ; synchronizer input
xsyh2 hi_b hi 0 0 sg13_lv_nmos w=0.5u l=0.13u ; synchronizer input
xsyl1 lo_b lo vddw vddw sg13_lv_pmos w=1u l=0.13u ; synchronizer input
xsyl2 lo_b lo 0 0 sg13_lv_nmos w=0.5u l=0.13u ; synchronizer input

.control
tran 20n 150u
let last = length(time) - 1
let half = v(vddw)[last] / 2

* TRIP POINTS
* hi asserts on the way up and lo on the way down. Each edge is the last of its kind, found by
* interpolating between the two time points around the crossing of half supply.
let n = length(time)
let step = vector(n - 1)
let hi_a = v(hi)[0,n-2]
let hi_b = v(hi)[1,n-1]
let lo_a = v(lo)[0,n-2]
let lo_b = v(lo)[1,n-1]
let i_hi_up = maximum(step * (hi_a lt half) * (hi_b ge half))
let i_hi_down = maximum(step * (hi_a ge half) * (hi_b lt half))
let i_lo_down = maximum(step * (lo_a lt half) * (lo_b ge half))
let i_lo_up = maximum(step * (lo_a ge half) * (lo_b lt half))
let order_ok = (time[i_hi_up] gt 5u) * (time[i_hi_up] lt 75u) * (time[i_hi_down] gt 75u)
let order_ok = order_ok * (time[i_lo_up] gt 5u) * (time[i_lo_up] lt 75u) * (time[i_lo_down] gt 75u)
let f = (half - v(hi)[i_hi_up]) / (v(hi)[i_hi_up + 1] - v(hi)[i_hi_up])
let trip_hi_v = v(vctrl)[i_hi_up] + f * (v(vctrl)[i_hi_up + 1] - v(vctrl)[i_hi_up])
let f = (half - v(hi)[i_hi_down]) / (v(hi)[i_hi_down + 1] - v(hi)[i_hi_down])
let release_hi_v = v(vctrl)[i_hi_down] + f * (v(vctrl)[i_hi_down + 1] - v(vctrl)[i_hi_down])
let f = (half - v(lo)[i_lo_down]) / (v(lo)[i_lo_down + 1] - v(lo)[i_lo_down])
let trip_lo_v = v(vctrl)[i_lo_down] + f * (v(vctrl)[i_lo_down + 1] - v(vctrl)[i_lo_down])
let f = (half - v(lo)[i_lo_up]) / (v(lo)[i_lo_up + 1] - v(lo)[i_lo_up])
let release_lo_v = v(vctrl)[i_lo_up] + f * (v(vctrl)[i_lo_up + 1] - v(vctrl)[i_lo_up])

* The gap between the two directions is the comparator delay at 10 mV/us, there is no built-in hysteresis.
let hyst_hi_mv = (trip_hi_v - release_hi_v) * 1e3
let hyst_lo_mv = (release_lo_v - trip_lo_v) * 1e3

* KICKBACK AND POWER
* Power counts the monitor's own supply and the 10 uA that it receives from the bias block.
let after = time gt 5u
let kick_mv = maximum(abs(v(vctrl) - v(vctrl_copy)) * after) * 1e3
let power_mw = (-mean(i(vddw)[last-100,last]) + mean(i(viwin)[last-100,last])) * v(vddw)[last] * 1e3

if order_ok
  echo "trip_hi_v = $&trip_hi_v"
  echo "trip_lo_v = $&trip_lo_v"
  echo "hyst_hi_mv = $&hyst_hi_mv"
  echo "hyst_lo_mv = $&hyst_lo_mv"
  echo "kick_mv = $&kick_mv"
  echo "power_mw = $&power_mw"
else
  echo "window testbench: hi or lo did not switch once each way during the ramp"
end
.endc
.end
