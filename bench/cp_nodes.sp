Charge pump, capacitance on the switched nodes with both switches on vctrl
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/cp.spice

.param vdd=1.2
.param vctrl=0.575
.param trim=7
.param b0={trim-2*floor(trim/2)}
.param b1={floor(trim/2)-2*floor(trim/4)}
.param b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)}

vdd vdd 0 {vdd}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
iref vdd iref 10u
vcal cal 0 0
vcalsrc vcal 0 0.505
vout vctrl 0 {vctrl}
xcp up upb dn dnb t0 t1 t2 t3 iref vctrl vcal cal vdd 0 cp

* PROBES
* A unit ac current into each switched node leaves its operating point alone. At 1 GHz, the
* rate of a pulse's edges, the node's admittance gives its capacitance beside the switch's
* conductance. At 100 MHz the bias plates no longer hold the source gates, and the figure
* would include them.
ips 0 xcp.sp dc 0 ac 1
ipn 0 xcp.sn dc 0 ac 0

.control
ac lin 1 1g 1g
let sp_ff = imag(1/v(xcp.sp))/(2*pi*1e9)*1e15
echo "switched_up_ff = $&sp_ff"
alter ips acmag = 0
alter ipn acmag = 1
ac lin 1 1g 1g
let sn_ff = imag(1/v(xcp.sn))/(2*pi*1e9)*1e15
echo "switched_down_ff = $&sn_ff"
.endc

.end
