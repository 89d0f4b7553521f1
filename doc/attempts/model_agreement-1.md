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

The model pulls in about 1.6 times faster than the settling run. We looked for the cause in runs outside the bench at ss:

- With the model's gain ratio forced from 1.19 to 1.0 and 0.9, the step share falls to 28% and 20%. So the model's loop gain is too high for this start.
- The pump bench run by hand over ±150 ps at 5 ps steps (bench/pump_gain.sp, vctrl 0.59 V) gives -33 fC a cycle at -125 ps, close to the model's linear pump with its ratio of 1.19. Its slope is 1.22 times the DC current within 15 ps of lock and 0.92 times beyond 60 ps.
- The settling deck run for 40 ns with the filter's inner node saved shows that the pump delivers only -16 to -18 fC a cycle at -126 to -133 ps in the loop, about half of the pump bench's charge at that offset. With a sharper behavioural feedback edge (tanh(60 sin) in place of tanh(12 sin), a rise of about 40 ps in place of 190 ps) it rises to -19 to -22 fC.
- The settling deck run for 30 to 60 ns with the oscillator on frequency and a constant phase offset compares the pump on the filter with the pump on a voltage source. On a source it delivers 28.5 fC a cycle at 110 ps. On the filter it delivers 15 to 21 fC at 90 to 110 ps (up) and 15 to 19 fC at 120 to 140 ps (down). Edges, offset and bias are the same in both, so the charge is lost because vctrl moves. It steps by about 35 mV at each pulse and relaxes into C1 over about 10 ns.
- The same run with the pump's dummy and switch source nodes saved (up pulses at 110 ps) shows the dummy node 24 mV below vctrl just before a pulse. The pulse lifts vctrl by about 35 mV and pulls the dummy node down by about 20 mV, and the replica amplifier closes the gap at about 2.5 mV/ns, less than half of it within a cycle. The switch source nodes swing by about 90 mV at each pulse.

The settling run's final phase error (-20.6 ps) and the pump bench's static offset (+16.7 ps) also differ by 37 ps. The ten-cycle runs, whose feedback comes from the transistor divider, agree with the model to 13% on the mean correction.

## Conclusion

The row is missed on the step share. The model follows the pump bench, which holds vctrl with a source, and the pump in the loop delivers 55 to 75% of that charge at large offsets. The probes point to the replica amplifier. Its bandwidth and slew, estimated from its sizes at about 20 MHz and 4.5 mV/ns (5 µA into a 1.1 pF Miller capacitor), are far too low to hold the dummy node at a vctrl that moves by 35 mV at every pulse, so the switches share charge with vctrl at each turn-on. The same lag is behind pump_gain_high. The next attempt is a replica amplifier that settles within a reference cycle (a bandwidth near 200 MHz and a slew near 50 mV/ns), judged by pump_gain and this row together. Giving the model the charge measured with vctrl on the filter would only describe the loss.
