# Timba

Timba is a 6.4 GHz integer-N charge-pump PLL that clocks the serializer of a 12.8 Gb/s half-rate serial link. It is built on IHP SG13G2 with the 1.2 V sg13_lv devices and runs from 1.2 V ±5% over -40 to 125 °C. Its oscillator is a complementary cross-coupled LC VCO with no tail source, tuned by a MOS varactor and a 4-bit switched cap_cmim bank. A 200 MHz reference is compared with the oscillator divided by 32 (a CML divide-by-2, then four TSPC stages), and a current-steering pump with a replica-biased dummy branch drives a passive second-order filter. A bandgap-referenced bias block sets the pump current as vref across an rppd of the filter's kind, and feeds the calibration voltage and the window thresholds from one ladder.

This is the second release: the controller `timba_ctrl` (doc/timba_ctrl.md), the event-driven loop model around it (doc/loop_model.md), its logic bench, and every row at tt, ss and ff. The results table below is still the first release's and has not been redone from a whole run of this revision; the open rows and their best figures are in `signoff/pending`, the design review's states in `doc/design_review.rst`, and the crossings in `doc/crossings.md`. The drawn tank, the OpenROAD flow and the datasheet come in later releases.

```
 ref 200 MHz ──┬──────────────► pfd ──up/dn──► cp ──┬── vctrl ──► vco_tank + coil ──┬──► output_buffer ──► serializer
               │                 ▲ hold       cal ▲ │                ▲ b0..b3, en    │
               │                 │ fb             │ loop_filter      │               ▼
               │                 └── tspc ×4 ◄── cml_to_cmos ◄── cml_divider ◄──────┘ (3.2 GHz)
               │                      │
               ▼                      ▼                       bias: bandgap vref, ladder, iref_cp, vvar
          tspc ref/2             tspc fb/2          window_monitor: vctrl against the inner or outer thresholds
```

## Results

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice 45 with the PDK's models and estimated wire loads, by the `signoff run` of this revision. The settling run uses a behavioural oscillator and divider fitted at the corner to the oscillator bench, around the transistor PFD, pump, filter and bias. The ten-cycle runs are the whole analog top in transistors.

Each cell is the worst value at that corner. Blank cells are rows that the locked limits hold at tt alone (the `lock_typical_*` rows, power, and the mismatch samples). The last four rows are the project's own, from the design review.

| Row | Limit | Unit | tt | ss | ff | Bench or run | Status |
|---|---|---|---|---|---|---|---|
| range_low | at most 6.20 | GHz | 5.75 | 5.78 | 5.69 | blocks | met |
| range_high | at least 6.50 | GHz | 6.99 | 7.18 | 6.75 | blocks | met |
| band_overlap | at least 20 | % | 69.6 | 66.6 | 72.4 | blocks | met |
| divider_margin | at least 5 | % | 41.6 | 24.4 | 46.1 | blocks | met |
| output_swing | at least 600 | mV | 959 | 936 | 916 | blocks | met |
| oscillator_startup | at most 100 | ns | 3.79 | 6.04 | 2.92 | blocks | met |
| static_phase_error | at most 50 | ps | 4.80 | 18.1 | 3.58 | pfdcp | met |
| static_phase_error_mismatch | at most 50 | ps | 15.0 |  |  | pfdcp, 10 samples | met |
| lock_typical_frequency | at most 10 | ppm | 0.356 |  |  | loop, settling run | met |
| lock_typical_phase | at most 2 | ps | 0.832 |  |  | loop, settling run | met |
| lock_typical_count | 320 |  | 320 |  |  | loop, ten-cycle runs | met |
| lock_typical_correction | at least 0.1 | mV | 44.0 |  |  | loop, ten-cycle runs | met |
| lock_frequency | at most 10 | ppm | 0.356 | 9.0e-04 | 0.807 | loop, settling run | met |
| lock_phase | at most 2 | ps | 0.832 | 1.2e-07 | 2.21 | loop, settling run | pending (missed at ff) |
| lock_count | 320 |  | 320 | 320 | 320 | loop, ten-cycle runs | met |
| lock_correction | at least 0.1 | mV | 44.0 | 39.2 | 22.0 | loop, ten-cycle runs | met |
| power | at most 36 | mW | 10.2 |  |  | loop, ten-cycle run | met |
| pump_cal_offset | at most 5 | mV | 6.1e-05 | 8.9e-03 | 8.1e-05 | blocks (pump bench) | met |
| bias_reference_error | at most 15 | mV | 1.15 | 4.57 | 4.97 | blocks (bias bench) | met |
| pump_current_spread | at most 3 | % | 0.027 | 0.114 | 0.163 | blocks (bias bench) | met |
| oscillator_gm | at least 2 |  | 4.87 | 3.65 | 6.65 | blocks (oscillator bench) | met |

