Timba ten reference cycles on transistors, started in lock
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/bias.spice
.include ../ip/vco_tank.spice
.include ../ip/coil.spice
.include ../ip/cml_divider.spice
.include ../ip/cml_to_cmos.spice
.include ../ip/tspc_divider.spice
.include ../ip/edge_buffer.spice
.include ../ip/pfd.spice
.include ../ip/phase_window.spice
.include ../ip/cp.spice
.include ../ip/loop_filter.spice
.include ../ip/window_monitor.spice
.include ../ip/output_buffer.spice
.include ../ip/divider_chain.spice
.include ../ip/timba_analog.spice
.include serializer_load.spice

.param vdd=1.2
.param fref=200e6 band=8 trim=7 vlock=0.575 kick=0
.param trel=10n offset=150p cycles=10 tstop=75n tsave=0
* rshunt puts 10 Gohm from every node to ground. Without it the operating point at ff fails, or finds
* the bias block off (vvar 0.55 V, vcal 0.19 V), which ran the oscillator 2% fast. It draws 60 pA
* from vctrl, which moves it by microvolts over a run.
.option method=trap rshunt=1e10
.include pfd_edges.inc

* SUPPLIES
* The IP alone draws from vdd, so its current gives the power row.
vdd vdd 0 {vdd}
vlogic logic 0 {vdd}
vload vdd_load 0 {vdd}

* CONTROLS
* Logic levels come from the supply of the logic through 1 kOhm; hold falls at trel.
ren logic en 1k
vhold hold_drive 0 pwl(0 {vdd} {trel} {vdd} {trel+30p} 0)
rhold hold_drive hold 1k
vlow low_drive 0 0
rcal low_drive cal 1k
rfast low_drive vvar_fast 1k
rinner logic inner 1k
vb0 b0_drive 0 {vdd*(band-2*floor(band/2))}
vb1 b1_drive 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2_drive 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3_drive 0 {vdd*floor(band/8)}
rb0 b0_drive b0 1k
rb1 b1_drive b1 1k
rb2 b2_drive b2 1k
rb3 b3_drive b3 1k
vt0 t0_drive 0 {vdd*(trim-2*floor(trim/2))}
vt1 t1_drive 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 t2_drive 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3 t3_drive 0 {vdd*floor(trim/8)}
rt0 t0_drive t0 1k
rt1 t1_drive t1 1k
rt2 t2_drive t2 1k
rt3 t3_drive t3 1k

* REFERENCE
vref ref_drive 0 pulse(0 {vdd} 0 30p 30p {0.5/fref-30p} {1/fref})
rref ref_drive ref 100

* PLL AND SERIALIZER INPUT
x1 ref en vvar_fast hold cal inner b0 b1 b2 b3 t0 t1 t2 t3 outp outn ref2 fb2 hi lo inwin vdd 0 timba_analog
* The controller's synchronizer on the phase window
xsyncp inwin_b inwin logic logic sg13_lv_pmos w=1u l=0.13u
xsyncn inwin_b inwin 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload outp outn vdd_load 0 serializer_load

* The latches' states at the operating point unbalance the tank enough to start it, and an initial
* condition across the tank would stop the operating point. The start-up lifts vctrl by a kick of
* charge, so vctrl starts below vlock by the kick that the pre-roll saw late in its hold. A second
* condition on the filter's zero node stops the operating point at ff.
.ic v(x1.vctrl)={vlock-kick}
.tran 2p {tstop} {tsave} 4p

.csparam trel={trel}
.csparam offset={offset}
.csparam cycles={cycles}
.csparam tstop={tstop}
.csparam level={vdd/2}
.csparam high={vdd}
.csparam fref={fref}
.csparam edge_benches={edge_2080}
.control
* The run stops when hold falls and places the reference from the last feedback edge, so that its
* first edge after the release lies offset ahead of the feedback edge that follows trel + 1 ns
* (behind it for a negative offset). The feedback period is taken as the reference's, because at ss
* the divider gives one edge only before trel, and the edge is checked once it comes. A pre-roll
* (tstop at trel) ends there.
stop when time > $&trel
run
if tstop gt trel
  let tlast = -1
  meas tran tlast when v(x1.fb)=$&level rise=last > /dev/null
  if tlast lt 0
    echo "Error: no feedback edge before hold falls"
    quit 1
  end
  * The reference reaches the PFD through its edge buffer, whose delay is read from the source's second edge
  let tsrc = -1
  let tpfd = -1
  meas tran tsrc when v(ref_drive)=$&level rise=2 > /dev/null
  meas tran tpfd when v(x1.refb)=$&level rise=2 > /dev/null
  if tsrc lt 0 or tpfd lt tsrc
    echo "Error: no reference edge at the PFD before hold falls"
    quit 1
  end
  let refdelay = tpfd - tsrc
  let period = 1/fref
  let tfirst = tlast + period*ceil((trel + 1n - tlast)/period)
  let tedge = tfirst - offset - refdelay - 15p
  let thigh = 0.5/fref - 30p
  alter @vref[pulse] = [ 0 $&high $&tedge 30p 30p $&thigh $&period ]
  let tend = tfirst + (cycles + 0.5)*period
  delete all
  stop when time > $&tend
  resume
  let tfrom = tfirst - 1n
  let tfb = -1
  meas tran tfb when v(x1.fb)=$&level rise=1 td=$&tfrom > /dev/null
  if abs(tfb - tfirst) gt 30p
    echo "Error: the feedback edge came at $&tfb s, not at $&tfirst s as placed"
    quit 1
  end
  let tref = -1
  meas tran tref when v(x1.refb)=$&level rise=1 td=$&tfrom > /dev/null
  if abs(tfb - tref - offset) gt 30p
    echo "Error: the reference edge came at $&tref s, not $&offset s ahead of the feedback edge as placed"
    quit 1
  end
  let edge_benches_ps = edge_benches*1e12
  echo "edge_benches_ps = $&edge_benches_ps"
  echo "tfb = $&tfb"
  echo "tref = $&tref"
end
let osc = v(x1.tp) - v(x1.tn)
let supply = i(vdd)
let bias = v.x1.vsbias#branch
let oscillator = v.x1.vsosc#branch
let output_buffer = v.x1.vsout#branch
let divider = v.x1.vsdiv#branch
let clocks = v.x1.vsclk#branch
let detector = v.x1.vspfd#branch
let pump = v.x1.vscp#branch
let window = v.x1.vswin#branch
set wr_singlescale
set wr_vecnames
wrdata wave.txt osc v(x1.fb) v(x1.refb) v(x1.vctrl) v(x1.xlf.zero) supply bias oscillator output_buffer divider clocks detector pump window
.endc
