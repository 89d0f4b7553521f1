.subckt phase_window ref fb hold inwin vdd vss

* INPUTS
xrefip refn ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the pfd input, so both blocks load the edge buffer alike
xrefin refn ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the pmos width, mid-rail threshold
xfbip fbn fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twin of the ref input, so both clocks see the same load
xfbin fbn fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; twin of the ref input

* DATA
xrefdp ref_edge refn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives flop b's input gate and 20 um of wire
xrefdn ref_edge refn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the pmos width
xfbdp fb_edge fbn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as on the ref side
xfbdn fb_edge fbn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the pmos width

* DELAY
* Each clock is delayed by rppd into a node that falls from vdd to the receiver threshold, so
* the nmos gate capacitance stays in inversion. Its oxide is thick where rppd is high and
* thin where it is low, so the product moves by about 5% with the corner, where rppd and
* cap_cmim would both move by 10% the same way. Process and passives are independent
* corners, so at their crossings the product can still move by about 15%.
xrefr refn ref_rc vss rppd w=0.5u l=7.6u ; about 4 kohm, sets the late side
xrefc vss ref_rc vss vss sg13_lv_nmos w=1u l=1u ng=1 ; about 13 fF in inversion, most of the node
xfbr fbn fb_rc vss rppd w=0.5u l=7.6u ; sets the early side, as long as the ref one because both inputs see the same edge
xfbc vss fb_rc vss vss sg13_lv_nmos w=1u l=1u ng=1 ; as on the ref side

* CLOCKS
* Flop a is clocked by ref_clk, flop b by fb_clk. The two inverters after each receiver add
* about as much transistor delay as the flop's setup takes away, so that the window is set
* by the rc and follows neither the process nor the passives far. Without them the window
* was the difference of a long rc and the setup, and fell to 47 ps at ss with bcs passives.
* The keeper of each master closes on a later copy of the clock, so that it does not fight
* the input gate while that turns off.
xrefkp ref_r1 ref_rc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; receiver, one inverter load, small gate on the rc node
xrefkn ref_r1 ref_rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the pmos width, mid-rail threshold
xrefx1p ref_r2 ref_r1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; delay stage
xrefx1n ref_r2 ref_r1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the pmos width
xrefx2p ref_clk ref_r2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; clock driver, three clock gates, the clkb inverter and 10 um
xrefx2n ref_clk ref_r2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the pmos width
xrefbp ref_clkb ref_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; clkb, four clock gates and the late inverter
xrefbn ref_clkb ref_clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the pmos width
xreflp ref_late ref_clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; late clock, one keeper gate
xrefln ref_late ref_clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the pmos width
xfbkp fb_r1 fb_rc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as on the ref side
xfbkn fb_r1 fb_rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the pmos width
xfbx1p fb_r2 fb_r1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as on the ref side
xfbx1n fb_r2 fb_r1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the pmos width
xfbx2p fb_clk fb_r2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as on the ref side
xfbx2n fb_clk fb_r2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the pmos width
xfbbp fb_clkb fb_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as on the ref side
xfbbn fb_clkb fb_clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the pmos width
xfblp fb_late fb_clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as on the ref side
xfbln fb_late fb_clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the pmos width

* HOLD
xholdp holdn hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; static, but drives four nand inputs and 20 um of wire
xholdn holdn hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the pmos width

* FLOP A
* fb sampled on the delayed ref. hold forces both nands high, which reads as outside.
xma1n fb_edge ref_clkb am vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; master input gate, minimum
xma1p fb_edge ref_clk am vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; master input gate, passes the timed rising edge
xma2p amb am vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; master nand
xma3p amb holdn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; master nand
xma2n amb am an1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; stacked, twice the inverter width
xma3n an1 holdn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; stacked
xma4p amk amb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; master keeper, as strong as the nand so that a near tie resolves quickly
xma4n amk amb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; master keeper
xma5n amk ref_late am vss sg13_lv_nmos w=1u l=0.13u ng=1 ; keeper gate
xma5p amk ref_clkb am vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; keeper gate
xma6p ai amb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; keeps the slave's old state off the master, which gave several ps of hysteresis
xma6n ai amb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the pmos width
xma7n ai ref_clk as vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; slave input gate, minimum
xma7p ai ref_clkb as vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; slave input gate, minimum
xma8p asb as vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; slave nand
xma9p asb holdn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; slave nand
xma8n asb as an2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; stacked
xma9n an2 holdn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; stacked
xma10p aout asb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; slave keeper and output, drives the output nand
xma10n aout asb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the pmos width
xma11n aout ref_clkb as vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; keeper gate, minimum
xma11p aout ref_clk as vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; keeper gate, minimum

* FLOP B
* ref sampled on the delayed fb, a copy of flop a
xmb1n ref_edge fb_clkb bm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as in flop a
xmb1p ref_edge fb_clk bm vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as in flop a
xmb2p bmb bm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as in flop a
xmb3p bmb holdn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as in flop a
xmb2n bmb bm bn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as in flop a
xmb3n bn1 holdn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as in flop a
xmb4p bmk bmb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as in flop a
xmb4n bmk bmb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as in flop a
xmb5n bmk fb_late bm vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as in flop a
xmb5p bmk fb_clkb bm vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as in flop a
xmb6p bi bmb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as in flop a
xmb6n bi bmb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as in flop a
xmb7n bi fb_clk bs vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as in flop a
xmb7p bi fb_clkb bs vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; as in flop a
xmb8p bsb bs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as in flop a
xmb9p bsb holdn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as in flop a
xmb8n bsb bs bn2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as in flop a
xmb9n bn2 holdn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as in flop a
xmb10p bout bsb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as in flop a
xmb10n bout bsb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as in flop a
xmb11n bout fb_clkb bs vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as in flop a
xmb11p bout fb_clk bs vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; as in flop a

* OUTPUT
xo1p inwinn aout vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; nand, only the driver behind it
xo2p inwinn bout vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; nand
xo1n inwinn aout on1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; stacked, twice the inverter width
xo2n on1 bout vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; stacked
xo3p inwin inwinn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives 100 um of wire and the synchronizer
xo3n inwin inwinn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half the pmos width

* WIRES
cwrefn refn vss 1f ; 5 um
cwfbn fbn vss 1f ; 5 um
cwrefrc ref_rc vss 1f ; 5 um
cwfbrc fb_rc vss 1f ; 5 um
cwrefedge ref_edge vss 4f ; 20 um across to flop b
cwfbedge fb_edge vss 4f ; 20 um across to flop a
cwrefclk ref_clk vss 2f ; 10 um
cwfbclk fb_clk vss 2f ; 10 um
cwrefclkb ref_clkb vss 2f ; 10 um
cwfbclkb fb_clkb vss 2f ; 10 um
cwaout aout vss 2f ; 10 um to the output nand
cwbout bout vss 2f ; 10 um
cwholdn holdn vss 4f ; 20 um to both flops

.ends