Rows not met or not built yet stand in `signoff/pending` with their reasons, and CI prints that list. The loop's bandwidth, phase margin, jitter, spur, drift and lock-time rows wait for the loop model, and the logic and flow rows wait for the controller.

![Tuning curves](doc/tuning.png)

![Settling run](doc/lock.png)

## Using it

| Command | What it does |
|---|---|
| `make` | Builds the measurement tools and runs the loop bench at the typical corner, printing its figures and rows |
| `make check` | Builds everything from source, runs the unit tests, prints `signoff/pending` and runs `signoff run` whole on each configuration in `signoff/` |
| `make plots` | Redraws `doc/tuning.png` and `doc/lock.png` from the last `signoff run` (needs gnuplot) |

The project needs these tools on the machine: ngspice 45, Verilator, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, g++, GNU make and `signoff`, the project's sign-off command. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## Blocks

| Block | Ports | Design |
|---|---|---|
| vco_tank | tp tn vctrl vvar b0 b1 b2 b3 en | NMOS pair 2 × 64u/0.26u and PMOS pair 2 × 120u/0.18u with no tail, PMOS header for `en`. Varactor of sg13_lv_nmos (rfmode=1) AC-coupled to the tank and biased at vvar. Four binary cap_cmim pairs with NMOS switches, a higher code giving less capacitance. |
| coil | tp tn | Pi model, 1.0 nH differential, Q = 10 at 6.4 GHz, 25 fF to substrate a side. The one block of ideal elements, because the PDK has no inductor model. |
| cml_divider | inp inn outp outn ibias | Master-slave CML latches with rppd loads. The clock is AC-coupled from the tank and the clock devices are the tails. |
| cml_to_cmos | inp inn out | Mirror-loaded differential pair, then an AC-coupled self-biased inverter and a buffer. |
| tspc_divider | clk out outb | True single-phase divide-by-2, four in the feedback chain and one each for ref/2 and fb/2. |
| pfd | ref fb hold up upb dn dnb | NAND tri-state PFD, reset pulse 146 ps at tt. `hold` keeps both sides reset. |
| cp | up upb dn dnb t0 t1 t2 t3 iref vctrl vcal cal | Current steering, Icp = (15 + code) × iref, with a dummy branch held at vctrl by a folded-cascode replica amplifier. `cal` parks both currents in the dummy branch and ties vctrl to vcal. |
| loop_filter | vctrl | 12 kΩ rppd with 8 pF cap_cmim, and 0.53 pF across. |
| bias | en iref_cp ibias_div ibias_buf ibias_win vcal vvar vth_in_hi vth_in_lo vth_out_hi vth_out_lo | Current-mode bandgap on npn13G2 with a beta multiplier for start-up, one rppd ladder from the buffered reference, iref_cp as a ladder tap across rppd, and vvar from a varactor replica. |
| window_monitor | vctrl inner hi lo ibias vth_in_hi vth_in_lo vth_out_hi vth_out_lo | Two continuous-time comparators behind 50 kΩ of rppd, on the inner (0.47, 0.68 V) or outer (0.33, 0.82 V) thresholds. |
| output_buffer | inp inn outp outn ibias en | One CML stage, AC-coupled from the tank, rppd loads, into the serializer's clock pair. |

Every block has `vdd vss`. Bias currents flow into the blocks' diode-connected NMOS: 10 µA to the pump, 50 µA to the divider and the buffer, 10 µA to the window monitor. `ip/divider_chain.spice` and `ip/timba_analog.spice` hold the two parent netlists.

