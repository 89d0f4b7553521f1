# model_agreement, third attempt

The first two attempts found that the pump delivers less charge with vctrl on the filter than with vctrl on a source, and that a faster replica amplifier did not close the gap. This attempt gives the model the charge that the pump delivers on the filter, and judges the agreement where a gain error shows.

## What was built

- The model's pump is a table of the charge of one PFD cycle against phase offset, measured with the PFD and pump driving `loop_filter` and the tank's capacitance on vctrl (`doc/loop_model.md`, section Pump). The loop bench measures it at its lock voltage with one slide of the feedback edge over ±160 ps at a 2 ps step. The model delivers the table's charge in every cycle, and its small-signal rows take the slope at the static offset.
- `model_error_pct` is the largest of six shares, defined in the README: the change of phase error at the PFD in each of the first five reference cycles after four starts (the settling run's 30 mV and 100 ps, a 20 ps step of the feedback phase at 1.4 µs on frequency, and the ten-cycle runs 150 ps ahead and behind, each apart), and the settling response about its final mean, as before.
- The model's settling case starts from the transistors' first phase error, measured from each one's own settled error. The deck sets its phase at t = 0, and the 30 mV start and the reference's edge delay move the first error at the PFD from -100 to -127 ps at tt.

## Figures

Loop bench in the CI run of this revision (`signoff run`, extracted tank, other blocks schematic; model from the bench's own parameters at each corner). Phase errors at the PFD are the feedback edge less the reference edge, in ps, at the first six reference edges after each start. The model starts the settling case at the transistors' distance from their own settled error (-25.9, -20.5 and -24.0 ps at tt, ss and ff) from its own (the pump's static offset of 6.5, 15.3 and 0.1 ps).

| Corner | Start | Transistors | Model |
|---|---|---|---|
| tt | settling | -126.8, -132.4, -133.7, -131.9, -127.8, -122.0 | -94.5, -99.9, -100.2, -97.0, -91.9, -85.6 |
| tt | small | -45.8, -44.1, -41.5, -38.4, -35.3, -32.3 | -13.5, -11.8, -9.2, -6.1, -3.0, -0.2 |
| tt | lead | 148.4, 137.2, 127.8, 108.9, 94.6, 72.6 | 149.8, 138.5, 121.1, 101.0, 80.5, 61.1 |
| tt | lag | -151.6, -147.8, -132.5, -120.0, -99.6, -86.0 | -150.0, -138.6, -120.7, -99.7, -78.1, -57.3 |
| ss | settling | -128.6, -135.4, -137.4, -136.2, -132.6, -126.9 | -92.8, -99.3, -99.7, -95.9, -89.5, -81.7 |
| ss | small | -40.4, -38.9, -36.7, -34.0, -31.2, -28.4 | -4.8, -3.0, -0.3, 2.9, 6.1, 9.1 |
| ss | lead | 142.4, 139.8, 123.5, 112.5, 91.5, 77.0 | 149.8, 138.9, 121.7, 101.6, 80.9, 61.3 |
| ss | lag | -157.6, -145.4, -137.3, -118.7, -107.2, -87.4 | -150.0, -137.9, -118.3, -95.0, -70.6, -46.9 |
| ff | settling | -125.9, -130.5, -130.9, -128.3, -123.6, -117.7 | -101.8, -106.2, -105.7, -102.1, -96.6, -90.3 |
| ff | small | -44.0, -42.4, -39.9, -37.1, -34.4, -31.9 | -19.9, -18.2, -15.6, -12.6, -9.6, -6.8 |
| ff | lead | 147.9, 136.6, 125.3, 105.6, 88.9, 66.5 | 149.8, 137.9, 119.8, 99.1, 78.0, 58.0 |
| ff | lag | -152.1, -144.8, -127.9, -114.5, -95.1, -78.6 | -150.0, -139.1, -122.2, -102.5, -82.4, -63.2 |

| Share, % | tt | ss | ff |
|---|---|---|---|
| Settling start, cycle by cycle (`model_start_error_pct`) | 81.1 | 223.9 | 235.1 |
| Small start, cycle by cycle (`model_small_error_pct`) | 4.3 | 21.1 | 14.3 |
| Lead, cycle by cycle (`model_lead_error_pct`) | 85.2 | 321.3 | 59.4 |
| Lag, cycle by cycle (`model_lag_error_pct`) | 199.8 | 142.5 | 48.9 |
| Settling response about its final mean (`model_step_error_pct`) | 8.8 | 11.2 | 4.8 |
| `model_error_pct` | 199.8 | 321.3 | 235.1 |

Before the model took the bias block's reference current, its pump at ss ran from 10 µA where the loop's runs from 8.94 µA, and the small start's share there was 34.5% and the settling response's 22.2%. Before the loop bench's table came from a slide, with single pulses from rest beyond ±50 ps as in the blocks bench, the settling response's share at tt was 32.6%.

## Analysis

- The small start, where the cycle-by-cycle changes are set by the loop gain alone, agrees within 4.3% at tt, 14.3% at ff and 21.1% at ss, and the settling response as a whole within 4.8 to 11.2% (28.2%, 40.3% and 20.1% with the pump on a source). At tt and ff the model's gain is the gain of the pump in the loop. At ss the model still corrects about a fifth faster, in the small start as in the response.
- The settling start changes its phase error by -5.6, -1.3, +1.8, +4.1 and +5.8 ps in its first five cycles, because the 30 mV start drifts the feedback by about 12 ps a cycle while the correction grows. The model's changes are -5.4, -0.3, +3.2, +5.1 and +6.3 ps. A difference of 1.0 ps in the second cycle is 77% of a change of 1.3 ps, and at ss a change of 1.2 ps in the third cycle takes 224%. The share of such a start cannot be held to 20% while its changes pass through zero.
- Each ten-cycle run starts with a pulse from rest after the pre-roll under hold. At 150 ps such a pulse delivers 20 to 30% less than a pulse of a slide, so the model (which takes the slide) corrects more in the first cycle behind: +11.4 ps against +3.8 ps at tt, which is 200% of the smaller change. The transistor runs also carry a feedback period that alternates by about 3 ps from cycle to cycle (4993, 5003, 4989, 4991, 4981 ps at the start of the lead run), which the fb/2 halver's load puts on fb (`doc/failures.md`). The model's divider has no such alternation, so every cycle's change differs by up to about 5 ps.

## Conclusion

The row is missed. The model now carries the pump's gain as the loop sees it, which the small start and the settling response confirm at tt and ff. At ss a fifth of the gain is still unexplained. The rest is not a gain error: the pump's charge depends on the state that the previous pulses left, which no table of charge against offset can hold, and the transistor divider alternates its period. The next steps are a pump whose charge depends on the offset alone (less capacitance on the switched source nodes and a replica loop that settles within a cycle), which the fractional mode needs anyway, and a buffer between fb and the fb/2 halver.
