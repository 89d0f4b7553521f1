# Timba

Timba is a 6.4 GHz integer-N charge-pump PLL that clocks the serializer of a 12.8 Gb/s half-rate serial link. It is built on IHP SG13G2 with the 1.2 V sg13_lv devices and runs from 1.2 V ±5% over -40 to 125 °C. Its oscillator is a complementary cross-coupled LC VCO with no tail source, tuned by a MOS varactor and a 4-bit switched cap_cmim bank. A 200 MHz reference is compared with the oscillator divided by 32 (a CML divide-by-2, then four TSPC stages), and a current-steering pump with a replica-biased dummy branch drives a 12 kΩ and 16 pF filter, whose C2 is the capacitance already on vctrl. A bandgap-referenced bias block sets the pump current as vref across an rppd of the filter's kind, and feeds the calibration voltage and the window thresholds from one ladder.

The controller `timba_ctrl` (synthesisable SystemVerilog in `rtl/`) brings the loop up from enable. It waits for the bias, starts the oscillator, finds the band by counting fb/2 against ref/2 with the filter parked at vcal, sets the pump trim for the programmed frequency, steps the band once if vctrl sits outside the inner thresholds, and watches lock by sampling fb/2. Its ports, registers, sequence and modes are in `doc/timba_ctrl.md`. The loop model (`model/`, C++) wraps the Verilated controller in an event-driven simulation of the analog loop and computes the rows that are too long for ngspice (`doc/loop_model.md`).

This is the second release. The drawn tank, the OpenROAD flow of the controller and the datasheet come in later releases.

```
 ref 200 MHz ──┬────────────► pfd ──up/dn──► cp ──┬── vctrl ──► vco_tank + coil ──┬──► output_buffer ──► serializer
               │               ▲ hold       cal ▲ │                ▲ b0..b3, en    │
               │               │ fb             │ loop_filter      │               ▼
               │               └── tspc ×4 ◄── cml_to_cmos ◄── cml_divider ◄──────┘ (3.2 GHz)
               ▼                    │
   inverter, tspc ref/2        tspc fb/2          window_monitor: vctrl against the inner or outer thresholds
               │                    │                    │ hi, lo
               └───────────► timba_ctrl ◄────────────────┘
                         en, hold, cal, inner, band, trim ──► analog      APB ◄──► host
                                                    bias: bandgap vref, ladder, iref_cp, vcal, vvar
```

## Results

@@RESULTS_INTRO@@

| Row | Limit |

@@RESULTS_NOTES@@

![Tuning curves](doc/tuning.png)

![Lock transient from enable](doc/lock_transient.png)

![Phase noise by source](doc/phase_noise.png)

![Bandwidth against band](doc/bandwidth.png)

![Settling run](doc/lock.png)

## Using it

| Command | What it does |
|---|---|
| `make` | Builds the tools and runs the loop bench at tt, printing its figures and rows. It ends with exit 0 when the table is printed, and shows a missed row as missed |
| `make check` | Builds everything from source, runs the unit tests, the model checks, the logic bench and the reset test, prints `signoff/pending`, and runs `signoff run` whole on each configuration in `signoff/` (the test command that CI runs) |
| `make plots` | Redraws the plots in `doc/` from the last `signoff run` (installs gnuplot-nox if it is missing) |
| `make results` | Writes the results table above from the last `signoff run` (`doc/results_table`) |
| `make crossings` | Runs the shortest bench of each block at the crossings of the ranges, outside CI, into `doc/crossings.md` |

The project needs these tools on the machine: ngspice 45, Verilator, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, g++, GNU make and `signoff`, the project's sign-off command. `.ci/run` installs the packages it can and stops on a missing tool. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## Blocks

| Block | Ports | Design |
|---|---|---|
| vco_tank | tp tn vctrl vvar b0 b1 b2 b3 en | NMOS pair 2 × 64u/0.26u and PMOS pair 2 × 120u/0.18u with no tail, PMOS header for `en`. Varactor of sg13_lv_nmos (rfmode=1) AC-coupled to the tank and biased at vvar. Four binary cap_cmim pairs with NMOS switches, a higher code giving less capacitance. |
| coil | tp tn | Pi model, 1.0 nH differential, Q = 10 at 6.4 GHz, 25 fF to substrate a side. The one block of ideal elements, because the PDK has no inductor model. |
| cml_divider | inp inn outp outn ibias | Master-slave CML latches with rppd loads. The clock is AC-coupled from the tank and the clock devices are the tails. |
| cml_to_cmos | inp inn out | Mirror-loaded differential pair, then an AC-coupled self-biased inverter and a buffer. |
| tspc_divider | clk out outb | True single-phase divide-by-2, four in the feedback chain and one each for ref/2 and fb/2. The ref/2 halver is clocked from the inverted reference. |
| pfd | ref fb hold up upb dn dnb | NAND tri-state PFD, reset pulse 185 ps at tt (258 ps at ss, 133 ps at ff). `hold` keeps both sides reset. |
| cp | up upb dn dnb t0 t1 t2 t3 iref vctrl vcal cal | Current steering, Icp = (15 + code) × iref, with a dummy branch held at vctrl by a folded-cascode replica amplifier. `cal` parks both currents in the dummy branch and ties vctrl to vcal. |
| loop_filter | vctrl | 12 kΩ rppd in series with eight 2 pF cap_cmim plates (16 pF). There is no C2 plate: the varactors, the idle pump and the window monitor put 0.7 to 1.1 pF on vctrl. |
| bias | en iref_cp ibias_div ibias_buf ibias_win vcal vvar vth_in_hi vth_in_lo vth_out_hi vth_out_lo | Current-mode bandgap on npn13G2 with a beta multiplier for start-up, one rppd ladder from the buffered reference, iref_cp as a ladder tap across rppd, and vvar from a varactor replica whose current is a multiplier current less a flat one, so that vvar rises about 0.3 mV/K. |
| window_monitor | vctrl inner hi lo ibias vth_in_hi vth_in_lo vth_out_hi vth_out_lo | Two continuous-time comparators behind 50 kΩ of rppd, on the inner (0.47, 0.68 V) or outer (0.33, 0.82 V) thresholds. |
| output_buffer | inp inn outp outn ibias en | One CML stage, AC-coupled from the tank, rppd loads, into the serializer's clock pair. |

