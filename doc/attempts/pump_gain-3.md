# pump_gain, third attempt

The second attempt found that the switching nodes do not settle within the 180 ps pulse at tt and that the dummy node ramps between pulses. This attempt lengthened the pulse and enlarged the dummy capacitor, without changing the switches or their drivers.

## What was changed

Both changes were made to copies of the netlists and run by hand. Neither was committed.

- Two inverters were placed between x and the rd gates of the PFD, so that the reset comes later and both pulses last longer. With 0.5 µm channels the reset (the pulse at zero offset) was 510 ps at tt, and with 0.25 µm channels 325 ps at tt, 459 ps at ss and 236 ps at ff.
- The dummy capacitor was raised from 0.5 pF to 3 pF (44 × 44 µm) or 10 pF (80 × 80 µm).

## Figures

First on the diagnostic bench at tt, 0.575 V with a 5 ps slide, as in the second attempt:

| Reset | Dummy capacitor | PFD width slope | Gain near lock |
|---|---|---|---|
| 184 ps (as built) | 0.5 pF | 1.06 | 1.29 |
| 510 ps | 0.5 pF | 1.02 | 1.17 |
| 510 ps | 10 pF | 1.02 | 1.05 |
| 325 ps | 10 pF | 1.02 | 1.06 |

The longer reset lowers the PFD's own share as well as the pump's, because the side that fires second no longer overlaps the reset.

Then on the row's own bench (1 ps slide, 10 ps windows, trim 7), with the 325 ps reset:

| Dummy capacitor | Corner, vctrl | Gain near lock | pump_gain_min | pump_gain_max |
|---|---|---|---|---|
| 10 pF | tt, 0.575 V | 1.084 | 0.935 | 1.131 |
| 3 pF | tt, 0.575 V | 1.097 | 0.971 | 1.146 |
| 3 pF | ss, 0.30 V | 1.088 | 0.955 | 1.203 |
| 3 pF | ff, 0.85 V | 1.131 | 0.924 | 1.198 |

The first release's pump read 1.267, 1.032 and 1.310 at tt, 0.575 V on the same bench. With the 3 pF capacitor the static phase error was 2.0 ps at tt and 8.5 ps at ss (0.575 V, nominal devices). The mismatch samples, the calibration offset and the fault were not run on these netlists.

Doubling both down switches to 20 µm on the 3 pF netlist left the gain near lock at 1.12 on the diagnostic bench, the same as without it, so a wider switch does not help.

The charges per cycle carry a ripple of about ±0.1 fC that does not follow the dummy capacitor. At tt, 0.575 V with the 3 pF capacitor, a largest step of 20 ps instead of the bench's 100 ps moved `pump_gain_max` from 1.146 to 1.114 and `pump_gain_min` from 0.971 to 0.956, so part of the spread between windows is the time step.

## Conclusion

The row was missed at every corner tried, although the excess fell by about half. The 10 pF capacitor also slows the replica amplifier enough that the dummy node still drifts by about 2 mV over the sweep. What is left points to the pump itself. The switching nodes must settle within the pulse, which needs less capacitance on sp and sn (the 600 µm of up sources and 180 µm of down sources now sit on them), and the dummy node must be restored within one reference cycle, which needs a faster replica loop rather than a larger capacitor. The row's bench should also be checked for step convergence at a 20 ps largest step before it is used to judge a design near the limits.
