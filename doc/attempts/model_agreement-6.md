# model_agreement, sixth attempt

The fifth attempt left the transistors correcting the leading step 40 to 50% more slowly than the model and the lagging step 10 to 20% faster, while the pump's table, taken with an ideal capacitor for the tank, made the up side the stronger one. This attempt puts the oscillating tank on vctrl in the pump's stream deck, to see whether the tank changes the up and down charges differently, and runs the tank on the filter alone to compare its response to charge with the model's.

## What was run

Every run is a hand deck composed by `bench/ngrun` at tt (27 °C, 1.2 V), with band 8 and trim 7. Unless noted, vctrl is 0.533 V and vvar 0.9989 V, the bias block's output at tt (`bench/bias.sp`). The tank is the extraction with its fingers merged, as the loop's benches simulate it.

- **Stream deck with the tank.** `bench/pump_stream.sp` with the tank, the coil and the tank loads of `bench/vctrl_cap.sp` (CML divider, output buffer and serializer load) on vctrl in place of the ideal capacitor, and the analog top's 30 fF of wire. A 3 mA kick starts the oscillator, and vctrl is clamped to its set point while it starts under hold, because the varactors' charge at start-up otherwise moved it by about 20 mV. Hold falls at 12 ns and the first reference edge comes 2.7 ns later.
- **The same deck with an ideal capacitor** of 0.69 pF, the tank's capacitance at 0.533 V from `bench/vctrl_cap.sp` on the extracted tank (0.709, 0.690 and 0.670 pF at 0.513, 0.533 and 0.553 V). With 0.8 pF instead, the charges at ±150 ps moved by under 1%.
- **Charge against the ripple's phase.** The oscillator in these decks is not locked to the reference, so the ripple's phase at the pulses moves from cycle to cycle. Each stream runs 11 cycles with a reference period of 4.9945 ns (64.125 ripple periods), which advances the phase by about 0.12 of a ripple period a cycle. Cycles 2 to 10 are fitted by a mean and the ripple's first harmonic. The phase is that of the fb edge, read as its delay after the last rising zero crossing of tp − tn, in ripple periods (half the oscillator's period).
- **Loop replay.** fb is locked to the oscillator at the phase that the loop's fb edge has in the ten-cycle run at tt (0.02 to 0.05 over the ten cycles), and each reference edge is placed at the transistors' own phase error of that cycle (the fifth attempt's figures). Six cycles each way were run with the tank and with 0.69 pF. The replay's fb edges stayed within −0.08 and +0.15 of that phase.
- **Response to charge.** The tank on the filter alone, with no pump, takes 34.5 fC on vctrl in 150 ps of either sign, against a run without the pulse. The model's view is the filter with 0.69 pF and the static Kvco of 522 MHz/V (`bench/vco_band.sp` on the extracted tank gives 6.3908, 6.4011 and 6.4116 GHz at 0.513, 0.533 and 0.553 V).
- **Step response.** The tank alone with vctrl from a source stepped by ±20 mV in 100 ps, against a run without the step.
- **Free start.** The tank on the filter alone from the loop's preset vctrl of 0.5295 V, unclamped, for 75 ns.
- **Held loop.** `bench/loop_tran.sp` with the extracted tank, as the lead run of the fifth attempt (preset 0.5523 V, kick 22.8 mV), with hold kept asserted to 40 ns and the filter's zero node written.

## Figures

The ripple on vctrl is at twice the oscillator frequency (12.8 GHz), 110 to 117 mV peak to peak between pulses, as in the loop.

Cycle charge of a steady stream, in fC. The ripple term is the amplitude of the fitted first harmonic, and the residual of the fit is 0.21 to 0.36 fC rms.

| Offset | Ideal 0.69 pF | Tank, mean over phase | Ripple term | Tank at phase 0.04 |
|---|---|---|---|---|
| +150 ps | 34.30 | 34.00 | 2.26 | 35.77 |
| −150 ps | −28.01 | −27.77 | 2.53 | −25.56 |
| +50 ps | 13.72 | 14.04 | 6.77 | 11.96 |
| −50 ps | −8.79 | −8.68 | 3.15 | −10.22 |

Loop replay, cycle charges in fC from the release on.

| Cycle | Lead offset | Tank | Ideal | Change | Lag offset | Tank | Ideal | Change |
|---|---|---|---|---|---|---|---|---|
| 1 | 150.2 ps | 29.23 | 32.52 | −10.1% | −149.7 ps | −30.11 | −27.25 | +10.5% |
| 2 | 144.8 ps | 30.79 | 33.98 | −9.4% | −137.8 ps | −26.05 | −26.85 | −3.0% |
| 3 | 134.1 ps | 29.15 | 31.69 | −8.0% | −118.6 ps | −19.57 | −22.77 | −14.1% |
| 4 | 121.1 ps | 27.05 | 28.95 | −6.6% | −96.8 ps | −17.85 | −18.33 | −2.6% |
| 5 | 107.2 ps | 24.90 | 26.05 | −4.4% | −73.6 ps | −15.51 | −13.78 | +12.5% |
| 6 | 93.4 ps | 22.79 | 23.17 | −1.6% | −50.7 ps | −10.37 | −9.27 | +11.8% |
| First three | | 89.17 | 98.19 | −9.2% | | −75.72 | −76.87 | −1.5% |
| All six | | 163.91 | 176.36 | −7.1% | | −119.45 | −118.26 | +1.0% |

Response to charge. The shift of the feedback edge is the oscillator cycles gained over the run without the pulse, times the oscillator's period. The model's shift is Kvco times the integral of vctrl's change on the ideal capacitor.

| Time after the pulse | +34.5 fC, tank | Model | Ratio | −34.5 fC, tank | Ratio |
|---|---|---|---|---|---|
| 0.5 ns | 1.56 ps | 1.60 ps | 0.969 | −1.54 ps | 0.957 |
| 1 ns | 3.30 ps | 3.40 ps | 0.971 | −3.25 ps | 0.956 |
| 2 ns | 6.48 ps | 6.67 ps | 0.972 | −6.40 ps | 0.959 |
| 3 ns | 9.31 ps | 9.57 ps | 0.973 | −9.22 ps | 0.963 |
| 5 ns | 14.10 ps | 14.44 ps | 0.976 | −14.00 ps | 0.969 |
| 10 ns | 22.34 ps | 22.67 ps | 0.986 | −22.31 ps | 0.984 |

Step response, as a share of the static change (10.53 MHz up and 10.36 MHz down), from the frequency over 0.8 ns windows.

| Time after the step | +20 mV | −20 mV |
|---|---|---|
| 0.5 ns | 0.836 | 0.851 |
| 1 ns | 0.876 | 0.893 |
| 2 ns | 0.901 | 0.922 |
| 3 ns | 0.933 | 0.950 |
| 5 ns | 0.957 | 0.983 |
| 8 ns | 0.985 | 0.999 |

Start of the ten-cycle runs. While the oscillator starts, vctrl rises above the filter's zero node, and the excess relaxes into C1 through R over tens of nanoseconds. The oscillator slows with it. The held loop follows the fifth attempt's lead run to within 0.2 MHz and 0.1 mV up to that run's release (6.4028, 6.4000 and 6.3981 GHz against 6.4030, 6.3999 and 6.3980 GHz over 8 to 10, 10 to 12 and 12 to 14 ns).

| Time | 8 to 10 ns | 12 to 14 ns | 16 to 18 ns | 20 to 22 ns | 28 to 30 ns | 36 to 38 ns |
|---|---|---|---|---|---|---|
| Oscillator | 6.4028 GHz | 6.3981 GHz | 6.3950 GHz | 6.3934 GHz | 6.3913 GHz | 6.3906 GHz |
| vctrl less the zero node | 27.2 mV | 17.6 mV | 11.9 mV | 7.9 mV | 3.7 mV | 2.7 mV |

From the first reference edge of the lead run (14.57 ns), the held loop's feedback edge falls behind that of a 6.4 GHz oscillator by 3.8, 9.3, 15.6, 22.7 and 30.1 ps after one to five reference cycles. The tank on the filter alone shows the same relaxation from its own start (vctrl 14.6 mV above the zero node at 12 ns, the oscillator 6 MHz slower by 72 ns).

## Analysis

- The tank changes the cycle charge through the phase of the ripple at the pulse edges. Averaged over that phase, the charges lie within 1% of the ideal capacitor's at ±150 ps and within 2.3% at ±50 ps, so the tank's capacitance and the dummy node's lift by the ripple matter little. Between pulses the dummy node's mean sits 15 to 19 mV above vctrl in up streams (10 to 11 mV with the ideal capacitor) and 5 to 8 mV below it in down streams (8 to 11 mV).
- In the loop the phase does not average out. fb comes from the oscillator, so its edge sits at a fixed phase (0.02 to 0.05), while the reference edge moves against the ripple with the offset. The ripple term therefore changes sign every 39 ps of offset, and its size is 2.3 to 2.5 fC at ±150 ps and 3.2 to 6.8 fC at ±50 ps.
- On the loop's own offsets, the tank takes 2 to 10% off each of the leading step's up charges (9.2% over the first three cycles). The lagging step's down charges move by −14 to +12% from cycle to cycle but by only −1.5% over three cycles. The direction is that of the miss for the leading step. As 9% of the model's accumulated correction (12.5, 31.8, 53.9, 76.3 and 97.3 ps at the second to sixth edges), it would hold the lead back by about 1, 3, 5, 7 and 9 ps, a fifth to two fifths of the lead's excess over the lag in the table below. It explains nothing of the lag.
- The oscillator's response to charge agrees with the model. It lies within 4.4% of the static model at every time and within 1.5% between the signs. The varactor gates follow a fast step of vctrl by about 15% through their coupling capacitors and relax with their 3 ns time constant, which delays the frequency's response (84 to 85% at 0.5 ns, 96 to 98% at 5 ns). On the filter that delay is largely made up by the smaller capacitance that a fast pulse sees (vctrl rises 51 mV at 0.5 ns against 45 mV on the ideal capacitor). The tank's AC coupling is therefore no source of the asymmetry.
- The start of the transistor runs is the larger source of it. The model starts with the filter settled and the oscillator on its target. The transistors start with vctrl 17.6 mV above the zero node (12 to 14 ns), and as it relaxes the oscillator slides to 6.3906 GHz by 36 to 38 ns, 9.4 MHz below the target, with 2.7 mV still to relax. The preset is chosen from the pre-roll's frequency over its last 2 ns, while vctrl is still relaxing. Such a drift adds the same positive amount to both steps' phase errors (the feedback edge less the reference edge), which slows the leading step's correction and speeds the lagging step's, the pattern of the miss. The held loop's drift matches the common part of the miss, the mean of the two steps' differences from the model, within 1.5 ps at every edge.
- Once the drift is taken off, the leading step is still 3.7 to 11.0 ps slower than the model and the lagging step 1.7 to 12.5 ps faster. The ripple's weaker up charges account for 1.1 to 8.8 ps of the lead's share. The lag's share is not explained by the pump with the tank, whose down charges agree in sum with the ideal capacitor's, and the loop's own reaction to the drift, which the held run leaves out, was not separated from it.

| Edge after the release | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|
| Lead, transistors less model | 7.5 | 16.1 | 25.2 | 33.7 | 40.9 |
| Lag, transistors less model | 2.1 | 5.4 | 8.7 | 12.9 | 17.6 |
| Common part | 4.8 | 10.8 | 16.9 | 23.3 | 29.2 |
| Lead less lag | 5.4 | 10.7 | 16.5 | 20.8 | 23.3 |
| Held loop's drift | 3.8 | 9.3 | 15.6 | 22.7 | 30.1 |
| Lead less the drift | 3.7 | 6.8 | 9.6 | 11.0 | 10.8 |
| Lag less the drift | −1.7 | −3.9 | −6.9 | −9.8 | −12.5 |
| Ripple's share of the lead | 1.1 | 2.9 | 4.9 | 6.9 | 8.8 |

All figures in ps. The first two rows are the fifth attempt's traces at tt.

- The model's table could carry the ripple term only if it were taken with the ripple locked to fb at the loop's phase. That needs the slide and the streams with the tank on vctrl and fb drawn from the oscillator, at offsets no more than 10 ps apart, because the term turns over within 39 ps. The phase follows the divider chain's delay, so each corner needs its own. A 12.8 GHz source of the tank's amplitude on vctrl, locked to fb, would cost less than the tank but would have to be checked against it first.
- With vctrl's own ripple, the tank runs 13 to 19 MHz faster than the band runs, which hold vctrl on a source (6.4143 GHz clamped and 6.4202 GHz free, against 6.4011 GHz at 0.533 V). The open failures already note this effect of the ripple on the oscillator agreement. It moves the lock voltage, while the slope with the ripple stays within 2% of the band runs' Kvco (the response to charge at 10 ns).

## Conclusion

The row stays missed. No CI run was made, and the fifth attempt's figures stand. The tank does change the up and down charges differently, by a term that follows the ripple's phase at the pulse edges. At the loop's phase, that term takes 7 to 9% off the leading step's up charges and leaves the lagging step's down charges unchanged in sum, which accounts for about a fifth to two fifths of the difference between the two steps. The oscillator's response to a charge agrees with the model's static one within 4.4% on either sign. The larger part of the miss is a drift common to both steps, which makes the two look asymmetric. The transistors start with vctrl 17.6 mV above the filter's zero node at tt (12 to 14 ns), and its relaxation slows the oscillator to 9.4 MHz below the target within 25 ns, while the model starts settled on the target. The held loop's drift matches the common part of the miss within 1.5 ps over the first five cycles. What remains after it is a lead 3.7 to 11.0 ps slower than the model, of which the ripple explains up to 8.8 ps, and a lag 1.7 to 12.5 ps faster, which was not placed.

The next step is to start the model from the transistors' state at the release (vctrl and the filter's zero node), or to preset the ten-cycle runs so that the settled oscillator, not the relaxing one, is on the target, and then to judge what remains at every corner. The ripple term needs pump tables taken with the ripple locked to fb, as described above.
