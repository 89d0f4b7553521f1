Charge pump output current, up and down held on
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
voutu vctrlu 0 {vctrl}

* DOWN HELD ON
vupd upd 0 0
vupbd upbd 0 {vdd}
vdnd dnd 0 {vdd}
vdnbd dnbd 0 0
irefd vdd irefd {iref}
rcald vcals vcald 3k
xcpd upd upbd dnd dnbd t0 t1 t2 t3 irefd vctrld vcald cal vdd 0 cp
voutd vctrld 0 {vctrl}

* BOTH PARKED, FOR POWER
vdd_idle vddi 0 {vdd}
vupi upi 0 0
vupbi upbi 0 {vdd}
vdni dni 0 0
vdnbi dnbi 0 {vdd}
irefi vdd irefi {iref}
rcali vcals vcali 3k
xcpi upi upbi dni dnbi t0 t1 t2 t3 irefi vctrli vcali cal vddi 0 cp
vouti vctrli 0 {vctrl}

.control
echo "pump_iref_a = $&iref"
op
let up = i(voutu)*1e6
let down = -i(voutd)*1e6
let mismatch = 200*(up - down)/(up + down)
let power = -i(vdd_idle)*1e3*v(vddi)
echo "icp_up_ua = $&up"
echo "icp_dn_ua = $&down"
echo "mismatch_pct = $&mismatch"
echo "cp_power_mw = $&power"
.endc

.end
