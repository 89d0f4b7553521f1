# timba_ctrl

`timba_ctrl` brings the PLL up from enable, finds the oscillator band, sets the pump trim, watches lock and vctrl, and holds the registers. Its sequencer, band search, lock detector and window logic run on ref/2 (100 MHz), which a TSPC halver makes from the inverted tap of the reference pin's edge buffer. The APB register block runs on `pclk`. Both edges of fb/2 are counted in the fb/2 domain. The RTL is synthesisable SystemVerilog in `rtl/`, one module a file, and the top is `timba_ctrl`.

## Ports

| Port | Direction | Width | Domain | Meaning |
|---|---|---|---|---|
| `ref2` | in | 1 | | ref/2 clock, 100 MHz |
| `fb2` | in | 1 | | fb/2 clock, asynchronous to `ref2` |
| `presetn` | in | 1 | asynchronous | Active-low reset of every domain, released synchronously in each |
| `win_hi` | in | 1 | asynchronous | Window monitor: vctrl above the selected upper threshold |
| `win_lo` | in | 1 | asynchronous | Window monitor: vctrl below the selected lower threshold |
| `inwin` | in | 1 | asynchronous | Phase window: the reference and feedback edges of the last reference cycle were within the window at the PFD |
| `pclk` | in | 1 | | APB clock, above 6.25 MHz |
| `psel`, `penable`, `pwrite` | in | 1 each | `pclk` | APB control |
| `paddr` | in | 8 | `pclk` | Byte address |
| `pwdata` | in | 32 | `pclk` | Write data |
| `prdata` | out | 32 | `pclk` | Read data, zero unless `psel` is asserted for a read |
| `pready` | out | 1 | `pclk` | Always high, no wait states |
| `pslverr` | out | 1 | `pclk` | Access phase to an address outside the map |
| `en` | out | 1 | `ref2` | Bias block and oscillator enable |
| `vvar_fast` | out | 1 | `ref2` | Bypasses the varactor bias filter while the bias starts (high in OFF, BIAS and VCO) |
| `hold` | out | 1 | `ref2` | Holds the PFD in reset |
| `cal` | out | 1 | `ref2` | Parks the pump currents and ties vctrl to vcal |
| `inner` | out | 1 | `ref2` | Window monitor on the inner thresholds (0.47, 0.68 V) when high, outer (0.33, 0.82 V) when low |
| `band` | out | 4 | `ref2` | Capacitor bank code |
| `trim` | out | 4 | `ref2` | Pump trim, Icp = (15 + trim) × iref |
| `locked` | out | 1 | `ref2`, `pclk` | Phase lock, dropped at once from `pclk` when ref/2 stops |
| `fail` | out | 1 | `ref2` | Sequence ended in FAIL |

Every analog control is driven straight from a flop.

## Registers

The register map is given once, in the Timba datasheet, section Register map, with the bits, access and reset value of every field. The logic bench reads that table and checks each field on the RTL (case register_map below).

The reset values of TRIM[k] and each entry's frequency come from `rtl/timba_trim_table.svh`, which `build/bin/timba_loop trim-table` writes from a typical-corner parameter folder (`make rtl-trim-table TRIM_PARAMS=folder`). Each entry belongs to one typical band, and its code gives the loop bandwidth nearest the target (8.7 MHz, `TRIM_TARGET_MHZ` in `rtl/build.mk`) at that band's frequency. The controller uses the entry whose frequency is nearest FREQ, the lower entry on a tie. It scans the table one entry a cycle, so a new FREQ or TRIM value reaches `trim` within 32 ref/2 cycles of its arrival in the ref/2 domain. The file in the tree is generated from `tests/cases/typical_params`, the parameters of a blocks bench run at tt on the extracted tank, which `tests/cases/typical_params.sh` copies from the run's folder.

## Sequence

Durations are in ref/2 cycles of 10 ns.

