Timba varactor bias noise at vvar, with the tank on it
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../ip/bias.spice
.include ../ip/vco_tank.spice
.include ../ip/coil.spice

.param vdd=1.2
.param band=8 vctrl=0.575
.param fstart=1k fstop=1g
.option method=trap

* SUPPLIES
* vosc feeds the oscillator alone, as in the band runs.
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd}
vnoiseinput noiseinput 0 dc 0 ac 1

* BIAS
* The current outputs end in the receivers' diodes, as in bench/noise_pump.sp, and the bypass is
* open, as in lock.
xbias vdd 0 iref_cp ibias_div ibias_buf ibias_win vcal vvar vth_in_hi vth_in_lo vth_out_hi vth_out_lo vdd 0 bias
xdiodecp iref_cp iref_cp 0 0 sg13_lv_nmos w=6u l=6u ; pump reference diode
xdiodediv ibias_div ibias_div 0 0 sg13_lv_nmos w=1u l=0.13u ; divider bias diode
xdiodebuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=2u l=0.5u ; buffer bias diode
xdiodewin ibias_win ibias_win 0 0 sg13_lv_nmos w=2u l=2u ; window monitor bias diode

* TANK ON VVAR
* The whole tank hangs on vvar through its gate resistors, with vctrl held at the lock point.
* The operating point has no swing, so the varactors show their capacitance at vctrl rather than
* the cycle average. Against the gate network alone (the load in bench/bias.sp) the density at tt
* is 11% lower at 4 MHz, from the varactors' gate capacitance. The tank's own devices stay in,
* and add about 4% at 63 MHz.
vctrl vctrl 0 dc {vctrl} ac 0
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*floor(band/8)}
xvco tp tn vctrl vvar b0 b1 b2 b3 vdd vdd_osc 0 vco_tank
xcoil tp tn vdd 0 coil

.csparam fstart={fstart}
.csparam fstop={fstop}
.control
op
let vvar_op = v(vvar)
echo "vvar_noise_op_v = $&vvar_op"

* NOISE DENSITY AT VVAR
noise v(vvar) vnoiseinput dec 5 $&fstart $&fstop
setplot noise1
let k = 0
while k < length(frequency)
  let f = frequency[k]
  let density = onoise_spectrum[k]
  echo "vvar_noise $&f $&density"
  let k = k + 1
end
destroy all

* VCTRL'S PULL ON VVAR
* The varactors couple vctrl onto vvar, which cancels part of Kvco inside the loop's bandwidth
alter vnoiseinput ac=0
alter vctrl ac=1
ac lin 1 1meg 1meg
let vvar_follow = abs(v(vvar))
echo "vvar_follow = $&vvar_follow"
.endc
.end
