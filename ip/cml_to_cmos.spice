.subckt cml_to_cmos inp inn out vdd vss

* INPUT PAIR
* An inverter alone has too little gain at 3.65 GHz at ss, where it idles
* near both thresholds. The pair uses both phases and folds them into one.
xn1 fold inp tail vss sg13_lv_nmos w=4u l=0.13u      ; input pair, DC-coupled to the divider outputs
xn2 drive inn tail vss sg13_lv_nmos w=4u l=0.13u
xp1 fold fold vdd vdd sg13_lv_pmos w=6u l=0.13u      ; mirror load, single-ended output on drive
xp2 drive fold vdd vdd sg13_lv_pmos w=6u l=0.13u
xrtail tail vss vss rppd w=1u l=1.5u                 ; 0.4 kOhm tail, about 0.4 mA

* SELF-BIASED INVERTER
xc1 drive gate cap_cmim w=6u l=6u                    ; 54 fF, five times the inverter input
xr1 mid gate vss rppd w=0.5u l=40u                   ; 20 kOhm feedback holds gate at the trip point
xp3 mid gate vdd vdd sg13_lv_pmos w=4u l=0.13u       ; gain stage, centres the duty cycle
xn3 mid gate vss vss sg13_lv_nmos w=2u l=0.13u

* OUTPUT BUFFER
xp4 out mid vdd vdd sg13_lv_pmos w=6u l=0.13u        ; drives the first divider clock and its route
xn4 out mid vss vss sg13_lv_nmos w=3u l=0.13u

cwdrive drive vss 1f
cwmid mid vss 1f
.ends cml_to_cmos
