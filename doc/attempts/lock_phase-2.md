# lock_phase, second attempt

The row holds the peak-to-peak phase error over the last 20 reference cycles of the settling run to 2 ps at every corner. The first attempt missed it at ff (2.21 ps), where the locked phase error wandered by ±1 ps around -30 ps.

## What was tried

We took the first attempt's suspect, the coarse time step across the behavioural feedback edge, and ran the settling run with a largest time step of 20 ps in place of 50 ps. Before that we looked at the first release's waveforms again at tt. The feedback edge times taken from the behavioural oscillator's phase (where the phase reaches a whole cycle) wander exactly as the crossings of the feedback waveform do, so the wander is in the simulated loop and not in the measurement. It has the shape of a slow drift of about 0.07 ps a cycle, reset by a step of about 0.4 ps every ten cycles. This is what a pump charge quantized by the time step would give.

The settling run differs from the first attempt in more than its step, so the figures below do not isolate the step:

- It starts 30 mV above the lock voltage as well as 100 ps early (design review, F2), and runs for 1.4 µs, of which the last microsecond is judged.
- The tank's capacitance on vctrl, measured with the tank oscillating at the corner and the lock voltage, is a capacitor beside the filter (design review, F3).
- The loop filter is the current one, 12 kΩ and 16 pF with no C2 plate.
- Every deck runs at the corner's supply (design review, F1).

## Figures

Loop bench run by `signoff sim` at each corner: the settling run (behavioural oscillator and divider around the schematic PFD, pump, filter, bias and window monitor) with a 20 ps largest step.

| Corner | settle_phase_wander_ps | settle_phase_offset_ps | settle_freq_error_ppm | Tank capacitance on vctrl |
|---|---|---|---|---|
| tt | 0.0084 | 24.3 | 4.23 | 0.567 pF |
| ss | 0.046 | 20.6 | 7.82 | 0.541 pF |
| ff | 0.0006 | 24.4 | 2.16 | 0.538 pF |

The phase error now settles smoothly onto its static value. The frequency error comes from a slow tail of the settling (the filter's zero lies near 0.8 MHz), in which the phase error still moves by a few picoseconds over the last microsecond.

## Conclusion

The row is met at every corner with a 20 ps step. Since the filter changed in the same revision, we do not claim that the step alone removed the wander, and a run with the new filter at 50 ps was not made. The settling run costs 10 to 12 CPU-minutes a corner at this step.
