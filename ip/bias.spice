.subckt bias en vvar_fast iref_cp ibias_div ibias_buf ibias_win vcal vvar vth_in_hi vth_in_lo vth_out_hi vth_out_lo vdd vss

* ENABLE
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ; enable inverter, logic drive only
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ; enable inverter, logic drive only

* BETA MULTIPLIER
xmpa pgate pgate vdd vdd sg13_lv_pmos w=2u l=2u ; multiplier mirror, long for supply rejection
xmpb ngate pgate vdd vdd sg13_lv_pmos w=2u l=2u ; multiplier mirror, matches xmpa
xmn1 ngate ngate vss vss sg13_lv_nmos w=4u l=2u ; unit device, weak inversion at 2 uA
xmn2 pgate ngate msrc vss sg13_lv_nmos w=16u l=2u ng=4 ; four units, sets the delta Vgs
xrs msrc vss vss rppd w=0.5u l=100u ; 51 kohm, about 2 uA at 27 C
xoffp pgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; off switch, holds the mirror gate at vdd
xoffn ngate enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; off switch, holds the sink gate at vss

* multiplier start-up
xsup1 mkick enb vdd vdd sg13_lv_pmos w=0.3u l=20u ; weak pull-up, about 0.3 uA
xsup2 mkick ngate vss vss sg13_lv_nmos w=4u l=2u ; copy of xmn1, outruns the pull-up once running
xsup3 pgate mkick ngate vss sg13_lv_nmos w=0.5u l=1u ; injects start current while mkick is high
xsup4 mkick enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; clears mkick while disabled

* MULTIPLIER BIASED TAILS
xtail1m boost ngate vss vss sg13_lv_nmos w=16u l=2u ng=4 ; core amplifier start current, about 7 uA from the multiplier
xboost tail1 ckick boost vss sg13_lv_nmos w=2u l=0.13u ; passes it only until the core has started
xtail4 tail4 ngate vss vss sg13_lv_nmos w=8u l=2u ng=2 ; varactor bias amplifier tail, twice xmn1

* BANDGAP CORE
* A current-mode bandgap on npn13G2, because the MOS threshold moves by about 40 mV between
* the process corners, more than the 15 mV that the thresholds may move.
* Self-heating is off in every npn13G2: its thermal node stalls ngspice transients at start-up
* (timestep too small), and at a few microwatts it heats the device by millikelvins.
xcp1 na cgate vdd vdd sg13_lv_pmos w=16u l=8u ng=4 ; core branch, about 5 uA, large for matching
xcp2 nb cgate vdd vdd sg13_lv_pmos w=16u l=8u ng=4 ; core branch, matches xcp1
xcp3 vref cgate vdd vdd sg13_lv_pmos w=16u l=8u ng=4 ; output branch, matches xcp1
xq1 na na vss vss npn13G2 Nx=1 selft=0 ; unit emitter
xq2a qb qb vss vss npn13G2 Nx=1 selft=0 ; 24 units against xq1, a 5 by 5 array with xq1 at the centre
xq2b qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2c qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2d qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2e qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2f qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2g qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2h qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2i qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2j qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2k qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2l qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2m qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2n qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2o qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2p qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2q qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2r qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2s qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2t qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2u qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2v qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2w qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xq2x qb qb vss vss npn13G2 Nx=1 selft=0 ; as xq2a
xr1 nb qb vss rppd w=1u l=180.4u ; PTAT, 84 mV across, sets the flat point
xr2a na ta vss rppd w=1u l=197.5u ; CTAT share, wide for matching
xr2c ta vss vss rppd w=1u l=592.5u ; tap at 3/4 of na, keeps the amplifier pair saturated at -40 C
xr2b nb tb vss rppd w=1u l=197.5u ; matches xr2a
xr2d tb vss vss rppd w=1u l=592.5u ; matches xr2c
xcta na ta cap_cmim w=36u l=36u ; compensates the tap against the amplifier gate
xctb nb tb cap_cmim w=36u l=36u ; matches xcta
xr3 vref vss vss rppd w=0.5u l=258.7u ; scales the sum to 0.68 V
xcp4 nbias cgate vdd vdd sg13_lv_pmos w=16u l=8u ng=4 ; amplifier bias, copy of xcp1, tracks the ladder and reference currents
xnb nbias nbias vss vss sg13_lv_nmos w=8u l=2u ng=2 ; amplifier bias mirror
xtail1 tail1 nbias vss vss sg13_lv_nmos w=4u l=2u ; core amplifier tail, 2.6 uA from the core
xtail2 tail2 nbias vss vss sg13_lv_nmos w=4u l=2u ; ladder amplifier tail, 2.6 uA
xtail3 tail3 nbias vss vss sg13_lv_nmos w=4u l=2u ; current reference amplifier tail, 2.6 uA
xcoff cgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; off switch

