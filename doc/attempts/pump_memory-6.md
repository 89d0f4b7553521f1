# pump_memory, sixth attempt

The fifth attempt met the row at tt and ff with the amplifier at twice its current and a 0.6 pF plate from vctrl to the dummy node. At ss the pulses after `hold` still delivered up to 7.8% more than the slide with the own capacitance taken at the set point, so the plate over-corrects where the amplifier is slowest. This attempt makes the plate smaller.

## Analysis

In hand runs of the plate alone at ff and 0.85 V, the memory moved by about 2 points for every 0.1 pF, from -5.3% at 0.3 pF to +0.9% at 0.6 pF. A 0.45 pF plate should therefore take 2 to 3 points off every corner, which puts ss near 5% and ff near -4%. Hand runs at 0.85 V with the amplifier at twice its current gave 1.2% at tt, 3.2% at ss (with the own capacitance at the set point, 107 fF) and 1.7% at ff, with the least slope on the filter at 0.906, 0.933 and 0.890.

## What was changed

In `ip/cp.spice`, the fifth attempt's amplifier (tail 80 µA, loads 80 µm, output 480 µm, output sink 240 µA, zero resistor 2.2 µm) and a 17 × 17 µm cap_cmim (0.45 pF) from vctrl to the dummy node. The pump's supply current at rest at tt and 0.575 V is 1.004 mA, against 0.749 mA in the first attempt. The pump bench measures neither the pump's noise nor its current, so the jitter and power rows are not covered by these runs.

## Figures

Pump bench at tt, ss and ff (`signoff sim signoff/timba.toml pump --corner C`, schematic), with the first attempt's figures in brackets:

| Row | tt | ss | ff |
|---|---|---|---|
| pump_memory | 1.36% (5.92) | 31.44% (4.18) | 1.74% (7.50) |
| pump_loop_gain_low | 0.906 (0.749) | 0.933 (0.802) | 0.890 (0.714) |
| pump_loop_gain_high | 1.111 (1.106) | 1.099 (1.072) | 1.133 (1.130) |
| pump_gain_low | 0.945 (0.866) | 0.978 (0.896) | 0.908 (0.832) |
| pump_gain_high | 1.137 (1.152) | 1.135 (1.139) | 1.169 (1.184) |
| pump_cal_offset | 0.00012 mV | 0.0095 mV | 0.00016 mV |

At ss the memory deck read the pump's own capacitance as 564 fF, and every pulse after `hold` read 22 to 31% above the slide. With vctrl held at its set point, the same AC analysis gives 117, 101 and 107 fF at 0.30, 0.575 and 0.85 V. With those values put into copies of the bench's ss memory decks, the points read -0.5 and +3.6% at 0.30 V, +2.4 and +2.8% at 0.575 V, and +1.8 and +3.2% at 0.85 V, against the bench's own ss slides.

## Conclusion

With the own capacitance taken at the set point, the pump's memory is within 3.6% at every corner, but the bench reads 31.4% at ss, and the row is missed there until the memory deck measures that capacitance with vctrl at its set point. `pump_loop_gain_low` is met at tt and ss and is 1.1% short at ff, and `pump_loop_gain_high` rose at every corner, as in the fifth attempt. The change was not kept, because the bench's memory row got worse at ss and the high row got worse everywhere, and `ip/cp.spice` was restored to its original netlist. Of the attempts so far it is the one to take up again once the deck is corrected and the excess near zero at 0.30 V has come down.
