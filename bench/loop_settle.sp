Timba settling run, behavioural oscillator and divider around the transistor PFD, pump, filter and bias
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/bias.spice
.include ../ip/pfd.spice
.include ../ip/phase_window.spice
.include ../ip/cp.spice
.include ../ip/loop_filter.spice
.include ../ip/window_monitor.spice

.param vdd=1.2
.param fref=200e6 ndiv=32 trim=7
.param fit_c0=6.1e9 fit_c1=0.45e9 fit_c2=0 fit_c3=0
.param vlock=0.575 dvctrl=0.03 phase0=0.02 cvctrl=0
.include pfd_edges.inc
.param step2=50p tstep2=1.4025u ; small start: the feedback phase advanced once the loop has settled
.param tstop=2u tsave=0 tmax=50p
.param tcheck=1.4u ; end of the settled stretch, before the small start
.option method=trap

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
* en is high from the operating point on, so the bias block starts settled
ven en_drive 0 {vdd}
ren en_drive en 1k
vlow low_drive 0 0
rcal low_drive cal 1k
rfast low_drive vvar_fast 1k
* hold keeps the PFD reset through the operating point, so that no pump current moves the preset filter
vhold hold_drive 0 pwl(0 {vdd} 2n {vdd} 2.03n 0)
rhold hold_drive hold 1k
vt0 t0_drive 0 {vdd*(trim-2*floor(trim/2))}
vt1 t1_drive 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 t2_drive 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3 t3_drive 0 {vdd*floor(trim/8)}
rt0 t0_drive t0 1k
rt1 t1_drive t1 1k
rt2 t2_drive t2 1k
rt3 t3_drive t3 1k
vhigh high_drive 0 {vdd}
rinner high_drive inner 1k

* REFERENCE
vref ref 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fref-tedge} {1/fref})

* TRANSISTOR BLOCKS
xbias en vvar_fast iref_cp ibias_div ibias_buf ibias_win vcal vvar vth_in_hi vth_in_lo vth_out_hi vth_out_lo vdd 0 bias
xpfd ref fb hold up upb dn dnb vdd 0 pfd
xphw ref fb hold inwin vdd 0 phase_window
* The controller's synchronizer on the phase window, through 100 um of wire
cwinwin inwin 0 20f
xsyncp inwin_b inwin vdd vdd sg13_lv_pmos w=1u l=0.13u
xsyncn inwin_b inwin 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcp up upb dn dnb t0 t1 t2 t3 iref_cp vctrl vcal cal vdd 0 cp
xlf vctrl vdd 0 loop_filter
cwvctrl vctrl 0 20f

xwin vctrl inner hi lo ibias_win vth_in_hi vth_in_lo vth_out_hi vth_out_lo vdd 0 window_monitor

* Receivers of the divider and buffer bias currents, which this run does not simulate
xdivbias ibias_div ibias_div 0 0 sg13_lv_nmos w=4u l=1u
xbufbias ibias_buf ibias_buf 0 0 sg13_lv_nmos w=4u l=1u

* BEHAVIOURAL OSCILLATOR AND DIVIDER
* dph integrates the divided frequency's departure from fref, in reference cycles, to keep the
* integrated quantity small: a phase of thousands of cycles would lose picoseconds to reltol.
bosc 0 dph i=({fit_c0} + {fit_c1}*v(vctrl) + {fit_c2}*v(vctrl)*v(vctrl) + {fit_c3}*v(vctrl)*v(vctrl)*v(vctrl))/{ndiv} - {fref}
cdph dph 0 1
rdph dph 0 1e12
* The small start moves dph by step2 in reference cycles with a 50 ps pulse of charge into cdph
istep2 0 dph pulse(0 {step2*fref/50p} {tstep2} 1p 1p 49p 1)
* cvar is the tank's capacitance on vctrl, measured with the tank oscillating at this corner and the
* lock voltage. It is a plain capacitor because the measurement already holds the corner's spread.
cvar vctrl 0 {cvctrl}
* fb rises from 20 to 80% in edge_2080, as the divider's edge buffer drives it in the loop
bfb fb 0 v={vdd}/2*(1 + tanh({1.3863/(2*pi*fref*edge_2080)}*sin(2*pi*({fref}*time + v(dph)))))

.ic v(vctrl)={vlock+dvctrl} v(dph)={phase0}
.tran 10p {tstop} {tsave} {tmax}

.csparam tcheck={tcheck}
.csparam window_span={20/fref}
.csparam window_level={vdd/2}

.control
run
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(ref) v(fb) v(vctrl) v(dph)

* FILTER AT THE CORNER
* The filter has no C2 plate, so vctrl carries only cvar, the pump and the window monitor.
let filter_r = @n.xlf.xr1.nr1[r_dc]
let filter_c1 = 0
foreach plate a b c d e f g h
  let filter_c1 = filter_c1 + @c.xlf.xc1{$plate}.c1[capacitance]
end
echo "filter_r_ohm = $&filter_r"
echo "filter_c1_f = $&filter_c1"

* PHASE WINDOW
* Time that the window's output spends low over the 20 reference cycles before tcheck
let n = length(time)
let span = time[1,n-1] - time[0,n-2]
let early = time[0,n-2]
let out = (early ge tcheck - window_span) * (early lt tcheck) * (v(inwin)[0,n-2] lt window_level)
let out_ns = mean(out * span) * (n - 1) * 1e9
if time[n-1] lt tcheck
  echo "error: the run ended before tcheck"
else
  echo "settle_window_out_ns = $&out_ns"
end
.endc
