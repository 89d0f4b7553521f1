# model_agreement, first attempt

The row holds the loop model to within 20% of the transistor loop. Its figure, `model_error_pct`, is the larger of two shares, defined once in the README: the largest difference of the phase error after the settling run's start, and the difference of the mean ten-cycle correction.

## What was built

The loop bench now writes a parameter set of its own at its corner, from its own runs: the locked band's tuning table, the pump currents of all 16 trims at the lock voltage, a pump gain run at the lock voltage (gain ratio and reset pulse), the calibration path, the band's start-up, and the filter and vctrl capacitance of the settling run. The model's oscillator accepts a table that holds only some bands, so this set builds the model. `timba_model step` then repeats the settling run's start (30 mV and 100 ps off lock), and `timba_model correction` repeats the ten-cycle runs' starts (150 ps ahead and behind, from the band's own lock voltage).

## Figures

Loop bench run by `signoff sim` at ss (schematic circuit, model from the bench's own parameters).

| Figure | Circuit | Model |
|---|---|---|
| Ten-cycle correction, lead | 51.0 mV | 45.3 mV |
| Ten-cycle correction, lag | 25.2 mV | 40.8 mV |
| Mean correction | 38.1 mV | 43.1 mV |
| Phase error at the first reference edge | -126 ps | -100 ps |
| Phase error after 10 cycles | -87 ps | -37 ps |
| Final phase error | -20.6 ps | -4.5 ps |
| model_correction_error_pct | | 12.9 |
| model_step_error_pct | | 42.6 |

The model pulls in about 1.6 times faster than the settling run. We looked for the cause in three runs outside the bench at ss:

- With the model's gain ratio forced from 1.19 to 1.0 and 0.9, the step share falls to 28% and 20%. So the model's loop gain is too high for this start, but the gain ratio alone is not the whole story.
- The pump bench run by hand over ±150 ps at 5 ps steps (bench/pump_gain.sp, vctrl 0.59 V) gives -33 fC a cycle at -125 ps, close to the model's linear pump with its ratio of 1.19. Its slope is 1.22 times the DC current within 15 ps of lock and 0.92 times beyond 60 ps.
- The settling deck run for 40 ns with the filter's inner node saved shows that the pump delivers only -16 to -18 fC a cycle at -126 to -133 ps in the loop, half of what the pump bench gives at the same offset. The charge arrives about 0.4 ns after the feedback edge. With a sharper behavioural feedback edge (tanh(60 sin) in place of tanh(12 sin), a rise of about 40 ps in place of 190 ps) it rises to -19 to -22 fC, still about 60% of the bench's.

The settling run's final phase error (-20.6 ps) and the pump bench's static offset (+16.7 ps) also differ by 37 ps, so the PFD and pump in the loop do not see the edges as they do in the pump bench. The ten-cycle runs, whose feedback comes from the transistor divider, agree with the model to 13% on the mean correction.

## Conclusion

The row is missed on the step share. The model follows the pump bench, and the settling run's PFD and pump deliver about half of the pump bench's charge at large offsets. The next attempt is to find why the pump's charge in the settling run differs from the pump bench's (the feedback edge's shape and drive, the filter node instead of a voltage source at vctrl, the bias block instead of an ideal reference), and then either to correct the settling run or to give the model the pump's charge against offset.
