.subckt window_monitor vctrl inner hi lo ibias vth_in_hi vth_in_lo vth_out_hi vth_out_lo vdd vss

* BIAS
xnd ibias ibias vss vss sg13_lv_nmos w=2u l=2u ; receives 10 uA at about 0.47 V
xnt1 htail ibias vss vss sg13_lv_nmos w=0.5u l=2u ; hi comparator tail, 2.5 uA
xnt2 hout2 ibias vss vss sg13_lv_nmos w=0.5u l=2u ; hi second stage sink, 2.5 uA
xnt3 pbias ibias vss vss sg13_lv_nmos w=0.5u l=2u ; feeds the PMOS bias diode
xpd pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ; PMOS bias diode
xpt1 ltail pbias vdd vdd sg13_lv_pmos w=2u l=2u ; lo comparator tail, 2.5 uA
xpt2 lout2 pbias vdd vdd sg13_lv_pmos w=2u l=2u ; lo second stage source, 2.5 uA

* INPUT
xrin vctrl vsense vss rppd w=0.5u l=98u ; 50 kohm, keeps comparator kickback off the loop filter
xcin vsense vss cap_cmim w=6u l=6u ; with xrin, a low-pass of a few ns

* THRESHOLD SELECTION
xinp innerb inner vdd vdd sg13_lv_pmos w=1u l=0.13u ; select inverter, logic drive only
xinn innerb inner vss vss sg13_lv_nmos w=0.5u l=0.13u ; select inverter, logic drive only
xtg1n vth_in_hi inner refhi vss sg13_lv_nmos w=1u l=0.13u ; inner upper gate, gates only behind it
xtg1p vth_in_hi innerb refhi vdd sg13_lv_pmos w=2u l=0.13u ; PMOS half, twice the NMOS width
xtg2n vth_out_hi innerb refhi vss sg13_lv_nmos w=1u l=0.13u ; outer upper gate
xtg2p vth_out_hi inner refhi vdd sg13_lv_pmos w=2u l=0.13u ; PMOS half
xtg3n vth_in_lo inner reflo vss sg13_lv_nmos w=1u l=0.13u ; inner lower gate
xtg3p vth_in_lo innerb reflo vdd sg13_lv_pmos w=2u l=0.13u ; PMOS half
xtg4n vth_out_lo innerb reflo vss sg13_lv_nmos w=1u l=0.13u ; outer lower gate
xtg4p vth_out_lo inner reflo vdd sg13_lv_pmos w=2u l=0.13u ; PMOS half

* HI COMPARATOR
* NMOS pair, because the upper thresholds (0.68, 0.82 V) leave the tail its headroom
xh1 hd1 vsense htail vss sg13_lv_nmos w=8u l=2u ng=2 ; input pair, weak inversion, large for offset
xh2 hout1 refhi htail vss sg13_lv_nmos w=8u l=2u ng=2 ; input pair, threshold side
xhl1 hd1 hd1 vdd vdd sg13_lv_pmos w=2u l=2u ; mirror load
xhl2 hout1 hd1 vdd vdd sg13_lv_pmos w=2u l=2u ; mirror load
xh3 hout2 hout1 vdd vdd sg13_lv_pmos w=4u l=2u ; second stage, twice the load density so it trips at balance
xhi1 hi hout2 vdd vdd sg13_lv_pmos w=1u l=0.13u ; output inverter
xhi2 hi hout2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; output inverter

* LO COMPARATOR
* PMOS pair, because the lower thresholds (0.33, 0.47 V) leave an NMOS tail no headroom at ss and -40 C
xl1 ld1 vsense ltail vdd sg13_lv_pmos w=16u l=2u ng=4 ; input pair, weak inversion, large for offset
xl2 lout1 reflo ltail vdd sg13_lv_pmos w=16u l=2u ng=4 ; input pair, threshold side
xll1 ld1 ld1 vss vss sg13_lv_nmos w=1u l=2u ; mirror load
xll2 lout1 ld1 vss vss sg13_lv_nmos w=1u l=2u ; mirror load
xl3 lout2 lout1 vss vss sg13_lv_nmos w=2u l=2u ; second stage, twice the load density so it trips at balance
xlo1 lob lout2 vdd vdd sg13_lv_pmos w=1u l=0.13u ; output inverter
xlo2 lob lout2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; output inverter
xlo3 lo lob vdd vdd sg13_lv_pmos w=1u l=0.13u ; output inverter
xlo4 lo lob vss vss sg13_lv_nmos w=0.5u l=0.13u ; output inverter

* WIRE LOADS
cw1 vsense vss 4f ; 20 um
cw2 refhi vss 6f ; 30 um from the gates
cw3 reflo vss 6f ; 30 um from the gates
cw4 hi vss 40f ; 200 um to the logic
cw5 lo vss 40f ; 200 um to the logic
.ends
