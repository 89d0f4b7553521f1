Charge pump DC current table over trim and control voltage
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/cp.spice

.param vdd=1.2
.param vctrl=0.575
.param trim=8
.param iref=10u ; the reference current that the bias block's iref_cp stands for here
.param b0={trim-2*floor(trim/2)}
.param b1={floor(trim/2)-2*floor(trim/4)}
.param b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)}
.csparam supply={vdd}
.csparam iref={iref}

vdd vdd 0 {vdd}
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
vcal cal 0 0
vcalsrc vcals 0 0.505

* UP HELD ON
vupu upu 0 {vdd}
vupbu upbu 0 0
vdnu dnu 0 0
vdnbu dnbu 0 {vdd}
irefu vdd irefu {iref}
rcalu vcals vcalu 3k
xcpu upu upbu dnu dnbu t0 t1 t2 t3 irefu vctrlu vcalu cal vdd 0 cp
vmeteru vctrl vctrlu 0 ; ammeter

* DOWN HELD ON
vupd upd 0 0
vupbd upbd 0 {vdd}
vdnd dnd 0 {vdd}
vdnbd dnbd 0 0
irefd vdd irefd {iref}
rcald vcals vcald 3k
xcpd upd upbd dnd dnbd t0 t1 t2 t3 irefd vctrld vcald cal vdd 0 cp
vmeterd vctrl vctrld 0 ; ammeter

* CONTROL VOLTAGE
vout vctrl 0 {vctrl}

.control
echo "pump_iref_a = $&iref"
* One DC sweep of the control voltage a trim code, at 0.30, 0.575 and 0.85 V. The stop lies
* past 0.85 V so that rounding of the step can't drop the last point.
let code = 0
while code < 16
  let b0 = supply*(code - 2*floor(code/2))
  let b1 = supply*(floor(code/2) - 2*floor(code/4))
  let b2 = supply*(floor(code/4) - 2*floor(code/8))
  let b3 = supply*floor(code/8)
  alter vt0 = $&b0
  alter vt1 = $&b1
  alter vt2 = $&b2
  alter vt3 = $&b3
  dc vout 0.30 0.86 0.275
  let up = -i(vmeteru)
  let down = i(vmeterd)
  let point = 0
  while point < 3
    let index = point + 1
    let upvalue = up[point]
    let downvalue = down[point]
    echo "table up $&index $&code = $&upvalue"
    echo "table dn $&index $&code = $&downvalue"
    let point = point + 1
  end
  destroy all
  let code = code + 1
end
.endc

.end
