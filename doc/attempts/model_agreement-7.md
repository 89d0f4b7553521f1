# model_agreement, seventh attempt

The sixth attempt found that the ten-cycle runs on transistors do not start settled. While the oscillator starts under `hold`, the varactors' charge lifts vctrl above C1 of the loop filter, and the excess relaxes through R over tens of nanoseconds after the release. The oscillator slows by about 9 MHz over the first cycles at tt, which holds back a leading step and speeds up a lagging one. The model started with both capacitors at the preset voltage, so it had no such drift. This attempt gives the model the transistors' start.

## What was changed

- The ten-cycle deck (`bench/loop_tran.sp`) writes the voltage of the filter's zero node beside vctrl.
- The loop bench reads the mean difference of vctrl and the zero node from 2.5 to 1.5 ns before the release of each ten-cycle run, and prints it as `ten_lead_c1_offset_mv` and `ten_lag_c1_offset_mv`.
- `timba_model correction` takes that difference (`--c1-offset-v`). The model presets vctrl where the band runs at the target, as before, and C1 that much lower, then holds for 2 ns and releases, so that its start lies at the same time before the release as the transistors' reading.

The pump tables, the ten-cycle runs themselves and the other three shares of the figure were not changed.

## Figures

Loop bench on the extracted tank in a whole run of `.ci/run` of this release (the loop bench's figures do not depend on the pump slides that changed after it):

| Share | tt | ss | ff |
|---|---|---|---|
| Difference of vctrl and C1 before the release | 24.8 mV | 25.7 mV | 21.9 mV |
| Settling response | 3.6% | 6.3% | 5.1% |
| Small step | 26.9% | 10.4% | 63.3% |
| Leading ten-cycle step | 32.7% | 58.9% | 24.3% |
| Lagging ten-cycle step | 27.7% | 30.9% | 14.4% |
| model_error_pct | 32.7% | 58.9% | 63.3% |
| model_error_pct in the previous release | 128.3% | 201.8% | 87.8% |

## Analysis

- The leading steps now agree within a third at tt and ff and within 59% at ss, against more than twice before. The lagging steps agree within 14 to 31%. What is left of the asymmetry between them is of the size that the sixth attempt found for the charge that follows the phase of the 12.8 GHz ripple on vctrl, 7 to 9% of the leading step's up charges, which the pump tables, measured on an ideal capacitor, leave out.
- The small step inside the settling run is now the largest share at ff (63%). It was 63% in the previous release too, and its changes are uneven from cycle to cycle by up to 2 ps, as the fourth attempt found. Its cause has not been traced.
- The settling response agrees within 3.6 to 6.3% at every corner.

## Conclusion

The row is missed at every corner (32.7, 58.9 and 63.3% at tt, ss and ff against 20%), by much less than before. Taking the pump tables with the tank oscillating on vctrl, locked to fb at the loop's phase, and tracing the small step's unevenness at ff are the next steps.
