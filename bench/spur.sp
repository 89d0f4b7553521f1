PFD, charge pump and loop filter in lock, control voltage ripple for the reference spur
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/pfd.spice
.include ../ip/cp.spice
.include ../ip/loop_filter.spice

.param vdd=1.2
.param vlock=0.575
.param trim=7
.param offset=0 ; fb edge behind ref, the static offset at vlock
.param tref=5n
.param settle=10 ; cycles before the measured ones
.param cycles=10
.include pfd_edges.inc
.param tstart={1n+tref}
.param b0={trim-2*floor(trim/2)}
.param b1={floor(trim/2)-2*floor(trim/4)}
.param b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)}
.option method=trap trtol=1
.csparam tref={tref}
.csparam tstart={tstart}
.csparam settle={settle}
.csparam cycles={cycles}

vdd vdd 0 {vdd}

* CLOCKS
vrefs ref 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
vfbs fb 0 pulse(0 {vdd} {tstart+offset} {tedge} {tedge} {tref/2-tedge} {tref})

* PFD, PUMP AND FILTER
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
xlf vctrl vdd 0 loop_filter

* The capacitance that the tank, the idle pump's switches and the window monitor put on vctrl,
* about 0.9 pF at mid-range, stands here as one plate until the oscillator bench measures it.
xcvctrl vctrl 0 cap_cmim w=24.5u l=24.5u

.ic v(vctrl)={vlock} v(xlf.zero)={vlock}

.control
let tstop = tstart + (settle + cycles)*tref
tran 2p $&tstop 0 100p
set wr_singlescale
set wr_vecnames
wrdata spur.txt v(vctrl)
let from = tstart + settle*tref
echo "spur_from_s = $&from"
echo "spur_cycles = $&cycles"
.endc

.end
