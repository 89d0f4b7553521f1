# pump_gain, second attempt

The row is described in the first attempt. This attempt looked for the pump's share of the excess by measurement before changing anything, and then tried the switch drivers.

## What was measured

The pump gain bench was run at tt, 0.575 V and trim 7 with a 5 ps slide (21 offsets), on a copy of the pump with a 0 V ammeter in each of the four switches. For every cycle we integrated the charge through each switch and took the PFD's output widths and the switch gate widths at half supply. Slopes are given over the half of the sweep where each side leads, divided by that side's DC current.

| Quantity | fb leads (down first) | ref leads (up first) |
|---|---|---|
| Slope of the up and down width difference at the PFD | 1.054 | 1.066 |
| Slope of the switch gate width difference | 1.057 | 1.072 |
| Up charge per ps of up gate width | 1.073 | 1.110 |
| Down charge per ps of down gate width | 1.068 | 1.176 |
| Charge per cycle against offset | 1.119 | 1.223 |

The excess is shared between the PFD (about 6%) and the pump (7 to 18%), and the pump's part is largest on the side that fires second. The waveforms show two causes in the pump:

- At each turn-on of the down switch, sn falls by about 110 mV and takes about 150 ps to recover. The two NMOS gates cross near 0.45 V, while with sn at 0.49 V each switch needs about 0.9 V on its gate to carry 222 µA, so for a few tens of ps neither conducts and the source discharges sn. The recovery current still flows when the switch turns off at the end of a 180 ps pulse, so a longer pulse collects more of it. The up side does the same with a smaller step (15 mV on sp).
- The dummy node before each reference edge moves from 0.570 to 0.578 V across the sweep. This is the ramp that the replica amplifier leaves between pulses, and sp and sn follow it and share it with vctrl at the next turn-on.

## What was tried

Each change was made to the switch drivers only, and run on the same bench.

| Driver change | sn dip | Gain near lock |
|---|---|---|
| None (first attempt's pump) | 110 mV | 1.29 |
| Strong rise and weak fall on both NMOS gates, the reverse on both PMOS gates, so that the new path turns on before the old one turns off | under 20 mV | 1.21 |
| The same skew, halved | 50 mV | 1.28 |
| A cross-coupled stage after the gating logic (NAND pair on the down side, NOR pair on the up side), so that each switch turns off only after its twin has turned on | 50 mV | 1.48 |

With the full skew the dip went away, but the dummy switches stayed partly on for most of the pulse, so the current split between the two paths and the pulse no longer completed. The cross-coupled stage added a gate delay to every edge and its break edges were too slow for the 180 ps pulse.

## Conclusion

The row was missed. No driver timing settles sn within a 180 ps pulse, because the recovery is set by the switch's transconductance against the capacitance on sn, not by the gate edges. A pulse long enough for the switching nodes to settle, and a dummy node that holds better between pulses, were named as the third attempt.
