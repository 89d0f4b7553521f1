Timba oscillator start-up from rest
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/vco_tank.spice
.include ../ip/coil.spice
.include ../ip/cml_divider.spice
.include ../ip/output_buffer.spice
.include serializer_load.spice

.param vdd=1.2
.param band=0 vctrl=0.575 vvar=1.01
.param ten=0.5n tramp=1n tshort=16n tlong=120n twindow=3n tstep=4p
.option method=trap

* The time step serves the envelope alone, so it is coarser than the 50 steps a period that a
* frequency needs. At 5 ps band 15 stopped on a time step too small at ss and -40 C.

* SUPPLIES
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd}
vvar vvar 0 {vvar}
vctrl vctrl 0 {vctrl}

* CONTROLS
ven en_drive 0 pwl(0 0 {ten} 0 {ten+tramp} {vdd})
ren en_drive en 1k
vb0 b0_drive 0 {vdd*(band-2*floor(band/2))}
vb1 b1_drive 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2_drive 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3_drive 0 {vdd*floor(band/8)}
rb0 b0_drive b0 1k
rb1 b1_drive b1 1k
rb2 b2_drive b2 1k
rb3 b3_drive b3 1k

* OSCILLATOR
* The 1 mV source at one coil terminal is the only asymmetry that starts it.
xvco tp tn vctrl vvar b0 b1 b2 b3 en vdd_osc 0 vco_tank
vimbalance tp tp_coil 1m
xcoil tp_coil tn vdd 0 coil

* LOADS
* Divider clock pair and buffer input pair, each fed 50 uA as the bias block will.
xdiv tp tn divp divn ibias_div vdd 0 cml_divider
xbuf tp tn outp outn ibias_buf en vdd 0 output_buffer
xserializer outp outn vdd 0 serializer_load
idiv vdd ibias_div 50u
ibuf vdd ibias_buf 50u

.csparam ten={ten}
.csparam tshort={tshort}
.csparam tlong={tlong}
.csparam twindow={twindow}
.csparam tstep={tstep}
.control
save tp tn

* A short run first, and a long one only when the short one has not settled by its end
let attempt = 1
let done = 0
while attempt le 2 and done = 0
  if attempt = 1
    let tstop = tshort
  else
    let tstop = tlong
  end
  tran $&tstep $&tstop 0 $&tstep
  let vmagnitude = abs(v(tp) - v(tn))

  * FINAL AMPLITUDE
  * The last window against the one before, so a run still growing prints nothing.
  let tlate = tstop - twindow
  let tearlier = tstop - 2*twindow
  let afinal = 0
  let aearlier = 0
  meas tran afinal max vmagnitude from=$&tlate to=$&tstop > /dev/null
  meas tran aearlier max vmagnitude from=$&tearlier to=$&tlate > /dev/null

  * FIRST CROSSING OF 90 %
  let athreshold = 0.9*afinal
  let tcross = -1
  meas tran tcross when vmagnitude=$&athreshold rise=1 > /dev/null
  if afinal gt 0.1 and abs(afinal - aearlier) lt 0.05*afinal and tcross gt ten and tcross lt tearlier
    let startup = tcross - ten
    let startup_ns = startup*1e9
    echo "startup_ns = $&startup_ns"
    echo "startup_s = $&startup"
    echo "final_amp_v = $&afinal"
    let done = 1
  else
    echo "not settled after $&tstop s"
  end
  let attempt = attempt + 1
end
.endc
.end
