# Loop model

The loop model is an event-driven simulator of the whole PLL around the Verilated `timba_ctrl`. It takes its parameters from the block benches of one corner and runs the cases that are too long for ngspice: lock from enable with the band search, calibration followed by drift over temperature, and the phase step that is compared with the settling run.

## Events

Time advances from one event to the next. The events are:

- reference rising edges at k/fref, and falling edges half a period later, on which ref/2 toggles (the halver is clocked on the inverted reference);
- feedback rising edges, where the oscillator phase reaches another 32 cycles, and fb/2, which toggles on each of them;
- the PFD reset, `pfd_reset_s` after both up and dn are set;
- the phase window's two flops, clocked `phase_window_late_s` after each reference edge (reading whether the feedback clock is high, that is within half its last period of its rising edge) and `phase_window_early_s` after each feedback edge (reading the reference clock), both cleared while `hold` is asserted;
- pclk edges (50 MHz by default, with its own phase), on which the APB master drives and samples the bus;
- the oscillator start, `startup_s` after `en` rises, and the end of a temperature ramp;
- the instant at which vctrl reaches a rail while the pump drives it there.

Between events the two capacitor voltages of the filter follow the exact solution of the linear 2×2 system for a constant input. C2 is the plate plus the capacitance measured on vctrl (tank oscillating, idle pump, window monitor), taken at the start of each interval. With `cal` asserted, vctrl is tied to vcal through `cal_path_ohm` and the pump currents are parked, as in the circuit. With `hold` asserted the PFD stays reset.

The oscillator phase integrates f(band, vctrl, T) from the tuning tables, with vctrl from the closed form, by five-point Gauss-Legendre on panels of at most 1 ns. A feedback edge is found by Newton's method on the phase, kept within its bracket, to 1e-11 feedback cycles.

The controller's inputs (ref2, fb2, pclk, presetn, the APB signals, the window comparators and the phase window's `inwin`, the AND of its two flops) are set in event order, and the logic is evaluated after each change. Its outputs take effect at the same instant.

## Pump

The pump is described by the charge that one PFD cycle delivers into the loop filter, measured by the benches with the PFD and pump driving `loop_filter`, and vctrl loaded by the tank's capacitance measured at the same corner with the tank oscillating. There are two tables, one for a stream of pulses and one for the first cycle after `hold` or `cal`, when the pump's nodes are at rest. Three decks measure them, each with a relative tolerance that keeps every cycle's charge within 0.05 fC of a run at a 2 ps step:

- `bench/pump_charge.sp` slides the feedback edge by a fixed step a cycle after 12 settling cycles, so each cycle sees the pump in the state that the previous cycles left. An ideal sink on vctrl takes the pump's own current, low-passed over two periods, and a weak pull holds C1, so that the mean of vctrl over each cycle stays within about 2 mV of the set point while vctrl follows each pulse as in the loop. Neither current is counted.
- `bench/pump_stream.sp` holds the feedback edge at one offset for four cycles, with the same sink, and takes the last cycle. A slide out to a whole period would take thousands of cycles, and a coarse one (200 ps a cycle) is a frequency offset of 4%, at which the PFD pairs the edges the other way, so the far offsets come from streams at one offset each.
- `bench/pump_memory.sp` releases `hold` after one or more reference cycles with both clocks running, takes the charge of the one PFD cycle that follows, and asserts `hold` again. The pump's own capacitance on vctrl sits inside the meter, so the deck measures it (about 90 fF at 30 MHz) and adds back its share of the charge, which a window that ends before vctrl has relaxed would miss.

The blocks bench builds the stream table from a slide over ±50 ps at 2 ps a cycle and streams at ±97 ps, ±470 ps and ±2.27 ns, closed at ±5 ns, one reference period, with the DC current for the whole period (the saturated PFD), and the rest table from single pulses at 0, ±10 and ±20 ps and the same far offsets. Beyond the reset pulse the charge is nearly proportional to the offset: with six far offsets 2.2 times apart instead of three, the model's lock, drift and small-signal figures were the same at tt, ss and ff (the previous release's tables at each corner, run both ways). The loop bench takes one slide over ±160 ps at 5 ps a cycle at its lock voltage and single pulses at 0, ±20, ±50, ±100, ±150 and ±160 ps. Every second point of a 2 ps slide moved the model's corrections of the ten-cycle starts by under 0.01 mV at tt. The tables are written to the pump parameter file with these keys:

| Key | Values | Content |
|---|---|---|
| `pump_charge_vctrl_v` | M, increasing | Control voltages of the stream table, independent of `pump_vctrl_v` (0.30, 0.575 and 0.85 V from the blocks bench, the lock voltage alone from the loop bench) |
| `pump_charge_offset_s` | N, increasing, at least 5 | Phase offsets of the stream table, the same at every control voltage |
| `pump_charge_s_1` to `pump_charge_s_M` | N each | Net charge into the filter over one reference cycle of a stream at each offset, divided by the mean of the up and down DC currents of the measured trim at that control voltage |
| `pump_rest_vctrl_v`, `pump_rest_offset_s`, `pump_rest_s_1` and on | as above | The same for the first cycle after `hold` or `cal` |

An offset is the time of the feedback rising edge less that of the reference rising edge at the PFD. A positive offset has the reference leading and the up pulse longer. Note that the model's phase error is the reference edge less the feedback edge, which is the opposite sign. A missing, extra or wrongly sized list is refused with its file and line, and so is a folder that still holds the old `pump_gain_ratio`. The static offset and the gain near lock come from the stream table.

The first PFD cycle after `hold` or `cal` takes the rest table, and every later one the stream table. The charge of a cycle is interpolated linearly in offset and over the table's control voltages, held at the ends of that grid, and scaled by the mean DC current of the trim in use. Both are taken at the vctrl of the cycle's first edge. The table is never extrapolated, so an offset outside it stops the model with an error that gives the offset and the table's span in ps. One case is not an offset: when a side of the PFD stays on for a whole reference period or more, an edge of the other clock is missing (a stopped clock or a cycle slip), the PFD is saturated, and the cycle keeps the DC charge that it delivered.

In the event-driven loop the PFD logic is as described above. From the first edge of a cycle to the second, the pump delivers the DC current of the side that is on, at the interval's vctrl. At the second edge the charge delivered so far is subtracted from the table's, and the rest is delivered as a constant current over the reset (`pfd_reset_s`). Every cycle therefore carries exactly the table's charge, while its shape within the cycle is approximate. Both currents are cut at the rails. A cycle during which the pump is off at any time (`hold`, `cal`, `en` low, the pump override, or a clamp on vctrl) is dropped and does not look up the table.

The small-signal tools take two figures at each control voltage of the table and interpolate them between the points:

- The static offset is where the charge first changes sign, interpolated linearly between offsets.
- The gain ratio is the least-squares slope of the charge against offset over the offsets within 10 ps of the static offset. At least three offsets must lie there.

Kpd is the gain ratio times the mean DC current, over 2π. Without leakage the locked loop settles with its phase error at minus the static offset.

## Approximations

- The pump is cut at 0 and 1.2 V. The parameters carry no supply, so the nominal one is used at every corner.
- The window comparators are ideal and are evaluated at every event, which is at most 2.5 ns apart while the reference runs.
- The phase window is a pair of ideal flops with the widths that the blocks bench measures, so their setup time and the window's own delay to `inwin` (0.4 to 1.2 ns over the corners, against the 2.5 ns to the ref/2 sample) are left out. The window is read only when the controller runs the loop, so the direct-control commands need no window keys.
- The bias block is taken as settled when `en` rises. The controller's BIAS wait covers its settling.
- Edges carry no jitter. Noise is handled by the small-signal tools.
- The tuning table may hold only some bands, as the loop bench's does (its locked band alone). A band without a table is refused when it is asked for.

## Commands

