# Timba datasheet

Timba is a 6.4 GHz integer-N charge-pump PLL that clocks the serializer of a 12.8 Gb/s half-rate serial link. It is built on IHP SG13G2 with the 1.2 V sg13_lv devices and runs from 1.2 V ±5% over -40 to 125 °C. A 200 MHz reference is compared with the oscillator divided by 32, and the loop settles with a bandwidth of about 8.7 MHz. The oscillator is a complementary cross-coupled LC VCO with no tail source, tuned by a MOS varactor and a 4-bit switched capacitor bank, so that sixteen overlapping bands cover 6.20 to 6.50 GHz with room at every corner. A controller in standard cells calibrates the band and the pump current from enable, watches lock, and is programmed over APB.

We designed the loop so that one band calibration holds over the whole temperature range. The search parks the control voltage at 0.505 V, below the centre of the tuning range, and the window monitor steps the band if the loop locks outside the inner thresholds. The control voltage then has room to drift across the whole 165 K in either direction without leaving the outer thresholds, at the supply of the calibration.

## Features

- 6.4 GHz output into the serializer's CML clock input, from a 200 MHz reference (N = 32).
- Tail-less complementary LC oscillator with a drawn tank, 16 bands, 480 to 595 MHz/V at 6.4 GHz over the corners.
- Automatic band search and pump trim from enable, up to two band steps after the search, lock detection from a phase window at the PFD, and FAIL with a reason.
- Manual band and trim, automatic recalibration after a loss of lock, and a status register.
- Lock in about 15.5 µs from enable, and no recalibration needed for drift over -40 to 125 °C at a fixed supply; a supply change after the calibration calls for a new one.
- Random jitter of 0.26 to 0.49 ps rms (10 kHz to 100 MHz) over the corners.
- A C++ model of the loop with the controller's RTL inside, as a library that link-chip testbenches can link.

## Block diagram

```
 ref 200 MHz ► edge_buffer ─┬─► pfd ──up/dn──► cp ──┬── vctrl ──► vco_tank + coil ──┬──► output_buffer ──► outp, outn
                   │ tap    │    ▲ hold       cal ▲ │                ▲ b0..b3, en   │
                   │        │    │ fb             │ loop_filter      │              ▼
                   │        │    └─ edge_buffer ◄─ tspc ×4 ◄─ cml_to_cmos ◄─ cml_divider ◄┘ (3.2 GHz)
                   ▼        │              │ tap
   inverter, tspc ref/2     │         tspc fb/2          window_monitor: vctrl against the inner or outer thresholds
                   │        │              │                    │ hi, lo
                   │        └─► phase_window: ref and fb edges ─┐    │
                   │                       │              inwin │    │
                   └──────────────► timba_ctrl ◄────────────────┴────┘
                en, vvar_fast, hold, cal, inner, band, trim ──► analog      APB, presetn ◄──► host
                                   bias: bandgap vref, ladder, iref_cp, vcal, vvar through a 25 kHz filter
```

The analog top is `ip/timba_analog.spice`, and every block is one subcircuit in `ip/`. The controller is `timba_ctrl` in `rtl/`.

## Pins

| Pin | Direction | Domain | Meaning |
|---|---|---|---|
| `ref` | in | | Reference clock, 200 MHz CMOS from 0 to vdd. 193.75 to 203.1 MHz gives 6.20 to 6.50 GHz |
| `outp`, `outn` | out | | 6.4 GHz differential CML clock into the serializer's clock pair (2 × 8/0.13 µm NMOS behind 150 µm of wire) |
| `presetn` | in | asynchronous | Active-low reset of the controller, released synchronously in each clock domain |
| `pclk` | in | | APB clock, 6.25 to 100 MHz |
| `psel`, `penable`, `pwrite` | in | `pclk` | APB control |
| `paddr[7:0]` | in | `pclk` | Byte address |
| `pwdata[31:0]` | in | `pclk` | Write data |
| `prdata[31:0]` | out | `pclk` | Read data, zero unless `psel` is asserted for a read |
| `pready` | out | `pclk` | Always high, no wait states |
| `pslverr` | out | `pclk` | Access to an address outside the register map |
| `locked` | out | ref/2, `pclk` | Phase lock, dropped at once from `pclk` when the reference stops |
| `fail` | out | ref/2 | The start-up sequence ended in FAIL |
| `vdd`, `vss` | supply | | 1.2 V ±5% for the analog top and the controller |

