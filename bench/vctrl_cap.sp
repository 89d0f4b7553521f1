Timba capacitance on vctrl with the tank oscillating
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/vco_tank.spice
.include ../ip/coil.spice
.include ../ip/cml_divider.spice
.include ../ip/output_buffer.spice
.include serializer_load.spice

.param vdd=1.2
.param band=8 vvar=1.01
.param vstart=0.12 vstop=0.95 slope=100e6 tsettle=3n tstep=2.8p
.option method=trap

* The ramp's charge over the voltage it moves is the tank's capacitance on vctrl (the idle pump and
* the window monitor are in vctrl_load.sp). The varactor gates lag the ramp by about 3 ns, which reads
* the capacitance some 70 mV behind. Going up and back down at the same rate and taking the mean of
* both passes cancels that, and the ends lie beyond every point asked for by more than the lag.

* SUPPLIES
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd}
vvar vvar 0 {vvar}
vramp vctrl 0 pwl(0 {vstart} {tsettle} {vstart} {tsettle+(vstop-vstart)/slope} {vstop} {tsettle+2*(vstop-vstart)/slope} {vstart})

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
ikick tn tp pulse(0 3m 0.1n 20p 20p 200p 1)

* TANK LOADS
xdiv tp tn divp divn ibias_div vdd 0 cml_divider
xbuf tp tn outp outn ibias_buf en vdd 0 output_buffer
xserializer outp outn vdd 0 serializer_load
idiv vdd ibias_div 50u
ibuf vdd ibias_buf 50u

.csparam tstep={tstep}
.csparam tstop={tsettle+2*(vstop-vstart)/slope}
.control
save tp tn vctrl vramp#branch
tran $&tstep $&tstop 0 $&tstep
let osc = v(tp) - v(tn)
let charging = -vramp#branch
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(vctrl) charging osc
.endc
.end