* core amplifier
xa1m1 a1d tb tail1 vss sg13_lv_nmos w=32u l=4u ng=8 ; input pair, large because its offset reaches vref about four times larger
xa1m2 cgate ta tail1 vss sg13_lv_nmos w=32u l=4u ng=8 ; input pair
xa1l1 a1d a1d vdd vdd sg13_lv_pmos w=4u l=8u ; load, current density of xcp1
xa1l2 cgate a1d vdd vdd sg13_lv_pmos w=4u l=8u ; load, current density of xcp1

* core start-up
* A MOS gate on vref senses the start, because a bipolar base on the core draws enough current at 125 C to move vref.
* The core has a second equilibrium with both bipolars off and vref near 0.26 V, so the detector must trip well
* above that at every corner.
xdet ckick vref vss vss sg13_lv_nmos w=0.3u l=20u ; long, sinks the pull-up's 0.2 uA only above 0.41 V (ff, -40 C) to 0.56 V (ss, 125 C) of vref
xkpu ckick pgate vdd vdd sg13_lv_pmos w=0.5u l=4u ; ckick pull-up from the multiplier, about 0.2 uA
xkclr ckick enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; clears ckick while disabled
xcpd vdd ckick na vss sg13_lv_nmos w=0.5u l=1u ; lifts na while ckick is high, and the amplifier then turns the core on

* LADDER AMPLIFIER
xa2m1 a2d vth_in_hi tail2 vss sg13_lv_nmos w=32u l=4u ng=8 ; input pair, large for offset
xa2m2 a2o vref tail2 vss sg13_lv_nmos w=32u l=4u ng=8 ; input pair
xa2l1 a2d a2d vdd vdd sg13_lv_pmos w=2.7u l=2u ; load, current density of xa2out
xa2l2 a2o a2d vdd vdd sg13_lv_pmos w=2.7u l=2u ; load, current density of xa2out
xa2out vth_out_hi a2o vdd vdd sg13_lv_pmos w=40u l=2u ng=8 ; output, 20 uA into the ladder
xa2rz a2o a2z vss rppd w=0.5u l=40u ; zero nulling, 20 kohm
xa2cc a2z vth_out_hi cap_cmim w=20u l=20u ; Miller compensation
xa2off a2o en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; off switch

* LADDER
xla vth_out_hi vth_in_hi vss rppd w=2u l=54u ; 0.82 to 0.68 V
xlb vth_in_hi vcal vss rppd w=2u l=67.5u ; 0.68 to 0.505 V
xlc vcal vcp vss rppd w=2u l=9.4u ; 0.505 to 0.48 V
xld vcp vth_in_lo vss rppd w=2u l=3.6u ; 0.48 to 0.47 V
xle vth_in_lo vth_out_lo vss rppd w=2u l=54u ; 0.47 to 0.33 V
xlf vth_out_lo vss vss rppd w=2u l=127.4u ; 0.33 V to ground

* CURRENT REFERENCE
* The 0.48 V tap across four copies of the loop filter's resistor, so Icp times R follows vref alone.
* xrc1 to xrc4 must keep the filter resistor's exact geometry.
xa3m1 a3d vrc tail3 vss sg13_lv_nmos w=8u l=2u ng=2 ; input pair
xa3m2 rgate vcp tail3 vss sg13_lv_nmos w=8u l=2u ng=2 ; input pair
xa3l1 a3d a3d vdd vdd sg13_lv_pmos w=1.35u l=2u ; load, current density of xref
xa3l2 rgate a3d vdd vdd sg13_lv_pmos w=1.35u l=2u ; load, current density of xref
xref vrc rgate vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ; 10 uA, drain near the receivers' diode voltage
xrc1 vrc rc1 vss rppd w=1u l=46.5u ; 12 kohm each
xrc2 rc1 rc2 vss rppd w=1u l=46.5u ; as xrc1
xrc3 rc2 rc3 vss rppd w=1u l=46.5u ; as xrc1
xrc4 rc3 vss vss rppd w=1u l=46.5u ; as xrc1
xa3off rgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; off switch

* current outputs, sourced into the receivers' diodes
xocp iref_cp rgate vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ; 10 uA, copy of xref
xowin ibias_win rgate vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ; 10 uA, copy of xref
xodiv1 ibias_div rgate vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ; 50 uA in five units
xodiv2 ibias_div rgate vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ; as xodiv1
xodiv3 ibias_div rgate vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ; as xodiv1
xodiv4 ibias_div rgate vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ; as xodiv1
xodiv5 ibias_div rgate vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ; as xodiv1
xobuf1 ibias_buf rgate vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ; 50 uA in five units
xobuf2 ibias_buf rgate vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ; as xobuf1
xobuf3 ibias_buf rgate vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ; as xobuf1
xobuf4 ibias_buf rgate vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ; as xobuf1
xobuf5 ibias_buf rgate vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ; as xobuf1

