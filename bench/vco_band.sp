Timba oscillator tuning curve, one band
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/vco_tank.spice
.include ../ip/coil.spice
.include ../ip/cml_divider.spice
.include ../ip/output_buffer.spice
.include serializer_load.spice

.param vdd=1.2
.param band=8 vvar=1.01 vlow=0.30 vhigh=0.85
.param tfirst=4n thold=12n twindow=5n tstep=2.8p
.option method=trap

* vvar centres the tuning curve at tt and 27 C. The bias block moves it with process and
* temperature, to about 1.03 V at ss and 125 C and 0.93 V at ff and -40 C.

* SUPPLIES
* vosc feeds the oscillator alone, so its current gives the oscillator's power.
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd}
vvar vvar 0 {vvar}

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

* Seven control voltages from vlow to vhigh, each held for thold after a longer first step for the start.
.param vstep={(vhigh-vlow)/6}
vctrl vctrl 0 pwl(0 {vlow}
+ {tfirst+1*thold} {vlow}          {tfirst+1*thold+0.1n} {vlow+1*vstep}
+ {tfirst+2*thold} {vlow+1*vstep}  {tfirst+2*thold+0.1n} {vlow+2*vstep}
+ {tfirst+3*thold} {vlow+2*vstep}  {tfirst+3*thold+0.1n} {vlow+3*vstep}
+ {tfirst+4*thold} {vlow+3*vstep}  {tfirst+4*thold+0.1n} {vlow+4*vstep}
+ {tfirst+5*thold} {vlow+4*vstep}  {tfirst+5*thold+0.1n} {vlow+5*vstep}
+ {tfirst+6*thold} {vlow+5*vstep}  {tfirst+6*thold+0.1n} {vhigh})

* OSCILLATOR
xvco tp tn vctrl vvar b0 b1 b2 b3 en vdd_osc 0 vco_tank
xcoil tp tn vdd 0 coil

* A 200 uA kick into one side starts the oscillation at a known time.
ikick 0 tp pulse(0 200u 0.2n 20p 20p 200p 1)

* LOADS
* Divider clock pair and buffer input pair, each fed 50 uA as the bias block will.
xdiv tp tn divp divn ibias_div vdd 0 cml_divider
xbuf tp tn outp outn ibias_buf en vdd 0 output_buffer
xserializer outp outn vdd 0 serializer_load
idiv vdd ibias_div 50u
ibuf vdd ibias_buf 50u

.csparam tfirst={tfirst}
.csparam thold={thold}
.csparam twindow={twindow}
.csparam tstep={tstep}
.csparam tstop={tfirst+7*thold}
.csparam vsupply={vdd}
.control
save tp tn vosc#branch
tran $&tstep $&tstop 0 $&tstep
let vdiff = v(tp) - v(tn)
let isupply = -vosc#branch

* FREQUENCY AT EACH POINT
* 25 periods late in each step; a point whose edges are not all inside its step prints nothing.
let k = 1
while k le 7
  let tend = tfirst + k*thold
  let tbegin = tend - twindow
  let tedge1 = -1
  let tedge26 = -1
  meas tran tedge1 when vdiff=0 rise=1 td=$&tbegin > /dev/null
  meas tran tedge26 when vdiff=0 rise=26 td=$&tbegin > /dev/null
  if tedge1 gt 0 and tedge26 gt tedge1 and tedge26 lt tend
    let freq = 25/(tedge26 - tedge1)/1e9
    echo "freq_ghz_$&k = $&freq"
  end
  let k = k + 1
end

* AMPLITUDE AND POWER AT THE CENTRE POINT
let tend = tfirst + 4*thold
let tbegin = tend - twindow
let vhigh = 0
let vlow = 0
let iavg = 0
meas tran vhigh max vdiff from=$&tbegin to=$&tend > /dev/null
meas tran vlow min vdiff from=$&tbegin to=$&tend > /dev/null
meas tran iavg avg isupply from=$&tbegin to=$&tend > /dev/null
let amp = (vhigh - vlow)/2
let power = iavg*vsupply*1e3
if amp gt 0.05
  echo "amp_v = $&amp"
  echo "power_mw = $&power"
end
.endc
.end
