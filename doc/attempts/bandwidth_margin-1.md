# Bandwidth margin, first attempt

With the pump on the filter in the model, the loop's bandwidth fell by about a sixth, and the trim table, generated from the previous tables, left bandwidth_low at 6.36 MHz at tt and 5.37 MHz at ff. The aim is a margin of at least 10% inside 6 and 12 MHz at every corner (6.6 to 10.8 MHz) with a phase margin of at least 55°.

## What was done

- The trim table was generated again from a tt blocks run with the pump on the filter (`make rtl-trim-table` on `tests/cases/typical_params`). The generator picks, for each band at its middle frequency at 27 °C, the trim whose bandwidth is nearest 8.49 MHz, the geometric centre of 6 and 12 MHz. The codes rose by two to three steps of 10 µA.
- The small-signal rows were then computed with that table on the parameters of blocks runs at tt, ss and ff of the same revision (`timba_model drift` for the lock points, then `timba_loop rows`).
- A target of 8.75 MHz was tried in the same way, to see whether a higher centre would lift ff without pushing ss past 10.8 MHz.
- R and C1 were not changed. The trim table absorbs a change of R at tt, and neither moves the ratio between the corners.

## Figures

| Trim target | Corner | bw_min | bw_max | pm_min | rj_ps |
|---|---|---|---|---|---|
| 8.49 MHz | tt | 7.55 MHz | 9.41 MHz | 61.6° | 0.94 ps |
| 8.49 MHz | ss | 7.70 MHz | 10.77 MHz | 58.0° | 0.85 ps |
| 8.49 MHz | ff | 6.33 MHz | 8.11 MHz | 62.2° | 0.98 ps |
| 8.75 MHz | tt | 7.58 MHz | 9.41 MHz | 61.6° | 0.90 ps |
| 8.75 MHz | ss | 7.85 MHz | 11.22 MHz | 57.5° | 0.82 ps |
| 8.75 MHz | ff | 6.33 MHz | 8.13 MHz | 62.2° | 0.94 ps |

The CI run's figures are in the README's results table.

## Analysis

The least bandwidth is at ff in band 7, locked at -40 °C with vctrl near 0.75 V after a drift run, where Kvco is 419 MHz/V. The greatest is at ss in band 1 at 125 °C, where Kvco is 533 MHz/V at mid-range and up to 588 MHz/V at other lock points. Between them the bandwidth spans 1.70 to 1 (6.33 to 10.77 MHz), while 6.6 to 10.8 MHz spans 1.64 to 1. The spread comes from Kvco over process and temperature, and from Kvco over the drift window, and the trim table is chosen at tt by frequency alone, so no single table and no choice of R or C1 can hold 10% on both sides. At best, with the centre moved so that both ends have the same margin, each would keep about 8%. The higher target of 8.75 MHz moved ss to 11.22 MHz and left ff where it was, because the ff minimum sits at a trim code that the higher target did not change.

## Conclusion

With the geometric centre, bandwidth_low keeps 5.5% at ff and 26% at tt, bandwidth_high keeps 10.3% at ss, and the phase margin is 58° or more at every corner. A trim chosen by temperature as well as frequency (the controller knows neither today), or a varactor with less gain spread over the drift window, would make room for 10% at every corner.
