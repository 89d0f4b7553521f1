.subckt coil tp tn vdd vss

* SERIES BRANCH
* Q = 10 at 6.4 GHz, split in halves to keep the two terminals alike
* 0.94 nH centres the drawn tank's range, whose wiring lowers band 15 by 0.5 GHz
lhalfp tp windp 0.47n ; half of the 0.94 nH differential inductance
rwind windp windn 3.78 ; 2*pi*6.4 GHz*0.94 nH/10
lhalfn windn tn 0.47n ; half of the 0.94 nH differential inductance

* SUBSTRATE
csubp tp vss 25f ; oxide under one half of the winding
csubn tn vss 25f ; oxide under one half of the winding

.ends
