# drift_low and drift_high, second attempt

The varactor bias now rises with temperature, by about 0.3 mV/K at every corner. vvar is still vcal plus the Vgs of the varactor replica plus a drop across xroff, but the replica current is now four multiplier units (xptat, a copy of xmn1) less half a core branch (xorep). That difference grows about threefold from -40 to 125 °C, so the drop across xroff outgrows the fall of Vgs. With it the rows are met at tt, ss and ff on the blocks bench.

## What the tank needs

We measured the tank against vvar before choosing a coefficient. `bench/vco_band.sp` ran by hand at each corner's process, supply and passives. Band 8 ran at -40, 27 and 125 °C with vvar from 0.80 to 1.10 V in 50 mV steps, and bands 0 and 15 at -40 and 125 °C with vvar at 0.90, 1.00 and 1.10 V, each at vctrl 0.40, 0.575 and 0.75 V.

| Corner | Band 8 drift at vvar 1.00 V, -40 to 125 °C | df/dvvar at 125 °C | Coefficient of vvar that nulls the drift |
|---|---|---|---|
| ff | +59 MHz | -388 MHz/V | +0.93 mV/K |
| tt | +11 MHz | -428 MHz/V | +0.16 mV/K |
| ss | -26 MHz | -483 MHz/V | -0.33 mV/K |

The table is at vctrl 0.575 V. Over bands 0, 8 and 15 and the three control voltages the null lies between +0.87 and +1.20 mV/K at ff, +0.10 and +0.26 mV/K at tt, and -0.30 and -0.44 mV/K at ss. The first attempt's 0 to -0.4 mV/K fits tt and ss, but ff needs vvar to rise, and no single coefficient nulls every corner.

Because df/dvvar is close to minus Kvco, the locked vctrl moves by about as much as the error in vvar, 165 K times the distance from the null. The search lands vctrl between 0.51 and 0.68 V, so the coefficient must stay within about 1 mV/K of the null at every corner. That leaves +0.2 to +0.6 mV/K, and we aimed at +0.3 mV/K.

## Why a denser replica is not enough

At a fixed current, with its source at 0.505 V, the replica's Vgs falls 0.81 mV/K at 2.6 µA and still 0.40 mV/K at 160 µA (tt, -40 to 125 °C). At 160 µA its Vgs is already 0.59 V at 27 °C, more than the 0.5 V that vcal leaves below a 1.00 V vvar. A PTAT offset alone is also too small, because a PTAT drop changes by its own value over the absolute temperature, and the 0.13 V that fits gives at most 0.43 mV/K. The offset current must therefore be a difference, a rising current less a flat one.

## What was changed

Every change is in the VARACTOR BIAS section of `ip/bias.spice`.

| Device | First release | Now | Reason |
|---|---|---|---|
| xnrep, xnsink | 2.6 µA sink mirror on rsrc | removed | |
| xorep | into the sink mirror | into rsrc | the flat share, 2.6 µA at tt, is taken out of the replica |
| xptat | | 16 µm / 2 µm, ng=4, gate on ngate | four multiplier units, 4.4 to 7.7 µA from -40 to 125 °C at tt |
| xrptat, xcptat | | 200 kΩ rppd, 1 pF | 0.8 MHz filter on the gate of xptat |
| xroff | 92.3 µm | 80.2 µm | vvar at 1.00 V at tt and 27 °C |
| xa4snk | one unit of xmn1 | two units | the output pole falls with the replica current at -40 °C |
| xa4cc | 14 × 14 µm | 16 × 16 µm | as xa4snk |

The replica current is 1.79, 3.09 and 5.19 µA at tt and -40, 27 and 125 °C. It is smallest at ss and -40 °C (1.26 µA) and largest at ff and 125 °C (6.33 µA).

## What was run

- The tank sweeps above (99 runs of `bench/vco_band.sp`) and the replica's Vgs against current at each corner and temperature.
- `bench/bias.sp` by hand at each corner at -40, 27 and 125 °C for every candidate, through a copy that also prints the replica's Vgs, the drop across xroff and the two currents.
- A 0.5 µA current step into rgt in a copy of the bias deck, at each corner at -40 and 125 °C, to compare the varactor bias loop's settling with the first release.
- A `.noise` run of vvar at tt and 27 °C for the first release, the change without the gate filter, and the final netlist.
- `signoff sim signoff/timba.toml blocks` at ff, tt and ss, with the first release's bias block and with the new one (six runs, 43 CPU-minutes).

The ff and tt runs of the new bias block were made before the gate filter (xrptat, xcptat) was added. The filter carries no DC current. At all seven bias cases of ff and tt the final netlist gives the same outputs as those runs, within 13 µV on vvar and 6e-5 on the currents, and the other blocks decks that contain the bias cell (the pump noise and the calibration path) agree within 1e-4. The ss run used the final netlist.

The loop, pump, pfdcp and logic benches, the faults and the mismatch samples were not run.

## Figures

vvar at each corner's supply (bias bench, `bias_corner_*` runs of the blocks bench):

| Corner | -40 °C | 27 °C | 125 °C | Coefficient, first release | Coefficient, now |
|---|---|---|---|---|---|
| ff | 1.0023 → 0.9530 V | 0.9519 → 0.9727 V | 0.8708 → 1.0073 V | -0.80 mV/K | +0.33 mV/K |
| tt | 1.0504 → 0.9815 V | 0.9995 → 0.9989 V | 0.9186 → 1.0288 V | -0.80 mV/K | +0.29 mV/K |
| ss | 1.1009 → 1.0107 V | 1.0520 → 1.0271 V | 0.9723 → 1.0527 V | -0.78 mV/K | +0.25 mV/K |

