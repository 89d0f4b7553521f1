# pump_gain, first attempt

The row holds the small-signal gain of the PFD and pump near lock to 0.9 to 1.1 times the DC pump current, at every corner and at vctrl 0.30, 0.575 and 0.85 V. The gain is the slope of the charge per reference cycle against the feedback offset, taken over every 10 ps window of a ±50 ps sweep at a 1 ps slide (`pump_gain_min` and `pump_gain_max` of the pump part of the blocks bench).

## What was changed

The PFD's output latches, reset pull-ups and output split were sized to settle within the shortest pulse (`ip/pfd.spice`). At their first-cut sizes the side that fired first ended its pulse late whenever its output nodes were still settling when the reset arrived.

## Figures

| Quantity | Before | After |
|---|---|---|
| PFD share, slope of the up and down width difference against offset | 1.35 | 1.07 |
| Gain near lock at tt, 0.575 V | | 1.27 |

The whole row still missed after this change: `pump_gain_max` was 1.34 at tt, 1.40 at ss and 1.42 at ff, and `pump_gain_min` was 0.846 at ff, 0.85 V.

## Conclusion

The rest of the excess was put down to the pump. The replica amplifier restores the dummy node over many cycles, not within one, so the dummy node ramps between pulses by about Q/(2·C_dummy), and the switching nodes (about 0.45 pF) share that charge with vctrl at each turn-on. A 10 pF dummy capacitor brought the gain near lock only from 1.27 to 1.20, and about 0.1 more was traced to the short second pulse. A pump with less capacitance on its switching nodes, or a faster replica loop, was named as the next attempt.
