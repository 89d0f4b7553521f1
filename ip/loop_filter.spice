.subckt loop_filter vctrl vdd vss

xr1 vctrl zero vss rppd w=1u l=46.5u ; 12 kOhm, zero at 1.7 MHz with C1
xc1a zero vss cap_cmim w=37u l=36u ; C1 is four 2 pF plates, 8 pF
xc1b zero vss cap_cmim w=37u l=36u ; second plate of C1
xc1c zero vss cap_cmim w=37u l=36u ; third plate of C1
xc1d zero vss cap_cmim w=37u l=36u ; fourth plate of C1
xc2 vctrl vss cap_cmim w=18.8u l=18.8u ; C2, C1/15 for the pole at 4 fc

cwzero zero vss 10f ; 50 um between resistor and plates

.ends
