Phase window testbench: window width each side, output timing and current
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../ip/edge_buffer.spice
.include ../ip/pfd.spice
.include ../ip/tspc_divider.spice
.include ../ip/phase_window.spice

.param vdd=1.2
.param tref=5n
.param tedge=30p
* Sweep of the coarse run. The fine runs set their own.
.param step=8p ; fb period is tref + step
.param first=-170p ; fb source edge behind the ref source edge in cycle 0
.param cycles=40
.param hold_cycle=20 ; hold is asserted after this cycle's sample, for two cycles
.option method=trap trtol=1 reltol=2e-3
.csparam tref={tref}
.csparam supply={vdd}
.csparam coarse_step={step}
.csparam coarse_first={first}
.csparam coarse_cycles={cycles}
.csparam coarse_hold={hold_cycle}

* SUPPLIES
vdd vdd 0 {vdd}
vddw vddw 0 {vdd}

* REFERENCE
* Cycle 0 starts at 2 ns under hold, the sweep starts with cycle 1. Each source reaches ref or fb
* through the product's edge buffer and 200 um of wire, with the halvers on the taps as in the loop.
vrefs refs 0 pulse(0 {vdd} 2n {tedge} {tedge} {tref/2-tedge} {tref})
xrefedge refs ref refl vdd 0 edge_buffer
cwref ref 0 40f
cwrefl refl 0 4f
xrefinvp refn refl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrefinvn refn refl 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xrefhalf refn ref2 ref2b vdd 0 tspc_divider

* FEEDBACK
vfbs fbs 0 pulse(0 {vdd} {2n+first} {tedge} {tedge} {tref/2-tedge} {tref+step})
xfbedge fbs fb fbl vdd 0 edge_buffer
cwfb fb 0 40f
cwfbl fbl 0 4f
xfbhalf fbl fb2 fb2b vdd 0 tspc_divider

* HOLD
* Held at the start, and again for two cycles in the middle of the sweep, where fb is inside
* the window. hold changes about 3.1 ns after a ref edge, well clear of the sample at 2.5 ns.
vhold hold 0 pwl(0 {vdd} 5.3n {vdd} {5.3n+tedge} 0
+ {5.3n+hold_cycle*tref} 0 {5.3n+hold_cycle*tref+tedge} {vdd}
+ {5.3n+(hold_cycle+2)*tref} {vdd} {5.3n+(hold_cycle+2)*tref+tedge} 0)

* PFD AND PHASE WINDOW
xpfd ref fb hold up upb dn dnb vdd 0 pfd
cup up 0 6f
cupb upb 0 6f
cdn dn 0 6f
cdnb dnb 0 6f
xdut ref fb hold inwin vddw 0 phase_window
cwin inwin 0 20f
xsyncp inwinb inwin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsyncn inwinb inwin 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

.control
* SWEEPS
* Sliding fb by 1 ps a cycle over the whole range would take 340 cycles. Instead a coarse run
* slides it by 8 ps from about -160 to +150 ps, and one run for each side slides it by 1 ps
* across the edge that the coarse run found. Offsets are taken between the ref and fb nets at
* half supply, after the edge buffers.
* Each edge is found for even and odd cycles apart, and the figure is the mean of the two. The
* halvers now hang on the buffer taps and should not move the window from one cycle to the next,
* so a gap between the two parities points to a load that reaches the timed edge.
* With trtol=1, reltol=2e-3 and a 100 ps step limit the edges came within 2 ps of runs
* with a 5 ps limit and the default reltol, in a third of the time.
let half = supply/2
let fine_step = 1p
let margin = 3p

* Indexed by 2*side + parity, side 0 early and 1 late: the farthest offset from zero inside
* the window and the nearest outside it, as distances from zero
let coarse_in = vector(4)*0
let coarse_out = vector(4)*0
let skews = vector(2)*0
let found = vector(2)*0
let edges = vector(2)*0
let settle_max = -1
let settle_errors = 0
let current_ua = -1
let hold_ok = -1

