.subckt serializer_load inp inn vdd vss

* ROUTE FROM THE BUFFER
cwinp inp vss 30f ; 150 um at 0.2 fF/um
cwinn inn vss 30f ; 150 um at 0.2 fF/um

* CLOCK PAIR
xclkp drainn inp tail vss sg13_lv_nmos w=8u l=0.13u ; latch clock device as drawn in the serializer
xclkn drainp inn tail vss sg13_lv_nmos w=8u l=0.13u ; latch clock device as drawn in the serializer

* LATCH LOADS
xloadp vdd drainp vss rppd w=4u l=4.4u ; 300 ohm, 0.3 V drop at the full 1 mA
xloadn vdd drainn vss rppd w=4u l=4.4u ; 300 ohm, 0.3 V drop at the full 1 mA

* TAIL
xref vdd bias vss rppd w=1u l=52u ; about 50 uA into the diode at 1.2 V
xdiode bias bias vss vss sg13_lv_nmos w=2u l=0.26u ; mirror reference, 1:20 to the tail
xtail tail bias vss vss sg13_lv_nmos w=40u l=0.26u ng=4 ; 1 mA latch current

.ends
