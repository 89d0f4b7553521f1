Timba PFD reset pulse at lock, the time both pump sources are on
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/pfd.spice
.include ../ip/cp.spice

.param vdd=1.2
.param vctrl=0.575
.param trim=8
.param tref=5n
.include pfd_edges.inc
.param b0={trim-2*floor(trim/2)}
.param b1={floor(trim/2)-2*floor(trim/4)}
.param b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)}
.option method=trap

* SUPPLIES
vdd vdd 0 {vdd}

* CLOCKS
* Two equal sources drive ref and fb with the edge that the PFD sees in the loop, so both edges arrive together
vrefs ref 0 pulse({vdd} 0 1n {tedge} {tedge} {tref/2-tedge} {tref})
vfbs fb 0 pulse({vdd} 0 1n {tedge} {tedge} {tref/2-tedge} {tref})

* PFD AND PUMP
vhold hold 0 pwl(0 {vdd} 1.5n {vdd} {1.5n+tedge} 0)
xpfd ref fb hold up upb dn dnb vdd 0 pfd
iref vdd iref 10u
vcal cal 0 0
vcalsrc vcal 0 0.505
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
xcp up upb dn dnb t0 t1 t2 t3 iref vctrl vcal cal vdd 0 cp
vctrl vctrl 0 {vctrl} ; stands for the filter at this voltage

.csparam tref={tref}
.csparam supply={vdd}
.control
* Widths of the second up and down pulses, each checked for both edges
tran 5p 11n 0 5p
let half = supply/2
foreach output up dn
  let rise = -1
  let fall = -1
  meas tran rise when v($output)=half rise=2 > /dev/null
  meas tran fall when v($output)=half fall=2 > /dev/null
  if rise gt tref and fall gt rise and fall lt rise + tref/2
    let width = fall - rise
    echo "pump_on_s $output $&width"
  end
end
.endc
.end
