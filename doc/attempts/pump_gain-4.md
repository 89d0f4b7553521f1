# pump_gain, fourth attempt

The third attempt left the excess to the pump's switched nodes, which carried 319 fF (up) and 114 fF (down) of source drains, and to a replica amplifier that restored the dummy node over many cycles. This attempt is the pump's second cut, which attacks both.

## What was changed

Everything is in `ip/cp.spice` and is the netlist of this release.

- The current sources keep the first cut's ratios at a quarter of the width and length (5/0.5 µm PMOS, 1.5/1.5 µm NMOS units). The switched nodes now carry 115 and 48 fF at 1 GHz (`bench/cp_nodes.sp`, printed by the pump bench at every corner).
- The sources' gates sit on cap_cmim plates (2 pF on pb, 1 pF on iref), and the trim pass gates are 4 µm wide, so that a swing of sp or sn no longer moves the gates and the current with them.
- The replica amplifier is a two-stage amplifier with an NMOS pair, a wide PMOS load (about 0.45 V, for 0.85 V of common mode on 1.14 V) and a 240 µm PMOS output, 0.6 pF of Miller capacitance and 0.15 pF on the dummy node, about 150 MHz in unity gain. After an 11.5 fC kick on the dummy node it is within 0.8 mV of its settled value 5 ns later at tt, ss and ff at the ends of the range, and within 0.15 mV except at ss and 0.30 V (hand runs of a kick deck).
- The on-source slide deck (`bench/pump_gain.sp`) runs at a reltol of 2e-4, as the filter decks do. With the default reltol the cycle charges scatter by about 0.1 fC, which a 10 ps window reads as 0.05 of the slope, and `pump_gain_max` picks the noisiest window.

The PFD was not changed. Two changes were tried by hand and dropped because the PFD's share did not move: the latch pull-ups on c and g at 4 µm, and the trigger pull-ups on a and b at 6 µm.

## Figures

Pump bench in the CI run of this revision (schematic, the PFD driven with the buffered edge of each corner):

| Corner | pump_gain_min | pump_gain_max | Before this attempt |
|---|---|---|---|
| tt | 0.866 (0.85 V) | 1.152 (0.30 V) | 0.944, 1.376 |
| ss | 0.896 (0.85 V) | 1.139 (0.30 V) | 0.958, 1.409 |
| ff | 0.832 (0.85 V) | 1.184 (0.30 V) | 0.898, 1.447 |

In hand runs at tt and 0.575 V with vctrl on a source, an ideal dummy driver (a unity buffer through 1 Ω) in place of the amplifier gave 1.00 to 1.12 on the same grid of windows, and the built amplifier 0.95 to 1.13, so the amplifier is no longer the limit.

## Analysis

- The PFD's own width difference rises 1.10 to 1.11 times as fast as the offset within about 10 ps of zero at tt, ss and ff, because the side that fired first ends its pulse 2 to 3 ps later than the other at ±30 ps. That share alone puts `pump_gain_max` near its limit, and the switching of the pump adds a few percent at 0.30 V.
- At 0.85 V the slope falls to 0.83 to 0.87 at tt and ff on the down side (negative offsets), where the down pulses deliver less per picosecond than the DC current. The cause was not traced.

## Conclusion

The row is missed after four attempts, by 3.5 to 7.6% on the high side and 0.4 to 7.6% on the low side, against 25 to 32% and up to 0.2% before. The PFD's share near zero is the next thing to trace. The switched nodes cannot shrink much further, because the switch pair alone puts about 36 fF on sp.
