Timba varactor bias settling from enable, with the tank on vvar
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../ip/bias.spice
.include ../ip/vco_tank.spice
.include ../ip/coil.spice

.param vdd=1.2
.param band=8 vcal_point=0.505
.param fref2=100e6 open_cycles=400 count_cycles=415 gate_cycles=192
.param t_en=20n tstop=40u
.option method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd}

* CONTROLS
* en and the bypass come from controller flops on ref/2. The bypass opens open_cycles after en,
* and the first count of the band search starts count_cycles after en.
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en+30p} {vdd})
ren en_drive en 1k
vfast fast_drive 0 pwl(0 {vdd} {t_en+open_cycles/fref2} {vdd} {t_en+open_cycles/fref2+30p} 0)
rfast fast_drive vvar_fast 1k

* BIAS
xbias en vvar_fast iref_cp ibias_div ibias_buf ibias_win vcal vvar vth_in_hi vth_in_lo vth_out_hi vth_out_lo vdd 0 bias
xdiodecp iref_cp iref_cp 0 0 sg13_lv_nmos w=6u l=6u ; pump reference diode
xdiodediv ibias_div ibias_div 0 0 sg13_lv_nmos w=1u l=0.13u ; divider bias diode
xdiodebuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=2u l=0.5u ; buffer bias diode
xdiodewin ibias_win ibias_win 0 0 sg13_lv_nmos w=2u l=2u ; window monitor bias diode

* TANK ON VVAR
* The tank is enabled with the bias, so its common mode, which reaches vvar through the coupling
* capacitors, settles from the start as in the product. vctrl sits at vcal, where the pump holds it
* through the search. The coil alone would leave the common mode to leakage, and a running tank would
* take hours over 40 us, so 10 ohm across the coil stops the oscillation and the common mode is the
* static one.
vctrl vctrl 0 {vcal_point}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*floor(band/8)}
xvco tp tn vctrl vvar b0 b1 b2 b3 en vdd_osc 0 vco_tank
xcoil tp tn vdd 0 coil
rdamp tp tn 10

.csparam t_open={t_en+open_cycles/fref2}
.csparam t_count={t_en+count_cycles/fref2}
.csparam t_gate_end={t_en+(count_cycles+gate_cycles)/fref2}
.csparam tstop={tstop}
.control
tran 5n $&tstop 0 20n
let last = length(time) - 1

* FINAL VALUE
* More than five time constants of the quiet filter after the bypass opens
let tail = time ge (time[last] - 2u)
let vvar_final_v = mean(v(vvar) * tail) / mean(tail)

* DISTANCE OVER THE FIRST COUNT
let gate = (time ge t_count) * (time le t_gate_end)
let vvar_settle_mv = maximum(abs(v(vvar) - vvar_final_v) * gate) * 1000
meas tran vvar_open_v find v(vvar) at=$&t_open

if time[last] lt 39.9u
  echo "vvar settle testbench: the transient stopped at $&time[last] s"
else
  echo "vvar_final_v = $&vvar_final_v"
  echo "vvar_settle_mv = $&vvar_settle_mv"
end
.endc
.end
