Timba oscillator impulse sensitivity from charge kicks into tp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/vco_tank.spice
.include ../ip/coil.spice
.include ../ip/cml_divider.spice
.include ../ip/output_buffer.spice
.include serializer_load.spice

.param vdd=1.2
.param band=8 vctrl=0.575 vvar=1.01
.param kicks=24 qkick=10f tkick=6p spacing=6.618
.param tsettle=6n steps=50
.option method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd}
vvar vvar 0 {vvar}
vctrl vctrl 0 {vctrl}

* CONTROLS
ven en_drive 0 {vdd}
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
xvco tp tn vctrl vvar b0 b1 b2 b3 en vdd_osc 0 vco_tank
xcoil tp tn vdd 0 coil
istart 0 tp pulse(0 200u 0.2n 20p 20p 200p 1)

* KICKS
* Two trains of opposite sign, interleaved, so that the second-order part of each phase step
* cancels in the fit. The spacing is 6.618 periods, which walks the kick across the cycle
* by the golden ratio. The phase settles within three periods of a kick. The trains are placed once
* the free-running period is known.
ikickp 0 tp pulse(0 0 1 1p 1p 1p 1)
ikickn tp 0 pulse(0 0 1 1p 1p 1p 1)

* LOADS
xdiv tp tn divp divn ibias_div vdd 0 cml_divider
xbuf tp tn outp outn ibias_buf en vdd 0 output_buffer
xserializer outp outn vdd 0 serializer_load
idiv vdd ibias_div 50u
ibuf vdd ibias_buf 50u

.csparam kicks={kicks}
.csparam qkick={qkick}
.csparam tkick={tkick}
.csparam spacing={spacing}
.csparam tsettle={tsettle}
.csparam steps={steps}
.control
save tp tn

* FREE-RUNNING PERIOD
let tstep = 1/(50*6.4e9)
tran $&tstep $&tsettle 0 $&tstep
let vdiff = v(tp) - v(tn)
let tbegin = tsettle - 2.2n
let tfirst = -1
let tlast = -1
meas tran tfirst when vdiff=0 rise=1 td=$&tbegin > /dev/null
meas tran tlast when vdiff=0 rise=11 td=$&tbegin > /dev/null
if tfirst le 0 or tlast le tfirst
  echo "Error: the oscillator did not start"
  quit 1
end
let period = (tlast - tfirst)/10
echo "isf_period_s = $&period"

* KICK TRAINS
let flat = tkick - 2e-12
let current = qkick/tkick
let interval = 2*spacing*period
let tfirstkick = tsettle + 0.4*period
let tsecondkick = tfirstkick + spacing*period
alter @ikickp[pulse] = [ 0 $&current $&tfirstkick 2e-12 2e-12 $&flat $&interval ]
alter @ikickn[pulse] = [ 0 $&current $&tsecondkick 2e-12 2e-12 $&flat $&interval ]
let tstop = tfirstkick + (kicks + 0.6)*spacing*period
let tstep = period/steps
let tcentre = tfirstkick + tkick/2 + 1e-12
echo "isf_kick_first_s = $&tcentre"
let tspacing = spacing*period
echo "isf_kick_spacing_s = $&tspacing"
echo "isf_kick_charge_c = $&qkick"
echo "isf_kicks = $&kicks"
tran $&tstep $&tstop 0 $&tstep
let vdiff = v(tp) - v(tn)
set wr_singlescale
set wr_vecnames
wrdata isf_wave.txt vdiff v(tp) v(tn)
.endc
.end
