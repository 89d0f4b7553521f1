PFD and charge pump, static phase error
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/pfd.spice
.include ../ip/cp.spice

.param vdd=1.2
.param vctrl=0.575
.param trim=8
.param offset=0 ; fb edge delay behind ref
.param tref=5n
.include pfd_edges.inc
.param b0={trim-2*floor(trim/2)}
.param b1={floor(trim/2)-2*floor(trim/4)}
.param b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)}
.option method=trap trtol=1
.csparam tref={tref}
.csparam supply={vdd}

* SUPPLIES
vdd vdd 0 {vdd}
vpfd vdd vdd_pfd 0 ; ammeter
vcp vdd vdd_cp 0 ; ammeter

* CLOCKS
* Pulse sources drive the PFD with the edge that the edge buffers give it in the loop at this corner.
vrefs ref 0 pulse({vdd} 0 {1n} {tedge} {tedge} {tref/2-tedge} {tref})
vfbs fb 0 pulse({vdd} 0 {1n+offset} {tedge} {tedge} {tref/2-tedge} {tref})

* PFD AND PUMP
* hold is released before the first edge, so that the operating point starts with both sides parked.
vhold hold 0 pwl(0 {vdd} 1.5n {vdd} {1.5n+tedge} 0)
xpfd ref fb hold up upb dn dnb vdd_pfd 0 pfd
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
iref vdd iref 10u
vcal cal 0 0
vcalsrc vcals 0 0.505
rcal vcals vcal 3k ; ladder source resistance
xcp up upb dn dnb t0 t1 t2 t3 iref vctrl vcal cal vdd_cp 0 cp
vout vctrl 0 {vctrl} ; stands for the filter at this voltage

.control
* The pump current averaged over whole reference cycles is close to linear in the
* offset near lock, so two runs usually settle the secant search. It is bounded at
* eight runs, and far from lock it stops at 1% of the offset.
* A tight truncation error with a 100 ps step limit places the switching edges as well as a
* 10 ps limit did, within 0.4 ps of static phase error, in half the time.
let tstop = 5.6*tref
let tfrom = 2*tref + 1n + tref/4
let tto = tfrom + 3*tref
let offsets = vector(8)
let currents = vector(8)
let found = 0
let runs = 0
let k = 0
let next = 0
let below = 0
let above = 0
let ibelow = -1
let iabove = 1
while k < 8
  if k = 1
    let next = 10p
  end
  alterparam offset = $&next
  reset
  tran 10p $&tstop 0 100p
  let iavg = 1e30
  meas tran iavg avg i(vout) from=$&tfrom to=$&tto > /dev/null
  if iavg > 1e29
    break
  end
  let offsets[k] = next
  let currents[k] = iavg
  let runs = k + 1

  * BRACKET
  * The offsets nearest lock on either side, by their current
  if iavg < 0
    if ibelow < 0 and iavg > ibelow
      let below = next
      let ibelow = iavg
    end
  else
    if iabove > 0 and iavg < iabove
      let above = next
      let iabove = iavg
    end
  end
  let bracketed = 0
  if ibelow > -1 and iabove < 1
    let bracketed = 1
    let between = below + (above - below)*ibelow/(ibelow - iabove)
  end

  * The averaged current carries about 30 nA of numerical noise, half a picosecond of offset. Two
  * points closer than that can give a slope of the wrong sign, so the next offset is then taken
  * between the bracket's ends, and a bracket under 1 ps ends the search.
  if k >= 1
    let slope = (currents[k] - currents[k-1])/(offsets[k] - offsets[k-1])
    if slope > 0
      let next = offsets[k] - currents[k]/slope
    else
      if bracketed = 0
        break
      end
      let next = between
    end
    if bracketed = 1
      if (next - below)*(next - above) > 0
        let next = between
      end
      if abs(above - below) < 1p
        let next = between
        let found = 1
        break
      end
    end
    if abs(next) > 1n
      break
    end
    if abs(next - offsets[k]) < 0.2p + 0.01*abs(next)
      let found = 1
      break
    end
  end
  let k = k + 1
end
if found = 1
  let spe = abs(next)*1e12
  echo "spe_ps = $&spe"
end

* The first slope, taken within 10 ps of lock, is the small-signal gain of PFD and
* pump. The reset path makes it larger than the DC pump current, so a model of the
* loop should take its pump gain from here.
if runs >= 2
  let gain = (currents[1] - currents[0])/(offsets[1] - offsets[0])*tref*1e6
  echo "icp_lock_ua = $&gain"
end

* supply power, last run
let ipfd = 1e30
let icp = 1e30
meas tran ipfd avg i(vpfd) from=$&tfrom to=$&tto > /dev/null
meas tran icp avg i(vcp) from=$&tfrom to=$&tto > /dev/null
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
