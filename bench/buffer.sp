output buffer into the serializer clock input
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/output_buffer.spice
.include serializer_load.spice

.param vdd=1.2
.param cm=0.6
.param amp=0.35
.param fin=6.5e9
.param en=1
.param cycles=100
.csparam fin_hz={fin}
.csparam cm_v={cm}
.csparam cycles_run={cycles}
.option method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vddload vddload 0 {vdd}

* TANK EMULATION
vtankp tankp 0 dc {cm} ac 0.5 sin({cm} {amp} {fin})
vtankn tankn 0 dc {cm} ac 0.5 180 sin({cm} {-amp} {fin})
rtankp tankp inp 100
rtankn tankn inn 100

* BIAS AND ENABLE
ibias 0 ibias dc 50u
ven enlevel 0 {en*vdd}
ren enlevel en 10k

xbuffer inp inn outp outn ibias en vdd 0 output_buffer
xload outp outn vddload 0 serializer_load

.control
let period = 1/fin_hz
let step = period/50
let stop = cycles_run*period
let window = 20*period
let late = stop - window
let early = stop - 2*window
tran $&step $&stop

* SWING, EARLY AND LATE WINDOWS
let out = v(outp) - v(outn)
let early_max = 1e30
let early_min = 1e30
let late_max = 1e30
let late_min = 1e30
meas tran early_max max out from=$&early to=$&late
meas tran early_min min out from=$&early to=$&late
meas tran late_max max out from=$&late to=$&stop
meas tran late_min min out from=$&late to=$&stop

* SUPPLY POWER
let supply = -v(vdd)*i(vdd)
let power = 1e30
meas tran power avg supply from=$&late to=$&stop

* INPUT ADMITTANCE AT THE FUNDAMENTAL
* Phasors of the inp voltage and of the current into inp, by correlation over
* the late window, which spans a whole number of cycles.
let omega = 2*pi*fin_hz
let vin = v(inp) - cm_v
let iin = (v(tankp) - v(inp))/100
let vin_cos = vin*cos(omega*time)
let vin_sin = vin*sin(omega*time)
let iin_cos = iin*cos(omega*time)
let iin_sin = iin*sin(omega*time)
let v_re = 1e30
let v_im = 1e30
let i_re = 1e30
let i_im = 1e30
meas tran v_re integ vin_cos from=$&late to=$&stop
meas tran v_im integ vin_sin from=$&late to=$&stop
meas tran i_re integ iin_cos from=$&late to=$&stop
meas tran i_im integ iin_sin from=$&late to=$&stop

let found = early_max lt 1e29 and early_min lt 1e29 and late_max lt 1e29 and late_min lt 1e29
let found = found and power lt 1e29 and v_re lt 1e29 and v_im lt 1e29 and i_re lt 1e29 and i_im lt 1e29
* A window outside the run gives 0 rather than an error, so zeros count as missing.
let found = found and power gt 0 and abs(v_re) + abs(v_im) gt 0 and late_max gt late_min
if found
  let swing_early = 1000*(early_max - early_min)
  let swing = 1000*(late_max - late_min)
  let settled = abs(swing - swing_early) lt 0.01*swing
  let vmag2 = v_re^2 + v_im^2
  let y_re = (i_re*v_re + i_im*v_im)/vmag2
  let y_im = (i_re*v_im - i_im*v_re)/vmag2
  let cin_large = 1e15*y_im/omega
  let rpar_large = 1/y_re
  if settled
    echo "output_swing_mvppd = $&swing"
  else
    echo "swing not settled: $&swing_early mV then $&swing mV"
  end
  let power_mw = 1000*power
  echo "power_mw = $&power_mw"
  echo "input_cap_ff = $&cin_large"
  echo "input_rpar_ohm = $&rpar_large"
else
  echo "a transient measure found no data"
end

* SMALL-SIGNAL INPUT CAPACITANCE AT BALANCE
ac lin 1 $&fin_hz $&fin_hz
let yin = -i(vtankp)/v(inp)
let cin_small = 1e15*imag(yin)/(2*pi*real(frequency))
echo "input_cap_small_ff = $&cin_small"

* DISABLED
alterparam en=0
reset
op
let off = -1e6*i(vdd)
echo "off_current_ua = $&off"
.endc

.end