let run = 0
while run < 3
  if run = 0
    let first = coarse_first
    let step = coarse_step
    let cycles = coarse_cycles
    let hold_at = coarse_hold
  else
    let side = run - 1
    let near = minimum(coarse_in[2*side, 2*side + 1]) - margin
    let far = maximum(coarse_out[2*side, 2*side + 1]) + margin
    let start = near
    if side = 0
      let start = -far
    end
    let first = start - skews[side] - fine_step
    let step = fine_step
    let cycles = ceil((far - near)/fine_step) + 1
    let hold_at = 1000
  end
  let skip = 0
  if run > 0
    let skip = found[run - 1] eq 0
  end
  if skip = 1
    let run = run + 1
    continue
  end
  alterparam first = $&first
  alterparam step = $&step
  alterparam cycles = $&cycles
  alterparam hold_cycle = $&hold_at
  reset
  let tstop = 2n + (cycles + 1)*tref
  tran 100p $&tstop 0 100p

  * EDGES AND SAMPLES
  * Each edge is searched from 1 ns before its nominal time, so that a missing edge is never
  * taken from the next cycle.
  let edge_ref = vector(cycles + 1)
  let edge_fb = vector(cycles + 1)
  let sample = vector(cycles + 1)
  let missing = 0
  let k = 0
  while k <= cycles
    let nominal = 2n + k*tref
    let search = nominal - 1n
    let t = -1
    meas tran t when v(ref)=$&half rise=1 td=$&search > /dev/null
    if t < search | t > nominal + 1n
      let missing = missing + 1
    end
    let edge_ref[k] = t
    let t = -1
    meas tran t when v(fb)=$&half rise=1 td=$&search > /dev/null
    if t < search | t > nominal + 1n
      let missing = missing + 1
    end
    let edge_fb[k] = t
    let at = edge_ref[k] + tref/2
    let level = -10
    meas tran level find v(inwin) at=$&at > /dev/null
    if level < -1
      let missing = missing + 1
    end
    let sample[k] = level gt half
    let k = k + 1
  end
  if missing > 0
    echo "phase window testbench: $&missing edges or samples missing in run $&run"
    let settle_errors = settle_errors + 1
    let run = run + 1
    continue
  end

  * WINDOW EDGES
  * Cycle 0 and the two held cycles are left out. On each side and for each parity, every
  * sample inside the window must lie closer to zero than every sample outside it. In the
  * fine runs the two must lie within 4 ps of each other instead, which allows for the uneven
  * steps of each parity and for a cycle near a tie that resolves late and reads either way.
  let offset = edge_fb - edge_ref
  let index = vector(cycles + 1)
  let parity = index - 2*floor(index/2)
  let valid = (index ge 1) * (index ne (hold_at + 1)) * (index ne (hold_at + 2))
  let side = 0
  while side < 2
    if run = 0 | run = side + 1
      let distance = offset*(2*side - 1)
      let on_side = valid*(distance gt 0)
      let skews[side] = mean((offset - first - index*step)*on_side)/mean(on_side)
      let parity_edges = vector(2)*0
      let good = 1
      let p = 0
      while p < 2
        let inside = on_side*(parity eq p)*sample
        let outside = on_side*(parity eq p)*(1 - sample)
        let farthest_in = maximum(distance*inside + inside - 1)
        let nearest_out = minimum(distance*outside - outside + 1)
        if farthest_in < 0 | nearest_out > 0.5
          let good = 0
        end
        if run = 0 & farthest_in > nearest_out
          let good = 0
        end
        if run > 0 & abs(nearest_out - farthest_in) > 2*fine_step + 2p
          let good = 0
        end
        let coarse_in[2*side + p] = farthest_in
        let coarse_out[2*side + p] = nearest_out
        let parity_edges[p] = (farthest_in + nearest_out)/2
        let p = p + 1
      end
      if run = 0
        let found[side] = good
      else
        let found[side] = 2*good
        let edges[side] = mean(parity_edges)
      end
    end
    let side = side + 1
  end

  * SETTLING
  * For every swept cycle whose sample differs from the one before, the last crossing of half
  * supply before the sample, counted from the later of the two edges
  let k = 1
  while k <= cycles
    if valid[k] = 1 & sample[k] ne sample[k-1]
      let early = edge_ref[k]
      let late = edge_fb[k]
      if edge_fb[k] < edge_ref[k]
        let early = edge_fb[k]
        let late = edge_ref[k]
      end
      let at = edge_ref[k] + tref/2
      let t = -1
      meas tran t when v(inwin)=$&half cross=LAST from=$&early to=$&at > /dev/null
      if t < early
        echo "phase window testbench: inwin changed without crossing half supply in run $&run"
        let settle_errors = settle_errors + 1
      else
        if t - late > settle_max & t - late > 0
          let settle_max = t - late
        end
      end
    end
    let k = k + 1
  end

  * CURRENT AND HOLD
  * The current is averaged over the swept cycles before the held ones. The hold test needs
  * inwin high on either side of the held cycles, so that it shows hold forcing inwin low.
  if run = 0
    let start = edge_ref[1]
    let stop = edge_ref[cycles]
    if hold_at < cycles
      let stop = edge_ref[hold_at + 1]
    end
    let supply_current = 1
    meas tran supply_current avg i(vddw) from=$&start to=$&stop > /dev/null
    if supply_current < 0
      let current_ua = -supply_current*1e6
    end
    let held_start = 2*supply
    let held_middle = 2*supply
    meas tran held_start max v(inwin) from=0 to=5.3n > /dev/null
    if hold_at + 3 <= cycles
      let start = 5.3n + hold_at*tref + 1n
      let stop = 5.3n + (hold_at + 2)*tref
      meas tran held_middle max v(inwin) from=$&start to=$&stop > /dev/null
      let hold_ok = 0
      if held_start < 0.1*supply & held_middle < 0.1*supply & sample[hold_at] = 1 & sample[hold_at + 3] = 1
        let hold_ok = 1
      end
    end
  end
  let run = run + 1
end

* FIGURES
if found[0] = 2
  let early_ps = edges[0]*1e12
  echo "phase_window_early_ps = $&early_ps"
else
  echo "phase window testbench: the early edge of the window was not found"
end
if found[1] = 2
  let late_ps = edges[1]*1e12
  echo "phase_window_late_ps = $&late_ps"
else
  echo "phase window testbench: the late edge of the window was not found"
end
if settle_errors = 0 & settle_max > 0
  let settle_ps = settle_max*1e12
  echo "phase_window_settle_ps = $&settle_ps"
else
  echo "phase window testbench: no settling time, inwin did not change cleanly"
end
if current_ua > 0
  echo "phase_window_current_ua = $&current_ua"
else
  echo "phase window testbench: no supply current measured"
end
if hold_ok >= 0
  echo "phase_window_hold_ok = $&hold_ok"
else
  echo "phase window testbench: hold was not tested"
end
.endc

.end
