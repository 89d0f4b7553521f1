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
.param band=8 vvar=1.01 vlow=0.30 vhigh=0.85 points=7 vextra=0
.param tpoint=2.5n twindow=1n vpoint=0.30 kick=3m
.option method=trap

* vvar centres the tuning curve at tt and 27 C. The bias block moves it with process and
* temperature, to about 1.05 V at ss and 125 C and 0.95 V at ff and -40 C.

* Each point is a run of its own from the operating point at its control voltage. A step of
* vctrl within one run couples into the AC-coupled varactor gates, whose 3 ns time constant
* needs 12 ns to settle to 1 MHz, while a kicked start is within about 3 MHz (0.05%) of its
* settled frequency after 2.5 ns.

* SUPPLIES
* vosc feeds the oscillator alone, so its current gives the oscillator's power.
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd}
vvar vvar 0 {vvar}
vctrl vctrl 0 {vpoint}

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

* The kick puts the tank close to its final amplitude at once. The frequency follows the amplitude
* (38 MHz low in band 0 at ss with the tank at 80% of it), and at ss and -40 C a smaller kick
* left it growing for several nanoseconds.
ikick tn tp pulse(0 {kick} 0.1n 20p 20p 200p 1)

* LOADS
* Divider clock pair and buffer input pair, each fed 50 uA as the bias block will.
xdiv tp tn divp divn ibias_div vdd 0 cml_divider
xbuf tp tn outp outn ibias_buf en vdd 0 output_buffer
xserializer outp outn vdd 0 serializer_load
idiv vdd ibias_div 50u
ibuf vdd ibias_buf 50u

* The first point's time step allows 50 steps in a period of the band's guessed highest
* frequency. Each later point takes 50 steps in a period 8% shorter than the last one's.
.csparam points={points}
.csparam vlow={vlow}
.csparam vstep={(vhigh-vlow)/max(points-1,1)}
.csparam vextra={vextra}
.csparam tpoint={tpoint}
.csparam twindow={twindow}
.csparam tguess={1/(50*1.06*(6.0e9+0.085e9*band))}
.csparam vsupply={vdd}
.control
save tp tn vosc#branch
let ampmin = 10
let middle = floor((points + 1)/2)
let tstep = tguess
let tbegin = tpoint - twindow
let last = points
if vextra gt 0
  let last = points + 1
end

* FREQUENCY AND AMPLITUDE AT EACH POINT, POWER AT THE MIDDLE ONE
* A point prints no frequency when its window holds fewer than three whole periods or when it
* had fewer than 50 time steps a period.
let k = 1
while k le last
  if k gt points
    let vpoint = vextra
    set label = extra
  else
    let vpoint = vlow + (k - 1)*vstep
    set label = "$&k"
  end
  alterparam vpoint = $&vpoint
  reset
  tran $&tstep $&tpoint 0 $&tstep
  let vdiff = v(tp) - v(tn)
  echo "vctrl_v_$label = $&vpoint"

  let samples = length(time)
  let late = time gt tbegin
  let rising = (vdiff[1,samples-1] ge 0) * (vdiff[0,samples-2] lt 0) * late[1,samples-1]
  let rises = mean(rising)*(samples - 1)
  * A crossing between the samples either side of tbegin can be counted here and not by meas,
  * so the last edge that meas is asked for is one short of the count.
  if rises ge 5
    let lastrise = rises - 1
    let tedgefirst = -1
    let tedgelast = -1
    meas tran tedgefirst when vdiff=0 rise=1 td=$&tbegin > /dev/null
    meas tran tedgelast when vdiff=0 rise=$&lastrise td=$&tbegin > /dev/null
    if tedgefirst gt tbegin and tedgelast gt tedgefirst
      let freq = (lastrise - 1)/(tedgelast - tedgefirst)
      let stepsper = 1/(freq*tstep)
      if stepsper ge 50
        let freq_ghz = freq/1e9
        echo "freq_ghz_$label = $&freq_ghz"
      else
        echo "point $label had $&stepsper time steps a period, fewer than 50"
      end
      let tstep = 1/(50*1.08*freq)

      let peak = 0
      let trough = 0
      meas tran peak max vdiff from=$&tedgefirst to=$&tedgelast > /dev/null
      meas tran trough min vdiff from=$&tedgefirst to=$&tedgelast > /dev/null
      let amp = (peak - trough)/2
      echo "amp_v_$label = $&amp"
      if amp lt ampmin
        let ampmin = amp
      end
      if k eq middle
        let iavg = 0
        meas tran iavg avg vosc#branch from=$&tedgefirst to=$&tedgelast > /dev/null
        let power = -iavg*vsupply*1e3
        if power gt 0
          echo "power_mw = $&power"
        end
      end
    end
  else
    echo "point $label: $&rises rising edges in its window, too few"
  end
  destroy all
  let k = k + 1
end
if ampmin lt 10
  echo "amp_v = $&ampmin"
end
.endc
.end
