PFD and charge pump, static phase error with the clocks through their edge buffers
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../ip/edge_buffer.spice
.include ../ip/tspc_divider.spice
.include ../ip/pfd.spice
.include ../ip/phase_window.spice
.include ../ip/cp.spice
.include ../ip/bias.spice

.param vdd=1.2
.param vctrl=0.575
.param trim=8
.param tref=5n
.param tclock={vdd < 1.17 ? 1.842n : vdd > 1.23 ? 1.918n : 1.884n} ; first feedback clock edge, fb near ref at the corner
.param ctank=0.6p ; least capacitance that the tank puts on vctrl, at 0.85 V
.param b0={trim-2*floor(trim/2)}
.param b1={floor(trim/2)-2*floor(trim/4)}
.param b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)}
.option method=trap trtol=1
.csparam tref={tref}
.csparam supply={vdd}
.csparam tclock={tclock}
.csparam trim={trim}

* SUPPLIES
vdd vdd 0 {vdd}
vclk vdd vdd_clk 0 ; ammeter, edge buffers and halvers
vpfd vdd vdd_pfd 0 ; ammeter, PFD and phase window
vcp vdd vdd_cp 0 ; ammeter

* REFERENCE
* A standard-cell buffer drives the reference pin, as a link chip's clock tree would.
vrefs ref_drive 0 pulse(0 {vdd} 2n 60p 60p {tref/2-60p} {tref})
xrefdrv ref ref_drive vdd 0 sg13g2_buf_4
xrefedge ref refb refl vdd_clk 0 edge_buffer
xrefinvp refn refl vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ; the ref/2 inverter of the analog top, as a chain stage's output buffer
xrefinvn refn refl 0 0 sg13_lv_nmos w=1u l=0.13u ; half the pmos width
xrefhalf refn ref2 ref2b vdd_clk 0 tspc_divider

* FEEDBACK
* The last divider stage, clocked at 400 MHz through a minimum inverter. Its output starts low, so
* fb rises on the first clock edge and every second one after it.
vclks clk_drive 0 pulse({vdd} 0 {tclock} 60p 60p {tref/4-60p} {tref/2})
xclkinv clk clk_drive vdd 0 sg13g2_inv_1
xstage clk fbd fbdb vdd_clk 0 tspc_divider
xfbedge fbd fb fbl vdd_clk 0 edge_buffer
xfbhalf fbl fb2 fb2b vdd_clk 0 tspc_divider
.ic v(xstage.q)={vdd}

* PFD, PHASE WINDOW AND PUMP
* hold falls between two reference edges, once the feedback stage is running.
vhold hold 0 pwl(0 {vdd} 4.7n {vdd} 4.75n 0)
xpfd refb fb hold up upb dn dnb vdd_pfd 0 pfd
xphw refb fb hold inwin vdd_pfd 0 phase_window
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
vcal cal 0 0
xcp up upb dn dnb t0 t1 t2 t3 iref_cp vpump vcal cal vdd_cp 0 cp
vpump vpump vctrl 0 ; ammeter, the pump's net charge

* BIAS
ven en 0 {vdd}
vfast vvar_fast 0 0
xbias en vvar_fast iref_cp ibias_div ibias_buf ibias_win vcal vvar vth_in_hi vth_in_lo vth_out_hi vth_out_lo vdd 0 bias
xdivbias ibias_div ibias_div 0 0 sg13_lv_nmos w=4u l=1u ; receivers of the divider, buffer and window monitor currents
xbufbias ibias_buf ibias_buf 0 0 sg13_lv_nmos w=4u l=1u
xwinbias ibias_win ibias_win 0 0 sg13_lv_nmos w=2u l=2u ; as the window monitor's bias diode

* FILTER
* The filter's resistor runs to a source that holds C1 at the set voltage.
ctank vctrl 0 {ctank}
xrf vctrl c1 0 rppd w=1u l=44.2u ; the filter's 11.4 kOhm
vc1 c1 0 {vctrl}
.ic v(vctrl)={vctrl}

* WIRES
cwref refb 0 40f
cwrefl refl 0 4f
cwclk clk 0 4f
cwfbd fbd 0 1f
cwfb fb 0 40f
cwfbl fbl 0 4f
cwup up 0 4f
cwupb upb 0 4f
cwdn dn 0 4f
cwdnb dnb 0 4f
cwiref iref_cp 0 20f
cwvcal vcal 0 20f
cwvctrl vctrl 0 30f