| Command | What it does | Figures |
|---|---|---|
| `timba_model keys DIR` | Checks that every parameter the model and the small-signal tools need is present | `model_keys` |
| `timba_model lock DIR --temp C [--trace FILE]` | Lock from enable at 6.4 GHz, polling STATUS over APB for 30 µs | `lock_us`, `lock_flag_us`, `lock_phase_us`, `lock_static_error_ps`, `lock_state_*_us`, `lock_band`, `lock_vctrl_v` |
| `timba_model drift DIR --lock-points FILE` | Calibration at -40 °C then a ramp to 125 °C, and the reverse, for every target from 6.20 to 6.50 GHz in 10 MHz steps | `drift_vctrl_min_v`, `drift_vctrl_max_v`, `drift_lock_lost` |
| `timba_model step DIR --temp C --band B --trim K --vlock V --phase-step S --freq-offset-v DV --second-step S2 --second-at T --out FILE` | The settling run's case without the controller, and its small start: at T the phase error rises by S2 (0 for none) | `step_final_error_ps` |
| `timba_model correction DIR --temp C --band B --trim K --target-ghz F --offset S --cycles N --out FILE [--c1-offset-v V]` | The ten-cycle run's case: preset where the band runs at the target, with C1 V below vctrl (0 by default), hold released with the reference `S` ahead of the feedback (behind when negative), vctrl averaged over N cycles from the first feedback edge, and the phase error at every feedback edge written to FILE | `model_held_vctrl_v`, `model_correction_mv` |

The blocks bench runs `keys`, `lock` and `drift` at its corner after the oscillator, pump and noise parts, and then the small-signal rows from the lock points.

Lock time is measured from the end of the APB write that sets CTRL enable. It is the later of two instants: the last rise of `locked`, and the start of the last stretch in which the phase error at the PFD (reference edge minus feedback edge, sampled at each reference edge) stays within 10 ps of its settled value. The settled value is the mean over the last 64 reference cycles of the run, and is printed as `lock_static_error_ps`. Taking the window around it, rather than around zero, keeps a static phase error from pump mismatch (up to 30 ps in the PFD and pump bench) from being read as a loop that never settles. Both conditions must hold to the end of the run, else the command fails.

For drift, each target is calibrated with the whole sequence at one extreme, held for 2 µs, ramped to the other extreme at 8.25 °C/µs (20 µs end to end), and held for 3 µs. The locked vctrl is the mean over 64 reference cycles at 16 points a cycle. A reading at the reference edge alone would include the step that the pump pulse puts on C2. A target that is not locked at the end fails the command. The lock points file has one line `band vctrl temp_c freq_hz` for each end of each run.

