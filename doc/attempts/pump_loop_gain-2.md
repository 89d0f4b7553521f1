# pump_loop_gain, second attempt

The first attempt left the least slope on the filter at 0.749, 0.802 and 0.714 at tt, ss and ff, all at 0.85 V. This attempt first found which switched node takes the charge there, and then tried to hold that node still.

## Where the charge goes

DC sweeps of the pump with one side held on and vctrl on a source (trim 7) show that each switch pair is in saturation at one end of the range and in triode at the other:

| Node | vctrl 0.30 V | vctrl 0.85 V | Follows vctrl at 0.85 V |
|---|---|---|---|
| sp (up), tt | 0.675 V | 0.892 V | 0.86 V/V |
| sp (up), ss | 0.685 V | 0.899 V | 0.84 V/V |
| sn (down), tt | 0.277 V | 0.539 V | 0.07 V/V |
| sn (down), ss | 0.267 V | 0.481 V | 0.07 V/V |

At 0.85 V the down switch's gate has only about 0.35 V above sn, so it runs saturated and sn stays put, while the up switch is in triode and sp follows vctrl. At 0.30 V it is the other way round. The loss at 0.85 V is therefore sp's 116 fF alone, against about 0.54 pF on vctrl at tt (the tank's 0.41 pF, 40 fF of wires and the pump's own 88 fF). The slide's windows at tt and 0.85 V agree. On a source the least and greatest slopes are 0.866 (-45 ps) and 1.10, and on the filter both sides lose 12 to 13% (0.752 at -43 ps, and 0.92 to 0.97 on the up side).

## Analysis

If the up pair's on-level were a bias voltage instead of vss, both up switches would run saturated at every vctrl, and sp would sit at that level plus the switch's gate-source voltage, whichever switch conducts. Only the switch's own drain would then see vctrl, and that drain is on vctrl all the time, so it would take no charge from a pulse. The cost is headroom, because the up source keeps only 1.14 - 0.85 - 0.045 = 0.245 V at ss and already delivers 211 µA there against 222 µA at 0.30 V.

DC sweeps at ss with an ideal bias (trim 7, vctrl 0.85 V):

| Switch width | On-level | sp follows vctrl | Up current |
|---|---|---|---|
| 20 µm | 0 V (as built) | 0.84 V/V | 211.3 µA |
| 20 µm | 0.30 V | 0.32 V/V | 196.8 µA |
| 40 µm | 0.30 V | 0.46 V/V | 207.3 µA |
| 40 µm | 0.40 V | 0.20 V/V | 194.7 µA |
| 80 µm | 0.45 V | 0.17 V/V | 197.7 µA |

With sp following at 0.2 V/V, three quarters of the loss should go, which puts the least slope at tt near 0.85 for about 8% of the up current at ss and 0.85 V.

## What was changed

Both trials used copies of `ip/cp.spice` with an ideal source for the on-level, placed inside the pump.

- 80 µm switches at 0.45 V with the drivers as built. The up switch never turned fully on within a pulse: the peak up current was about 100 µA and every cycle of the slide at tt and 0.85 V delivered -41 to -53 fC.
- 40 µm switches at 0.40 V, with the nand's stacked pull-downs at 12 µm and the nor's pull-downs at 6 µm so that the gates reach the on-level within a pulse.

Doubling the pull-ups as well (the nand's to 3 µm and the nor's to 12 µm) made the slope near zero worse in hand runs at tt (1.48 at 0.85 V and 1.60 at 0.30 V), so the bench was run with the second trial's netlist.

## Figures

Pump bench at tt (`signoff sim signoff/timba.toml pump --corner tt`, schematic), 40 µm switches at 0.40 V:

| Row | Before | This attempt |
|---|---|---|
| pump_loop_gain_low | 0.749 (0.85 V) | 0.891 (0.30 V) |
| pump_loop_gain_high | 1.106 (0.30 V) | 1.515 (0.30 V) |
| pump_gain_low | 0.866 | 0.926 |
| pump_gain_high | 1.152 | 1.577 |
| pump_memory | 5.92% | 3.06% |
| pump_cal_offset | 0.00036 mV | 0.00077 mV |
| switched_up_ff | 116.2 | 141.5 |

On the filter the least slope at 0.85 V rose to 0.900, but the greatest was 1.37 to 1.52 at every control voltage, and the static offset at 0.85 V moved from -12.0 to +5.8 ps. The up current of trim 7 fell from 230 to 217 µA at 0.30 V and from 221 to 213 µA at 0.85 V.

In the slide at tt and 0.85 V the up side delivers about 37 µA for more than 0.5 ns after its pulse. The nand's pull-up was sized to be weak for a 20 µm switch with a full swing, and with twice the gate it leaves the switch partly on well after the PFD's pulse has ended. A tail that depends on the pulse's width would explain a slope well above 1 near zero, and this was not traced further.

## Conclusion

The on-level did hold sp still, and the least slope at 0.85 V rose from 0.749 to 0.900, but the up pair's drivers can't switch a saturated pair cleanly within the PFD's pulse, and the greatest slope rose to 1.5. A switched cascode needs drivers designed for it, with a matched, fast turn-off of the vctrl switch and the turn-on of its twin, and a real bias for the on-level that tracks the switch's threshold. The up current at ss and 0.85 V would also fall by about 8%. `ip/cp.spice` was restored to its original netlist.
