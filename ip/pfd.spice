.subckt pfd ref fb hold up upb dn dnb vdd vss

* INPUT BUFFERS
xmrip ri ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; input inverter, the only load on the clock
xmrin ri ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the pmos width for a mid-rail threshold
xmvip vi fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; same on the feedback side
xmvin vi fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the pmos width

* UP LATCHES
* a = nand(ri, e)
xmap a ri vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; nand2 on the trigger path, sized for speed
xmap2 a e vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; parallel pull-up, same width
xman a ri na vss sg13_lv_nmos w=2u l=0.13u ng=1 ; stacked pair, twice the inverter width
xman2 na e vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; stacked pair
* c = nand(a, d)
xmcp c a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; latch nand2, off the timing path, minimum
xmcp2 c d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; latch pull-up, minimum
xmcn c a nc vss sg13_lv_nmos w=1u l=0.13u ng=1 ; latch stack, minimum
xmcn2 nc d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; latch stack, minimum
* d = nand(c, rd)
xmdp d c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; latch nand2, off the timing path, minimum
xmdp2 d rd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; latch pull-up, minimum
xmdn d c nd vss sg13_lv_nmos w=1u l=0.13u ng=1 ; latch stack, minimum
xmdn2 nd rd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; latch stack, minimum
* e = nand(a, c, rd), active-low up
xmep e a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; nand3 driving the output split
xmep2 e c vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; parallel pull-up, same width
xmep3 e rd vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1 ; reset pull-up, ends the up pulse, strong so that e rises the same way from either state
xmen e a ne1 vss sg13_lv_nmos w=8u l=0.13u ng=1 ; three in series, wide so that e settles low before the reset
xmen2 ne1 c ne2 vss sg13_lv_nmos w=8u l=0.13u ng=1 ; stacked
xmen3 ne2 rd vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ; stacked

* DOWN LATCHES
* b = nand(vi, f)
xmbp b vi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; mirror of the up side
xmbp2 b f vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; parallel pull-up, same width
xmbn b vi nb vss sg13_lv_nmos w=2u l=0.13u ng=1 ; stacked pair, twice the inverter width
xmbn2 nb f vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; stacked pair
* g = nand(b, h)
xmgp g b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; latch nand2, off the timing path, minimum
xmgp2 g h vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; latch pull-up, minimum
xmgn g b ng vss sg13_lv_nmos w=1u l=0.13u ng=1 ; latch stack, minimum
xmgn2 ng h vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; latch stack, minimum
* h = nand(g, rd)
xmhp h g vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; latch nand2, off the timing path, minimum
xmhp2 h rd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; latch pull-up, minimum
xmhn h g nh vss sg13_lv_nmos w=1u l=0.13u ng=1 ; latch stack, minimum
xmhn2 nh rd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; latch stack, minimum
* f = nand(b, g, rd), active-low down
xmfp f b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; mirror of e
xmfp2 f g vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; parallel pull-up, same width
xmfp3 f rd vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1 ; reset pull-up, ends the down pulse, as for e
xmfn f b nf1 vss sg13_lv_nmos w=8u l=0.13u ng=1 ; three in series, as for e
xmfn2 nf1 g nf2 vss sg13_lv_nmos w=8u l=0.13u ng=1 ; stacked
xmfn3 nf2 rd vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ; stacked

* RESET PATH
* The reset path is the delay chain. Inverter, nor2, nand3 and the reset edge of e and f
* set the up/down overlap, which outlasts the pump's switching, so there is no dead zone.
* a and b each drive one inverter into it, so that their load does not depend on
* whether the other side has fired.
* The side that fired first ends its pulse later if e or f, or the output split behind
* them, is still settling when the reset arrives. With the e and f stacks, the reset
* pull-ups and the output split at their first-cut sizes this raised the gain near lock
* to about 1.6 times the pump current, so those devices are sized to settle well inside
* the shortest pulse.
xmra1p ar1 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; isolating inverter, light load on a
xmra1n ar1 a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the pmos width
xmrb1p br1 b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; isolating inverter, twin of the up side
xmrb1n br1 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the pmos width
* x = nor(ar1, br1) rises once both sides have fired
xmxp x ar1 px vdd sg13_lv_pmos w=12u l=0.13u ng=1 ; stacked pull-up, carries the reset edge
xmxp2 px br1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ; stacked pull-up
xmxn x ar1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; release edge, not timed, minimum
xmxn2 x br1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; release edge, not timed, minimum

* rd = not(x.c.g + hold), low while the latches are reset
xmrp rd x prd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; pull-up, the release edge is not timed
xmrp2 rd c prd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; pull-up
xmrp3 rd g prd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; pull-up
xmrph prd hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; in series with the three, twice as wide
xmrn rd x nr1 vss sg13_lv_nmos w=10u l=0.13u ng=1 ; three in series drive six gates, width trims the overlap
xmrn2 nr1 c nr2 vss sg13_lv_nmos w=10u l=0.13u ng=1 ; stacked
xmrn3 nr2 g vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ; stacked
xmrh rd hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; hold pull-down, static, small

* OUTPUT SPLIT
xmu1p eb e vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; first inverter of the upb path, settles within the shortest pulse
xmu1n eb e vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; half the pmos width
xmu2p upb eb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; upb driver, pump gate and 30 um of wire, full swing within the shortest pulse
xmu2n upb eb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; half the pmos width
xmutn e vdd ep vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ; always-on pass gate, twice first-cut so that ep has no slow tail, narrow enough that up and upb still cross close together
xmutp e vss ep vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 ; pass gate, pmos half
xmu3p up ep vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; up driver, as upb
xmu3n up ep vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; half the pmos width

xmd1p2 fb1 f vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; first inverter of the dnb path
xmd1n2 fb1 f vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; half the pmos width
xmd2p2 dnb fb1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; dnb driver, as upb
xmd2n2 dnb fb1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; half the pmos width
xmdtn f vdd fp vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ; always-on pass gate, as on the up side
xmdtp f vss fp vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 ; pass gate, pmos half
xmd3p2 dn fp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; dn driver, as up
xmd3n2 dn fp vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; half the pmos width

* WIRES
cwup up vss 6f ; 30 um to the pump
cwupb upb vss 6f ; 30 um
cwdn dn vss 6f ; 30 um
cwdnb dnb vss 6f ; 30 um
cwrd rd vss 4f ; 20 um across both latches
cwx x vss 2f ; 10 um

.ends
