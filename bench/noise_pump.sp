Timba charge pump output current noise, both sources on and both parked
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../ip/bias.spice
.include ../ip/cp.spice

.param vdd=1.2
.param vctrl=0.575
.param trim=8
.param b0={trim-2*floor(trim/2)}
.param b1={floor(trim/2)-2*floor(trim/4)}
.param b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)}
.param fstart=1k fstop=1g
.option method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vnoiseinput noiseinput 0 dc 0 ac 1

* BIAS
* The varactor bias bypass is open, as in lock.
* The pump's reference comes from the bias block, so that its noise is mirrored into the pump.
xbias vdd 0 iref_cp ibias_div ibias_buf ibias_win vcal vvar vth_in_hi vth_in_lo vth_out_hi vth_out_lo vdd 0 bias
vsenseiref iref_cp iref 0
xdiodediv ibias_div ibias_div 0 0 sg13_lv_nmos w=1u l=0.13u ; divider bias diode
xdiodebuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=2u l=0.5u ; buffer bias diode
xdiodewin ibias_win ibias_win 0 0 sg13_lv_nmos w=2u l=2u ; window monitor bias diode

* PUMP UNDER TEST
* The switches are driven through kit inverters from two static levels, high for on.
vupin upin 0 {vdd}
vdnin dnin 0 {vdd}
xupbp upb upin vdd vdd sg13_lv_pmos w=2u l=0.13u
xupbn upb upin 0 0 sg13_lv_nmos w=1u l=0.13u
xupp up upb vdd vdd sg13_lv_pmos w=2u l=0.13u
xupn up upb 0 0 sg13_lv_nmos w=1u l=0.13u
xdnbp dnb dnin vdd vdd sg13_lv_pmos w=2u l=0.13u
xdnbn dnb dnin 0 0 sg13_lv_nmos w=1u l=0.13u
xdnp dn dnb vdd vdd sg13_lv_pmos w=2u l=0.13u
xdnn dn dnb 0 0 sg13_lv_nmos w=1u l=0.13u
vcal cal 0 0
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
xcp up upb dn dnb t0 t1 t2 t3 iref vctrl vcal cal vdd 0 cp

* The filter node is held at vctrl, and the current into it is read as a voltage across 1 ohm.
vholdctrl vctrl 0 {vctrl}
hnoise noiseout 0 vholdctrl 1

.csparam fstart={fstart}
.csparam fstop={fstop}
.csparam supply={vdd}
.control
op
let iref = i(vsenseiref)
echo "pump_iref_a = $&iref"
destroy all

* OUTPUT NOISE
alter vupin dc = 0
alter vdnin dc = 0
noise v(noiseout) vnoiseinput dec 5 $&fstart $&fstop
setplot noise1
let k = 0
while k < length(frequency)
  let f = frequency[k]
  let density = onoise_spectrum[k]
  echo "pump_noise off $&f $&density"
  let k = k + 1
end
destroy all

alter vupin dc = $&supply
alter vdnin dc = $&supply
noise v(noiseout) vnoiseinput dec 5 $&fstart $&fstop
setplot noise1
let k = 0
while k < length(frequency)
  let f = frequency[k]
  let density = onoise_spectrum[k]
  echo "pump_noise on $&f $&density"
  let k = k + 1
end
destroy all

.endc
.end