The controls between the controller and the analog top (`en`, `vvar_fast`, `hold`, `cal`, `inner`, `band`, `trim`, and `ref2`, `fb2`, `win_hi`, `win_lo`, `inwin` back) stay inside the IP. `doc/timba_ctrl.md` describes them with the controller's clock-domain crossings.

## Electrical characteristics

Every figure below is from the CI run of this release (`.ci/run` on a clean clone, which runs `signoff run` on `signoff/timba.toml` at tt, ss and ff). The corners are tt (1.20 V, 27 °C), ss (1.14 V, 125 °C, slow transistors and wcs passives) and ff (1.26 V, -40 °C, fast transistors and bcs passives). The Bench column names the run, and the Source column says what was simulated: "extracted tank" is a transistor simulation with the drawn tank's extraction and every other block as its schematic with estimated wire loads, "schematic" has no tank in it, and "model" is the loop model on parameters that the blocks bench measured at the same corner. Each cell is the worst value at that corner, or the range where a row has several values. Rows held at tt alone have blank ss and ff cells, and "open" marks a row still missed (below). The table is generated by `make results` (`doc/results_table`).

| Row | Limit | Unit | tt | ss | ff | Bench | Source | Status |
|---|---|---|---|---|---|---|---|---|
| range_low | at most 6.2 | GHz | 5.863 | 5.878 | 5.807 | blocks | extracted tank, other blocks schematic | met |
| range_high | at least 6.5 | GHz | 7.036 | 7.192 | 6.812 | blocks | extracted tank, other blocks schematic | met |
| band_overlap | at least 20 | % | 71.9 | 71.1 | 73.66 | blocks | extracted tank, other blocks schematic | met |
| divider_margin | at least 5 | % | 12.53 | 13.49 | 12.47 | blocks | extracted tank, other blocks schematic | met |
| output_swing | at least 600 | mV | 958.8 | 911.7 | 928.1 | blocks | extracted tank, other blocks schematic | met |
| oscillator_startup | at most 100 | ns | 3.869 | 8.244 | 2.705 | blocks | extracted tank, other blocks schematic | met |
| vco_phase_noise | none | dBc/Hz | -112.1 | -111.3 | -112 | blocks | extracted tank, other blocks schematic | stretch, gates nothing |
| bandwidth_low | at least 6 | MHz | 7.412 | 6.91 | 6.938 | blocks | model, from the extracted tank | met |
| bandwidth_high | at most 12 | MHz | 9.557 | 10.45 | 8.832 | blocks | model, from the extracted tank | met |
| phase_margin | at least 50 | deg | 62.26 | 59.76 | 62.43 | blocks | model, from the extracted tank | met |
| jitter | at most 1.5 | ps | 0.3469 | 0.4902 | 0.2586 | blocks | model, from the extracted tank | met |
| reference_spur | at most -40 | dBc | -61.78 | -59.62 | -64.32 | blocks | extracted tank, other blocks schematic | met |
| reference_spur_stretch | at most -45 | dBc | -61.78 | -59.62 | -64.32 | blocks | extracted tank, other blocks schematic | stretch, gates nothing |
| drift_low | at least 0.3 | V | 0.485 | 0.4325 | 0.4504 | blocks | model, from the extracted tank | met |
| drift_high | at most 0.85 | V | 0.6832 | 0.7557 | 0.7272 | blocks | model, from the extracted tank | met |
| lock_time | at most 20 | us | 15.46 | 15.46 | 15.46 | blocks | model, from the extracted tank | met |
| static_phase_error | at most 50 | ps | 7.715 to 23.06 | 5.346 to 29.83 | 10 to 24.16 | pfdcp | schematic | met |
| static_phase_error_mismatch | at most 50 | ps | 1.08 to 30.9 |  |  | pfdcp, 10 samples | schematic | met |
| lock_typical_frequency | at most 10 | ppm | 6.721 |  |  | loop | extracted tank, other blocks schematic | met |
| lock_typical_phase | at most 2 | ps | 4.78e-03 |  |  | loop | extracted tank, other blocks schematic | met |
| lock_typical_count | 320 |  | 320 |  |  | loop | extracted tank, other blocks schematic | met |
| lock_typical_correction | at least 0.1 | mV | 32.4 to 42.13 |  |  | loop | extracted tank, other blocks schematic | met |
| lock_frequency | at most 10 | ppm | 6.721 | 7.305 | 2.632 | loop | extracted tank, other blocks schematic | met |
| lock_phase | at most 2 | ps | 4.78e-03 | 0.03583 | 3.46e-04 | loop | extracted tank, other blocks schematic | met |
| lock_count | 320 |  | 320 | 320 | 320 | loop | extracted tank, other blocks schematic | met |
| lock_correction | at least 0.1 | mV | 32.4 to 42.13 | 34.9 to 36.56 | 33.3 to 43.4 | loop | extracted tank, other blocks schematic | met |
| model_agreement | at most 20 | % | 32.64 | 61.17 | 63.35 | loop | model against transistors, extracted tank | open |
| power | at most 36 | mW | 10.97 |  |  | loop | extracted tank, other blocks schematic | met |
| power_stretch | at most 24 | mW | 10.97 |  |  | loop | extracted tank, other blocks schematic | stretch, gates nothing |
| logic_bench | at most 0 |  | 0 |  |  | logic bench | RTL | met |
| logic_cases | at least 10 |  | 25 |  |  | logic bench | RTL | met |
| logic_reset | at most 0 |  | 0 |  |  | logic bench | RTL | met |
| flow_setup | at least 0 | ns | 1.142 |  |  | flow script | routed controller, slow and fast Liberty | met |
| flow_hold | at least 0 | ns | 0.105 |  |  | flow script | routed controller, slow and fast Liberty | met |
| flow_routing | at most 0 |  | 0 |  |  | flow script | routed controller, slow and fast Liberty | met |
| pump_cal_offset | at most 5 | mV | 3.56e-04 | 9.55e-03 | 3.88e-04 | blocks | schematic | met |
| bias_reference_error | at most 15 | mV | 1.159 | 4.628 | 3.197 | blocks | schematic | met |
| vvar_settle_mv | at most 2 | mV | 0.3692 | 0.05128 | 0.4618 | blocks | extracted tank, other blocks schematic | met |
| jitter_aim | at most 0.5 | ps | 0.3469 | 0.4902 | 0.2586 | blocks | model, from the extracted tank | stretch, gates nothing |
| bias_restart | at most 5 | mV | 0 | 1.00e-03 | 0 | blocks | schematic | met |
| pfd_pump_slope | at least 150 | uA | 203.8 to 217.6 | 165.3 to 197.9 | 239.4 to 261.9 | pfdcp | schematic | met |
| pfd_pump_slope_mismatch | at least 150 | uA | 192.8 to 238.4 |  |  | pfdcp, 10 samples | schematic | met |
| pump_current_spread | at most 3 | % | 0.0228 | 0.1162 | 0.0505 | blocks | schematic | met |
| oscillator_gm | at least 2 |  | 4.574 | 3.005 | 7.064 | blocks | extracted tank, other blocks schematic | met |
| pump_gain_low | at least 0.9 |  | 0.8554 | 0.9032 | 0.8303 | blocks | schematic | open |
| pump_gain_high | at most 1.1 |  | 1.147 | 1.137 | 1.182 | blocks | schematic | open |
| pump_loop_gain_low | at least 0.9 |  | 0.7463 | 0.7979 | 0.7128 | blocks | schematic, on the extracted tank's capacitance | open |
| pump_loop_gain_high | at most 1.1 |  | 1.102 | 1.071 | 1.127 | blocks | schematic, on the extracted tank's capacitance | open |
| pump_memory | at most 5 | % | 5.754 | 10.38 | 2.718 | blocks | schematic, on the extracted tank's capacitance | open |
| pump_memory_lock | at most 5 | % | 2.267 | 2.876 | 1.724 | loop | extracted tank, other blocks schematic | met |
| phase_window_narrow | at least 65 | ps | 89.56 | 97.61 | 81.65 | blocks | extracted tank, other blocks schematic | met |
| phase_window_wide | at most 125 | ps | 90.53 | 98.14 | 82.06 | blocks | extracted tank, other blocks schematic | met |
| settle_phase_offset | at most 50 | ps | 12.15 | 8.971 | 14.65 | loop | extracted tank, other blocks schematic | met |
| settle_in_window | at most 0 | ns | 0 | 0 | 0 | loop | extracted tank, other blocks schematic | met |
| oscillator_agreement | at most 0.5 | % | 0.1571 | 0.2927 | 0.02774 | loop | extracted tank, other blocks schematic | met |
| fb_edge | at most 50 | ps | 31.04 | 44.72 | 22.43 | loop | extracted tank, other blocks schematic | met |
| edge_alternation | at most 0.3 | ps | 0.0396 | 0.04977 | 0.04476 | loop | extracted tank, other blocks schematic | met |
| edge_benches | at most 20 | % | 0.273 | 0.6399 | 2.012 | loop | extracted tank, other blocks schematic | met |

