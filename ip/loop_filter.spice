.subckt loop_filter vctrl vdd vss

* C2 has no plate of its own. The tank's varactor channels, the idle pump and the window monitor's input put
* 0.7 to 1.1 pF on vctrl, which is already C1/18 at mid-range and serves as C2.
xr1 vctrl zero vss rppd w=1u l=44.2u ; 11.4 kOhm, 5% under the bias ladder's 46.5 um units, keeps every band under 12 MHz at ss
xc1a zero vss cap_cmim w=37u l=36u ; C1 is eight 2 pF plates, 16 pF, about 18 times the capacitance on vctrl
xc1b zero vss cap_cmim w=37u l=36u ; second plate of C1
xc1c zero vss cap_cmim w=37u l=36u ; third plate of C1
xc1d zero vss cap_cmim w=37u l=36u ; fourth plate of C1
xc1e zero vss cap_cmim w=37u l=36u ; fifth plate of C1
xc1f zero vss cap_cmim w=37u l=36u ; sixth plate of C1
xc1g zero vss cap_cmim w=37u l=36u ; seventh plate of C1
xc1h zero vss cap_cmim w=37u l=36u ; eighth plate of C1

cwzero zero vss 20f ; 100 um from the resistor across the plate array

.ends
