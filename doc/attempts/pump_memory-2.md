# pump_memory, second attempt

The first attempt left the row at 5.9, 4.2 and 7.5% at tt, ss and ff, and put the rest down to the replica amplifier's lag behind vctrl in a stream. This attempt runs the amplifier at twice its current.

## Analysis

We first replaced the amplifier's output by an ideal unity buffer from vctrl through 1 Ω in a copy of the pump, and ran the bench's slide and memory decks by hand at tt and 0.85 V with the tank's capacitance of that corner (0.41 pF):

| Corner | Dummy node | pump_memory at 0.85 V | Slope on the filter at 0.85 V |
|---|---|---|---|
| tt | amplifier | 5.9% | 0.749 to 0.970 |
| tt | ideal buffer | 3.5% | 0.847 to 0.912 |

So the amplifier's tracking accounts for 2.4 of the 5.9 points at tt. After a 50 ps pulse at 0.85 V, vctrl relaxes through R with a time constant of about 6 ns and still falls about 2 mV/ns at the next pulse, and an amplifier with a unity gain of 150 MHz (a time constant of about 1.1 ns) trails such a ramp by about 2 mV. Twice the unity gain should halve that lag, which puts the memory at tt and 0.85 V near 4.7% and the slope there near 0.80.

## What was changed

In `ip/cp.spice`, the amplifier's tail (80 µm, 80 µA), loads (80 µm), output (480 µm) and output sink (240 µm, 240 µA) were doubled and the zero resistor halved (2.2 µm, about 0.6 kΩ), with the input pair and the 0.6 pF Miller capacitor kept. This raises the pump's supply current at rest at tt and 0.575 V from 0.749 to 1.004 mA (an operating point of the pump alone, trim 7). The pump bench measures neither the pump's noise nor its current, so the jitter and power rows are not covered by these runs.

## Figures

Pump bench at tt (`signoff sim signoff/timba.toml pump --corner tt`, schematic):

| Row | Before | This attempt |
|---|---|---|
| pump_memory | 5.92% | 6.13% |
| pump_loop_gain_low | 0.749 | 0.772 |
| pump_loop_gain_high | 1.106 | 1.096 |
| pump_gain_low | 0.866 | 0.904 |
| pump_gain_high | 1.152 | 1.143 |
| pump_cal_offset | 0.00036 mV | 0.00032 mV |

The memory points at tt:

| vctrl | Offset | Before | This attempt |
|---|---|---|---|
| 0.30 V | -50 ps | -5.38% | -6.13% |
| 0.30 V | +50 ps | -2.31% | -2.44% |
| 0.575 V | -50 ps | -1.02% | -0.27% |
| 0.575 V | +50 ps | -2.91% | -2.34% |
| 0.85 V | -50 ps | -2.11% | +2.36% |
| 0.85 V | +50 ps | -5.92% | -4.48% |

## Conclusion

At 0.85 V the memory fell to 4.5%, as expected, but at 0.30 V it rose, and the row got worse at tt. The input pair needs more gate voltage at twice the current, so at 0.30 V of common mode its sources sit at 47 mV against 65 mV before (operating point at tt), the tail is deeper in triode and the amplifier is slower there. The change was not run at ss and ff, and `ip/cp.spice` was restored to its original netlist.