## Power

The ten-cycle run of the loop bench measures the current of each block through a zero-volt source in its supply (`ip/timba_analog.spice`), over the ten reference cycles after the start, with the loop correcting a 150 ps lead. The controller's figure is OpenROAD's power report of the routed controller at the typical Liberty (1.2 V, 25 °C), with ref/2, fb/2 and `pclk` at 100 MHz and an activity of 0.1 on every input. The total adds the two at tt.

| Block | tt (mW) | ss (mW) | ff (mW) |
|---|---|---|---|
| Bias | 0.232 | 0.201 | 0.269 |
| Oscillator (tank and coil) | 4.217 | 3.215 | 5.662 |
| Output buffer | 2.723 | 2.159 | 3.316 |
| Divider chain | 2.474 | 1.857 | 3.143 |
| Reference edge buffer and the ref/2 and fb/2 halvers | 0.104 | 0.092 | 0.118 |
| PFD and phase window | 0.278 | 0.245 | 0.317 |
| Charge pump | 0.930 | 0.772 | 1.123 |
| Window monitor | 0.015 | 0.012 | 0.019 |
| Analog top, from vdd | 10.97 | 8.55 | 13.97 |
| Controller (flow, typical Liberty) | 7.026 | | |
| Total | 18.00 | | |

## Register map