.control
* SEARCH
* Every point of the search is a stretch of one run. The feedback clock is moved in the middle of one
* of its plateaus, one reference cycle settles and the next is measured, from and to the middle of a
* cycle. The charge is read at the pump's output, so that vctrl's settling on the tank's capacitance
* after a move stays out of it. The search takes two to four points and is bounded at eight.
let level = supply/2
let idc = (15 + trim)*10u
let span = tref
let clock = tclock
let offsets = vector(8)
let charges = vector(8)
let found = 0
let runs = 0
let target = 0
let below = 0
let above = 0
let qbelow = -1
let qabove = 1
let between = 0
let extra = 0
let result = 0
let wend = 4.75n + 2*tref
stop when time > $&wend
tran 10p 200n 0 100p
while runs < 8
  let wstart = wend - span
  let q = 1e30
  let tr = 1e30
  let tf = 1e30
  meas tran q integ i(vpump) from=$&wstart to=$&wend > /dev/null
  meas tran tr when v(refb)=$&level rise=1 td=$&wstart > /dev/null
  meas tran tf when v(fb)=$&level rise=1 td=$&wstart > /dev/null
  if q > 1e29 or tr > 1e29 or tf > 1e29
    echo "Error: no charge or no edges at the PFD in the window"
    break
  end
  let offset = tf - tr
  let charge = q
  let offsets[runs] = offset
  let charges[runs] = charge
  let runs = runs + 1
  echo "point offset_ps $&offset charge $&charge"

  * BRACKET
  * The offsets nearest lock on either side, by their charge
  if charge < 0
    if qbelow < 0 and charge > qbelow
      let below = offset
      let qbelow = charge
    end
  else
    if qabove > 0 and charge < qabove
      let above = offset
      let qabove = charge
    end
  end
  let bracketed = 0
  if qbelow > -1 and qabove < 1
    let bracketed = 1
    let between = below + (above - below)*qbelow/(qbelow - qabove)
  end

  * NEXT OFFSET
  * The first step takes the pump's DC current as the slope, and moves at least 8 ps. The charge carries
  * some 0.15 fC of numerical noise and the offset some 0.3 ps, so two points closer than 2 ps take the
  * slope of a line through every point. If that still slopes the wrong way, the next offset is taken
  * between the bracket's ends, and a bracket under 2 ps ends the search. A bracket of up to 25 ps
  * whose zero lies within 40 ps of the reference edge ends it at once, interpolated. Across 18 ps at tt
  * and 0.30 V that came within 0.2 ps of the zero that a third point found. A zero further out gets a
  * point of its own.
  let sign = 1
  if charge < 0
    let sign = -1
  end
  if extra = 1
    break
  end
  if runs = 1
    let target = offset - charge/idc
    if abs(target - offset) > 40p
      let target = offset - 40p*sign
    end
    if abs(target - offset) < 8p
      let target = offset - 8p*sign
    end
  else
    if bracketed = 1 and abs(above - below) <= 25p and abs(between) <= 40p
      let target = between
      let found = 1
    else
      let slope = (charges[runs-1] - charges[runs-2])/(offsets[runs-1] - offsets[runs-2])
      if abs(offsets[runs-1] - offsets[runs-2]) < 2p
        let mx = mean(offsets[0,runs-1])
        let mq = mean(charges[0,runs-1])
        let slope = mean((offsets[0,runs-1] - mx)*(charges[0,runs-1] - mq))/mean((offsets[0,runs-1] - mx)^2)
      end
      if slope > 0
        let target = offset - charge/slope
      else
        if bracketed = 0
          break
        end
        let target = between
      end
      if bracketed = 1
        if (target - below)*(target - above) > 0
          let target = between
        end
        if abs(above - below) < 2p
          let target = between
          let found = 1
        end
      end
      if abs(target) > 1n
        break
      end
      if abs(target - offset) < 0.5p + 0.01*abs(target)
        let found = 1
      end
    end
  end

  * A slope needs a point at least 5 ps from lock, within 50 ps of it. Where none is, one more
  * point is taken 10 ps beyond lock.
  if found = 1
    let distance = abs(offsets[0,runs-1] - target)
    if maximum((distance ge 5p)*(distance le 50p)) > 0
      break
    end
    let extra = 1
    let result = target
    let target = target + 10p
  end

  * MOVE
  * The clock moves by less than half its plateau, in the middle of a plateau, so no edge is lost.
  let shift = target - offset
  if shift > tref/10
    let shift = tref/10
  end
  if shift < -tref/10
    let shift = -tref/10
  end
  let plateaus = ceil((wend - clock - tref/8)/(tref/4))
  let tmove = clock + tref/8 + plateaus*tref/4
  delete all
  stop when time > $&tmove
  resume
  let clock = clock + shift
  let high = supply
  let width = tref/4 - 60p
  let half = tref/2
  alter @vclks[pulse] = [ $&high 0 $&clock 60p 60p $&width $&half ]
  let wend = wend + 2*tref
  delete all
  stop when time > $&wend
  resume
end

* SLOPE AT LOCK
* A straight line through the points within 50 ps of lock
if extra = 1
  let target = result
end
if found = 1
  let spe = abs(target)*1e12
  echo "spe_ps = $&spe"
  let x = offsets[0,runs-1]
  let q = charges[0,runs-1]
  let near = abs(x - target) le 50p
  let extent = maximum(near*x - (1 - near)) - minimum(near*x + (1 - near))
  if extent >= 4p
    let mx = mean(near*x)/mean(near)
    let mq = mean(near*q)/mean(near)
    let gain = mean(near*(x - mx)*(q - mq))/mean(near*(x - mx)^2)*1e6
    echo "spe_slope_ua = $&gain"
  else
    echo "Error: the points near lock span too little for a slope"
  end
end

* SUPPLY POWER, LAST WINDOW
let ipfd = 1e30
let icp = 1e30
meas tran ipfd avg i(vpfd) from=$&wstart to=$&wend > /dev/null
meas tran icp avg i(vcp) from=$&wstart to=$&wend > /dev/null
if ipfd < 1e29
  let pfd_power = ipfd*supply*1e3
  echo "pfd_power_mw = $&pfd_power"
end
if icp < 1e29
  let cp_power = icp*supply*1e3
  echo "cp_power_mw = $&cp_power"
end
.endc

.end
