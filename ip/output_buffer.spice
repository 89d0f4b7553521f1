.subckt output_buffer inp inn outp outn ibias en vdd vss

* ROUTE FROM THE TANK
cwinp inp vss 8f ; 40 um from the tank nodes
cwinn inn vss 8f ; 40 um from the tank nodes

* INPUT COUPLING
* The tank common mode (near 0.6 V) leaves no room for a tail under the pair,
* so the gates are AC-coupled and biased near 0.87 vdd.
xcoupp inp gatep cap_cmim w=12u l=12u ; 216 fF, about 8x the gate it drives
xcoupn inn gaten cap_cmim w=12u l=12u ; 216 fF, about 8x the gate it drives
xgatep gatep gatebias vss rppd w=0.5u l=40u ; 20 kohm, high-pass corner near 25 MHz
xgaten gaten gatebias vss rppd w=0.5u l=40u ; 20 kohm, high-pass corner near 25 MHz

* GATE BIAS
xbiastop vdd gatebias vss rppd w=0.5u l=14u ; 7.4 kohm, upper leg of the divider
xbiasbot gatebias divoff vss rppd w=0.5u l=96u ; 50 kohm, gate bias 0.87 vdd at 20 uA
xdivsw divoff en vss vss sg13_lv_nmos w=1u l=0.13u ; opens the divider with en low

* PAIR AND LOADS
xloadp vdd outp vss rppd w=6u l=5u ; 228 ohm, 0.5 V swing per side at 2.2 mA
xloadn vdd outn vss rppd w=6u l=5u ; 228 ohm, 0.5 V swing per side at 2.2 mA
xpairp outn gatep tail vss sg13_lv_nmos w=10u l=0.13u ; switches fully on 0.3 V of drive, under the 16u the tank is designed for
xpairn outp gaten tail vss sg13_lv_nmos w=10u l=0.13u ; switches fully on 0.3 V of drive, under the 16u the tank is designed for

* TAIL MIRROR
xdiode ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ; takes the 50 uA bias, one tail finger
xpass ibias en tailgate vss sg13_lv_nmos w=2u l=0.13u ; mirror gate switch, carries no DC
xclamp tailgate enb vss vss sg13_lv_nmos w=1u l=0.13u ; holds the tail off with en low
xtail tail tailgate vss vss sg13_lv_nmos w=96u l=0.5u ng=48 ; 48 fingers of the diode, about 2.2 mA in operation

* ENABLE
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum inverter
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter

.ends