Registers are 32 bits wide at word addresses. Unused bits read 0 and ignore writes. A write to STATUS or COUNT is ignored without an error, and any access outside the map asserts `pslverr`. Access is RW (read and write), RO (read only), W (write only, reads 0) or W1C (set by the hardware, cleared by writing 1). A reset value of "table" is the entry's code in the trim table of this release (`rtl/timba_trim_table.svh`). The logic bench reads this table and checks every field's reset value and access on the RTL.

| Address | Register | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | enable | 0 | RW | 0 | 1 starts the sequence, 0 returns it to OFF |
| 0x00 | CTRL | manual | 1 | RW | 0 | Band and trim from MANUAL, no search |
| 0x00 | CTRL | autorecal | 2 | RW | 0 | Search again after a loss of lock |
| 0x00 | CTRL | restart | 3 | W | 0 | Writing 1 while enabled runs the sequence again from BIAS |
| 0x04 | FREQ | freq | 12:0 | RW | 6400 | Output frequency in MHz, which selects the trim entry |
| 0x08 | MANUAL | band | 3:0 | RW | 8 | Band in manual mode |
| 0x08 | MANUAL | trim | 7:4 | RW | 7 | Pump trim in manual mode |
| 0x0C | STATUS | state | 3:0 | RO | 0 | OFF 0, BIAS 1, VCO 2, SEARCH 3, ACQUIRE 4, CHECK 5, LOCKED 6, FAIL 7 |
| 0x0C | STATUS | band | 7:4 | RO | 8 | Band driven |
| 0x0C | STATUS | trim | 11:8 | RO | table | Trim driven, the entry that FREQ selects |
| 0x0C | STATUS | locked | 12 | RO | 0 | Phase lock |
| 0x0C | STATUS | drift | 13 | RO | 0 | Locked with vctrl outside the outer thresholds |
| 0x0C | STATUS | fail | 14 | RO | 0 | In FAIL |
| 0x0C | STATUS | range_edge | 15 | RO | 0 | Locked at band 0 or 15 with vctrl between the inner and outer thresholds |
| 0x0C | STATUS | ref_lost | 16 | RO | 0 | The reference is not running |
| 0x0C | STATUS | fail_reason | 18:17 | RO | 0 | 0 none, 1 the oscillator did not start, 2 the target is beyond the range, 3 no lock in three acquisitions |
| 0x10 | EVENTS | lock_lost | 0 | W1C | 0 | Lock was lost |
| 0x10 | EVENTS | ref_lost | 1 | W1C | 0 | The reference stopped |
| 0x10 | EVENTS | fb_stopped | 2 | W1C | 0 | The feedback clock stopped while locked |
| 0x14 | COUNT | count | 9:0 | RO | 0 | Edges of fb/2 counted in the last search step, 384 at the target |
| 0x40 + 4k | TRIM[k] | trim | 3:0 | RW | table | Pump trim of entry k, k = 0 to 15 |

