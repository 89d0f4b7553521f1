PFD and charge pump on the loop filter, charge of one pulse from rest at offsets beyond the slide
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
.param least=30p ; offsets run from +-greatest down to +-least in steps of the ratio
.param greatest=200p
.param ratio=1.4
.param offset=0 ; set by the loop below
.param tmax=100p
.include pfd_edges.inc
.param tstart={1.2n+greatest} ; the earliest fb edge comes after hold is released
.param b0={trim-2*floor(trim/2)}
.param b1={floor(trim/2)-2*floor(trim/4)}
.param b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)}
.option method=trap trtol=1 reltol=2e-4
.csparam tstart={tstart}
.csparam least={least}
.csparam greatest={greatest}
.csparam ratio={ratio}
.csparam tmax={tmax}

vdd vdd 0 {vdd}

* CLOCKS
* One edge each, so that no other pulse follows. The fb edge trails the ref edge by the offset.
vrefs ref 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} 1u)
vfbs fb 0 pulse(0 {vdd} {tstart+offset} {tedge} {tedge} {tref/2-tedge} 1u)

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
xlf vctrl vdd 0 loop_filter
cvar vctrl 0 {cvctrl}
cwvctrl vctrl 0 20f

.ic v(vctrl)={vctrl} v(xlf.zero)={vctrl}

* Each offset starts from the operating point, as the first pulse after hold or calibration does in the loop.
* The charge is taken from the release of hold to 2.5 ns after the later edge, which holds the pulse, the
* reset and the pump's recovery.
.control
let size = greatest
while size > least * 0.9999
  foreach sign -1 1
    let here = $sign * size
    alterparam offset = $&here
    reset
    let tend = tstart + size * (1 + $sign) / 2 + 2.5n
    tran 1p $&tend 0 $&tmax
    meas tran charge integ i(vmeter) from=1.1n to=$&tend
    echo "pulse_charge $&here $&charge"
  end
  let size = size / ratio
end
.endc

.end