| State | en | vvar_fast | hold, cal | inner | Duration | Leaves for |
|---|---|---|---|---|---|---|
| OFF | 0 | 1 | 1 | 1 | until CTRL.enable | BIAS |
| BIAS | 1 | 1 | 1 | 1 | 350 cycles (3.5 µs) | VCO |
| VCO | 1 | 1 | 1 | 1 | 50 cycles (0.5 µs) | SEARCH, ACQUIRE in manual mode, FAIL if fb/2 is not running |
| SEARCH | 1 | 0 | 1 | 1 | 4 × (15 + 192) = 828 cycles (8.28 µs) | ACQUIRE |
| ACQUIRE | 1 | 0 | 0 | 1 | 50 cycles, then until the loop has settled, at most 600 cycles in all | CHECK when settled or on time-out; in manual mode LOCKED on lock, FAIL on the third time-out |
| CHECK | 1 | 0 | 0 | 1, 0 for the edge test | 4 cycles, 16 more after a threshold change, then until lock while the loop stays settled | ACQUIRE after a band step or a failed acquisition, LOCKED, FAIL |
| LOCKED | 1 | 0 | 0 | 0 | until lock is lost | ACQUIRE, or SEARCH with autorecal |
| FAIL | 1 | 0 | 1 | 1 | until enable is cleared or restart is written | OFF, BIAS |

Clearing CTRL.enable returns to OFF from any state. From enable, a normal lock takes 4 µs of start-up, 8.3 µs of search and about 3 µs of acquisition (15.7 µs at 6.4 GHz in the logic bench), and each band step in CHECK adds about 1.2 µs more.

The bias block filters vvar at 25 kHz to keep its noise off the oscillator, and that filter would take about 40 µs to settle from enable. `vvar_fast` bypasses it through OFF, BIAS and VCO, so vvar follows the bias amplifier, and opens it 400 cycles after `en` rises. The first count of the search starts 15 cycles later. The BIAS state is long enough for vvar to come within 1 mV of its final value by then at ss and -40 °C, where the bias starts slowest (varactor bias settling bench, row vvar_settle_mv). A restart closes the bypass again for BIAS and VCO; a recalibration from LOCKED leaves it open.

The search is four successive-approximation steps from bit 3 to bit 0, starting from code 8. Each step sets its bit, waits 15 cycles for the oscillator, then counts both edges of fb/2 for 192 cycles. The target is 384 edges at any reference frequency, and one edge is 16.7 MHz at the output. A count below 384 keeps the bit, so the search ends in the highest band whose frequency at vcal is below the target. The count of the last step is kept in COUNT.

In ACQUIRE the loop runs for 50 cycles before the lock detector starts. The loop counts as settled once the phase has stayed inside the phase window for 64 samples, and the sequencer then goes to CHECK while the detector goes on counting towards lock. If the loop has not settled within 600 cycles, the sequencer goes to CHECK anyway, so that a loop railed beyond the range still reaches FAIL. In manual mode there is no CHECK, and ACQUIRE ends in LOCKED on lock or starts again on a time-out.

CHECK reads the window monitor on the inner thresholds:

- `win_hi` steps the band up and `win_lo` steps it down, then the loop reacquires. At most two steps are taken after a search.
- With neither set, or with two steps taken already, the sequencer waits in CHECK for lock and goes to LOCKED when it comes. If the loop is not settled, or leaves the window before lock, the acquisition has failed and the sequencer goes back to ACQUIRE.
- A step needed above code 15 or below code 0 switches the monitor to the outer thresholds. Outside them the target is beyond the range and the sequence ends in FAIL. Inside them the loop locks where it is and STATUS shows `range_edge`.

