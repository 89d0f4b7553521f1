PFD and charge pump on the loop filter, charge of the first pulse after the PFD is held in reset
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
.param cycles=20 ; reference cycles under hold before the measured one
.param size0=-1 size1=-1 size2=-1 size3=-1 size4=-1 size5=-1 size6=-1 size7=-1 size8=-1 size9=-1 size10=-1 ; s, each run at minus and plus, a negative one not at all
.param offset=0 ; set by the loop below
.param tmax=100p
.include pfd_edges.inc
.param tedge_ref={(cycles+1)*tref} ; the measured ref edge
.param after=2 ; periods after the measured ref edge over which its charge is taken
.param b0={trim-2*floor(trim/2)}
.param b1={floor(trim/2)-2*floor(trim/4)}
.param b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)}
.option method=trap trtol=1 reltol=2e-4
.csparam tref={tref}
.csparam cycles={cycles}
.csparam tedge_ref={tedge_ref}
.csparam after={after}
.csparam tmax={tmax}
.csparam size0={size0}
.csparam size1={size1}
.csparam size2={size2}
.csparam size3={size3}
.csparam size4={size4}
.csparam size5={size5}
.csparam size6={size6}
.csparam size7={size7}
.csparam size8={size8}
.csparam size9={size9}
.csparam size10={size10}

vdd vdd 0 {vdd}

* CLOCKS
* Both run from the start, fb trailing ref by the offset, and the PFD is held in reset until half a period
* before the measured ref edge, as in the loop's last cycle under hold. Hold returns half a period after the
* later edge, before the next pulse, so that only the measured one is taken.
vrefs ref 0 pulse(0 {vdd} {tref} {tedge} {tedge} {tref/2-tedge} {tref})
vfbs fb 0 pulse(0 {vdd} {tref+offset} {tedge} {tedge} {tref/2-tedge} {tref})

* PFD AND PUMP
vhold hold 0 pwl(0 {vdd} {tedge_ref-tref/2} {vdd} {tedge_ref-tref/2+tedge} 0 {tedge_ref+tref/2+max(offset,0)} 0
+ {tedge_ref+tref/2+max(offset,0)+tedge} {vdd})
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

* PUMP'S OWN CAPACITANCE
* The pump's own capacitance on vctrl (about 0.1 pF, its amplifier's input and its switches) sits inside the
* meter, and after a pulse vctrl relaxes through R over about 10 ns. A window that ends before vctrl has settled
* misses that capacitance's share of the pulse, a tenth of a 50 ps pulse's charge half a period after it. The
* capacitance is measured at 30 MHz, the rate of the relaxation, and its charge over the window is added back.
* A slide's cycles start and end at the same vctrl and need no such care.
* The filter is open at DC, so the AC analysis holds vctrl at its set point through rsetpoint, which the pulses then
* see as 1 TOhm. Left free, vctrl sat where the pump's leakage put it, 1.06 V at ss, and the amplifier there had
* no headroom and read 207 fF instead of 94 fF.
iprobe 0 vctrl dc 0 ac 1
.param setpoint_ohm=1k
vsetpoint setpoint 0 {vctrl}
rsetpoint vctrl setpoint {setpoint_ohm}

.control
ac lin 1 30meg 30meg
let own = imag(-i(vmeter) / v(vctrl)) / (2 * pi * 30e6)
set own_f = "$&own"
echo "pump_own_cap_f = $&own"
alterparam setpoint_ohm = 1e12
setplot const
let from = tedge_ref - tref / 2
foreach name size0 size1 size2 size3 size4 size5 size6 size7 size8 size9 size10
  let size = $name
  foreach sign -1 1
    let here = $sign * size
    let wanted = (size gt 0) or (($sign gt 0) and (size eq 0))
    if wanted
      alterparam offset = $&here
      reset
      let to = tedge_ref + after * tref
      tran 1p $&to 0 $&tmax
      let charge = 1
      let vstart = -1
      let vend = -1
      meas tran charge integ i(vmeter) from=$&from to=$&to
      meas tran vstart find v(vctrl) at=$&from
      let last = to - 1e-12
      meas tran vend find v(vctrl) at=$&last
      if (charge eq 1) or (vstart eq -1) or (vend eq -1)
        echo "Error: a measure of the pulse at $&here s found nothing"
      end
      let charge = charge + $own_f * (vend - vstart)
      echo "rest_pulse $&here $&charge $&vstart"
    end
  end
end
echo "rest_cycles = $&cycles"
.endc

.end
