# pump_memory, first attempt

The row `pump_memory` (at most 5%) compares the charge of one pulse after 20 reference cycles under `hold` with the same offset in a slide on the loop filter, at ±50 ps and vctrl 0.30, 0.575 and 0.85 V, as a share of the slide's charge. The slide holds its cycle-mean vctrl near the set point, and the pulse after `hold` starts at it.

This record was written after the change it describes, from the figures that the release documented for it. No run was made for it.

## What was changed

The first attempt is the pump's second cut, which is the netlist of the last release (`ip/cp.spice`).

- The current sources are a quarter of the first cut's width and length, which took the switched nodes from 319 to 115 fF (sp) and from 114 to 48 fF (sn).
- The sources' gates sit on plates (2 pF on pb, 1 pF on iref), so that a swing of sp or sn no longer moves the pump's current for nanoseconds after a pulse.
- The replica amplifier is a two-stage amplifier of about 150 MHz in unity gain, which settles within a reference period after a pulse.

## Figures

| Corner | Second cut | Worst point |
|---|---|---|
| tt | 5.9% | 0.85 V, +50 ps |
| ss | 4.2% | |
| ff | 7.5% | 0.85 V, -50 ps |

The first pump read 23 to 33% on the same bench. The figures are from the pump bench in the CI run of each revision (schematic). `pump_memory_lock`, the same comparison at ±150 ps at the loop bench's lock voltage, reads 2.4, 3.0 and 1.6% at tt, ss and ff after the second cut.

## Analysis

- In a stream the dummy node lags vctrl's relaxation through R by 2 to 3 mV at the next pulse. At turn-on each switched node carries the dummy's voltage onto vctrl, so the 163 fF of switched nodes turn that lag into about 0.4 fC.
- At 0.85 V the static offset leaves only about 7 fC of net charge at ±50 ps, so 0.4 fC is 5 to 8% of it. At ±150 ps the same error is a much smaller share, which is why `pump_memory_lock` is met.

## Conclusion

The row is missed at tt and ff after the second cut. A dummy node that follows vctrl's relaxation more closely, or smaller switched nodes, is the next step.