The sequence always ends. An acquisition that ends without lock counts as failed, and the third failed acquisition since the last search or lock ends the sequence in FAIL with fail_reason 3. Band steps do not count, and there are at most two of them. With a loop that can't lock, FAIL comes 30.5 to 31.5 µs after enable in automatic mode (4 µs of start-up, 8.3 µs of search, three acquisitions of 6 µs and their checks) and 22.4 µs after enable in manual mode. FAIL holds the PFD and parks the pump. Software reads fail_reason, and clears CTRL.enable or writes CTRL.restart to try again.

In LOCKED the monitor stays on the outer thresholds. vctrl outside them sets `drift` and never drops lock, because temperature drift within the specification can take vctrl there. After a loss of lock the sequencer searches again if CTRL.autorecal is set and reacquires in the same band otherwise.

## Modes

- Automatic (default): the band comes from the search and the check, and the trim from the table entry that FREQ selects.
- Manual (CTRL.manual): band and trim come from MANUAL. The sequence is BIAS, VCO, ACQUIRE and LOCKED, with no search and no band steps. A new MANUAL value takes effect at once.
- Automatic recalibration (CTRL.autorecal): a loss of lock starts a new search instead of a reacquisition in the same band. It has no effect in manual mode.
- Restart (CTRL.restart): runs the sequence again from BIAS, keeping the configuration.

## Lock detector

The lock detector reads the phase window (`ip/phase_window.spice`), a block beside the PFD that compares the rising edges of the reference and the feedback at the PFD's inputs. Each reference edge, delayed by the window's width, clocks a flop that reads the feedback clock, and each feedback edge, delayed likewise, clocks a flop that reads the reference clock. `inwin` is high when both flops read high, which is when the two edges of the last reference cycle were closer than the window on either side. `hold` clears both flops. The blocks bench measures each side of the window at every corner by sliding the feedback edge across it (rows phase_window_narrow and phase_window_wide), and the model takes the two widths from it.

`inwin` is synchronized into ref/2 and read once a ref/2 cycle, which is every second reference cycle.

- Lock is declared after 256 samples in a row inside the window (2.56 µs). With vctrl held and the output 200 ppm off, the phase at the PFD moves 1 ps a reference cycle, or 2 ps a sample, so a window of up to 125 ps either side is crossed in at most 125 samples, half the lock count. A loop more than about 100 ppm off frequency never reaches lock.
- The loop counts as settled for the band check after 64 samples in a row inside the window.
- Lock is lost after 32 samples in a row outside the window (0.32 µs), at once on a change of the fb/2 sample (a cycle slip), and when fb/2 or ref/2 stops.

The 32-sample filter holds lock through a reference phase step of 1 ns, which the loop pulls back inside the window after about 25 samples, its overshoot included (case phase_skew). With vctrl held and the output 200 ppm or more off, lock is lost within 2 µs: the phase walks at most 175 ps (from a 50 ps offset to a 125 ps window edge on the far side) in at most 175 reference cycles, and the filter adds 0.32 µs.

In lock the phase error at the PFD is the static offset plus the loop's random timing error. The static offset is at most 50 ps by the specification, and the settling runs measure it (row settle_phase_offset). The feedback edges carry the output's timing error, which the model puts at 0.25 to 0.45 ps rms over the corners (the jitter row). The reference spur is a ripple on vctrl that repeats every reference cycle, so it moves the PFD's edges by the same amount each cycle and is part of the static offset. The narrower side of the window must be at least 65 ps at every corner, so a loop in lock stays inside it with 15 ps to spare at the largest offset that the specification allows, more than ten times the random error. In the CI run of this revision the window was 81.7 to 98.1 ps on its narrower and wider sides over tt, ss and ff (blocks bench, schematic), its two sides within 1 ps of each other now that both inputs come through edge buffers, and the settling runs' offset was 1.9, 9.6 and 0.1 ps at tt, ss and ff, which leaves at least 81 ps inside the narrower side at every corner. The settling run checks at every corner that a settled loop keeps `inwin` high (row settle_in_window), and none of the model's 62 drift runs a corner, which calibrate at one temperature extreme and lock while the die moves to the other, lost lock in the CI run of this revision.

