.subckt cp up upb dn dnb t0 t1 t2 t3 iref vctrl vcal cal vdd vss

* BIAS
xmnref iref iref vss vss sg13_lv_nmos w=1.5u l=1.5u ng=1 ; iref diode, one 10 uA unit
* The leg and the pmos diode carry 24 units, not two, because their noise reaches the up sources alone
* and does not cancel against the down side. Against two units, 24 cut the pump's output noise by 55 to
* 60% over 0.1 to 10 MHz for 220 uA.
xmnleg pb iref vss vss sg13_lv_nmos w=36u l=1.5u ng=24 ; 24 units into the pmos diode
xmpref pb pb vdd vdd sg13_lv_pmos w=120u l=0.5u ng=24 ; pmos diode, 24 10 uA units
xmpw nw pb vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ; one unit, 10 uA for the amplifier
xmnw nw nw vss vss sg13_lv_nmos w=10u l=1u ng=2 ; diode for the amplifier's tail and output sink
* The source gates sit on plates to their own rail. Without them a swing of sp or sn moved
* pb and iref through the sources' overlap, and the pump's current recovered over nanoseconds.
xcpb pb vdd cap_cmim w=36u l=36u ; 2 pF, about twice the gates on pb
xcir iref vss cap_cmim w=26u l=26u ; 1 pF

* DOWN SOURCES
* Units are 1.5/1.5 um nmos and 5/0.5 um pmos, the first cut's ratios at a quarter of
* the width, so that their drains put a quarter of the capacitance on sn and sp. That
* capacitance follows vctrl while a switch is on and takes its share of the pulse.
xmndn sn iref vss vss sg13_lv_nmos w=22.5u l=1.5u ng=15 ; fixed 15 units
xmnd0 sn ng0 vss vss sg13_lv_nmos w=1.5u l=1.5u ng=1 ; trim bit 0, 1 unit
xmnd1 sn ng1 vss vss sg13_lv_nmos w=3u l=1.5u ng=2 ; trim bit 1, 2 units
xmnd2 sn ng2 vss vss sg13_lv_nmos w=6u l=1.5u ng=4 ; trim bit 2, 4 units
xmnd3 sn ng3 vss vss sg13_lv_nmos w=12u l=1.5u ng=8 ; trim bit 3, 8 units

* UP SOURCES
xmpup sp pb vdd vdd sg13_lv_pmos w=75u l=0.5u ng=15 ; fixed 15 units
xmpu0 sp pg0 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ; trim bit 0, 1 unit
xmpu1 sp pg1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ; trim bit 1, 2 units
xmpu2 sp pg2 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; trim bit 2, 4 units
xmpu3 sp pg3 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ; trim bit 3, 8 units

* TRIM
* A bit that is off parks its group's gates at the rail, so no switch sits in the current path.
* The pass gates are wide so that a group's gates follow the plate on pb or iref.
xmt0ip t0b t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static inverter, minimum
xmt0in t0b t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static inverter, minimum
xmn0p ng0 t0 iref vss sg13_lv_nmos w=4u l=0.13u ng=1 ; bias pass gate
xmn0q ng0 t0b iref vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; bias pass gate, pmos half
xmn0o ng0 t0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; parks the gate at vss, minimum
xmp0p pg0 t0 pb vss sg13_lv_nmos w=4u l=0.13u ng=1 ; bias pass gate
xmp0q pg0 t0b pb vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; bias pass gate, pmos half
xmp0o pg0 t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; parks the gate at vdd, minimum

xmt1ip t1b t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static inverter, minimum
xmt1in t1b t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static inverter, minimum
xmn1p ng1 t1 iref vss sg13_lv_nmos w=4u l=0.13u ng=1 ; bias pass gate
xmn1q ng1 t1b iref vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; bias pass gate, pmos half
xmn1o ng1 t1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; parks the gate at vss, minimum
xmp1p pg1 t1 pb vss sg13_lv_nmos w=4u l=0.13u ng=1 ; bias pass gate
xmp1q pg1 t1b pb vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; bias pass gate, pmos half
xmp1o pg1 t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; parks the gate at vdd, minimum

xmt2ip t2b t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static inverter, minimum
xmt2in t2b t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static inverter, minimum
xmn2p ng2 t2 iref vss sg13_lv_nmos w=4u l=0.13u ng=1 ; bias pass gate
xmn2q ng2 t2b iref vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; bias pass gate, pmos half
xmn2o ng2 t2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; parks the gate at vss, minimum
xmp2p pg2 t2 pb vss sg13_lv_nmos w=4u l=0.13u ng=1 ; bias pass gate
xmp2q pg2 t2b pb vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; bias pass gate, pmos half
xmp2o pg2 t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; parks the gate at vdd, minimum

xmt3ip t3b t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static inverter, minimum
xmt3in t3b t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static inverter, minimum
xmn3p ng3 t3 iref vss sg13_lv_nmos w=4u l=0.13u ng=1 ; bias pass gate
xmn3q ng3 t3b iref vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; bias pass gate, pmos half
xmn3o ng3 t3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; parks the gate at vss, minimum
xmp3p pg3 t3 pb vss sg13_lv_nmos w=4u l=0.13u ng=1 ; bias pass gate
xmp3q pg3 t3b pb vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; bias pass gate, pmos half
xmp3o pg3 t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; parks the gate at vdd, minimum

