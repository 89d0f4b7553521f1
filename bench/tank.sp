Timba tank range margin, band 0 at the bottom and band 15 at the top of the control range
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../ip/vco_tank.spice
.include ../ip/bias.spice
.include ../ip/cml_divider.spice
.include ../ip/output_buffer.spice
.include serializer_load.spice

.param vdd=1.2
.param band=0 vpoint=0.30 tpoint=2.5n twindow=1n kick=3m
.option method=trap

* The bias block's operating point gives vvar and the load currents at the corner, so the
* transient starts with every bias settled. Its filter would take 30 us to charge in a transient.

* SUPPLIES
* vosc feeds the oscillator alone, as in the oscillator bench
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd}
vctrl vctrl 0 {vpoint}

* CONTROLS
ven en_drive 0 {vdd}
ren en_drive en 1k
vfast fast_drive 0 0
rfast fast_drive vvar_fast 1k
vb0 b0_drive 0 {vdd*(band-2*floor(band/2))}
vb1 b1_drive 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2_drive 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3_drive 0 {vdd*floor(band/8)}
rb0 b0_drive b0 1k
rb1 b1_drive b1 1k
rb2 b2_drive b2 1k
rb3 b3_drive b3 1k

* BIAS
xbias en vvar_fast iref_cp ibias_div ibias_buf ibias_win vcal vvar vth_in_hi vth_in_lo vth_out_hi vth_out_lo vdd 0 bias
xrcp iref_cp iref_cp 0 0 sg13_lv_nmos w=6u l=6u ; pump reference diode
xrwin ibias_win ibias_win 0 0 sg13_lv_nmos w=2u l=2u ; window monitor bias diode

* OSCILLATOR
xvco tp tn vctrl vvar b0 b1 b2 b3 en vdd_osc 0 vco_tank
xcoil tp tn vdd 0 coil
ikick tn tp pulse(0 {kick} 0.1n 20p 20p 200p 1)

* LOADS
xdiv tp tn divp divn ibias_div vdd 0 cml_divider
xbuf tp tn outp outn ibias_buf en vdd 0 output_buffer
xserializer outp outn vdd 0 serializer_load

.csparam tpoint={tpoint}
.csparam twindow={twindow}
.control
save tp tn vvar
let tbegin = tpoint - twindow
let margins = vector(2)
let found = vector(2)

* BAND 0 AT 0.30 V AND BAND 15 AT 0.85 V
* Each point is a run of its own from its operating point. The time step allows 50 steps a period
* at 8% above the band's expected frequency.
let k = 0
while k lt 2
  if k eq 0
    let band = 0
    let vpoint = 0.30
    let tstep = 1/(50*1.08*6.2e9)
  else
    let band = 15
    let vpoint = 0.85
    let tstep = 1/(50*1.08*7.3e9)
  end
  alterparam band = $&band
  alterparam vpoint = $&vpoint
  reset
  tran $&tstep $&tpoint 0 $&tstep
  let vdiff = v(tp) - v(tn)
  let vvar_now = v(vvar)[0]
  echo "vvar_v_band$&band = $&vvar_now"

  let samples = length(time)
  let late = time gt tbegin
  let rising = (vdiff[1,samples-1] ge 0) * (vdiff[0,samples-2] lt 0) * late[1,samples-1]
  let rises = mean(rising)*(samples - 1)
  * The last edge that meas is asked for is one short of the count, because a crossing between the
  * samples either side of tbegin can be counted here and not by meas.
  let freq = 0
  if rises ge 5
    let lastrise = rises - 1
    let tedgefirst = -1
    let tedgelast = -1
    meas tran tedgefirst when vdiff=0 rise=1 td=$&tbegin > /dev/null
    meas tran tedgelast when vdiff=0 rise=$&lastrise td=$&tbegin > /dev/null
    if tedgefirst gt tbegin and tedgelast gt tedgefirst
      let freq = (lastrise - 1)/(tedgelast - tedgefirst)
      let freq_ghz = freq/1e9
      echo "freq_ghz_band$&band = $&freq_ghz"
    end
  end
  if freq eq 0
    echo "band $&band: no frequency, $&rises rising edges in its window"
  end
  if k eq 0
    let margins[0] = (6.20e9 - freq)/1e6
  else
    let margins[1] = (freq - 6.50e9)/1e6
  end
  let found[k] = freq gt 0
  destroy all
  let k = k + 1
end

* RANGE MARGIN
* Printed only when both runs gave a frequency, because a missing figure must fail.
if found[0] * found[1] gt 0
  let range_margin_mhz = minimum(margins)
  let margin_low_mhz = margins[0]
  let margin_high_mhz = margins[1]
  echo "margin_low_mhz = $&margin_low_mhz"
  echo "margin_high_mhz = $&margin_high_mhz"
  echo "range_margin_mhz = $&range_margin_mhz"
end
.endc
.end
