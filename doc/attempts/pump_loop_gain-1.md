# pump_loop_gain, first attempt

The rows `pump_loop_gain_low` (at least 0.9) and `pump_loop_gain_high` (at most 1.1) hold the slope of the cycle's pump charge against phase offset, with the PFD and pump driving `loop_filter` and the tank's capacitance on vctrl, divided by the DC pump current. The slope is taken over every 10 ps window of a ±50 ps slide at 1 ps a cycle, at vctrl 0.30, 0.575 and 0.85 V, on the pump bench.

This record was written after the change it describes, from the figures that the release documented for it. No run was made for it.

## What was changed

The first attempt is the pump's second cut, which is the netlist of the last release (`ip/cp.spice`).

- The current sources keep the first cut's ratios at a quarter of the width and length (5/0.5 µm PMOS and 1.5/1.5 µm NMOS units), which took the switched nodes from 319 to 115 fF (sp) and from 114 to 48 fF (sn) at 1 GHz.
- The sources' gates sit on cap_cmim plates (2 pF on pb, 1 pF on iref), and the trim pass gates are 4 µm wide, so that a swing of sp or sn no longer moves the gates and the current with them.
- The replica amplifier that holds the dummy node at vctrl is a two-stage amplifier of about 150 MHz in unity gain, with 0.6 pF of Miller capacitance and 0.15 pF on the dummy node.

## Figures

Pump bench in the CI runs of the first pump and of the second cut (schematic, the filter carrying the tank's capacitance measured at each corner):

| Corner | Low, first pump | Low, second cut | High, first pump | High, second cut |
|---|---|---|---|---|
| tt | 0.76 | 0.749 | 1.14 | 1.106 |
| ss | 0.45 | 0.802 | 1.11 | 1.072 |
| ff | 0.71 | 0.714 | 1.18 | 1.130 |

The least slope lies at 0.85 V at every corner, and the greatest at 0.30 V.

## Analysis

- The switched nodes follow vctrl while their switches are on, and the charge that they take comes out of the pulse. At 0.85 V the tank puts the least capacitance on vctrl, so the loss is largest there. The smaller nodes lifted the least slope at ss from 0.45 to 0.80, but at tt and ff it did not move (0.76 to 0.749 and 0.71 to 0.714).
- At 0.30 V the PFD's own width difference rises 1.10 times as fast as the offset near zero, which alone puts the high row at its limit.

## Conclusion

Both rows are missed after the second cut, the low one by 11 to 21% and the high one by up to 2.7%. The low row is the larger miss, and the switched nodes can't shrink much further with these switches, because the switch pair alone puts about 36 fF on sp.
