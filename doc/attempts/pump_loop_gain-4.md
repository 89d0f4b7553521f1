# pump_loop_gain, fourth attempt

The third attempt's plate from vctrl to the dummy node met the low row at tt and raised the high row. This attempt adds the amplifier at twice its current, as in the fifth attempt at `pump_memory`, which is the same change.

## Analysis

A faster amplifier brings the dummy node closer to vctrl between pulses, and together with the plate it should remove most of the charge sharing when the down pulse leads. Hand runs at tt gave 0.929 to 1.064 at 0.85 V and 0.944 to 1.112 at 0.30 V. We expected the low row to be met at every corner and the high row to stay near 1.11 at 0.30 V, where the PFD's own share sets it.

## What was changed

In `ip/cp.spice`, the amplifier's tail, loads, output and output sink at twice their width and current, the zero resistor at half its length, and the 0.6 pF plate from vctrl to the dummy node. The pump's supply current at rest at tt and 0.575 V rises from 0.749 to 1.004 mA. The pump bench measures neither the pump's noise nor its current, so the jitter and power rows are not covered by these runs.

## Figures

Pump bench at tt, ss and ff (`signoff sim signoff/timba.toml pump --corner C`, schematic), with the first attempt's figures in brackets:

| Row | tt | ss | ff |
|---|---|---|---|
| pump_loop_gain_low | 0.929 (0.749) | 0.945 (0.802) | 0.906 (0.714) |
| pump_loop_gain_high | 1.112 (1.106) | 1.103 (1.072) | 1.137 (1.130) |
| pump_gain_low | 0.948 (0.866) | 0.991 (0.896) | 0.910 (0.832) |
| pump_gain_high | 1.137 (1.152) | 1.132 (1.139) | 1.163 (1.184) |
| pump_memory | 2.65% (5.92) | 49.07% (4.18) | 1.27% (7.50) |

The least slope lies at 0.85 V at tt and ss and at 0.30 V at ff (0.906 at 0.30 V, 0.908 at 0.85 V). The greatest lies at 0.30 V at every corner.

## Conclusion

The low row is met at every corner, with 0.6% of margin at ff. The high row is missed by more than before at every corner, because the loss on the filter no longer hides the excess near zero at 0.30 V, which the pump shows on a source as well (`pump_gain_high`, 1.13 to 1.16). The memory row is missed at ss, and its ss figure is inflated by the memory deck's own-capacitance reading, as the fifth attempt at `pump_memory` describes. The change was not kept and `ip/cp.spice` was restored to its original netlist. A smaller plate with the same amplifier (0.45 pF, the sixth attempt at `pump_memory`) gave least slopes of 0.906, 0.933 and 0.890 and greatest slopes of 1.111, 1.099 and 1.133 at tt, ss and ff. The low row can be met this way once the high row has room, which needs the PFD's share near zero, and the pump's own excess at 0.30 V, taken down first.