* VARACTOR BIAS
* vvar = vcal + Vgs of the replica + the replica current times xroff. The replica carries four
* multiplier units less half a core branch, which grows about threefold from -40 to 125 C, so the
* drop across xroff outgrows the fall of Vgs and vvar rises about 0.3 mV/K. Measured against vvar,
* the tank needs about +1.0 mV/K at ff and -0.4 mV/K at ss, and 0.3 mV/K sits between them.
* The replica current is a difference and is smallest at ss and -40 C (1.26 uA).
* xroff alone moves vvar, by 1.6 mV per micron of length. rsrc settles up to 3 mV below vcal at ss
* and 125 C, where vvar is highest, and further below as the supply falls under 1.14 V.
xorep rsrc cgate vdd vdd sg13_lv_pmos w=8u l=8u ng=2 ; half of xcp1, the flat share taken out of the replica
xptat rsrc ptatg vss vss sg13_lv_nmos w=16u l=2u ng=4 ; four units of xmn1, the multiplier's rising current
xrptat ngate ptatg vss rppd w=0.5u l=385u ; 200 kohm, with xcptat keeps the multiplier's noise out of vvar above 0.8 MHz
xcptat ptatg vss cap_cmim w=26u l=26u ; 1 pF
xrep rgt rgt rsrc vss sg13_lv_nmos w=8.8u l=0.2u ng=4 rfmode=1 ; four varactor fingers, source at vcal like the varactor's
xroff vbuf rgt vss rppd w=0.5u l=80.2u ; offset, 1.00 V at 27 C and 0.14 V more at 125 C than at -40 C
xa4m1 a4d rsrc tail4 vss sg13_lv_nmos w=8u l=2u ng=2 ; input pair
xa4m2 a4o vcal tail4 vss sg13_lv_nmos w=8u l=2u ng=2 ; input pair
xa4l1 a4d a4d vdd vdd sg13_lv_pmos w=5u l=1u ; load, current density of xa4out
xa4l2 a4o a4d vdd vdd sg13_lv_pmos w=5u l=1u ; load, current density of xa4out
xa4out vbuf a4o vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; output, weak inversion so vvar reaches near vdd
xa4snk vbuf ngate vss vss sg13_lv_nmos w=8u l=2u ng=2 ; output sink, two units so the second pole holds with the replica current low at -40 C
xa4rz a4o a4z vss rppd w=0.5u l=60u ; zero nulling, 30 kohm
xa4cc a4z vbuf cap_cmim w=16u l=16u ; Miller compensation, sized with xa4snk for the low replica current at -40 C
xa4off a4o en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; off switch
xriso vbuf viso vss rppd w=0.5u l=40u ; 20 kohm, keeps the tank's capacitance out of the loop

* QUIET FILTER
* The amplifier's 0.7 uV/rtHz would tune the oscillator around the loop's bandwidth, where the loop
* takes none of it out, so vvar is filtered at 25 kHz. The bypass holds vvar on the amplifier while
* the bias starts, and the controller opens it before the band search counts.
xrq viso vvar vss rhigh w=0.5u l=170u ; 500 kohm, carries only the varactors' gate leakage, so its flicker noise is negligible
xcq vvar vss cap_cmim w=82u l=82u ; 10 pF, also keeps vctrl's pull on vvar through the varactors near 3%
xbypp viso fastb vvar vdd sg13_lv_pmos w=6u l=0.13u ; bypass, passes vvar near its final 1 V, wide so vvar follows the amplifier by the search at ss and -40 C
xbypn viso vvar_fast vvar vss sg13_lv_nmos w=1u l=0.13u ; bypass, passes vvar while it rises from 0
xfastp fastb vvar_fast vdd vdd sg13_lv_pmos w=1u l=0.13u ; bypass gate inverter
xfastn fastb vvar_fast vss vss sg13_lv_nmos w=0.5u l=0.13u ; bypass gate inverter

* WIRE LOADS
cw1 iref_cp vss 60f ; 300 um to the pump
cw2 ibias_div vss 40f ; 200 um to the divider
cw3 ibias_buf vss 80f ; 400 um to the output buffer
cw4 ibias_win vss 40f ; 200 um to the window monitor
cw5 vcal vss 60f ; 300 um to the pump
cw6 vvar vss 60f ; 300 um to the tank
cw7 vth_in_hi vss 40f ; 200 um to the window monitor
cw8 vth_in_lo vss 40f ; 200 um to the window monitor
cw9 vth_out_hi vss 40f ; 200 um to the window monitor
cw10 vth_out_lo vss 40f ; 200 um to the window monitor
.ends
