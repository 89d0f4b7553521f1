# lock_phase, first attempt

The row holds the peak-to-peak phase error over the last 20 reference cycles of the settling run to 2 ps at every corner. The settling run places the transistor PFD, pump, filter and bias around a behavioural oscillator and divider fitted to the oscillator bench at the corner.

## What was run

The settling run of the first release, as `signoff run` ran it in the loop bench at tt, ss and ff. It started on frequency with a 100 ps phase error (vctrl preset to the lock voltage of the fit) and ran for 2 µs with a largest time step of 50 ps. Every deck of that release ran at 1.20 V at every corner, because the deck's own supply overrode the corner's.

## Figures

| Corner | settle_phase_wander_ps | settle_freq_error_ppm |
|---|---|---|
| tt | 0.832 | 0.356 |
| ss | 1.2e-07 | 9.0e-04 |
| ff | 2.21 | 0.807 |

At ff the locked phase error sits at -30 ps and wanders by ±1 ps over about 20 reference cycles.

## Conclusion

The row was missed at ff. The behavioural feedback edge is about 150 ps wide and the largest time step was 50 ps, so the PFD sees that edge at a few points a cycle. We took this to be the cause of the wander. A finer step, or feedback edges placed as breakpoints, was named as the next attempt.