Every block has `vdd vss`. Bias currents flow into the blocks' diode-connected NMOS: 10 µA to the pump, 50 µA to the divider and the buffer, 10 µA to the window monitor. `ip/divider_chain.spice` and `ip/timba_analog.spice` hold the two parent netlists.

## Verification

The configuration `signoff/timba.toml` is of kind models and includes `signoff/timba.limits.toml`, the project's copy of the locked limits. Its corners are tt (1.20 V, 27 °C), ss (1.14 V, 125 °C, passives wcs) and ff (1.26 V, -40 °C, passives bcs), and every command-bench deck prints the supply and temperature it ran at, which the bench checks. Besides the specification's rows it holds the project's own rows from the design review (`doc/design_review.rst`).

| Bench | Kind | What it runs at each corner |
|---|---|---|
| blocks | command `bench/timba_bench blocks` | The bias bench at 1.14 and 1.26 V and at -40, 27 and 125 °C. The tuning table: bands 0, 8 and 15 at seven control voltages and the others at their ends, filled by the 1/f² relation, at the corner's temperature, and bands 0, 8 and 15 at the other extremes. Start-up of bands 0 and 15, the divider sweep at the smallest tank amplitude, the buffer swing, the oscillator's operating point and gm, and the capacitance on vctrl. The pump table, the PFD and pump gain near lock, the calibration path, the filter, and the reference spur in lock. The noise of the oscillator (impulse sensitivity from 24 charge kicks and `.noise` at 16 frozen points of the cycle), the pump, the reset pulse, the divider and the PFD, and the bias block's noise at vvar with the tank on it, with df/dvvar from two band runs. Then the loop model on the bench's own parameters: lock from enable, the drift runs, and the small-signal rows of every band and drift lock point. |
| loop | command `bench/timba_bench loop` | The bias bench, the band that holds 6.4 GHz (stepped once if its lock voltage is outside the inner thresholds), the capacitance on vctrl and the pump currents of every trim at the lock voltage, the settling run from 30 mV and 100 ps off lock (behavioural oscillator and divider around the transistor PFD, pump, filter, bias and window monitor), a pre-roll of the whole loop under `hold`, and two ten-cycle runs of the whole analog top in transistors, the reference 150 ps ahead of and behind the feedback. Its own gain, calibration-path and start-up decks give the model the parameters for the same starts. |
| pump | command `bench/timba_bench pump` | The PFD and pump gain over ±50 ps at a 1 ps slide at vctrl 0.30, 0.575 and 0.85 V, the pump table, and the calibration offset with `cal` and `hold` asserted and fb 1% off |
| pfdcp | deck `bench/pfdcp.sp` | Static phase error at vctrl 0.30, 0.575 and 0.85 V, and 10 mismatch samples at tt |
| logic | command `bench/logic_bench` | The controller around the loop model on the typical tables (`tests/cases/typical_params`, from a tt blocks run): 18 cases, every rule of the design review that the controller carries. The Icarus reset test, which counts unknown outputs after reset |

`model_error_pct`, the figure of model_agreement, is the larger of two shares. The first is the largest difference between the settling run's phase error and the model's after the same start (30 mV and 100 ps off lock), each taken from its own mean over the last 20 cycles, as a share of the 100 ps step. The second is the difference between the mean of the two ten-cycle corrections of the transistor loop and the model's mean for the same starts, as a share of the transistor loop's. The mean of the leading and lagging starts is taken because vctrl in the transistor runs still drifts after `hold` falls, by the same amount for both.

| Fault | Patch applied to a copy | Must fail |
|---|---|---|
| cp_replica_open | the replica amplifier drives a net of its own instead of the dummy node | static_phase_error (pfdcp) |
| filter_c1_small | the eight C1 plates drawn at 18.8 µm square, C1 about 4.2 pF | phase_margin (blocks, model) |
| lock_after_six | lock declared after 6 samples instead of 64 | logic_bench (case feedback_one_percent) |

The measurement code (`src/`) counts edges and cycles, extracts phase errors, integrates power, fits tuning curves, pump charges and noise. The model (`model/`) and its tools (`model/tools/`) carry the loop's arithmetic. Their unit tests (`tests/`, `tests/model/`) run on synthetic signals with known answers and on the malformed inputs in `tests/cases/`.

@@TIMES@@

## Files

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block, and the two parent netlists |
| `bench/` | ngspice decks, the serializer load, `timba_bench` and its parts, `logic_bench`, `crossings` and `ngrun` (one deck by hand) |
| `rtl/` | `timba_ctrl` and its submodules, one module a file, and the generated trim table |
| `model/` | The loop model and its tools |
| `src/`, `tests/` | Measurement library and tools, unit tests, the logic bench's checks, the reset test; test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | The configuration, the copy of the locked limits and the pending list |
| `doc/` | Controller, loop model, design review, design failures, attempt records, crossings, plots and their scripts |
