Loop filter, admittance for R, C1 and C2
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/loop_filter.spice

.param vdd=1.2
.param vbias=0.575

vdd vdd 0 {vdd}
vin drive 0 dc {vbias} ac 1
xlf drive vdd 0 loop_filter

.control
ac dec 20 10k 100meg
let admittance = -i(vin)
let g = real(admittance)
let b = imag(admittance)
set wr_singlescale
set wr_vecnames
wrdata filter.txt g b
.endc

.end
