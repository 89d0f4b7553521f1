# pump_loop_gain, third attempt

The second attempt tried to hold sp still with a switched cascode and could not make the up pair switch cleanly. Meanwhile the replica amplifier was being worked on for `pump_memory`, and this attempt is that row's fourth attempt, a plate from vctrl to the dummy node, seen from the slope on the filter.

## Analysis

The slope at 0.85 V loses charge on both sides of zero. When the up pulse leads, sp follows vctrl's rise while its switch is on. When the down pulse leads, vctrl has already fallen when the up switch turns on, and sp, still at the dummy node's voltage, shares its charge with vctrl against the pulse. An ideal unity buffer on the dummy node removed the second loss and gave 0.847 to 0.912 at tt and 0.85 V against 0.749 to 0.970, and the amplifier at twice its current (the second attempt at `pump_memory`) gave 0.772 on the bench at tt.

A plate about the size of the dummy node's own capacitance lets the dummy follow vctrl within a pulse by about half, and adds about 0.3 pF in series with it to what vctrl sees during a pulse, which makes vctrl's step smaller against the pulse's charge. Hand runs at ff and 0.85 V gave 0.858 with a 0.3 pF plate and 0.904 with 0.6 pF, against 0.714, so we expected the least slope at tt above 0.9.

## What was changed

In `ip/cp.spice`, a 20 × 20 µm cap_cmim (0.6 pF) from vctrl to the dummy node. Nothing else changed, and the supply current is the same.

## Figures

Pump bench at tt (`signoff sim signoff/timba.toml pump --corner tt`, schematic):

| Row | Before | This attempt |
|---|---|---|
| pump_loop_gain_low | 0.749 (0.85 V) | 0.923 (0.85 V) |
| pump_loop_gain_high | 1.106 (0.30 V) | 1.114 (0.30 V) |
| pump_gain_low | 0.866 | 0.941 |
| pump_gain_high | 1.152 | 1.140 |
| pump_memory | 5.92% | 7.19% |
| pump_cal_offset | 0.00036 mV | 0.00014 mV |

The least slopes at 0.30, 0.575 and 0.85 V were 0.960, 0.960 and 0.923, and the greatest 1.114, 1.109 and 1.072.

## Conclusion

The plate meets the low row at tt, but the high row rose at 0.30 V and 0.575 V, and the memory row got worse. Near zero at 0.30 V the pump on a source gives 1.14 to 1.15, of which the PFD's own width difference is 1.10, and the loss on the filter had been hiding part of that. With less loss the slope on the filter moves toward the slope on the source. `ip/cp.spice` was restored to its original netlist.
