.subckt vco_tank tp tn vctrl vvar b0 b1 b2 b3 en vdd vss

* ENABLE
xenp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the 0.5 pF header gate
xenn enb en vss vss sg13_lv_nmos w=1u l=0.13u ; drives the 0.5 pF header gate
xhead top enb vdd vdd sg13_lv_pmos w=200u l=0.13u ng=50 ; header, 30 mV drop at the 2.9 mA rest current

* CROSS-COUPLED PAIRS
* The pairs share the supply with no tail, so Vgs + Vsg = vdd sets the current.
* The nmos stays at twice the minimum length, where its threshold is lowest.
* The pmos is at 0.18 um because at 0.26 um its gate capacitance left no room for the bank.
xpp tp tn top vdd sg13_lv_pmos w=120u l=0.18u ng=48 ; half of gm, 2.9 mA rest current at tt
xpn tn tp top vdd sg13_lv_pmos w=120u l=0.18u ng=48 ; half of gm, 2.9 mA rest current at tt
xnp tp tn vss vss sg13_lv_nmos w=64u l=0.26u ng=25 ; gm_ratio 2.9 at ss, -40 C, 1.14 V
xnn tn tp vss vss sg13_lv_nmos w=64u l=0.26u ng=25 ; gm_ratio 2.9 at ss, -40 C, 1.14 V

* VARACTORS
* Gates AC-coupled and held at vvar, channels at vctrl, so a higher vctrl gives less capacitance.
* Eight instances a side because the kit adds 40 ohm of gate resistance to each one.
xccp tp gp cap_cmim w=25u l=25u ; 0.94 pF, three times the varactor it feeds
xccn tn gn cap_cmim w=25u l=25u ; 0.94 pF, three times the varactor it feeds
xrbp gp vvar vss rppd w=0.5u l=4.6u ; 2.5 kohm, gate settles in 3 ns after a vctrl step
xrbn gn vvar vss rppd w=0.5u l=4.6u ; 2.5 kohm, gate settles in 3 ns after a vctrl step
xvp0 vctrl gp vctrl vss sg13_lv_nmos w=17.6u l=0.2u ng=8 rfmode=1 ; 1/8 of the 250 MHz fine range
xvp1 vctrl gp vctrl vss sg13_lv_nmos w=17.6u l=0.2u ng=8 rfmode=1 ; 1/8 of the 250 MHz fine range
xvp2 vctrl gp vctrl vss sg13_lv_nmos w=17.6u l=0.2u ng=8 rfmode=1 ; 1/8 of the 250 MHz fine range
xvp3 vctrl gp vctrl vss sg13_lv_nmos w=17.6u l=0.2u ng=8 rfmode=1 ; 1/8 of the 250 MHz fine range
xvp4 vctrl gp vctrl vss sg13_lv_nmos w=17.6u l=0.2u ng=8 rfmode=1 ; 1/8 of the 250 MHz fine range
xvp5 vctrl gp vctrl vss sg13_lv_nmos w=17.6u l=0.2u ng=8 rfmode=1 ; 1/8 of the 250 MHz fine range
xvp6 vctrl gp vctrl vss sg13_lv_nmos w=17.6u l=0.2u ng=8 rfmode=1 ; 1/8 of the 250 MHz fine range
xvp7 vctrl gp vctrl vss sg13_lv_nmos w=17.6u l=0.2u ng=8 rfmode=1 ; 1/8 of the 250 MHz fine range
xvn0 vctrl gn vctrl vss sg13_lv_nmos w=17.6u l=0.2u ng=8 rfmode=1 ; 1/8 of the 250 MHz fine range
xvn1 vctrl gn vctrl vss sg13_lv_nmos w=17.6u l=0.2u ng=8 rfmode=1 ; 1/8 of the 250 MHz fine range
xvn2 vctrl gn vctrl vss sg13_lv_nmos w=17.6u l=0.2u ng=8 rfmode=1 ; 1/8 of the 250 MHz fine range
xvn3 vctrl gn vctrl vss sg13_lv_nmos w=17.6u l=0.2u ng=8 rfmode=1 ; 1/8 of the 250 MHz fine range
xvn4 vctrl gn vctrl vss sg13_lv_nmos w=17.6u l=0.2u ng=8 rfmode=1 ; 1/8 of the 250 MHz fine range
xvn5 vctrl gn vctrl vss sg13_lv_nmos w=17.6u l=0.2u ng=8 rfmode=1 ; 1/8 of the 250 MHz fine range
xvn6 vctrl gn vctrl vss sg13_lv_nmos w=17.6u l=0.2u ng=8 rfmode=1 ; 1/8 of the 250 MHz fine range
xvn7 vctrl gn vctrl vss sg13_lv_nmos w=17.6u l=0.2u ng=8 rfmode=1 ; 1/8 of the 250 MHz fine range