The ref/2 halver runs on the inverted reference, so in lock the rising edge of ref/2 falls about 2.5 ns from the nearest fb/2 edge. fb/2 is sampled there and synchronized, so a change of the sample means that the phase has slipped by about half a reference period.

fb/2 is declared stopped when its edge count, seen through the Gray crossing, does not move for 8 cycles. ref/2 is declared stopped from `pclk` when a 4-bit Gray heartbeat counter in the ref/2 domain does not move for 16 `pclk` cycles. Note that the heartbeat repeats every 160 ns, so `pclk` must run faster than 6.25 MHz or a running ref/2 can look stopped.

## Clock-domain crossings

| Signal | From, to | Method |
|---|---|---|
| `presetn` | asynchronous, every domain | Asserted at once, released on the second clock edge in each domain |
| CTRL, FREQ, MANUAL, TRIM[0..15] | `pclk`, ref/2 | 89-bit word held in a transfer register, toggle request and acknowledge through two-flop synchronizers |
| Restart | `pclk`, ref/2 | A bit of the same word that toggles on each write of 1 |
| Edge counts of fb/2 | fb/2, ref/2 | Two 10-bit Gray counters (rising and falling edges), two-flop synchronizers |
| fb/2 level | fb/2, ref/2 | Two-flop synchronizer, the first flop being the lock sample |
| `win_hi`, `win_lo` | analog, ref/2 | Two-flop synchronizers |
| `inwin` | analog, ref/2 | Two-flop synchronizer. In lock it changes about 2.5 ns from the ref/2 edge |
| STATUS[18:17], STATUS[15:0], COUNT | ref/2, `pclk` | Two-flop synchronizers |
| lock_lost, fb_stopped | ref/2, `pclk` | Toggles, two-flop synchronizers, edge detection |
| ref/2 heartbeat | ref/2, `pclk` | 4-bit Gray counter, two-flop synchronizer |
| ref_lost notice | `pclk`, ref/2, `pclk` | Toggle, synchronized into ref/2 and echoed back |

A search step reads the synchronized edge total at its start and at its end, so the latency of the crossing cancels. The transfer register is loaded only while no transfer is open. Writes that come during a transfer are collected and sent in the next one, so ref/2 never captures a word that is changing.

STATUS fields cross bit by bit, so a read that falls on a change of a multi-bit field may return a mix of the old and new values once. The state enters the status word one ref/2 cycle late, in step with the `locked` and `fail` flags, which are flops of the state. Taken straight from the sequencer, it read LOCKED one cycle before the locked bit in a run of the model library. The fields change at most every few hundred nanoseconds except during the search.

When ref/2 stops, every ref/2 flop holds its last value, including LOCKED. The `pclk` side therefore masks STATUS.locked and the `locked` output with its own `ref_lost`, and it sends a notice that ref/2 turns into a loss of lock once it runs again. `ref_lost` clears only after ref/2 has echoed the notice, so the `locked` output does not rise again in between.

## Layout flow

`flow/run` (or `make flow`) takes the controller through the stock OpenROAD flow scripts on ihp-sg13g2: Yosys with `read_slang`, floorplan, placement, clock tree and routing, with every output under `build/flow/`. The core is 320 µm square, 20 µm inside the die on each side, where the power ring lies. The flow repairs timing at the slow and fast corners together, and again once the clock tree is built, against the constraints in `flow/timba_ctrl.sdc` read afresh with propagated clocks.

After routing, the script extracts the parasitics with OpenRCX and the platform's rules, and times the design in OpenROAD once with the slow Liberty (1.08 V, 125 °C) and once with the fast Liberty (1.32 V, -40 °C), each loaded alone, with a 5% early and late derate on cells and nets. Power is reported at the typical Liberty (1.2 V, 25 °C) with all three clocks at 100 MHz and an activity of 0.1 on every input. The bench `flow` runs the same script, and its rows flow_setup, flow_hold and flow_routing take the worst slack of the two corners and the detailed router's count of violations.

