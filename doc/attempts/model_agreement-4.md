# model_agreement, fourth attempt

The first three attempts gave the model the pump's charge as the loop sees it, but the figure still read hundreds of percent, partly because it divided by changes that pass through zero and partly because the transistor loop's edges were not the benches' edges. This attempt changes both.

## What was built

- The PFD's inputs come through edge buffers (`ip/edge_buffer.spice`), one at the reference pin and one at the end of the divider chain, so both rise in 31 ps at tt (45 ps at ss, 22 ps at ff) with the same delay, and the halvers hang on the buffers' taps. The alternation of the fb period at the PFD fell from about ±2.5 ps to at most 0.07 ps (row edge_alternation). The pump, pulse and settling decks drive the PFD with the same edge from sources.
- `model_error_pct` judges three phase steps cycle by cycle over their first three cycles, each against the transistors' change in that cycle: a 50 ps step of the feedback phase on frequency inside the settling run (it was 20 ps), and the ten-cycle runs 150 ps ahead and behind. The settling start (100 ps and 30 mV) is judged only as a whole response about its final mean. The figure is defined in the README, and the unit test loop_gain_error shows that a 20% error in the loop gain reads 20%.

## Figures

Loop bench in the CI run of this revision (`signoff run`, extracted tank, other blocks schematic; model from the bench's own parameters at each corner). Phase errors at the PFD are the feedback edge less the reference edge, in ps, at the first six reference edges after each step. The model's traces are given with the same sign as the transistors'. The small step starts from each one's own settled error, which is 1.9, 9.6 and 0.1 ps in the transistors and the pump's static offset (6.4, 15.1 and 0.1 ps) in the model.

| Corner | Step | Transistors | Model |
|---|---|---|---|
| tt | small | -48.1, -44.7, -39.2, -33.7, -27.5, -20.9 | -43.6, -39.5, -33.2, -25.9, -18.5, -11.5 |
| tt | lead | 150.1, 145.9, 138.3, 128.6, 117.7, 106.1 | 149.8, 138.5, 121.1, 101.0, 80.6, 61.1 |
| tt | lag | -149.9, -139.4, -122.0, -101.9, -79.2, -55.4 | -150.0, -138.7, -120.8, -99.8, -78.2, -57.5 |
| ss | small | -40.3, -36.7, -31.3, -25.0, -18.2, -11.6 | -34.9, -30.8, -24.1, -16.3, -8.3, -0.8 |
| ss | lead | 151.4, 148.4, 141.2, 131.5, 120.3, 107.9 | 149.8, 138.9, 121.7, 101.6, 80.9, 61.3 |
| ss | lag | -148.6, -137.0, -117.8, -94.5, -69.5, -44.5 | -150.0, -137.9, -118.3, -95.0, -70.5, -46.8 |
| ff | small | -51.2, -46.4, -42.3, -36.0, -28.5, -23.0 | -49.9, -46.0, -39.9, -32.8, -25.6, -18.8 |
| ff | lead | 150.2, 145.4, 137.4, 127.3, 116.2, 104.8 | 149.8, 137.8, 119.6, 98.8, 77.7, 57.5 |
| ff | lag | -149.8, -137.9, -119.5, -99.0, -76.2, -51.9 | -150.0, -139.1, -122.1, -102.4, -82.3, -63.0 |

| Share, % | tt | ss | ff |
|---|---|---|---|
| Small step, cycle by cycle (`model_small_error_pct`) | 34.1 | 23.7 | 51.3 |
| Lead, cycle by cycle (`model_lead_error_pct`) | 170.8 | 261.1 | 152.2 |
| Lag, cycle by cycle (`model_lag_error_pct`) | 7.9 | 4.0 | 8.3 |
| Settling response about its final mean (`model_step_error_pct`) | 11.1 | 18.7 | 9.1 |
| `model_error_pct` | 170.8 | 261.1 | 152.2 |

The settled offset of the settling run fell from 26.0, 20.1 and 26.0 ps to 1.9, 9.6 and 0.1 ps with the buffered edges.

## Analysis

- The lagging runs, whose first pulses are down pulses, agree within 4 to 8% in every one of their first three cycles at every corner. The figure now reads a loop-gain error where there is one, and none where the two agree.
- The leading runs, whose first pulses are up pulses from rest after the pre-roll under hold, correct far more slowly than the model in their first cycles: -4.2, -7.6 and -9.7 ps against -11.3, -17.4 and -20.1 ps at tt, and -3.0, -7.2 and -9.7 ps at ss. With the old edges it was the other way round, the lag run's first change (+3.8 ps) being the small one. The model takes the slide, a stream of pulses, so a first pulse that depends on the state that hold left behind is outside what its table can hold. The pump's second cut takes single pulses from rest for the first cycle after hold, and a pump whose charge does not depend on the pulses before it.
- The small step's changes are uneven from cycle to cycle in the transistors (4.8, 4.1 and 6.3 ps at ff, against 3.9, 6.1 and 7.1 ps in the model), so one cycle's difference of 2 ps reads 51% at ff. At tt and ss the model corrects 14 to 33% faster in each of the first three cycles, as it did at ss in the earlier attempts. The settling run's edges are sources, so the unevenness is not the alternation that the edge buffers removed. Its cause was not traced.

## Conclusion

The row is missed: 170.8, 261.1 and 152.2% at tt, ss and ff. The lagging steps agree within 8%, the settling response within 19%, and the small step within 24 to 51%. The leading steps' first pulses from rest are the largest miss, and the pump's second cut, with its memory row and its first-cycle table, is the next step.
