# pump_memory, fifth attempt

The fourth attempt's plate from vctrl to the dummy node met the row at ff by hand but read 7.2% at tt, where the amplifier is slower, and the second attempt's amplifier at twice the current helped at 0.85 V but not at 0.30 V. This attempt combines the two.

## Analysis

With the plate, the amplifier corrects only what the plate leaves, so its speed matters less at 0.30 V, where the doubled current starves its tail, and more at tt and ss, where the plate alone left the pulses after `hold` too large. Hand runs of the slide and memory decks at tt gave 1.5% at 0.30 V and 2.7% at 0.85 V, with the slope on the filter at 0.85 V at 0.929 to 1.064. We expected the row to be met at tt and ff and the margin at ss to be the question.

## What was changed

In `ip/cp.spice`, the second attempt's amplifier (tail 80 µA, loads 80 µm, output 480 µm, output sink 240 µA, zero resistor 2.2 µm) and the fourth attempt's 0.6 pF plate (20 × 20 µm) from vctrl to the dummy node. The pump's supply current at rest at tt and 0.575 V is 1.004 mA, against 0.749 mA in the first attempt. The pump bench measures neither the pump's noise nor its current, so the jitter and power rows are not covered by these runs.

## Figures

Pump bench at tt, ss and ff (`signoff sim signoff/timba.toml pump --corner C`, schematic), with the first attempt's figures in brackets:

| Row | tt | ss | ff |
|---|---|---|---|
| pump_memory | 2.65% (5.92) | 49.07% (4.18) | 1.27% (7.50) |
| pump_loop_gain_low | 0.929 (0.749) | 0.945 (0.802) | 0.906 (0.714) |
| pump_loop_gain_high | 1.112 (1.106) | 1.103 (1.072) | 1.137 (1.130) |
| pump_gain_low | 0.948 (0.866) | 0.991 (0.896) | 0.910 (0.832) |
| pump_gain_high | 1.137 (1.152) | 1.132 (1.139) | 1.163 (1.184) |
| pump_cal_offset | 0.00011 mV | 0.0095 mV | 0.00015 mV |

At ss every pulse after `hold` read 35 to 49% above the slide. The memory deck's reading of the pump's own capacitance at 30 MHz was 701 fF at ss against 87 fF at ff.

## The own capacitance at ss

The memory deck takes the pump's own capacitance from an AC analysis at its DC operating point, where the filter is open and only the pump's own leakage sets vctrl. In a copy of the deck that prints that operating point, vctrl sat at 1.062 V and the dummy node at 1.020 V at ss, where the amplifier has no headroom, and at 0.63 to 0.70 V at tt. With vctrl held at its set point by a source, the same AC analysis gives the following, in fF:

| Pump | Corner | 0.30 V | 0.575 V | 0.85 V | Deck's reading |
|---|---|---|---|---|---|
| first attempt | tt | 96 | 88 | 90 | 88 |
| first attempt | ss | 98 | 90 | 94 | 207 |
| this attempt | tt | 92 | 91 | 93 | 102 |
| this attempt | ss | 122 | 104 | 111 | 701 |
| third attempt | ss | 188 | 174 | 183 | 508 |

With the capacitance at the set point put into copies of the ss memory decks, the points read +3.2 and +6.6% at 0.30 V, +4.8 and +5.8% at 0.575 V, and +6.4 and +7.8% at 0.85 V (hand runs against the bench's ss slides). So the row is still missed at ss, by less than the bench shows, and the pulses after `hold` still deliver more than the slide there, as the plate alone did at tt.

## Conclusion

The memory row is met at tt and ff, and `pump_loop_gain_low` is met at every corner for the first time. The change was not kept, because `pump_memory` got worse at ss and `pump_loop_gain_high` rose at every corner (at 0.30 V, where the pump on the filter now gives nearly the slope that it gives on a source and the PFD's own 1.10 shows through). `ip/cp.spice` was restored to its original netlist. The memory deck's own-capacitance reading should be taken with vctrl held at its set point before the ss figure of any pump can be trusted. The first attempt's 4.2% at ss was itself taken with 207 fF instead of about 90 fF.
