PFD and charge pump on the loop filter, cycle charge over a sliding feedback edge
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/pfd.spice
.include ../ip/cp.spice
.include ../ip/loop_filter.spice

.param vdd=1.2
.param vctrl=0.575
.param trim=7
.param cvctrl=0.8p ; tank's capacitance on vctrl, measured at this corner with the tank oscillating
.param tref=5n
.param slide=1p ; fb edge moves this much later every cycle
.param span=50p ; offsets run from -span to +span
.param settle=12 ; cycles before the first measured one, for the replica amplifier to settle after hold
.param tmax=100p
.param ratio=1.1 ; expected charge over the ideal one, for the sink's preset below
.include pfd_edges.inc
.param tstart={1n+tref}
.param cycles={2*span/slide+1}
.param b0={trim-2*floor(trim/2)}
.param b1={floor(trim/2)-2*floor(trim/4)}
.param b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)}
* A reltol of 2e-4 places the switching edges closely enough that every cycle charge lies within 0.05 fC of a
* run with a 2 ps maximum step, at a third of its time.
.option method=trap trtol=1 reltol=2e-4
.csparam tref={tref}
.csparam slide={slide}
.csparam span={span}
.csparam settle={settle}
.csparam tstart={tstart}
.csparam cycles={cycles}
.csparam tmax={tmax}

vdd vdd 0 {vdd}

* CLOCKS
* The fb period is longer by slide, so rising fb edge k trails ref edge k by (k - settle)*slide - span.
vrefs ref 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
vfbs fb 0 pulse(0 {vdd} {tstart-span-settle*slide} {tedge} {tedge} {(tref+slide)/2-tedge} {tref+slide})

* PFD AND PUMP
vhold hold 0 pwl(0 {vdd} 1n {vdd} {1n+tedge} 0)
xpfd ref fb hold up upb dn dnb vdd 0 pfd
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
iref vdd iref 10u
vcal cal 0 0
vcalsrc vcals 0 0.505
rcal vcals vcal 3k ; ladder source resistance
xcp up upb dn dnb t0 t1 t2 t3 iref pump_out vcal cal vdd 0 cp
vmeter pump_out vctrl 0

* FILTER
* The window monitor is left out, because its comparators sit behind 50 kOhm and add no charge within a pulse.
xlf vctrl vdd 0 loop_filter
cvar vctrl 0 {cvctrl}
cwvctrl vctrl 0 20f

* VCTRL HELD AT ITS SET POINT
* Over a slide the cycle charges would add up to tens of mV on C1, and with C1 held, vctrl would sit R times the
* mean current away from it. An ideal sink on vctrl takes the pump's own current, low-passed twice over a period,
* and a weak pull holds C1 at the set point, so that the mean of vctrl over a cycle stays within a few mV of it
* while vctrl follows each pulse as in the loop. The sink is preset to the expected current of the first cycles.
* It trails the slide's changing current by two periods, which puts the mean about 1 mV above the set point at
* 1 ps a cycle and 2 mV at 2 ps. None of these currents passes through vmeter.
.param gpull=640u ; 25 ns on C1
.param ipreset={-1k*ratio*(15+trim)*10u*(span+settle*slide)/tref} ; V per mA
bpump1 0 vpump1 i=(time > {tstart} ? 1p*(1k*i(vmeter) - v(vpump1))/{tref} : 0)
cpump1 vpump1 0 1p
bpump2 0 vpump2 i=(time > {tstart} ? 1p*(v(vpump1) - v(vpump2))/{tref} : 0)
cpump2 vpump2 0 1p
bsink vctrl 0 i=(time > {tstart} ? v(vpump2)/1k : 0)
bhold 0 xlf.zero i={gpull}*({vctrl} - v(xlf.zero))

.ic v(vctrl)={vctrl} v(xlf.zero)={vctrl} v(vpump1)={ipreset} v(vpump2)={ipreset}

.control
let tstop = tstart + (settle + cycles + 0.5)*tref
tran 1p $&tstop 0 $&tmax
let pump = i(vmeter)
set wr_singlescale
set wr_vecnames
wrdata pump_charge.txt pump v(up) v(dn) v(vctrl) v(xlf.zero)
echo "gain_tref_s = $&tref"
echo "gain_first_s = $&tstart"
echo "gain_settle = $&settle"
echo "gain_slide_s = $&slide"
echo "gain_span_s = $&span"
.endc

.end
