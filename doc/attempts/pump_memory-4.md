# pump_memory, fourth attempt

The third attempt showed that at ff and 0.85 V an ideal unity buffer on the dummy node takes the row from 7.5 to 0.3%, and that a faster amplifier alone had not got there. This attempt lets vctrl drive the dummy node directly through a plate, with the amplifier as it was in the first attempt.

## Analysis

The amplifier must supply the current that moves the dummy node's own capacitance (the 0.15 pF plate, the off switches' sides of sp and sn, its output devices and the Miller plate, about 0.5 to 0.7 pF in all). A plate of about that size from vctrl to the dummy node supplies that current in its place, so the dummy follows vctrl's step within a pulse by about half and its relaxation after the pulse with no lag to first order. The amplifier then corrects only what the plate leaves. Over a cycle vctrl and the dummy return to the same difference, so the plate passes no net charge, and the memory deck's own-capacitance reading should barely move because the dummy follows vctrl at 30 MHz.

The same plate also acts on the slope at 0.85 V. When the down pulse leads, sp joins vctrl late from a dummy node that has not yet followed vctrl's fall, and that charge sharing goes against the pulse. The ideal buffer had removed it (0.90 against 0.75 at -43 ps at tt).

Hand runs of the slide and memory decks at ff and 0.85 V, with the tank's capacitance at ff (0.40 pF):

| Plate | pump_memory at 0.85 V | Slope on the filter at 0.85 V |
|---|---|---|
| none | 7.50% | 0.714 to 0.992 |
| 0.3 pF (14 µm) | 5.27% | 0.858 to 1.069 |
| 0.6 pF (20 µm) | 0.91% | 0.904 to 1.093 |

The pump's own capacitance read 88 to 90 fF at ff and 0.575 V with either plate, as before. We expected the 0.6 pF plate to meet the row at tt as well.

## What was changed

In `ip/cp.spice`, a 20 × 20 µm cap_cmim (0.6 pF) from vctrl to the dummy node, beside the amplifier's 0.15 pF plate. The supply current does not change.

## Figures

Pump bench at tt (`signoff sim signoff/timba.toml pump --corner tt`, schematic):

| Row | Before | This attempt |
|---|---|---|
| pump_memory | 5.92% | 7.19% |
| pump_loop_gain_low | 0.749 | 0.923 |
| pump_loop_gain_high | 1.106 | 1.114 |
| pump_gain_low | 0.866 | 0.941 |
| pump_gain_high | 1.152 | 1.140 |
| pump_cal_offset | 0.00036 mV | 0.00014 mV |

Every pulse after `hold` now delivered more than the slide, by 2.4 to 7.2%, the most at 0.85 V and +50 ps (13.87 against 12.94 fC). The pump's own capacitance read 102 fF.

A hand run at tt and 0.85 V with a 0.45 pF plate (17 µm) gave 3.4% and a slope of 0.902 to 1.061.

## Conclusion

The plate takes the slope on the filter at 0.85 V above 0.9 at tt, but the memory row got worse at tt, where the amplifier is slower than at ff. The plate also couples the dummy node back onto vctrl, which lowers the amplifier's loop gain at high frequency. The cause of the excess was not traced. One candidate is the charge held across the plate at the end of the deck's two-period window while the amplifier still settles, which the slide's steady cycles do not see. The best plate differs between tt and ff, so the plate alone is not a robust fix. `ip/cp.spice` was restored to its original netlist, and the next attempt pairs the plate with the faster amplifier of the second attempt.
