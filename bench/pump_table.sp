Charge pump DC current table over trim and control voltage
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/cp.spice

.param vdd=1.2
.param vctrl=0.575
.param trim=8
.param b0={trim-2*floor(trim/2)}
.param b1={floor(trim/2)-2*floor(trim/4)}
.param b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)}
.csparam supply={vdd}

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
irefu vdd irefu 10u
rcalu vcals vcalu 3k
xcpu upu upbu dnu dnbu t0 t1 t2 t3 irefu vctrlu vcalu cal vdd 0 cp
voutu vctrlu 0 {vctrl}

* DOWN HELD ON
vupd upd 0 0
vupbd upbd 0 {vdd}
vdnd dnd 0 {vdd}
vdnbd dnbd 0 0
irefd vdd irefd 10u
rcald vcals vcald 3k
xcpd upd upbd dnd dnbd t0 t1 t2 t3 irefd vctrld vcald cal vdd 0 cp
voutd vctrld 0 {vctrl}

.control
* Trim bits and control voltage are altered in place, so each operating point starts from the last one
let grid = vector(3)
let grid[0] = 0.30
let grid[1] = 0.575
let grid[2] = 0.85
let point = 0
while point < 3
  let v = grid[point]
  alter voutu = $&v
  alter voutd = $&v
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
    op
    let up = i(voutu)
    let down = -i(voutd)
    let index = point + 1
    echo "table up $&index $&code = $&up"
    echo "table dn $&index $&code = $&down"
    destroy all
    let code = code + 1
  end
  let point = point + 1
end
.endc

.end
