.subckt cml_divider inp inn outp outn ibias vdd vss

* CLOCK BIAS AND COUPLING
* The tank sits at 0.6 V, too low for a clock pair over a separate tail, so the
* clock devices are the tails. They are AC-coupled and biased from the diode.
xnbias ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u   ; 50 uA diode, 1:4 into each clock device
xcbias ibias vss cap_cmim w=10u l=10u                   ; 150 fF, keeps clock feedthrough off the bias
xcp inp cp cap_cmim w=6u l=6u                           ; 54 fF, three times the clock gates, tank load near one 8u gate
xcn inn cn cap_cmim w=6u l=6u
xrp ibias cp vss rppd w=0.5u l=20u                      ; 10 kOhm bias feed, corner under 200 MHz
xrn ibias cn vss rppd w=0.5u l=20u

* MASTER LATCH, TRACKS WHILE INP IS HIGH
xr1 vdd mp vss rppd w=1u l=4.6u                         ; 1.2 kOhm load, about 0.5 V swing
xr2 vdd mn vss rppd w=1u l=4.6u
xn1 mn outn sm vss sg13_lv_nmos w=4u l=0.13u            ; input pair, crossed from the slave
xn2 mp outp sm vss sg13_lv_nmos w=4u l=0.13u
xn3 mp mn hm vss sg13_lv_nmos w=4u l=0.13u              ; hold pair, as wide as the input pair for low-frequency hold
xn4 mn mp hm vss sg13_lv_nmos w=4u l=0.13u
xn5 sm cp vss vss sg13_lv_nmos w=4u l=0.13u             ; clock and tail, 0.2 mA at rest
xn6 hm cn vss vss sg13_lv_nmos w=4u l=0.13u

* SLAVE LATCH, TRACKS WHILE INN IS HIGH
xr3 vdd outp vss rppd w=1u l=4.6u
xr4 vdd outn vss rppd w=1u l=4.6u
xn11 outn mp ss vss sg13_lv_nmos w=4u l=0.13u
xn12 outp mn ss vss sg13_lv_nmos w=4u l=0.13u
xn13 outp outn hs vss sg13_lv_nmos w=4u l=0.13u
xn14 outn outp hs vss sg13_lv_nmos w=4u l=0.13u
xn15 ss cn vss vss sg13_lv_nmos w=4u l=0.13u
xn16 hs cp vss vss sg13_lv_nmos w=4u l=0.13u

* ROUTES
cwcp cp vss 4f
cwcn cn vss 4f
cwmp mp vss 3f
cwmn mn vss 3f
cwoutp outp vss 3f
cwoutn outn vss 3f
.ends cml_divider