The constraints follow the crossings above:

| Paths | Constraint | Reason |
|---|---|---|
| `ref2`, `pclk` | 100 MHz each | `pclk` at the most the datasheet will allow |
| `fb2` | 110 MHz, both edges | The band search runs the oscillator up to 10% above the locked 100 MHz |
| APB ports | 3 ns input and output delay on `pclk` | 30% of the period outside the block |
| Analog controls, `locked` | 3 ns output delay on `ref2` (`locked` also on `pclk`) | Static levels, from flops except `locked`, which `ref_lost` masks from the `pclk` side |
| fb/2 Gray counts, ref/2 heartbeat | 5 ns, data path alone, no hold check | Less than the time between two codes, so at most one bit is in flight |
| `fb2` into the lock sample, single toggles and the STATUS, COUNT and acknowledge bits | 10 ns, data path alone, no hold check | One period of the receiving clock |
| Configuration word into ref/2 | 20 ns, data path alone, no hold check | Held in the transfer register for at least two ref/2 periods before it is captured |
| `win_hi`, `win_lo`, `inwin`, `presetn` | False path into their first synchronizer flop only | Asynchronous, with no clock to time them against |

The flow's figures of the CI run of this release (slack, violations, cells, area and power) are in the Timba datasheet, section Controller implementation. One run takes about 7.6 CPU-minutes and 8 minutes of wall time on one thread, most of it in the detailed router.

## Verification

We lint the RTL with `verilator --lint-only -Wall` (one waiver, the unused upper bits of `pwdata`) and read and synthesise it with `yosys` (`read_slang`, `synth -top timba_ctrl`), both from `make rtl-lint`. `build/verilated/libtimba_ctrl.a` holds the Verilated model with the Verilator runtime, and the loop model links it.

The reset test (`tests/rtl/reset_test`) runs `timba_ctrl` in Icarus with every input driven and all three clocks running at unrelated periods. It checks all 49 output bits for X or Z four times in reset, ten times after release, during an APB read of every address from 0x00 to 0x7C, thirty times after enable and four times in a second reset, and prints `reset_unknowns`. `make rtl-reset-test` also checks that it counts unknowns in a stand-in with an unreset register (`tests/cases/rtl_reset_unknown.sv`) and that it fails on a missing source.

The logic bench (`bench/logic_bench`) runs the Verilated controller inside the event-driven loop model, case by case, and then the reset test. Its parameter set, `tests/cases/typical_params`, is the model parameter folder of a blocks bench run at tt on the extracted tank, copied by `tests/cases/typical_params.sh`, the same set from which the trim table's reset values are generated. Every target, band and temperature step that a case depends on is placed from these tables by `tests/logic/logic_checks.cpp`, whose unit tests are `tests/logic/test_logic_checks.cpp`, so the cases also run on the model's own synthetic set.

