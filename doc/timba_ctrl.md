# timba_ctrl

`timba_ctrl` brings the PLL up from enable, finds the oscillator band, sets the pump trim, watches lock and vctrl, and holds the registers. Its sequencer, band search, lock detector and window logic run on ref/2 (100 MHz), which a TSPC halver makes from the inverted reference. The APB register block runs on `pclk`. Both edges of fb/2 are counted in the fb/2 domain. The RTL is synthesisable SystemVerilog in `rtl/`, one module a file, and the top is `timba_ctrl`.

## Ports

| Port | Direction | Width | Domain | Meaning |
|---|---|---|---|---|
| `ref2` | in | 1 | | ref/2 clock, 100 MHz |
| `fb2` | in | 1 | | fb/2 clock, asynchronous to `ref2` |
| `presetn` | in | 1 | asynchronous | Active-low reset of every domain, released synchronously in each |
| `win_hi` | in | 1 | asynchronous | Window monitor: vctrl above the selected upper threshold |
| `win_lo` | in | 1 | asynchronous | Window monitor: vctrl below the selected lower threshold |
| `pclk` | in | 1 | | APB clock, above 6.25 MHz |
| `psel`, `penable`, `pwrite` | in | 1 each | `pclk` | APB control |
| `paddr` | in | 8 | `pclk` | Byte address |
| `pwdata` | in | 32 | `pclk` | Write data |
| `prdata` | out | 32 | `pclk` | Read data, zero unless `psel` is asserted for a read |
| `pready` | out | 1 | `pclk` | Always high, no wait states |
| `pslverr` | out | 1 | `pclk` | Access phase to an address outside the map |
| `en` | out | 1 | `ref2` | Bias block and oscillator enable |
| `hold` | out | 1 | `ref2` | Holds the PFD in reset |
| `cal` | out | 1 | `ref2` | Parks the pump currents and ties vctrl to vcal |
| `inner` | out | 1 | `ref2` | Window monitor on the inner thresholds (0.47, 0.68 V) when high, outer (0.33, 0.82 V) when low |
| `band` | out | 4 | `ref2` | Capacitor bank code |
| `trim` | out | 4 | `ref2` | Pump trim, Icp = (15 + trim) × iref |
| `locked` | out | 1 | `ref2`, `pclk` | Phase lock, dropped at once from `pclk` when ref/2 stops |
| `fail` | out | 1 | `ref2` | Sequence ended in FAIL |

Every analog control is driven straight from a flop.

## Registers

| Address | Name | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | [0] enable | RW | 0 | 1 starts the sequence, 0 returns to OFF |
| | | [1] manual | RW | 0 | Band and trim from MANUAL, no search |
| | | [2] autorecal | RW | 0 | Search again after a loss of lock |
| | | [3] restart | W | 0 | Writing 1 restarts the sequence from BIAS; reads 0 |
| 0x04 | FREQ | [12:0] | RW | 6400 | Programmed output frequency in MHz, selects the trim entry |
| 0x08 | MANUAL | [3:0] band | RW | 8 | Band in manual mode |
| | | [7:4] trim | RW | 7 | Trim in manual mode |
| 0x0C | STATUS | [3:0] state | RO | 0 | OFF 0, BIAS 1, VCO 2, SEARCH 3, ACQUIRE 4, CHECK 5, LOCKED 6, FAIL 7 |
| | | [7:4] band | RO | 8 | Band driven |
| | | [11:8] trim | RO | table | Trim driven |
| | | [12] locked | RO | 0 | Phase lock |
| | | [13] drift | RO | 0 | Locked with vctrl outside the outer thresholds |
| | | [14] fail | RO | 0 | In FAIL |
| | | [15] range_edge | RO | 0 | Locked at band 0 or 15 with vctrl between the inner and outer thresholds |
| | | [16] ref_lost | RO | 0 | ref/2 is not running |
| 0x10 | EVENTS | [0] lock_lost | W1C | 0 | Lock was lost |
| | | [1] ref_lost | W1C | 0 | ref/2 stopped |
| | | [2] fb_stopped | W1C | 0 | fb/2 stopped while locked |
| 0x14 | COUNT | [9:0] | RO | 0 | Edges of fb/2 counted in the last search step |
| 0x40 + 4k | TRIM[k] | [3:0] | RW | table | Trim of entry k, k = 0 to 15 |

Unused bits read 0 and ignore writes. A write to STATUS or COUNT is ignored without an error. STATUS.trim reads the code of the entry that FREQ selects from the first microsecond after reset.

The reset values of TRIM[k] and each entry's frequency come from `rtl/timba_trim_table.svh`, which `build/bin/timba_loop trim-table` writes from a typical-corner parameter folder (`make rtl-trim-table TRIM_PARAMS=folder`). Each entry belongs to one typical band, and its code gives the loop bandwidth nearest the target at that band's frequency. The controller uses the entry whose frequency is nearest FREQ, the lower entry on a tie. It scans the table one entry a cycle, so a new FREQ or TRIM value reaches `trim` within 32 ref/2 cycles of its arrival in the ref/2 domain. The file in the tree is generated from `tests/cases/typical_params`, the parameters of a blocks bench run at tt on the extracted tank, which `tests/cases/typical_params.sh` copies from the run's folder.

