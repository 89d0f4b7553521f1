# model_agreement, seventh attempt

The sixth attempt found that the ten-cycle runs on transistors do not start settled. While the oscillator starts under `hold`, the varactors' charge lifts vctrl above C1 of the loop filter, and the excess relaxes through R over tens of nanoseconds after the release. The oscillator slows by about 9 MHz over the first cycles at tt, which holds back a leading step and speeds up a lagging one. The model started with both capacitors at the preset voltage, so it had no such drift. This attempt gives the model the transistors' start.

## What was changed

- The ten-cycle deck (`bench/loop_tran.sp`) writes the voltage of the filter's zero node beside vctrl.
- The loop bench reads the mean difference of vctrl and the zero node from 2.5 to 1.5 ns before the release of each ten-cycle run, and prints it as `ten_lead_c1_offset_mv` and `ten_lag_c1_offset_mv`.
- `timba_model correction` takes that difference (`--c1-offset-v`). The model presets vctrl where the band runs at the target, as before, and C1 that much lower, then holds for 2 ns and releases, so that its start lies at the same time before the release as the transistors' reading.

The pump tables, the ten-cycle runs themselves and the other three shares of the figure were not changed.

## Figures

Loop bench at tt on the extracted tank, run alone with this revision's benches:

| Share | Before (previous release's CI run) | This attempt |
|---|---|---|
| Difference of vctrl and C1 before the release | not read | 24.8 mV |
| Settling response | 3.8% | 3.6% |
| Small step | 27.1% | 26.9% |
| Leading ten-cycle step | 128.3% | 32.7% |
| Lagging ten-cycle step | 17.1% | 27.8% |
| model_error_pct | 128.3% | 32.7% |

## Analysis

- The leading step now agrees within a third, against more than twice before, and the lagging step within 28%. Both now miss in the same direction by about the same share, which is what is left once the start's drift is common to both.
- The sixth attempt measured the charge that the oscillating tank adds with the phase of the 12.8 GHz ripple on vctrl. On the loop's own offsets it takes 7 to 9% off the leading step's up charges, and the pump tables, measured on an ideal capacitor, leave it out.
- The small step inside the settling run (27% at tt) is the largest share after the ten-cycle steps. It has not been traced.

## Conclusion

The row is still missed at tt (32.7% against 20%). The figures at ss and ff are those of the CI run of this release, in the README and the datasheet. Taking the pump tables with the tank oscillating on vctrl, locked to fb at the loop's phase, is the next step.
