# model_agreement, third attempt

The first two attempts found that the pump delivers less charge with vctrl on the filter than with vctrl on a source, and that a faster replica amplifier did not close the gap. This attempt gives the model the charge that the pump delivers on the filter, and judges the agreement where a gain error shows.

## What was built

- The model's pump is a table of the charge of one PFD cycle against phase offset, measured with the PFD and pump driving `loop_filter` and the tank's capacitance on vctrl (`doc/loop_model.md`, section Pump). The loop bench measures it at its lock voltage with one slide of the feedback edge over ±170 ps at a 2 ps step. The model delivers the table's charge in every cycle, and its small-signal rows take the slope at the static offset.
- `model_error_pct` is the largest of six shares, defined in the README: the change of phase error at the PFD in each of the first five reference cycles after four starts (the settling run's 30 mV and 100 ps, a 20 ps step of the feedback phase at 1.4 µs on frequency, and the ten-cycle runs 150 ps ahead and behind, each apart), and the settling response about its final mean, as before.
- The model's settling case starts from the transistors' first phase error, measured from each one's own settled error. The deck sets its phase at t = 0, and the 30 mV start and the reference's edge delay move the first error at the PFD from -100 to -127 ps at tt.

## Figures

Loop bench at tt, run by `signoff sim` (extracted tank, other blocks schematic; model from the bench's own parameters). Phase errors at the PFD are the feedback edge less the reference edge.

| Start | Transistors, first six errors (ps) | Model, first six errors (ps) | Share |
|---|---|---|---|
| Settling, 30 mV and 100 ps | -126.8, -132.4, -133.7, -131.9, -127.8, -122.0 | -94.5 and on, from the same distance to lock | 82.4% (`model_start_error_pct`) |
| Small start, 20 ps on frequency | -45.8, -44.1, -41.5, -38.4, -35.3, -32.3 | changes within 0.2 ps of these | 4.2% (`model_small_error_pct`) |
| Ten cycles, reference 150 ps ahead | 148.4, 137.2, 127.8, 108.9, 94.6, 72.6 | 150 and on | 85.5% (`model_lead_error_pct`) |
| Ten cycles, reference 150 ps behind | -151.6, -147.8, -132.5, -120.0, -99.6, -86.0 | -150 and on | 200.6% (`model_lag_error_pct`) |
| Settling response about its final mean | | | 8.8% (`model_step_error_pct`) |

The same bench with the pulses from rest beyond ±50 ps in the model's table (the blocks bench's kind of table) gave 32.6% for the settling response, 116.7% for the settling start, 37.1% and 132.0% for the ten-cycle runs and 4.0% for the small start.

The CI run's figures at every corner are in the README's results table.

## Analysis

- The small start, where the cycle-by-cycle changes are set by the loop gain alone, agrees within about 4%. So does the settling response as a whole (8.8%, from 32.6% with the pulses from rest and 28.2% with the pump on a source). The model's gain is the gain of the pump in the loop.
- The settling start changes its phase error by -5.6, -1.3, +1.8, +4.1 and +5.8 ps in its first five cycles, because the 30 mV start drifts the feedback by about 12 ps a cycle while the correction grows. The model's changes are -7.2, -3.1, -0.3, +1.5 and +2.8 ps. A difference of 1.4 ps in the second cycle is 108% of a change of 1.3 ps. The share of such a start cannot be held to 20% while its changes pass through zero.
- Each ten-cycle run starts with a pulse from rest after the pre-roll under hold. At 150 ps such a pulse delivers 20 to 30% less than a pulse of a slide, so the model (which takes the slide) corrects more in the first cycle: +8.8 ps against +3.8 ps behind, which gives 132 to 200% of the smaller change. The transistor runs also carry a feedback period that alternates by about 3 ps from cycle to cycle (4993, 5003, 4989, 4991, 4981 ps at the start of the lead run), which the fb/2 halver's load puts on fb (`doc/failures.md`). The model's divider has no such alternation, so every cycle's change differs by up to about 5 ps.

## Conclusion

The row is missed. The model now carries the pump's gain as the loop sees it, which the small start and the settling response confirm. What remains is not a gain error: the pump's charge depends on the state that the previous pulses left, which no table of charge against offset can hold, and the transistor divider alternates its period. The next steps are a pump whose charge depends on the offset alone (less capacitance on the switched source nodes and a replica loop that settles within a cycle), which the fractional mode needs anyway, and a buffer between fb and the fb/2 halver.
