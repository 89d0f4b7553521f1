# model_agreement, second attempt

The first attempt traced the step share to the replica amplifier. It lagged vctrl by about 24 mV at each pulse, so the pump on the filter delivered 55 to 75% of its charge on a source. This attempt replaces the amplifier with one that settles within a few ns.

## What was built

The topology is unchanged: a folded-cascode nmos pair, an nmos mirror, and a common-source output with a Miller capacitor and series resistor. What changed:

- The input pair now carries about 25 µA a side (7 µA before), with a tail of its own on each side and a 4.3 kΩ rppd between the sources. The degeneration keeps the unity-gain frequency within about 2:1 from ss at 125 °C to ff at -40 °C. Without it the ratio was 3.2:1, and no Miller capacitor was both fast at ss and stable at ff.
- The fold sources are six pump units (about 53 µA at ss), and the cascodes are 40/0.5 µm at about 30 µA, so the fold sources keep 0.2 V.
- The mirror is 4/0.5 µm, and the output sink is seven of it. The output source is 16 pump units (about 150 µA), which sets gm of the output pole.
- The Miller capacitor is 0.34 pF (15 × 15 µm) and the series resistor 3.2 kΩ.
- The 0.5 pF dummy plate is removed. The switches' source nodes already put about 0.2 pF on the dummy node, and with the plate the output pole sat near the unity-gain frequency (about 100 MHz and 50 to 60° at ss with 150 µA in the output).

The fault patch `cp_replica_open` was rewritten for the new lines with the same meaning (the output stage and the Miller capacitor drive `replica_out`).

## Figures

Amplifier alone, from hand decks run with `bench/ngrun` (pump parked at trim 7, vctrl from a source, the bias block in transistors). Open-loop gain was measured by breaking the feedback input with a large inductor. The decks were temporary and were removed.

| Figure | Corner, vctrl | Value |
|---|---|---|
| Overshoot on a 10 mV step | ss, 0.59 V | 0% |
| Settling to 2% on a 10 mV step | ss, 0.59 V | 7.1 ns |
| Overshoot on a 10 mV step | ff, 0.85 V | 21.5% |
| Settling to 2% on a 10 mV step | ff, 0.85 V | 5.9 ns |
| Offset, dummy minus vctrl | ss 0.59 V and ff 0.85 V | -1.7 and -0.5 mV |
| Pump supply, parked | ss, 0.59 V | 484 µA (267 µA before) |

The open-loop gain was run on a variant with a 0.30 pF Miller capacitor and 2.7 kΩ (84 MHz and 64° at ss, 177 MHz and 59° at ff, both at 0.59 V). Its step response over 0.30, 0.59 and 0.85 V at each corner overshot by at most 27.8% (ff, 0.85 V), and the final values (0.34 pF, 3.2 kΩ) bring that corner to 21.5%. The final sizes were not run over the whole grid, the open-loop gain was not rerun on them, and slew on a large step was not measured.

In-loop probe at ss (the settling deck with the oscillator on frequency and a constant phase offset, trim 7, vctrl 0.59 V), before and after, with an early variant of the new amplifier (no degeneration, half the pair and output currents, no dummy plate):

| Figure | Before | After |
|---|---|---|
| Dummy minus vctrl before an up pulse, filter | -16 to -25 mV | -0.6 to -3 mV |
| Charge a cycle at 105 ps, filter | 15.4 fC | 17.5 fC |
| Charge a cycle at 105 ps, vctrl on a source | 22.1 fC | 20.8 fC |

Project benches run by `signoff sim` on the new netlist:

| Row | Figure | tt | ss | ff |
|---|---|---|---|---|
| pump_gain_high | pump_gain_max | 1.242 | 1.275 | 1.285 |
| pump_gain_low | pump_gain_min | 0.758 | 0.707 | 0.689 |
| pump_cal_offset | cal_offset_mv | 3.1e-04 | 9.5e-03 | 3.9e-04 |
| static_phase_error | largest spe_ps over 0.30, 0.575, 0.85 V | 10.0 | not run | not run |
| model_agreement | model_error_pct | not run | 35.6 | not run |
| | model_step_error_pct | | 35.6 | |
| | model_correction_error_pct | | 8.2 | |
| settle_phase_offset | settle_phase_offset_ps | | 18.3 | |
| lock_frequency | settle_freq_error_ppm | | 8.62 | |
| lock_phase | settle_phase_wander_ps | | 0.047 | |
| lock_count | tran_vco_cycles | | 320 | |
| lock_correction | tran_correction_mv | | 25.8 to 52.7 | |
| power | power_mw | | 8.17 | |
| oscillator_agreement | oscillator_agreement_pct | | 0.357 | |

The gain near lock from the pump bench is 1.20 at tt, 1.16 at ss and 1.24 at ff (0.575 V), and the loop bench's own gain run gives 1.12 at ss. The lowest gains are all at 0.85 V. One of the 30 mismatch samples of the pfdcp bench at tt (0.85 V, sample 2) printed no static phase error, which was not looked into.

With the fault patch applied to a scratch copy, the pfdcp bench at tt read 686 ps at 0.575 V and 106 ps at 0.85 V, and nothing at 0.30 V, so `static_phase_error` fails.

Not run: the loop bench at tt and ff, the pfdcp bench at ss and ff, and all benches on the old netlist. The before figures of the project rows are those of the first attempt and the pump_gain records.

## Conclusion

The dummy node now follows vctrl to within a few mV before each pulse, and the step share fell from 42.6% to 35.6% at ss. The row is still missed, and pump_gain_low got worse. Two effects remain, and neither is the amplifier's speed:

- vctrl rises by about 23 mV during the up pulse itself, so the up sources' node (about 0.14 pF from the operating point's junction capacitances) and the down sources' node take charge from vctrl at the next switching edge. A source-held vctrl shows neither, so the filter still delivers about 85% of the source charge at 105 ps.
- Without the plate the dummy node dips by 75 to 80 mV during the lead of each pulse on a source, against about 45 mV before, and the late side shares that dip with vctrl as it turns on. The loss grows with the offset, which lowers the slope away from lock (0.69 to 0.76 at 0.85 V).

The next attempt should cut the capacitance on sp and sn before it revisits the amplifier. A plate on the dummy node can come back only with an output stage that can drive it, at the cost of more current.

We did not adopt this amplifier, and `ip/cp.spice` keeps the first release's. It leaves model_agreement missed, turns pump_gain_low from a miss at ff into a miss at every corner, adds about 217 µA, and lost one mismatch sample of the static phase error bench at tt, which was not explained. The amplifier's netlist is not kept in the tree. Its sizes are those given above.
