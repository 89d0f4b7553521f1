PFD and charge pump, small-signal gain over a sliding feedback edge
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/pfd.spice
.include ../ip/cp.spice

.param vdd=1.2
.param vctrl=0.575
.param trim=7
.param tref=5n
.param slide=1p ; fb edge moves this much later every cycle
.param span=50p ; offsets run from -span to +span
.param settle=12 ; cycles before the first measured one, for the replica amplifier to settle after hold
.include pfd_edges.inc
.param tstart={1n+tref} ; first ref edge after hold is released
.param cycles={2*span/slide+1}
.param b0={trim-2*floor(trim/2)}
.param b1={floor(trim/2)-2*floor(trim/4)}
.param b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)}
.option method=trap trtol=1 reltol=2e-4
.csparam tref={tref}
.csparam slide={slide}
.csparam span={span}
.csparam settle={settle}
.csparam tstart={tstart}
.csparam cycles={cycles}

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
xcp up upb dn dnb t0 t1 t2 t3 iref vctrl vcal cal vdd 0 cp
vout vctrl 0 {vctrl} ; takes the pump current at a fixed control voltage

.control
* The tight truncation error and a reltol of 2e-4 place the switching edges to a small fraction of a ps, so
* that the cycle charges are smooth at a 1 ps slide. With the default reltol they scatter by about 0.1 fC,
* which a 10 ps window reads as 0.05 of the slope.
let tstop = tstart + (settle + cycles + 0.5)*tref
tran 1p $&tstop 0 100p
let pump = i(vout)
set wr_singlescale
set wr_vecnames
wrdata pump_gain.txt pump v(up) v(dn)
echo "gain_tref_s = $&tref"
echo "gain_first_s = $&tstart"
echo "gain_settle = $&settle"
echo "gain_slide_s = $&slide"
echo "gain_span_s = $&span"
.endc

.end