## Sequence

Durations are in ref/2 cycles of 10 ns.

| State | en | hold, cal | inner | Duration | Leaves for |
|---|---|---|---|---|---|
| OFF | 0 | 1 | 1 | until CTRL.enable | BIAS |
| BIAS | 1 | 1 | 1 | 150 cycles (1.5 µs) | VCO |
| VCO | 1 | 1 | 1 | 50 cycles (0.5 µs) | SEARCH, ACQUIRE in manual mode, FAIL if fb/2 is not running |
| SEARCH | 1 | 1 | 1 | 4 × (15 + 192) = 828 cycles (8.28 µs) | ACQUIRE |
| ACQUIRE | 1 | 0 | 1 | 100 cycles, then until lock, at most 500 cycles in all | CHECK on lock or time-out, LOCKED on lock in manual mode |
| CHECK | 1 | 0 | 1, 0 for the edge test | 4 cycles, 16 more after a threshold change | ACQUIRE after a band step, LOCKED, FAIL |
| LOCKED | 1 | 0 | 0 | until lock is lost | ACQUIRE, or SEARCH with autorecal |
| FAIL | 1 | 1 | 1 | until enable is cleared or restart is written | OFF, BIAS |

Clearing CTRL.enable returns to OFF from any state. From enable, a normal lock takes 2 µs of start-up, 8.3 µs of search and about 1.6 µs of acquisition, and each band step in CHECK adds about 1.6 µs more.

The search is four successive-approximation steps from bit 3 to bit 0, starting from code 8. Each step sets its bit, waits 15 cycles for the oscillator, then counts both edges of fb/2 for 192 cycles. The target is 384 edges at any reference frequency, and one edge is 16.7 MHz at the output. A count below 384 keeps the bit, so the search ends in the highest band whose frequency at vcal is below the target. The count of the last step is kept in COUNT.

In ACQUIRE the loop runs for 100 cycles before the lock detector starts. If lock does not come within 500 cycles, the sequencer goes to CHECK anyway, so that a loop railed beyond the range still reaches FAIL. In manual mode it stays in ACQUIRE and tries again.

CHECK reads the window monitor on the inner thresholds:

- `win_hi` steps the band up and `win_lo` steps it down, then the loop reacquires. At most two steps are taken after a search.
- With neither set, or with two steps taken already, the sequencer goes to LOCKED if the loop is locked and back to ACQUIRE if it is not.
- A step needed above code 15 or below code 0 switches the monitor to the outer thresholds. Outside them the target is beyond the range and the sequence ends in FAIL. Inside them the loop locks where it is and STATUS shows `range_edge`.

In LOCKED the monitor stays on the outer thresholds. vctrl outside them sets `drift` and never drops lock, because temperature drift within the specification can take vctrl there. Lock is lost on the first change of the fb/2 sample, when fb/2 stops, or when ref/2 stops. After a loss the sequencer searches again if CTRL.autorecal is set and reacquires in the same band otherwise.

## Modes

- Automatic (default): the band comes from the search and the check, and the trim from the table entry that FREQ selects.
- Manual (CTRL.manual): band and trim come from MANUAL. The sequence is BIAS, VCO, ACQUIRE and LOCKED, with no search and no band steps. A new MANUAL value takes effect at once.
- Automatic recalibration (CTRL.autorecal): a loss of lock starts a new search instead of a reacquisition in the same band. It has no effect in manual mode.
- Restart (CTRL.restart): runs the sequence again from BIAS, keeping the configuration.

## Lock detector

The ref/2 halver runs on the inverted reference, so in lock the rising edge of ref/2 falls about 2.5 ns from the nearest fb/2 edge. fb/2 is sampled there and synchronized, and lock is declared after 64 samples in a row with no change. Any change drops lock at once. At a frequency error of 22 MHz the sample changes within about 0.75 µs, and at 1% it never holds still for 64 samples.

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
| STATUS[15:0], COUNT | ref/2, `pclk` | Two-flop synchronizers |
| lock_lost, fb_stopped | ref/2, `pclk` | Toggles, two-flop synchronizers, edge detection |
| ref/2 heartbeat | ref/2, `pclk` | 4-bit Gray counter, two-flop synchronizer |
| ref_lost notice | `pclk`, ref/2, `pclk` | Toggle, synchronized into ref/2 and echoed back |

A search step reads the synchronized edge total at its start and at its end, so the latency of the crossing cancels. The transfer register is loaded only while no transfer is open. Writes that come during a transfer are collected and sent in the next one, so ref/2 never captures a word that is changing.