Each trim entry belongs to one typical band, and its code gives the loop bandwidth nearest 8.7 MHz at that band's frequency. The controller uses the entry whose frequency is nearest FREQ. STATUS.trim shows the selected code from the first microsecond after reset, and a new FREQ or TRIM value reaches the pump within 32 ref/2 cycles of its arrival in the ref/2 domain. STATUS fields cross into `pclk` bit by bit, so a read that falls on a change of a multi-bit field may return a mix of the old and new values once.

## Modes

- **Automatic** (default). The band comes from the search and the window check, and the trim from the entry that FREQ selects.
- **Manual** (CTRL.manual). Band and trim come from MANUAL. The sequence runs BIAS, VCO, ACQUIRE and LOCKED, with no search and no band step. A new MANUAL value takes effect at once.
- **Automatic recalibration** (CTRL.autorecal). A loss of lock starts a new search instead of a reacquisition in the same band. It has no effect in manual mode.
- **Status**. STATUS gives the state, the band and trim driven, the lock and drift flags and the reason for a FAIL. EVENTS latches a loss of lock, a stopped reference and a stopped feedback until software clears them, and COUNT gives the last search count.

## Start-up sequence

The integrator must provide these before enabling the PLL:

- vdd within 1.14 to 1.26 V and settled.
- The reference running at the frequency that gives the target, 200 MHz for 6.4 GHz. The controller runs on ref/2, so nothing moves without it.
- `pclk` running above 6.25 MHz, or a running reference can look stopped.
- `presetn` released.

Then software writes FREQ with the output frequency in MHz (6400 for 6.4 GHz), sets CTRL.manual and MANUAL if it wants a fixed band and trim, and writes CTRL.enable = 1. It polls STATUS until the state reads LOCKED (6) or FAIL (7), or waits on the `locked` output.

The sequence runs through these states. The times are from the loop model on the blocks bench's parameters at each corner (the model's lock run from the write of CTRL.enable), read through STATUS every 0.12 µs as software would poll it. BIAS, VCO and SEARCH have fixed lengths in ref/2 cycles, and ACQUIRE and CHECK last until the loop has settled and the lock detector has counted 256 samples inside the phase window.

| State entered | tt (µs) | ss (µs) | ff (µs) |
|---|---|---|---|
| BIAS | 0.18 | 0.18 | 0.18 |
| VCO | 3.66 | 3.66 | 3.66 |
| SEARCH | 4.14 | 4.14 | 4.14 |
| ACQUIRE | 12.48 | 12.48 | 12.48 |
| CHECK | 13.62 | 13.62 | 13.62 |
| LOCKED | 15.54 | 15.54 | 15.54 |
| Lock (flag held and phase within 10 ps of its settled value) | 15.46 | 15.46 | 15.46 |

- **BIAS** (350 ref/2 cycles, 3.5 µs). The bias block starts with `en`, and the varactor bias bypasses its 25 kHz filter until 400 cycles after `en`.
- **VCO** (50 cycles). The oscillator starts. If fb/2 is not running at the end, the sequence goes to FAIL with fail_reason 1.
- **SEARCH** (828 cycles). The filter is parked at 0.505 V, and four successive-approximation steps each count fb/2 for 192 cycles against 384 edges.
- **ACQUIRE**. The PFD and pump are released and the loop pulls in. After 64 samples inside the phase window the loop counts as settled.
- **CHECK**. The window monitor reads vctrl on the inner thresholds, 0.47 and 0.68 V, and steps the band once if vctrl is outside them, then reacquires. At most two steps follow a search.
- **LOCKED**. Declared after 256 samples of ref/2 in a row inside the phase window. The monitor then watches the outer thresholds, 0.33 and 0.82 V, and sets STATUS.drift outside them without dropping lock.

On FAIL the PFD is held and the pump parked, and STATUS.fail_reason says why. A target beyond the range (reason 2) means that even band 0 or band 15 leaves vctrl past the outer thresholds. No lock in three acquisitions (reason 3) comes 30.5 to 31.5 µs after enable in automatic mode and 22.4 µs in manual mode (logic bench, on the typical tables). Software clears CTRL.enable or writes CTRL.restart to try again.

Lock is lost after 32 samples in a row outside the phase window (0.32 µs), at once when the fb/2 sample changes (a cycle slip), and when fb/2 or the reference stops. EVENTS records which, and `locked` falls. The sequencer then reacquires in the same band, or searches again with CTRL.autorecal set. When the reference stops, `locked` falls from the `pclk` side within 0.4 µs, and the loop reacquires once the reference returns.

