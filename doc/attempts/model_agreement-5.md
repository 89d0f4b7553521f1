# model_agreement, fifth attempt

The fourth attempt found that the leading steps, whose first pulse is an up pulse after hold, corrected 2.5 to 3.6 times more slowly than the model in their first cycle, and put that down to a pump whose charge depends on the pulses before it. This attempt is the pump's second cut and the model's first-cycle table.

## What was built

- The pump's second cut (`ip/cp.spice`): quartered sources, plates on the sources' gates and a two-stage replica amplifier that settles within a reference period. A pulse after 20 cycles under hold now delivers within 4.2 to 7.5% of the same offset in a stream at ±50 ps (`pump_memory`) and within 1.6 to 3.0% at ±150 ps at the loop bench's lock voltage (`pump_memory_lock`).
- The model takes two tables: the stream table (the slide and streams at one offset each) and the rest table (single pulses after hold), used for the first PFD cycle after `hold` or `cal` alone (`model/loop.cpp`, unit test first_cycle_from_rest).
- The loop bench gives the model its own rest table at the lock voltage (0, ±20, ±50, ±100, ±150 and ±160 ps).

## Figures

Loop bench in the CI run of this revision (extracted tank, other blocks schematic; model from the bench's own parameters at each corner). Phase errors at the PFD are the feedback edge less the reference edge, in ps, at the first six reference edges after the release.

| Corner | Step | Transistors | Model |
|---|---|---|---|
| tt | lead | 150.2, 144.8, 134.1, 121.1, 107.2, 93.4 | 149.8, 137.3, 118.0, 95.9, 73.5, 52.5 |
| tt | lag | -149.7, -137.8, -118.6, -96.8, -73.6, -50.7 | -150.0, -139.9, -124.0, -105.5, -86.5, -68.3 |
| ss | lead | 151.7, 147.3, 136.3, 121.9, 105.9, 89.8 | 149.8, 136.4, 116.0, 92.7, 69.2, 47.3 |
| ss | lag | -148.3, -135.9, -115.2, -90.2, -63.9, -38.6 | -150.0, -138.6, -120.8, -100.2, -79.0, -58.8 |
| ff | lead | 149.9, 142.8, 130.8, 116.5, 101.8, 87.4 | 149.7, 136.4, 116.1, 93.0, 69.7, 47.8 |
| ff | lag | -150.1, -137.9, -118.9, -98.4, -77.0, -55.5 | -150.0, -140.4, -125.5, -108.2, -90.6, -73.9 |

| Share, % | tt | ss | ff |
|---|---|---|---|
| Small step, cycle by cycle (`model_small_error_pct`) | 27.1 | 10.5 | 63.4 |
| Lead, cycle by cycle (`model_lead_error_pct`) | 128.3 | 201.8 | 87.8 |
| Lag, cycle by cycle (`model_lag_error_pct`) | 17.1 | 17.5 | 21.5 |
| Settling response about its final mean (`model_step_error_pct`) | 3.8 | 6.2 | 5.2 |
| `model_error_pct` | 128.3 | 201.8 | 87.8 |

## Analysis

- The settling response now agrees within 3.8 to 6.2% (9 to 19% before), and the small step within 10.5% at ss.
- The first cycle is no longer the only miss. The transistors correct the leading step 40 to 50% more slowly than the model in every one of the first five cycles at tt (5.4, 10.7, 13.0 and 13.9 ps a cycle against 12.5, 19.3, 22.1 and 22.4), and the lagging step 10 to 20% faster (11.9, 19.2 and 21.8 against 10.1, 15.9 and 18.5). The model is the other way round: its up side is the stronger one, because its table (from the pump on the filter with an ideal capacitor for the tank) gives 34.4 fC at +150 ps and -28.1 fC at -150 ps at tt.
- The ten-cycle runs were run again at tt by hand with the pump's internal nodes written. vctrl carries about 120 mV peak to peak at the oscillator frequency, which the pump decks' ideal capacitor does not, and between pulses the dummy node's mean sits 8 to 11 mV above vctrl's. A 120 mV sinusoid on an ideal vctrl moves the dummy node's mean by 4.5 mV through the amplifier's input pair, and the rest is the amplifier's lag behind vctrl's relaxation. The PFD's pulses in the loop are as in the benches (153 ps of width difference at a 150 ps offset). An extra charge from the dummy node's offset would make the up side stronger, not weaker, so the asymmetry between the leading and lagging steps is not explained by it. Its cause was not traced.
- An RC of 640 MHz at both of the amplifier's inputs took the 4.5 mV away in the hand run, but slowed the amplifier's settling at ss, and was not taken.

## Conclusion

The row is missed: 128.3, 201.8 and 87.8% at tt, ss and ff, against 170.8, 261.1 and 152.2% in the fourth attempt. The settling response and the small step at ss agree within about 10.5%. What is left is an asymmetry between the up and down sides in the whole loop that the pump benches do not show. Running the pump decks with the oscillator's ripple on vctrl, or with the tank itself on vctrl, is the next step.