The step trace has a header row `reference_edge_s phase_error_s vctrl_v` and one line for each feedback edge up to 1 µs after the small start. The filter is preset at vlock plus the offset, `hold` is kept for 2 ns as in the settling run, and the first feedback edge falls the phase step before a reference edge. The loop bench gives as the phase step the settling run's first phase error, measured from its settled error and moved to the model's (the pump's static offset), so that both start at the same distance from lock. The correction trace has the same columns, one line a feedback edge from the release to the end of the averaging window. In the transistor runs the oscillator's start-up lifts vctrl above C1 while `hold` is asserted, and the excess relaxes through R over the first cycles and slows the oscillator by about 9 MHz at tt. The loop bench therefore gives the model the difference that its runs had 2 ns before the release (about 25 mV at tt), and the model starts with it.

## Noise

The jitter row comes from the small-signal tools (`timba_loop rows`), not from the event-driven model. Each source is a one-sided density that the blocks bench measures at its corner, taken through the linear loop at the band's trim and lock point, and the shares are added as powers. The integral runs from 10 kHz to 100 MHz, and the worst band is reported.

| Source | Name | Measured by | Parameters | Enters the loop |
|---|---|---|---|---|
| Reference floor | `ref` | fixed at -150 dBc/Hz | `--ref-floor-dbc` | input phase, N²\|H\|² |
| Pump current | `pump` | `noise_pump.sp`, `noise_reset.sp` | `noise_pump_white_a2hz`, `noise_pump_corner_hz` | input phase over Kpd |
| Filter resistor | `resistor` | 4kTR at the corner's temperature | `filter_r_ohm` | vctrl through the filter, times Kvco |
| Oscillator | `vco` | `vco_isf.sp`, `vco_noise.sp` | `noise_vco_1mhz_dbc`, `noise_vco_corner_hz` | output phase, high-passed by the loop |
| Dividers and PFD | `divider` | `noise_divider.sp` | `noise_divider_pfd_s2hz`, `noise_divider_pfd_corner_hz` | edge time at the PFD input |
| Varactor bias | `vvar` | `noise_vvar.sp`, two band 8 runs | `noise_vvar_f_hz`, `noise_vvar_v2hz`, `noise_vvar_kvco_ratio` | tuning input, high-passed by the loop |

The varactor gates are held at vvar through the tank's 2.5 kΩ resistors, so noise on vvar tunes the oscillator as noise on vctrl does, with the opposite sign. The bias block's amplifier drives vvar through 20 kΩ and a 500 kΩ rhigh into 10 pF, a filter whose 25 kHz corner lies far below the loop's bandwidth. `noise_vvar.sp` runs `.noise` of the bias block at vvar with the filter's bypass open, as in lock, the whole tank attached and vctrl held at 0.575 V. The density is about 150 nV/√Hz at 100 kHz and falls as 1/f to 7 to 10 nV/√Hz at 1 MHz. The bench writes the whole spectrum (five points a decade, 1 kHz to 1 GHz) and the model interpolates it on log axes. The densities at 100 kHz and 1 MHz are printed for reference.

The tuning by vvar is written as its ratio to Kvco, because both come from the same varactors and the ratio carries over to the other bands better than a fixed slope. The bench runs band 8 at vvar 20 mV either side of the corner's value, each at vctrl 0.55 and 0.60 V. The change with vvar over the change with vctrl, each averaged over the other's two points, gives `noise_vvar_kvco_ratio`. The model takes

L(f) = ½ · S_vvar(f) · (ratio · Kvco / f)² · |1/(1 + G)|²

with Kvco and G at the band's lock point. The oscillator noise decks still hold vvar with an ideal source, so the two shares do not overlap.

The varactors also pull vvar along with vctrl through their own capacitance. Behind the filter vvar follows vctrl by about 3% from 100 kHz up (`vvar_follow`, printed by the noise bench at 1 MHz), so inside the loop's bandwidth the oscillator's gain is about 3% below the Kvco of the band runs, which hold vvar on a source. The model leaves this out. Before the filter, the pull was 5% at 1 MHz and 12% above 4 MHz at tt (hand runs of the same deck with the earlier network).

The CI run of this revision gave the following at each corner, on the extracted tank. The share is that of the worst band, which gives the jitter row.

| Corner | vvar | Density at 100 kHz | At 1 MHz | df/dvvar | Kvco (band 8) | Ratio | vvar_follow | vvar share | rj_ps |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 °C | 0.999 V | 149 nV/√Hz | 8.4 nV/√Hz | -462 MHz/V | 509 MHz/V | -0.908 | 3.2% | 0.030 ps | 0.347 ps (band 15) |
| ss, 125 °C | 1.053 V | 150 nV/√Hz | 7.3 nV/√Hz | -543 MHz/V | 605 MHz/V | -0.898 | 3.7% | 0.027 ps | 0.490 ps (band 0) |
| ff, -40 °C | 0.953 V | 167 nV/√Hz | 10.2 nV/√Hz | -396 MHz/V | 430 MHz/V | -0.921 | 3.1% | 0.030 ps | 0.259 ps (band 15) |

With vvar leaving through 20 kΩ and 1 pF alone, the previous CI run gave a share of 0.88, 0.82 and 0.85 ps of 0.94, 0.93 and 0.89 ps at tt, ss and ff. The largest shares are now the pump (0.240, 0.279 and 0.171 ps at tt, ss and ff in the worst band) and the dividers and PFD (0.196, 0.359 and 0.129 ps). The pump's share rose with its second cut, whose quartered sources have more flicker noise, and fell back most of the way once the up side's leg and diode carried 24 units.

## Results

The blocks bench runs the model at every corner on that corner's own parameters, measured on the extracted tank and the other blocks' schematics. The figures below are from the CI run of this revision (`signoff run`, 8 cores); the rows with their limits are in the README's results table.

| Figure | tt | ss | ff |
|---|---|---|---|
| BIAS entered, µs from enable | 0.18 | 0.18 | 0.18 |
| VCO entered | 3.66 | 3.66 | 3.66 |
| SEARCH entered, vvar's filter bypass opened | 4.14 | 4.14 | 4.14 |
| ACQUIRE entered | 12.48 | 12.48 | 12.48 |
| Phase error within 10 ps of its settled value (`lock_phase_us`) | 12.77 | 13.14 | 12.94 |
| CHECK entered, the loop settled in the phase window | 13.62 | 13.62 | 13.62 |
| Lock flag (`lock_us`) | 15.46 | 15.46 | 15.46 |
| LOCKED seen in STATUS | 15.54 | 15.54 | 15.54 |
| Band, vctrl at lock | 8, 0.531 V | 7, 0.560 V | 10, 0.596 V |
| Settled phase error, reference less feedback | 9.6 ps | 5.2 ps | 12.3 ps |
| Locked vctrl after drift, least and greatest | 0.485, 0.683 V | 0.417, 0.756 V | 0.449, 0.728 V |
| Drift runs that lost lock on the way | 0 of 62 | 0 of 62 | 0 of 62 |

The lock time is the same at every corner because the sequence is fixed in ref/2 cycles and no band step was needed after the search. The phase error settles about 2.5 µs before the flag, which waits for 256 samples of ref/2 in a row inside the phase window.

![Lock transient](lock_transient.png)

The figure is the tt run.

## Library

Link-chip teams run the model in their own testbenches through one header, `timba_pll.hpp`, and one archive, `libtimba_model.a`. The archive holds the model, the Verilated `timba_ctrl` and the Verilator runtime, so a testbench needs nothing else:

```
g++ tb.cpp -I$PREFIX/include -L$PREFIX/lib -ltimba_model -pthread
```

Note that the Verilator runtime in the archive is that of the Verilator that built it. A testbench that Verilates its own RTL must use the same version and link the runtime once. We have not tried this case.

A `timba::Pll` is the whole loop at one corner. Time starts at 0 with presetn asserted, the filter discharged, the reference at 200 MHz and pclk at 50 MHz. Every error throws `std::runtime_error` with the file and line where there is one. Instances are independent of each other, each with its own controller.

| Call | Meaning |
|---|---|
| `Pll(file)`, `Pll(file, temp_c)` | Loads a corner file, at the corner's own temperature unless one is given |
| `set_temperature(temp_c, rate)` | Die temperature in °C, stepped at once, or ramped at `rate` °C/s |
| `set_reference(freq_hz)` | Reference frequency, 0 stops it at its low level |
| `set_reset(asserted)` | presetn, low while asserted |
| `set_pclk(freq_hz, phase_s)` | APB clock, its next edge `phase_s` from now |
| `write(address, data)`, `read(address)` | One APB transfer, which runs the model through its pclk cycles |
| `slave_error()` | pslverr of the last transfer |
| `run_for(seconds)` | Runs the model for this long |
| `run_until(condition, timeout_s)` | Runs until the condition holds, checked once a pclk cycle, and returns false on a time-out |
| `time()` | Simulated time in s |
| `output_cycles()` | Oscillator phase in cycles (not radians) since time 0 |
| `output_frequency()` | Oscillator frequency in Hz, 0 while it is stopped |
| `vctrl()`, `temperature()` | Control voltage in V, die temperature in °C |
| `band()`, `trim()` | Capacitor bank code and pump trim |
| `controls()` | `en`, `hold`, `cal`, `inner` and `vvar_fast` |
| `locked()`, `fail()` | The controller's flags |
| `state()` | STATUS[3:0] of the latest read of STATUS, -1 before one |

The header also names the register addresses (`ctrl_address`, `freq_address` and so on), whose fields are given in the timba_ctrl document, section Registers. The divider is fixed at 32, so the output runs at 32 times the reference whatever FREQ holds. FREQ selects the pump trim.

The output phase is the engine's own integral of f(band, vctrl, T), the same one that places the feedback edges, so in lock it advances by exactly 32 cycles a reference cycle on average. A testbench makes its serializer clock from it by placing an edge where the phase crosses each whole or half cycle. The phase is held while the oscillator is stopped and carries on from there when `en` rises again.

Note that STATUS reaches pclk through two flops and that its state field can read LOCKED one ref/2 cycle before its locked bit does. A testbench that waits on `locked()` should run on for about 100 ns before it reads STATUS.

### Corner files

A corner file holds every key of the five parameter files that the blocks bench writes at that corner. The format is the one that the model reads from a parameter folder:

- The first line is exactly `timba-params 1`.
- Every other line is `key = v1 v2 ...`, blank, or a comment, which starts with `#` and runs to the end of the line.
- A key is made of letters, digits and underscores. Values are in SI units, and most keys end in their unit (`_v`, `_a`, `_s`, `_hz`, `_f`, `_ohm`). A temperature in a key is written `t27`, `t125` or `tm40`.

The reader refuses, with the file and line, a first line that is not the version line (a comment above it included), an empty file, a line without `=`, a bad key, a value that is not a finite number, a key without values and a key set twice. A key that the model needs and does not find is refused by name when the loop is built. The five files never share a key, so the merged file reads unchanged and stays at version 1. A version other than 1 is refused, and a change in the meaning of any key must raise it.

The corner's own temperature is the one whose tuning table holds all 16 bands, because the blocks bench measures every band at its corner's temperature and bands 0, 8 and 15 alone at the other extremes. The supply is not a parameter (see Approximations).

`model/corner_params.sh FOLDER CORNER` writes a corner file from a blocks bench parameter folder, with a line that says so and gives the corner's temperature and supply from the limits. `make model-params` writes `model/params/tt.txt`, `ss.txt` and `ff.txt` from the folders of a signoff run, `build/signoff/timba/spec/blocks` unless `MODEL_PARAMS_RUN` names another. The committed files come from a whole signoff run at the three corners, and the example locks on them in the band and at the vctrl of the Results table above.

### Install and example

`make install PREFIX=/opt/timba` (default `/usr/local`) installs the header into `PREFIX/include`, the archive into `PREFIX/lib`, and the three corner files and the example's source into `PREFIX/share/timba`.

The example, `timba_example.cpp`, loads a corner file, starts the reference at 200 MHz, releases reset, writes FREQ = 6400 and CTRL.enable, and runs until lock or FAIL, for at most 40 µs. It prints the lock time from the end of the CTRL write, the band, the trim, vctrl and the output frequency, and exits with 1 when the loop does not lock. An optional second argument sets another output frequency in MHz, with the reference at a 32nd of it.

```
$ ./timba_example $PREFIX/share/timba/tt.txt
temperature_c = 27
lock_us = 15.460
band = 8
trim = 5
vctrl_v = 0.5311
output_ghz = 6.400022
```

The lock time agrees with `lock_flag_us` of the lock command to within 20 ns, the interval at which `run_until` checks its condition. Each run takes about 10 ms of CPU time.

### Tests

`make test` runs two checks of the library:

- `test_pll_api` is built with the public header alone. It loads each corner file at its own temperature, locks at 6.4 GHz at tt, ss and ff, and reads back STATUS (state, band, trim, locked, fail), FREQ and CTRL against the probes. The controls must be those of LOCKED. The output phase must match the integral of the output frequency sampled at 5 ps over 20 ns to 1e-5 cycles, and advance at 6.4 GHz within 10 ppm over 1 µs. The bus must flag an unmapped address with pslverr and refuse one beyond 8 bits, STATUS must show ref_lost once the reference stops, and the loader must refuse a wrong version, a file without `filter_r_ohm`, a missing file and a temperature outside the tables, each with its message. The refused files are written by `tests/cases/corner_cases.sh` from the tt corner file.
- `model-library-test` installs into `build/model/install`, copies the example's source alone into an empty temporary folder, and builds it there with the link line above. It must lock at tt, ss and ff from the installed corner files and print every figure, and at 7.5 GHz, beyond the range, it must end in FAIL with fail_reason 2 and exit with 1. It must also lock on a corner file that `corner_params.sh` writes from `tests/cases/typical_params`, and the script must refuse a folder without `noise.txt` and an unknown corner.