## Verification

The configuration `signoff/timba.toml` is of kind models and includes `signoff/timba.limits.toml`, the project's copy of the locked limits. Its corners are tt (1.20 V, 27 °C), ss (1.14 V, 125 °C, passives wcs) and ff (1.26 V, -40 °C, passives bcs). Besides the specification's rows it holds four rows of its own from the design review (`doc/design_review.rst`): the pump's calibration offset, the bias ladder's error over supply and temperature, the spread of Icp·R over temperature, and the oscillator's gm against the tank loss.

| Bench | Kind | What it runs at each corner |
|---|---|---|
| blocks | command `bench/timba_bench blocks` | bias bench at 1.14 and 1.26 V and -40, 27 and 125 °C; the tuning table (16 bands × 7 control voltages, one deck a band, vvar from the bias bench); start-up of bands 0 and 15 at the corner's temperature and both extremes; band 15 up to vctrl = vdd; the divider chain's highest input; output buffer swing at 6.5 GHz; pump calibration with fb 1% off; the oscillator's operating point |
| loop | command `bench/timba_bench loop` | the bias bench; the band that holds 6.4 GHz, stepped once if its lock voltage is outside the inner thresholds; the settling run from a 100 ps phase error; a pre-roll of the whole loop under `hold`, whose oscillator frequency corrects the preset vctrl by one Newton step; two ten-cycle runs on transistors, the reference 150 ps ahead of and behind the feedback |
| pfdcp | deck `bench/pfdcp.sp` | static phase error at vctrl 0.30, 0.575 and 0.85 V, and 10 mismatch samples at tt |

The one planted fault, `tests/faults/cp_replica_open.patch`, disconnects the replica amplifier from the dummy branch in a copy of the project and must fail the static phase error row.

The measurement code (`src/measure.cpp`, `src/timba_measure.cpp`) counts edges and cycles, extracts phase errors, integrates power and fits the tuning curves. Its unit tests (`tests/test_measure.cpp`) run on synthetic signals with known answers and on the malformed inputs in `tests/cases/`.

The times below come from the logs of two whole `make check` runs of this revision's circuits on an 8-core machine, where signoff runs every bench and corner side by side, so each bench's wall time includes waiting for cores. CPU time is the sum of the ngspice runs (user and system) that the command started; a pfdcp run is one ngspice process, so its wall time stands for its CPU time. The two runs took 23 min 51 s and 26 min 16 s of wall time, and 159 and 172 CPU-minutes.

| Bench | Corner | ngspice runs | Wall time, first and second run | CPU time, first and second run |
|---|---|---|---|---|
| blocks | tt | 34 | 15.5, 16.4 min | 25.8, 27.0 min |
| blocks | ss | 32 | 14.5, 15.1 min | 23.3, 24.1 min |
| blocks | ff | 32 | 15.0, 15.6 min | 24.7, 25.8 min |
| loop | tt | 7 | 16.2, 17.9 min | 22.4, 25.8 min |
| loop | ss | 6 | 14.8, 16.6 min | 20.7, 23.7 min |
| loop | ff | 9 | 18.8, 21.1 min | 25.4, 29.3 min |
| pfdcp | tt, ss, ff | 3 a corner | 27 to 34 s a run | |
| pfdcp | tt, mismatch | 30 | 31 s a run on average | |
| faults | tt, ss, ff | 9 (pfdcp with the patch) | 50 s in all | |

The loop bench at ff missed the budget of 20 minutes a corner in the second run (21.1 min), because at ff the band search walks four bands before the settling and ten-cycle runs start. It stands in `signoff/pending` as `budget_loop_ff`. The `minutes` setting of blocks and loop is 30, so that a slower machine fails on its own time-out rather than on the budget.

## Files

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block, and the two parent netlists |
| `bench/` | ngspice testbenches, the serializer load, and `timba_bench`, the loop and blocks command |
| `src/`, `tests/` | Measurement library and its tests; test inputs in `tests/cases/`, the planted fault in `tests/faults/` |
| `signoff/` | The configuration, the copy of the locked limits and the pending list |
| `doc/` | Design review table, design failures, plots and their gnuplot script |