Drift in the model (blocks bench, `model/drift.log`, 62 runs a corner, none lost lock):

| Corner | Search landed | Change of vctrl, first release | Change of vctrl, now | drift_vctrl_min_v | drift_vctrl_max_v |
|---|---|---|---|---|---|
| ff | 0.508 to 0.667 V | -0.274 to +0.285 V | -0.104 to +0.116 V | 0.245 → 0.421 V | 0.951 → 0.783 V |
| tt | 0.513 to 0.678 V | -0.147 to +0.156 V | -0.026 to +0.024 V | 0.376 → 0.486 V | 0.825 → 0.686 V |
| ss | 0.512 to 0.682 V | -0.066 to +0.070 V | -0.097 to +0.091 V | 0.470 → 0.416 V | 0.740 → 0.768 V |

Before the blocks bench ran, the tank sweeps predicted changes of 92 to 120 mV at ff, 4 to 25 mV at tt and 70 to 100 mV at ss. ss now drifts more than before, as the split between ff and ss intends.

Every other row of the blocks bench, first release → now:

| Row | ff | tt | ss |
|---|---|---|---|
| range_low (GHz) | 5.652 → 5.663 | 5.747 → 5.747 | 5.808 → 5.788 |
| range_high (GHz) | 6.684 → 6.705 | 6.985 → 6.985 | 7.233 → 7.200 |
| band_overlap (%) | 71.1 → 71.4 | 69.6 → 69.6 | 68.3 → 69.0 |
| divider_margin (%) | 14.21 → 14.17 | 13.25 → 13.25 | 13.25 → 13.31 |
| output_swing (mV) | 928 → 928 | 959 → 959 | 912 → 912 |
| oscillator_startup (ns) | 2.71 → 2.72 | 3.79 → 3.80 | 8.26 → 7.94 |
| vco_phase_noise (dBc/Hz) | -111.9 → -111.4 | -111.4 → -111.6 | -110.3 → -110.5 |
| bandwidth_low (MHz) | 6.36 → 7.06 | 8.00 → 8.47 | 8.75 → 8.44 |
| bandwidth_high (MHz) | 8.51 → 8.80 | 9.95 → 10.12 | 11.73 → 11.48 |
| phase_margin (deg) | 61.0 → 62.4 | 60.5 → 61.4 | 58.0 → 56.8 |
| jitter (ps) | 0.250 → 0.245 | 0.325 → 0.325 | 0.453 → 0.466 |
| reference_spur (dBc) | -65.9 → -66.1 | -65.2 → -65.2 | -65.4 → -64.8 |
| lock_time (µs) | 12.09 → 12.09 | 12.09 → 12.09 | 12.09 → 12.09 |
| bias_reference_error (mV) | 4.97 → 4.97 | 1.15 → 1.15 | 4.57 → 4.57 |
| pump_current_spread (%) | 0.163 → 0.163 | 0.027 → 0.027 | 0.114 → 0.113 |
| oscillator_gm | 7.51 → 7.51 | 4.87 → 4.87 | 3.20 → 3.20 |

All are met. The small-signal rows move because the lock points and the corner's vvar moved. The largest loss of margin is the phase margin at ss, 1.2° lower at 56.8°.

Checks made by hand:

| Check | First release | Now |
|---|---|---|
| Worst overshoot after a 0.5 µA step into rgt | 7.8 % (ff, 125 °C) | 6.0 % (ss, -40 °C) |
| Bias block power, tt and 27 °C | 0.228 mW | 0.231 mW |
| vvar noise at 100 kHz, tt and 27 °C | 407 nV/√Hz | 685 nV/√Hz |
| vvar noise at 1 MHz | 332 nV/√Hz | 345 nV/√Hz |
| vvar noise at 3 MHz | 106 nV/√Hz | 112 nV/√Hz |
| vvar noise at 10 MHz | 18.5 nV/√Hz | 15.8 nV/√Hz |

The first version of the change, without the gate filter and with xa4snk and xa4cc as they were, overshot by 11.9 %, and by 9.8 % with the filter alone. Without the filter the noise at 3 MHz was 205 nV/√Hz, because the multiplier's noise reaches the replica four times over.

## Conclusion

The rows are met at every corner, with at least 67 mV to either limit (drift_high at ff). We note three costs.

- vvar follows the process less. Its spread from ff to ss at 27 °C fell from 100 mV to 54 mV, because the multiplier current is about 20% higher at ff than at ss against the core current. No tuning row moved by more than 33 MHz.
- vvar is noisier below about 0.8 MHz, where the loop suppresses it. vvar noise is not part of the noise part's jitter estimate at all, since the oscillator noise runs hold vvar from an ideal source. A rough integration through an assumed second-order loop (natural frequency 3 to 5 MHz) put the first release's vvar noise at 0.3 to 0.7 ps, the same order as the jitter row, so it needs a run of its own.
- At ss and 125 °C vvar is 1.053 V, 87 mV below the supply, and rsrc sits 3 mV below vcal.

A PTAT current from the bandgap's ΔVbe would keep the coefficient and restore the process tracking, at the cost of a second amplifier.
