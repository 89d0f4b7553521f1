Timba oscillator small-signal start-up margin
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
.param lcoil=0.94n qcoil=10 fosc=6.4e9

* SUPPLIES
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd}
vvar vvar 0 {vvar}
vctrl vctrl 0 {vctrl}

* CONTROLS
ren vdd en 1k
vb0 b0_drive 0 {vdd*(band-2*floor(band/2))}
vb1 b1_drive 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2_drive 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3_drive 0 {vdd*floor(band/8)}
rb0 b0_drive b0 1k
rb1 b1_drive b1 1k
rb2 b2_drive b2 1k
rb3 b3_drive b3 1k

* OSCILLATOR
* The two probe currents, zero at DC, give the tank's differential admittance in the AC run.
xvco tp tn vctrl vvar b0 b1 b2 b3 en vdd_osc 0 vco_tank
xcoil tp tn vdd 0 coil
iprobep 0 tp dc 0 ac 1
iproben tn 0 dc 0 ac 1

* LOADS
* Divider clock pair and buffer input pair, each fed 50 uA as the bias block will.
xdiv tp tn divp divn ibias_div vdd 0 cml_divider
xbuf tp tn outp outn ibias_buf en vdd 0 output_buffer
xserializer outp outn vdd 0 serializer_load
idiv vdd ibias_div 50u
ibuf vdd ibias_buf 50u

.csparam rparallel={qcoil*2*3.14159265*fosc*lcoil}
.control

* GM AGAINST THE COIL
* gm_ratio = (gmn + gmp)/(2/Rp) with Rp = Q*w*L of the coil alone.
op
let gmsum = @n.xvco.xnp.nsg13_lv_nmos[gm] + @n.xvco.xpp.nsg13_lv_pmos[gm]
let ratio = gmsum/(2/rparallel)
echo "gm_ratio = $&ratio"
set gmsum = "$&gmsum"

* GM AGAINST THE WHOLE TANK
* The pairs add -gmsum/2 to the differential conductance, so what remains at resonance
* is the loss of the coil, varactors, bank, loads and output conductances together.
ac lin 801 4e9 8e9
let admittance = 1/(v(tp) - v(tn))
let susceptance = imag(admittance)
let conductance = real(admittance)
let fres = -1
meas ac fres when susceptance=0 cross=1 > /dev/null
if fres gt 0
  meas ac gnet find conductance at=$&fres > /dev/null
  let gloss = gnet + $gmsum/2
  let tankratio = $gmsum/2/gloss
  echo "gm_ratio_tank = $&tankratio"
end
.endc
.end