## Controller implementation

`flow/run` takes `timba_ctrl` through the stock OpenROAD flow scripts on ihp-sg13g2: synthesis in Yosys with read_slang, floorplan, placement, clock tree and routing, and then times the routed design in OpenSTA at the slow and fast Liberty with a 5% derate. Its clocks are ref/2 at 100 MHz, fb/2 and `pclk`, each crossing constrained as `doc/timba_ctrl.md` describes it. The figures are from the flow bench of the CI run.

| Figure | Value |
|---|---|
| Worst setup slack, slow and fast corners, 5% derate | 1.142 ns |
| Worst hold slack, slow and fast corners, 5% derate | 0.105 ns |
| Violations left by the detailed router | 0 |
| Standard cells | 3189 |
| Cell area | 62384.5 µm² |
| Core area | 100296 µm² |
| Power at 1.2 V and 25 °C | 7.0258 mW |

## Simulation model

The loop model (`doc/loop_model.md`) runs the Verilated controller inside an event-driven simulation of the analog loop, with the pump, oscillator, divider, phase window and window monitor taken from the block benches at each corner. `make install PREFIX=dir` installs it as one static library (`lib/libtimba_model.a`, linked with `-pthread`), one header (`include/timba_pll.hpp`), the parameter files of tt, ss and ff (`share/timba/`) and an example program that locks the loop at 6.4 GHz. A link-chip testbench creates a `timba::Pll` from a corner's file, drives the reference, `presetn`, `pclk` and the APB, steps in time, and reads the output phase in cycles, the output frequency, vctrl, the band, the trim, the controls and the flags. The parameter files are generated from the blocks bench of the CI run (`make model-params`), and their format and the whole API are in `doc/loop_model.md`, section Library. The tests build the example from the installed files alone in an empty folder and lock it at every corner.

## Plots

![Tuning curves of every band at tt](tuning.png)

The tuning curves are from the blocks bench at tt on the extracted tank.

![Lock from enable](lock_transient.png)

The lock transient is the loop model's lock run at tt, with the band search, the acquisition and the check.

![Phase noise by source](phase_noise.png)

The phase noise by source is the model's estimate at tt from the blocks bench's `.noise` runs and the oscillator's impulse sensitivity.

![Layout of vco_tank](layout.png)

The tank's layout is drawn by `layout/vco_tank.py` and signed off on its own (`signoff/vco_tank.toml`).

## Rows still missed

Each row below is missed at the corner given and stands in `signoff/pending` with its reason. Every attempt at it is recorded in a file of its own under `doc/attempts/`, and `doc/failures.md` sums them up.

| Row | Limit | Best figure | Reason |
|---|---|---|---|
| model_agreement | at most 20% | 32.6% at tt, 61.2% at ss, 63.4% at ff | The leading ten-cycle steps differ from the model by a third to three fifths and the small step at ff by 63%. The pump tables leave out the charge that follows the phase of the 12.8 GHz ripple on vctrl. Seven attempts |
| pump_gain_low, pump_gain_high | 0.9 to 1.1 | 0.830 to 1.182 | The PFD's own width difference rises 1.09 to 1.11 times as fast as the offset near zero, and the down side delivers less per picosecond at 0.85 V. Five attempts |
| pump_loop_gain_low, pump_loop_gain_high | 0.9 to 1.1 | 0.713 to 1.127 | The up switch's node follows vctrl while it is on, which costs up to a quarter of the slope at 0.85 V, and the PFD's excess shows at 0.30 V. Four attempts |
| pump_memory | at most 5% | 5.8% at tt, 10.4% at ss (met at ff, 2.7%) | A pulse after `hold` delivers up to 0.8 fC less than the same offset in a stream, and the worst share is at 0.30 V and -50 ps at ss, where the net charge is only 4.4 fC. At ff the single pulse at 0.85 V and -50 ps reads 2.5 to 8.2% in hand runs with tank capacitances 3% apart, so the ff figure may move from run to run. Six attempts |

None of these rows is a limit of the specification itself except model_agreement. The pump rows are the project's own, from its design review, and the loop meets its bandwidth, phase margin, jitter, spur and static phase error rows at every corner with the pump as it is. The model's figures take the pump's measured charge tables, so the pump rows' misses are carried into the model.
