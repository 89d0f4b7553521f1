# pump_memory, third attempt

The second attempt doubled the replica amplifier's current, which helped at 0.85 V but starved its tail at 0.30 V. This attempt keeps the doubled current and widens the input pair so that its gate voltage falls back.

## Analysis

The input pair runs in weak inversion, where three times the width lowers its gate-source voltage at a given current by about n·Ut·ln 3, some 40 mV. In an operating point of the pump alone at 0.30 V, the pair's sources then sit at 76 mV at tt and 108 mV at ss, against 65 and 94 mV in the first attempt and 47 and 69 mV in the second. Hand runs of the slide and memory decks at tt gave 2.1% at 0.30 V and 2.9% at 0.85 V, with the slope on the filter at 0.85 V at 0.808. We expected the row to be met at every corner.

## What was changed

In `ip/cp.spice`, the second attempt's amplifier with input devices of 120 µm (12 fingers) instead of 40 µm. The pump's supply current at rest at tt and 0.575 V is 1.008 mA, against 0.749 mA in the first attempt. The pump bench measures neither the pump's noise nor its current, so the jitter and power rows are not covered by these runs.

## Figures

Pump bench at tt, ss and ff (`signoff sim signoff/timba.toml pump --corner C`, schematic), with the first attempt's figures in brackets:

| Row | tt | ss | ff |
|---|---|---|---|
| pump_memory | 2.90% (5.92) | 15.12% (4.18) | 7.95% (7.50) |
| pump_loop_gain_low | 0.808 (0.749) | 0.849 (0.802) | 0.794 (0.714) |
| pump_loop_gain_high | 1.090 (1.106) | 1.069 (1.072) | 1.111 (1.130) |
| pump_gain_low | 0.917 (0.866) | 0.955 (0.896) | 0.895 (0.832) |
| pump_gain_high | 1.138 (1.152) | 1.130 (1.139) | 1.172 (1.184) |
| pump_cal_offset | 0.00018 mV | 0.0095 mV | 0.00020 mV |

At ss every pulse after `hold` delivered 7 to 15% more than the slide, with either sign of offset and at every control voltage. At ff the worst point was 0.85 V and -50 ps, where the pulse after `hold` fell 0.60 fC short of the slide's -7.59 fC.

The memory deck measures the pump's own capacitance on vctrl at 30 MHz and adds back its share of the charge. With the wide pair it read 172 fF at tt and 508 fF at ss at 0.575 V, against 88 and 207 fF in the first attempt.

## Conclusion

The gain rows improved at every corner, but the memory row got worse at ss and ff. The wide pair puts a large capacitance on vctrl that depends on frequency through the amplifier's response, and at ss the deck's correction, which takes it as one capacitance at 30 MHz, adds about 1.5 fC to every pulse. Hand runs at ff and 0.85 V with an ideal unity buffer in place of the amplifier then gave 0.3% against 7.5%, so at ff the amplifier's tracking is the whole miss, and a faster amplifier alone had not removed it. `ip/cp.spice` was restored to its original netlist.