| Case | Checks |
|---|---|
| normal_lock | 6.4 GHz locks within 20 µs, stays locked, within 10 ppm and 50 ps, vctrl inside the inner thresholds, trim from the nearest entry, last count 384 ± 12, `vvar_fast` falls 4.00 µs after `en` rises (within one reference period) and stays low |
| search_one_band_off | Search at one temperature extreme and lock at the other, chosen from the tables so that the search ends exactly one band off. The check steps the band once and the loop locks inside the inner thresholds |
| range_edge_top, range_edge_bottom | A target that only band 15 (band 0) holds locks there with `range_edge` set |
| beyond_top, beyond_bottom | 20 MHz beyond the end band's reach ends in FAIL with fail_reason 2, vctrl past the outer threshold |
| cal_source_search | Between bands 3 and 4, 8 and 9, 12 and 13, the search finds the same band through the ladder's source resistance as through an ideal source, and the band that the tables give |
| pump_off_6400, pump_off_6250, pump_off_6450 | With the pump off from enable at 6.40, 6.25 and 6.45 GHz: FAIL with fail_reason 3 within 34 µs of enable, and `locked` never high in 40 µs |
| held_200ppm, held_0p1_percent, held_0p3_percent | Locked, then vctrl held and fb/2 200 ppm, 0.1% and 0.3% fast: lock lost within 2 µs and never regained in the next 40 µs |
| feedback_one_percent | Locked, then vctrl held and fb/2 1% fast: lock lost within 2 µs and never regained in 20 µs |
| vctrl_clamp_short | Locked, then vctrl held 22 MHz short: lock lost within 2 µs, EVENTS.lock_lost set |
| feedback_stop | fb/2 stopped: lock lost within 1 µs, EVENTS.lock_lost and fb_stopped set. Relocks in the same band with no search |
| reference_stop | Reference stopped: `locked` low within 1 µs, STATUS.ref_lost and EVENTS.ref_lost set. Relocks when it resumes |
| phase_skew | Reference steps of +1 ns and -1 ns in lock: no loss of lock |
| drift | Manual lock between the inner and outer upper thresholds, heated to 125 °C at 10 °C/µs: vctrl passes 0.82 V, `drift` set, still locked, no lock_lost event |
| registers | Reset values, read-back, restart reading 0, STATUS ignoring writes, `pslverr` on unmapped addresses, FREQ selecting the nearest entry, W1C |
| register_map | Every field of the register table in the Timba datasheet, section Register map, in OFF after reset: its reset value, unused bits reading 0 at reset and after a write of all ones, RW fields reading back ones and then zero with the other fields unchanged, W and W1C fields reading 0 after a write of 1, RO fields ignoring writes, and `pslverr` on a read and a write of every word address from 0x00 to 0xFC outside the map and of none inside it. Every register is written back to its reset value after its own check, and the whole map is read again at the end |
| autorecal | After a loss of lock, a new search and a relock in the same band, the `vvar_fast` checks of normal_lock through both |
| manual_mode | Band and trim from MANUAL (a trim one code off the table's), no SEARCH, the `vvar_fast` checks of normal_lock |
| oscillator_dead | fb/2 never starts: FAIL after VCO with fail_reason 1, no search |
| manual_no_lock | Manual mode with the pump off: FAIL with fail_reason 3 within 34 µs of enable, `locked` never high |

Results of this revision, from the RTL in the loop model with the typical tables of a blocks bench run at tt (not a transistor or layout run of the controller):

| Figure | Value |
|---|---|
| Cases | 25 |
| Failures | 0 |
| Reset unknowns | 0 |
| Lock time from enable, 6.4 GHz | 15.7 µs |
| Loss of lock, vctrl held, 200 ppm, 0.1% and 0.3% off | 0.84, 0.46 and 0.38 µs |
| Loss of lock, vctrl held 22 MHz short | 0.38 µs |
| Loss of lock, fb/2 stopped | 0.12 µs |
| `locked` low after the reference stops | 0.38 µs |
| FAIL after enable with the pump off, 6.40, 6.25 and 6.45 GHz | 30.8, 31.5 and 30.5 µs |
| FAIL after enable with the pump off, manual mode | 22.4 µs |

The bench takes under 1 s of CPU time to run, and about 50 s to build the model and the Verilated controller from clean. The planted fault `tests/faults/lock_after_six.patch` declares lock after 6 samples in the window instead of 256, and the cases pump_off_6400, held_0p1_percent, held_0p3_percent and manual_no_lock fail on it. The planted fault `tests/faults/bypass_late.patch` keeps `vvar_fast` high through SEARCH, so that the bypass opens 12.3 µs after `en`, and normal_lock and autorecal fail on it.

No gate-level or timing simulation has been made.