STATUS fields cross bit by bit, so a read that falls on a change of a multi-bit field may return a mix of the old and new values once. The fields change at most every few hundred nanoseconds except during the search.

When ref/2 stops, every ref/2 flop holds its last value, including LOCKED. The `pclk` side therefore masks STATUS.locked and the `locked` output with its own `ref_lost`, and it sends a notice that ref/2 turns into a loss of lock once it runs again. `ref_lost` clears only after ref/2 has echoed the notice, so the `locked` output does not rise again in between.

## Verification

We lint the RTL with `verilator --lint-only -Wall` (one waiver, the unused upper bits of `pwdata`) and read and synthesise it with `yosys` (`read_slang`, `synth -top timba_ctrl`), both from `make rtl-lint`. `build/verilated/libtimba_ctrl.a` holds the Verilated model with the Verilator runtime, and the loop model links it.

The reset test (`tests/rtl/reset_test`) runs `timba_ctrl` in Icarus with every input driven and all three clocks running at unrelated periods. It checks all 48 output bits for X or Z four times in reset, ten times after release, during an APB read of every address from 0x00 to 0x7C, thirty times after enable and four times in a second reset, and prints `reset_unknowns`. `make rtl-reset-test` also checks that it counts unknowns in a stand-in with an unreset register (`tests/cases/rtl_reset_unknown.sv`) and that it fails on a missing source.

The logic bench (`bench/logic_bench`) runs the Verilated controller inside the event-driven loop model, case by case, and then the reset test. Its parameter set, `tests/cases/typical_params`, is the model parameter folder of a blocks bench run at tt on the extracted tank, copied by `tests/cases/typical_params.sh`, the same set from which the trim table's reset values are generated. Every target, band and temperature step that a case depends on is placed from these tables by `tests/logic/logic_checks.cpp`, whose unit tests are `tests/logic/test_logic_checks.cpp`, so the cases also run on the model's own synthetic set.

| Case | Checks |
|---|---|
| normal_lock | 6.4 GHz locks within 20 µs, stays locked, within 10 ppm and 50 ps, vctrl inside the inner thresholds, trim from the nearest entry, last count 384 ± 12 |
| search_one_band_off | Search at one temperature extreme and lock at the other, chosen from the tables so that the search ends exactly one band off. The check steps the band once and the loop locks inside the inner thresholds |
| range_edge_top, range_edge_bottom | A target that only band 15 (band 0) holds locks there with `range_edge` set |
| beyond_top, beyond_bottom | 20 MHz beyond the end band's reach ends in FAIL, vctrl past the outer threshold |
| cal_source_search | Between bands 3 and 4, 8 and 9, 12 and 13, the search finds the same band through the ladder's source resistance as through an ideal source, and the band that the tables give |
| pump_off | With the pump off, `locked` never holds for 2 µs in 40 µs |
| feedback_one_percent | Locked, then vctrl held and fb/2 1% fast: lock lost within 2 µs and never regained in 20 µs |
| vctrl_clamp_short | Locked, then vctrl held 22 MHz short: lock lost within 2 µs, EVENTS.lock_lost set |
| feedback_stop | fb/2 stopped: lock lost within 1 µs, EVENTS.lock_lost and fb_stopped set. Relocks in the same band with no search |
| reference_stop | Reference stopped: `locked` low within 1 µs, STATUS.ref_lost and EVENTS.ref_lost set. Relocks when it resumes |
| phase_skew | Reference steps of +1 ns and -1 ns in lock: no loss of lock |
| drift | Manual lock between the inner and outer upper thresholds, heated to 125 °C at 10 °C/µs: vctrl passes 0.82 V, `drift` set, still locked, no lock_lost event |
| registers | Reset values, read-back, restart reading 0, STATUS ignoring writes, `pslverr` on unmapped addresses, FREQ selecting the nearest entry, W1C |
| autorecal | After a loss of lock, a new search and a relock in the same band |
| manual_mode | Band and trim from MANUAL (a trim one code off the table's), no SEARCH |
| oscillator_dead | fb/2 never starts: FAIL after VCO, no search |

Results of this revision, from the RTL in the loop model with the illustrative tables (not a transistor or layout run):

| Figure | Value |
|---|---|
| Cases | 18 |
| Failures | 0 |
| Reset unknowns | 0 |
| Lock time from enable, 6.4 GHz | 12.3 µs |
| Loss of lock, vctrl held 22 MHz short | 0.76 µs |
| Loss of lock, fb/2 stopped | 0.12 µs |
| `locked` low after the reference stops | 0.38 µs |
| Longest lock with the pump off | 0.78 µs |

The bench takes under 1 s of CPU time to run, and about 50 s to build the model and the Verilated controller from clean. The planted fault `tests/faults/lock_after_six.patch` declares lock after 6 samples, and the feedback_one_percent case fails on it.

Not run yet: the controller has not been through the OpenROAD flow, and no gate-level or timing simulation has been made.