* BANK BIAS
* An open switch keeps its plates near vdd/3, so the tank swing on them stays under 1 V.
* Held near vdd they would reach 1.77 V at ff, past the gate oxide's 1.6 V.
xhalftop vdd half vss rppd w=0.5u l=154u ; 80 kohm, 10 uA divider
xhalfbot half vss vss rppd w=0.5u l=77u ; 40 kohm, half = vdd/3

* BANK
* A bit at 1 opens its switch and removes its capacitor, so the code raises the frequency.
xi0p s0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ; bit inverter, switch on at b0 = 0
xi0n s0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; bit inverter, switch on at b0 = 0
xpass0 half b0 m0 vss sg13_lv_nmos w=0.5u l=0.13u ; plates to vdd/3 while open
xpull0 m0 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; plates to vss while closed
xc0p tp a0 cap_cmim w=4.5u l=4.5u ; 31 fF, one band step
xc0n tn c0 cap_cmim w=4.5u l=4.5u ; 31 fF, one band step
xs0 a0 s0 c0 vss sg13_lv_nmos w=6u l=0.13u ng=2 ; 107 ohm closed, Q 15 with its capacitors, wider adds open capacitance
xr0p a0 m0 vss rppd w=0.5u l=38u ; 20 kohm plate bias
xr0n c0 m0 vss rppd w=0.5u l=38u ; 20 kohm plate bias

xi1p s1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; bit inverter, switch on at b1 = 0
xi1n s1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; bit inverter, switch on at b1 = 0
xpass1 half b1 m1 vss sg13_lv_nmos w=0.5u l=0.13u ; plates to vdd/3 while open
xpull1 m1 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; plates to vss while closed
xc1p tp a1 cap_cmim w=6.36u l=6.36u ; twice bit 0
xc1n tn c1 cap_cmim w=6.36u l=6.36u ; twice bit 0
xs1 a1 s1 c1 vss sg13_lv_nmos w=12u l=0.13u ng=4 ; twice bit 0
xr1p a1 m1 vss rppd w=0.5u l=38u ; 20 kohm plate bias
xr1n c1 m1 vss rppd w=0.5u l=38u ; 20 kohm plate bias

xi2p s2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ; bit inverter, switch on at b2 = 0
xi2n s2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; bit inverter, switch on at b2 = 0
xpass2 half b2 m2 vss sg13_lv_nmos w=0.5u l=0.13u ; plates to vdd/3 while open
xpull2 m2 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; plates to vss while closed
xc2p tp a2 cap_cmim w=9u l=9u ; four times bit 0
xc2n tn c2 cap_cmim w=9u l=9u ; four times bit 0
xs2 a2 s2 c2 vss sg13_lv_nmos w=24u l=0.13u ng=9 ; four times bit 0
xr2p a2 m2 vss rppd w=0.5u l=38u ; 20 kohm plate bias
xr2n c2 m2 vss rppd w=0.5u l=38u ; 20 kohm plate bias

xi3p s3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ; bit inverter, switch on at b3 = 0
xi3n s3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; bit inverter, switch on at b3 = 0
xpass3 half b3 m3 vss sg13_lv_nmos w=0.5u l=0.13u ; plates to vdd/3 while open
xpull3 m3 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; plates to vss while closed
xc3p tp a3 cap_cmim w=12.73u l=12.73u ; eight times bit 0
xc3n tn c3 cap_cmim w=12.73u l=12.73u ; eight times bit 0
xs3 a3 s3 c3 vss sg13_lv_nmos w=48u l=0.13u ng=19 ; eight times bit 0
xr3p a3 m3 vss rppd w=0.5u l=38u ; 20 kohm plate bias
xr3n c3 m3 vss rppd w=0.5u l=38u ; 20 kohm plate bias

.ends