* SWITCH DRIVERS
xmcip calb cal vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; cal inverter, drives four gates
xmcin calb cal vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the pmos width

* up_on = nand(up, calb), low to send the up current to vctrl
* With a balanced nand the up side delivered about 20 ps less charge than the down
* side for the same PFD pulse. This nand is skewed (strong pull-down, weak pull-up)
* to widen its low pulse, which matches the two at every corner.
xmuop up_on up vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; weak pull-up, see above
xmuop2 up_on calb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; weak pull-up
xmuon up_on up nuo vss sg13_lv_nmos w=4u l=0.13u ng=1 ; strong stacked pull-down, see above
xmuon2 nuo calb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; stacked pull-down
* up_off = nor(upb, cal), low to send it to the dummy node
xmufp up_off upb pufp vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; nor2 into a 20 um switch, stacked pull-up
xmufp2 pufp cal vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; stacked pull-up
xmufn up_off upb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; pull-down, quarter of the stacked pull-up
xmufn2 up_off cal vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; pull-down for cal
* dn_on = nor(dnb, cal), high to draw the down current from vctrl
xmdop dn_on dnb pdop vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; nor2 into a 10 um switch, stacked pull-up
xmdop2 pdop cal vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; stacked pull-up
xmdon dn_on dnb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; pull-down, quarter of the stacked pull-up
xmdon2 dn_on cal vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; pull-down for cal
* dn_off = nand(dn, calb), high to draw it from the dummy node
xmdfp dn_off dn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; nand2 into a 10 um switch
xmdfp2 dn_off calb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; parallel pull-up
xmdfn dn_off dn ndf vss sg13_lv_nmos w=3u l=0.13u ng=1 ; stacked pull-down
xmdfn2 ndf calb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; stacked pull-down

* STEERING
xmsuv vctrl up_on sp vdd sg13_lv_pmos w=20u l=0.13u ng=4 ; 45 mV drop at 230 uA and vctrl 0.85 V, where headroom is least
xmsud dummy up_off sp vdd sg13_lv_pmos w=20u l=0.13u ng=4 ; twin of the vctrl switch
xmsdv vctrl dn_on sn vss sg13_lv_nmos w=10u l=0.13u ng=2 ; 25 mV drop at 230 uA and vctrl 0.30 V, where headroom is least
xmsdd dummy dn_off sn vss sg13_lv_nmos w=10u l=0.13u ng=2 ; twin of the vctrl switch

* REPLICA AMPLIFIER
* A two-stage amplifier in unity gain holds the dummy node at vctrl. At the start of every
* pulse the switched node carries the dummy's voltage to vctrl, so whatever the dummy has
* not recovered from the last pulse, or lags behind vctrl's own relaxation through R, is
* charge that the next pulse delivers or loses. It must recover within a reference period
* at every corner and control voltage.
* The pmos load is wide, so its drains stay near vdd - 0.45 V and the nmos pair still
* works with 0.85 V of common mode on a 1.14 V supply.
xmat tail nw vss vss sg13_lv_nmos w=40u l=1u ng=4 ; tail, 40 uA
xma1 d1 dummy tail vss sg13_lv_nmos w=40u l=0.5u ng=4 ; input pair, weak inversion for 0.3 V of common mode
xma2 o1 vctrl tail vss sg13_lv_nmos w=40u l=0.5u ng=4 ; input pair
xma7 d1 d1 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ; load, 20 uA at about 0.45 V
xma8 o1 d1 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ; load
xma9 dummy o1 vdd vdd sg13_lv_pmos w=240u l=0.5u ng=48 ; output, six times the load for no systematic offset
xma10 dummy nw vss vss sg13_lv_nmos w=120u l=1u ng=12 ; output sink, 120 uA, above the largest source difference
xrz o1 oz vss rppd w=1u l=4.4u ; 1.2 kOhm, about 1/gm of the output, cancels the output pole
xcc oz dummy cap_cmim w=20u l=20u ; 0.6 pF, unity gain near 150 MHz
xcd dummy vss cap_cmim w=10u l=10u ; 0.15 pF, with the switches about 0.4 pF on the output

* CALIBRATION GATE
xmcgn vctrl cal vcal vss sg13_lv_nmos w=2u l=0.13u ng=1 ; on-resistance well below the 3 kOhm ladder
xmcgp vctrl calb vcal vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; pmos half of the gate, twice the width

* WIRES
cwvctrl vctrl vss 20f ; 100 um to the filter
cwdummy dummy vss 10f ; 50 um
cwsp sp vss 10f ; 50 um across the up sources
cwsn sn vss 10f ; 50 um across the down sources
cwup_on up_on vss 4f ; 20 um
cwup_off up_off vss 4f ; 20 um
cwdn_on dn_on vss 4f ; 20 um
cwdn_off dn_off vss 4f ; 20 um

.ends
