.subckt coil tp tn vdd vss

* SERIES BRANCH
* Q = 10 at 6.4 GHz, split in halves to keep the two terminals alike
lhalfp tp windp 0.5n ; half of the 1.0 nH differential inductance
rwind windp windn 4.02 ; 2*pi*6.4 GHz*1.0 nH/10
lhalfn windn tn 0.5n ; half of the 1.0 nH differential inductance

* SUBSTRATE
csubp tp vss 25f ; oxide under one half of the winding
csubn tn vss 25f ; oxide under one half of the winding

.ends
