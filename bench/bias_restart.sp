bias testbench: the core released from the state in which its bipolars are off
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../ip/bias.spice

.param vdd=1.2
.option method=trap

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en 0 {vdd}
vfast vvar_fast 0 {vdd}

xdut en vvar_fast iref_cp ibias_div ibias_buf ibias_win vcal vvar vth_in_hi vth_in_lo vth_out_hi vth_out_lo vdd 0 bias

.include bias_loads.inc

* FALSE STATE
* The operating point is held at the core's second equilibrium, in which both bipolars are off and the
* branch currents run through the CTAT resistors alone, and the start-up must leave it. The voltages
* are those of that state at ff and -40 C, where a start-up detector that tripped at vref of about
* 0.25 V once held it for good, with the pump reference at 4.2 uA.
.ic v(xdut.na)=0.397 v(xdut.nb)=0.397 v(xdut.qb)=0.397 v(xdut.ta)=0.298 v(xdut.tb)=0.298
+ v(xdut.vref)=0.258 v(xdut.cgate)=0.801 v(xdut.a1d)=0.799 v(xdut.tail1)=0.119
+ v(xdut.ckick)=0.333 v(xdut.nbias)=0.247

.control
tran 10n 2u
let last = length(time) - 1
if time[last] lt 1.99u
  echo "bias testbench: the transient stopped at $&time[last] s"
else
  let restart_vref_v = v(xdut.vref)[last]
  let restart_iref_cp_ua = i(vicp)[last] * 1e6
  echo "restart_vref_v = $&restart_vref_v"
  echo "restart_iref_cp_ua = $&restart_iref_cp_ua"
end
.endc
.end
