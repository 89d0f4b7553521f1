# Timba

Timba is a 6.4 GHz integer-N charge-pump PLL that clocks the serializer of a 12.8 Gb/s half-rate serial link. It is built on IHP SG13G2 with the 1.2 V sg13_lv devices and runs from 1.2 V ±5% over -40 to 125 °C. Its oscillator is a complementary cross-coupled LC VCO with no tail source, tuned by a MOS varactor and a 4-bit switched cap_cmim bank. A 200 MHz reference is compared with the oscillator divided by 32 (a CML divide-by-2, then four TSPC stages), both through identical edge buffers so that the PFD sees the same edge on each input, and a current-steering pump with a replica-biased dummy branch drives an 11.4 kΩ and 16 pF filter, whose C2 is the capacitance already on vctrl. A bandgap-referenced bias block sets the pump current as vref across an rppd of the filter's kind, and feeds the calibration voltage and the window thresholds from one ladder.

The controller `timba_ctrl` (synthesisable SystemVerilog in `rtl/`) brings the loop up from enable. It waits for the bias, starts the oscillator, finds the band by counting fb/2 against ref/2 with the filter parked at vcal, sets the pump trim for the programmed frequency, steps the band once if vctrl sits outside the inner thresholds, and declares lock once the reference and feedback edges have stayed inside a phase window at the PFD for 256 samples of ref/2. A loop that can't lock ends in FAIL, with its reason in STATUS, after three acquisitions. Its ports, registers, sequence and modes are in `doc/timba_ctrl.md`. The loop model (`model/`, C++) wraps the Verilated controller in an event-driven simulation of the analog loop and computes the rows that are too long for ngspice (`doc/loop_model.md`).

This is the sixth release. The oscillator's tank (the cross-coupled pairs, the varactor and the switched bank) is drawn by `layout/vco_tank.py`, signed off on its own as an analog block, and every bench that contains the tank simulates its extraction. The other blocks are still schematics with estimated wire loads. The OpenROAD flow of the controller and the datasheet come with the product release.

The pump's charge depends on the offset alone, within a few percent: its sources are small, their gates sit on plates, and a replica amplifier that settles within a reference period holds the dummy branch at vctrl, so a pulse after `hold` delivers what the same offset delivers in a stream of pulses (rows `pump_memory` and `pump_memory_lock`). The loop model's pump is the pump as the loop sees it. Each bench that gives the model its parameters measures the charge that the PFD and pump deliver into `loop_filter` in one reference cycle against the phase offset, in a stream of pulses and in the first cycle after `hold`, with the tank's capacitance on vctrl measured at the same corner with the tank oscillating. The blocks bench measures it at 0.30, 0.575 and 0.85 V, the loop bench at its lock voltage, and the model takes those tables both in its event-driven loop and, as the slope of the stream at the static offset, in its small-signal rows. The pump decks run from an ideal 10 µA reference, so the model scales the pump by the bias block's reference current at the corner. The pump bench judges the same slope over ±50 ps (`pump_loop_gain_low` and `pump_loop_gain_high`).

```
 ref 200 MHz ► edge_buffer ─┬─► pfd ──up/dn──► cp ──┬── vctrl ──► vco_tank + coil ──┬──► output_buffer ──► serializer
                   │ tap    │    ▲ hold       cal ▲ │                ▲ b0..b3, en   │
                   │        │    │ fb             │ loop_filter      │              ▼
                   │        │    └─ edge_buffer ◄─ tspc ×4 ◄─ cml_to_cmos ◄─ cml_divider ◄┘ (3.2 GHz)
                   ▼        │              │ tap
   inverter, tspc ref/2     │         tspc fb/2          window_monitor: vctrl against the inner or outer thresholds
                   │        │              │                    │ hi, lo
                   │        └─► phase_window: ref and fb edges ─┐    │
                   │                       │              inwin │    │
                   └──────────────► timba_ctrl ◄────────────────┴────┘
                en, vvar_fast, hold, cal, inner, band, trim ──► analog      APB ◄──► host
                                   bias: bandgap vref, ladder, iref_cp, vcal, vvar through a 25 kHz filter
```

Two commands do all the set-up on a machine with the tools listed under "Using it":

```sh
make          # builds the tools, runs the loop bench at tt and prints its rows (about 13 minutes on 8 cores)
make check    # builds everything from source and runs the whole sign-off, as CI does
```

## Results

Every figure below is from the CI run of this revision (`.ci/run` on a clean clone, which runs `signoff run` on `signoff/vco_tank.toml` and `signoff/timba.toml`, ngspice 45, 8 cores). "extracted tank" marks a transistor simulation in which the oscillator's tank is the extraction of its drawn layout, with the coil's pi model, and every other block is its SPICE netlist with estimated wire loads; "schematic" marks a simulation with no tank in it. "model" marks a figure of the loop model, computed from parameters that the blocks bench measured at the same corner on the extracted tank. The settling run uses a behavioural oscillator and divider fitted at the corner to the oscillator bench, around the transistor PFD, pump, filter and bias; the ten-cycle runs are the whole analog top in transistors. Each cell is the worst value at that corner, or the range where a row has several values (control voltages, leading and lagging starts, mismatch samples). Rows that the limits hold at tt alone have blank ss and ff cells. The table is generated by `make results` (`doc/results_table`) from the run's values, and "open" means that the row stands in `signoff/pending` with its reason.

| Row | Limit | Unit | tt | ss | ff | Bench | Source | Status |
|---|---|---|---|---|---|---|---|---|
| range_low | at most 6.2 | GHz | 5.863 | 5.878 | 5.807 | blocks | extracted tank, other blocks schematic | met |
| range_high | at least 6.5 | GHz | 7.036 | 7.192 | 6.813 | blocks | extracted tank, other blocks schematic | met |
| band_overlap | at least 20 | % | 71.89 | 71.09 | 73.62 | blocks | extracted tank, other blocks schematic | met |
| divider_margin | at least 5 | % | 12.52 | 13.49 | 12.46 | blocks | extracted tank, other blocks schematic | met |
| output_swing | at least 600 | mV | 958.8 | 911.7 | 928.1 | blocks | extracted tank, other blocks schematic | met |
| oscillator_startup | at most 100 | ns | 3.869 | 8.17 | 2.704 | blocks | extracted tank, other blocks schematic | met |
| vco_phase_noise | none | dBc/Hz | -112.1 | -111.3 | -112.2 | blocks | extracted tank, other blocks schematic | stretch, gates nothing |
| bandwidth_low | at least 6 | MHz | 7.436 | 6.926 | 6.933 | blocks | model, from the extracted tank | met |
| bandwidth_high | at most 12 | MHz | 9.55 | 10.45 | 8.863 | blocks | model, from the extracted tank | met |
| phase_margin | at least 50 | deg | 62.27 | 59.59 | 62.36 | blocks | model, from the extracted tank | met |
| jitter | at most 1.5 | ps | 0.3473 | 0.4902 | 0.2588 | blocks | model, from the extracted tank | met |
| reference_spur | at most -40 | dBc | -61.78 | -59.62 | -64.33 | blocks | extracted tank, other blocks schematic | met |
| reference_spur_stretch | at most -45 | dBc | -61.78 | -59.62 | -64.33 | blocks | extracted tank, other blocks schematic | stretch, gates nothing |
| drift_low | at least 0.3 | V | 0.485 | 0.4174 | 0.4491 | blocks | model, from the extracted tank | met |
| drift_high | at most 0.85 | V | 0.6834 | 0.7557 | 0.7278 | blocks | model, from the extracted tank | met |
| lock_time | at most 20 | us | 15.46 | 15.46 | 15.46 | blocks | model, from the extracted tank | met |
| static_phase_error | at most 50 | ps | 4.612 to 21.85 | 3.149 to 27.92 | 5.763 to 25.12 | pfdcp | schematic | met |
| static_phase_error_mismatch | at most 50 | ps | 1.981 to 32.14 |  |  | pfdcp, 10 samples | schematic | met |
| lock_typical_frequency | at most 10 | ppm | 6.72 |  |  | loop | extracted tank, other blocks schematic | met |
| lock_typical_phase | at most 2 | ps | 4.79e-03 |  |  | loop | extracted tank, other blocks schematic | met |
| lock_typical_count | 320 |  | 320 |  |  | loop | extracted tank, other blocks schematic | met |
| lock_typical_correction | at least 0.1 | mV | 32.46 to 42.06 |  |  | loop | extracted tank, other blocks schematic | met |
| lock_frequency | at most 10 | ppm | 6.72 | 7.306 | 2.633 | loop | extracted tank, other blocks schematic | met |
| lock_phase | at most 2 | ps | 4.79e-03 | 0.03584 | 3.47e-04 | loop | extracted tank, other blocks schematic | met |
| lock_count | 320 |  | 320 | 320 | 320 | loop | extracted tank, other blocks schematic | met |
| lock_correction | at least 0.1 | mV | 32.46 to 42.06 | 34.82 to 36.61 | 33.78 to 43.06 | loop | extracted tank, other blocks schematic | met |
| model_agreement | at most 20 | % | 128.3 | 201.8 | 87.85 | loop | model against transistors, extracted tank | open |
| power | at most 36 | mW | 10.97 |  |  | loop | extracted tank, other blocks schematic | met |
| power_stretch | at most 24 | mW | 10.97 |  |  | loop | extracted tank, other blocks schematic | stretch, gates nothing |
| logic_bench | at most 0 |  | 0 |  |  | logic bench | RTL | met |
| logic_cases | at least 10 |  | 24 |  |  | logic bench | RTL | met |
| logic_reset | at most 0 |  | 0 |  |  | logic bench | RTL | met |
| flow_setup | at least 0 | ns |  |  |  | flow | not run | open |
| flow_hold | at least 0 | ns |  |  |  | flow | not run | open |
| flow_routing | at most 0 |  |  |  |  | flow | not run | open |
| pump_cal_offset | at most 5 | mV | 3.56e-04 | 9.55e-03 | 3.88e-04 | pump bench | schematic | met |
| bias_reference_error | at most 15 | mV | 1.152 | 4.572 | 4.972 | blocks | schematic | met |
| vvar_settle_mv | at most 2 | mV | 0.3701 | 0.04702 | 0.4618 | blocks | extracted tank, other blocks schematic | met |
| jitter_aim | at most 0.5 | ps | 0.3473 | 0.4902 | 0.2588 | blocks | model, from the extracted tank | stretch, gates nothing |
| pump_current_spread | at most 3 | % | 0.0285 | 0.1127 | 0.1641 | blocks | schematic | met |
| oscillator_gm | at least 2 |  | 4.574 | 3.005 | 7.064 | blocks | extracted tank, other blocks schematic | met |
| pump_gain_low | at least 0.9 |  | 0.8656 | 0.8959 | 0.8317 | pump bench | schematic | open |
| pump_gain_high | at most 1.1 |  | 1.152 | 1.139 | 1.184 | pump bench | schematic | open |
| pump_loop_gain_low | at least 0.9 |  | 0.749 | 0.8022 | 0.7141 | pump bench | schematic, on the extracted tank's capacitance | open |
| pump_loop_gain_high | at most 1.1 |  | 1.106 | 1.072 | 1.13 | pump bench | schematic, on the extracted tank's capacitance | open |
| pump_memory | at most 5 | % | 5.922 | 4.175 | 7.505 | pump bench | schematic | open |
| pump_memory_lock | at most 5 | % | 2.371 | 3.006 | 1.637 | loop | extracted tank, other blocks schematic | met |
| phase_window_narrow | at least 65 | ps | 89.56 | 97.61 | 81.65 | blocks | extracted tank, other blocks schematic | met |
| phase_window_wide | at most 125 | ps | 90.53 | 98.14 | 82.06 | blocks | extracted tank, other blocks schematic | met |
| settle_phase_offset | at most 50 | ps | 12.14 | 8.972 | 14.65 | loop | extracted tank, other blocks schematic | met |
| settle_in_window | at most 0 | ns | 0 | 0 | 0 | loop | extracted tank, other blocks schematic | met |
| oscillator_agreement | at most 0.5 | % | 0.1549 | 0.2933 | 0.02343 | loop | extracted tank, other blocks schematic | met |
| fb_edge | at most 50 | ps | 31.03 | 44.72 | 22.43 | loop | extracted tank, other blocks schematic | met |
| edge_alternation | at most 0.3 | ps | 0.05589 | 0.03976 | 0.06983 | loop | extracted tank, other blocks schematic | met |
| edge_benches | at most 20 | % | 0.3503 | 0.6362 | 2.031 | loop | extracted tank, other blocks schematic | met |

- The pump is in its second cut. Its switched nodes carry 115 and 48 fF (against 319 and 114 fF), its sources' gates sit on plates, and its replica amplifier settles within a reference period, so one pulse after 20 cycles under `hold` delivers within 4.2 to 7.5% of the same offset in a stream at ±50 ps (pump_memory, open at tt and ff), and within 1.6 to 3.0% at ±150 ps at the loop bench's lock voltage (pump_memory_lock). The first pump read 23 to 33% on the same bench. The slides on the filter hold the cycle-mean vctrl within 1.4 mV of its set point and print each window's.
- The model takes the pump's charge from a stream of pulses, with a table of single pulses after `hold` for the first cycle after `hold` or `cal`. Its slope at the static offset is 1.00 to 1.05 times the DC current at the loop bench's lock voltage. The trim table was generated again from a tt blocks run, aimed at 8.7 MHz, and the bandwidth keeps at least 13% of margin inside 6 and 12 MHz at every corner (the least 6.93 MHz and the greatest 10.45 MHz, both at ss). The phase margin is least at ss (59.6°).
- pump_gain_low and pump_gain_high are missed after four recorded attempts (`doc/attempts/pump_gain-1.md` to `-4.md`): 0.832 to 1.184 over the corners, against 0.898 to 1.447 before. The PFD's own width difference rises 1.10 to 1.11 times as fast as the offset near zero, and the down side sags at 0.85 V.
- pump_loop_gain_low and pump_loop_gain_high are missed: 0.714 to 1.130 over the corners, against 0.447 to 1.180 before. At 0.85 V the tank puts only 0.58 pF on vctrl, and both switched nodes follow vctrl while their switches are on, which costs about a quarter of the slope there. The model's table carries that loss.
- model_agreement is missed at every corner after five recorded attempts (`doc/attempts/model_agreement-1.md` to `-5.md`): 128.3%, 201.8% and 87.8% at tt, ss and ff, against 170.8%, 261.1% and 152.2% before. The settling response agrees within 3.8 to 6.2% and the lagging steps within 17 to 21%, but in every cycle the transistors correct the leading steps 40 to 50% more slowly than the model, which the pump benches do not show.
- The edge buffers hold: fb rises in 31.0, 44.7 and 22.4 ps (20 to 80%) at tt, ss and ff in the ten-cycle runs (fb_edge), and the fb and ref periods alternate by at most 0.070 ps (edge_alternation). The settling run's settled offset is 12.1, 9.0 and 14.7 ps.
- The jitter row is met with 1.01 ps to spare, and the stretch row jitter_aim (0.5 ps) is met at every corner (0.347, 0.490 and 0.259 ps), narrowly at ss. The quartered sources raised the pump's flicker noise, and its share is 0.240, 0.279 and 0.171 ps in the worst band since the up side's leg and diode carry 24 units. The dividers, the edge buffers and the PFD give 0.196, 0.359 and 0.129 ps. The pump draws 0.93 mW at tt and 0.575 V, and the loop 10.97 mW. The static phase error is at most 27.9 ps, and 32.1 ps over the mismatch samples, against 15.0 and 17.7 ps with the first pump, because the quartered down sources keep less current at 0.30 V. Lock takes 15.5 µs.
- The flow rows wait for the controller's OpenROAD flow, which comes with the product release.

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
| `make layout` | Draws the tank into `build/layout/vco_tank.gds` |
| `make extracted` | Extracts the tank with `signoff extract` and gathers its fingers into `build/extracted/vco_tank.merged.spice`, the netlist that the loop's benches simulate |
| `make plots` | Redraws the plots in `doc/` from the last `signoff run` (installs gnuplot-nox if it is missing) |
| `make results` | Writes the results table above from the last `signoff run` (`doc/results_table`) |
| `make crossings` | Runs the shortest bench of each block at the crossings of the ranges, outside CI, into `doc/crossings.md` |

The project needs these tools on the machine: ngspice 45, Verilator, Icarus Verilog, Magic, Netgen, KLayout and its Python module in `$PYTHON_EXE`, the IHP SG13G2 PDK under `$PDK_ROOT`, g++, GNU make and `signoff`, the project's sign-off command. `.ci/run` installs the packages it can and stops on a missing tool. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## Blocks

| Block | Ports | Design |
|---|---|---|
| vco_tank | tp tn vctrl vvar b0 b1 b2 b3 en | NMOS pair 2 × 64u/0.26u and PMOS pair 2 × 120u/0.18u with no tail, PMOS header for `en`. Varactor of sg13_lv_nmos (rfmode=1) AC-coupled to the tank and biased at vvar. Four binary cap_cmim pairs with NMOS switches, a higher code giving less capacitance. Drawn (83.9 × 126.6 µm, layout below). |
| coil | tp tn | Pi model, 0.94 nH differential, Q = 10 at 6.4 GHz, 25 fF to substrate a side. The one block of ideal elements, because the PDK has no inductor model. It stays outside the drawn tank, and its inductance centres the drawn tank's range. |
| cml_divider | inp inn outp outn ibias | Master-slave CML latches with rppd loads. The clock is AC-coupled from the tank and the clock devices are the tails. |
| cml_to_cmos | inp inn out | Mirror-loaded differential pair, then an AC-coupled self-biased inverter and a buffer. |
| tspc_divider | clk out outb | True single-phase divide-by-2, four in the feedback chain and one each for ref/2 and fb/2. The ref/2 halver is clocked from the inverted reference. |
| edge_buffer | in out tap | Four inverters (2, 5, 12 and 28 µm PMOS, each NMOS half) from the input to `out`, which drives the PFD, the phase window and 200 µm of wire, and two small inverters to `tap`, which drives a halver. One copy sits at the reference pin and one at the end of the divider chain, so the PFD sees the same edge (31 ps from 20 to 80% at tt, about 45 ps at ss) and the same delay on both inputs, and the halvers' state-dependent load never reaches a timed edge. |
| pfd | ref fb hold up upb dn dnb | NAND tri-state PFD, reset pulse 185 ps at tt (258 ps at ss, 133 ps at ff). `hold` keeps both sides reset. |
| phase_window | ref fb hold inwin | Beside the PFD, with receivers of the PFD's ratio. Each clock's rising edge, delayed through rppd into an NMOS gate capacitor, clocks a static flop that reads the other clock, and `inwin` is high when both read high, that is when the edges were within about 90 ps of each other at tt (81 to 98 ps over the corners and crossings in hand runs of `bench/phase_window.sp`, the two sides within 2 ps of each other). `hold` clears both flops. 45 µA at tt. |
| cp | up upb dn dnb t0 t1 t2 t3 iref vctrl vcal cal | Current steering, Icp = (15 + code) × iref, from 5/0.5 µm PMOS and 1.5/1.5 µm NMOS units whose gates sit on cap_cmim plates, so that the switched nodes carry about 115 and 48 fF. A two-stage replica amplifier (about 150 MHz in unity gain) holds the dummy branch at vctrl. `cal` parks both currents in the dummy branch and ties vctrl to vcal. |
| loop_filter | vctrl | 11.4 kΩ rppd in series with eight 2 pF cap_cmim plates (16 pF). There is no C2 plate: the varactors, the idle pump and the window monitor put 0.7 to 1.1 pF on vctrl. |
| bias | en vvar_fast iref_cp ibias_div ibias_buf ibias_win vcal vvar vth_in_hi vth_in_lo vth_out_hi vth_out_lo | Current-mode bandgap on npn13G2 with a beta multiplier for start-up, one rppd ladder from the buffered reference, iref_cp as a ladder tap across rppd, and vvar from a varactor replica whose current is a multiplier current less a flat one, so that vvar rises about 0.3 mV/K. vvar leaves through 20 kΩ and a 500 kΩ rhigh into 10 pF, a 25 kHz filter that keeps the amplifier's noise off the oscillator. A transmission gate bypasses the 500 kΩ while `vvar_fast` is high, so vvar settles before the band search. |
| window_monitor | vctrl inner hi lo ibias vth_in_hi vth_in_lo vth_out_hi vth_out_lo | Two continuous-time comparators behind 50 kΩ of rppd, on the inner (0.47, 0.68 V) or outer (0.33, 0.82 V) thresholds. |
| output_buffer | inp inn outp outn ibias en | One CML stage, AC-coupled from the tank, rppd loads, into the serializer's clock pair. |

Every block has `vdd vss`. Bias currents flow into the blocks' diode-connected NMOS: 10 µA to the pump, 50 µA to the divider and the buffer, 10 µA to the window monitor. `ip/divider_chain.spice` (the CML divider, the converter, four TSPC stages and the feedback edge buffer) and `ip/timba_analog.spice` hold the two parent netlists.

## Drawn tank

`layout/vco_tank.py` draws the tank with klayout.db from the PDK's PCells, with every wire at explicit coordinates, and `make layout` writes `build/layout/vco_tank.gds`. The cell is 83.9 × 126.6 µm.

- The coil terminals tp and tn are TopMetal2 pads on the top edge, 2.2 µm apart. TopMetal1 trunks 2.2 µm wide and 3.0 µm apart run down the axis between the two halves, which are mirror images.
- The PMOS pair and the header sit in an ntap1 ring at the top, the NMOS pair in a ptap1 ring below it. Each pair is a cross-quad (A|B over B|A) with a shorted dummy finger at the outer end of each half, and each drain strap lies beside its active area rather than over the gates.
- The two 25 µm coupling capacitors lie under the pairs, with the varactors in arrays of 2 × 4 outboard on each side and their gate bias resistors beside them.
- The bank has one row a bit, its two capacitors mirrored about the axis and the series switch on the axis, with a substrate strip above each switch. The plate resistors and the vdd/3 divider stand in columns beside the bank, and the bit logic and the enable inverter lie along the bottom edge with the b0 to b3 and en pins.

Magic's extraction (capacitance only) puts 73.5 fF of wiring on tp (12.0 fF of it to tn), 74.1 fF on tn and 62 fF on each varactor gate node, 559 fF in all. That lowered band 15 by about 170 MHz at tt and left 90 MHz of range margin at ff, so the coil was re-centred from 1.0 to 0.94 nH (`doc/failures.md`).

`signoff/vco_tank.toml` signs the cell off as an analog block: zero DRC errors in the PDK's KLayout deck, an LVS match, and the row tank_range_margin on signoff's own extraction at tt, ss and ff. Its bench `tank` (`bench/tank.sp`) runs band 0 at vctrl 0.30 V and band 15 at 0.85 V on the extracted tank with the coil, the bias block's vvar and the divider and buffer loads, and prints the smaller of the two margins past 6.20 and 6.50 GHz.

| Corner | Band 0 at 0.30 V | Band 15 at 0.85 V | range_margin_mhz (limit at least 0) |
|---|---|---|---|
| tt | 5.864 GHz | 7.035 GHz | 336.0 |
| ss | 5.879 GHz | 7.193 GHz | 320.5 |
| ff | 5.807 GHz | 6.810 GHz | 310.2 |

The frequencies are from `bench/tank.sp` run by hand on the gathered netlist below, and the margins from `signoff run signoff/vco_tank.toml` on signoff's single-finger extraction. The two agree within 0.3 MHz.

`make crossings` runs the same range ends on the gathered netlist at the four crossings of the ranges (`doc/crossings.md`). The least margin there is 116.4 MHz, band 0 at 0.30 V with ss transistors and bcs passives at 125 °C and 1.14 V.

Extraction splits every device into its single fingers, 386 in all, and the tank bench at tt took 41 s on that netlist of a late version of the layout, against 7.5 s on the schematic and 6 s on the gathered netlist below. The loop's benches therefore simulate `build/extracted/vco_tank.merged.spice`, which `make extracted` builds from signoff's extraction with `build/bin/merge_fingers`: identical fingers are gathered into one instance with `m` set to their count (31 instances), each with the mean of its fingers' junction areas and the name of its schematic device. The PDK's model multiplies such an instance exactly. signoff checks that this netlist matches the schematic and holds Magic's capacitance.

![Layout of vco_tank](doc/layout.png)

The figure is drawn from the built GDS by `doc/layout_plot.py` (`make plots`).

## Verification

Two configurations are signed off. `signoff/vco_tank.toml` holds the drawn tank (above). The configuration `signoff/timba.toml` is of kind models and includes `signoff/timba.limits.toml`, the project's copy of the locked limits. Its corners are tt (1.20 V, 27 °C), ss (1.14 V, 125 °C, passives wcs) and ff (1.26 V, -40 °C, passives bcs), and every command-bench deck prints the supply and temperature it ran at, which the bench checks. Besides the specification's rows it holds the project's own rows from the design review (`doc/design_review.rst`).

| Bench | Kind | What it runs at each corner |
|---|---|---|
| blocks | command `bench/timba_bench blocks` | The bias bench at 1.14 and 1.26 V and at -40, 27 and 125 °C, and vvar settling from `en` with the tank on it, its filter bypassed for the first 4 µs as the controller does (`bench/vvar_settle.sp`). The tuning table: bands 0, 8 and 15 at seven control voltages and the others at their ends, filled by the 1/f² relation, at the corner's temperature, and bands 0, 8 and 15 at the other extremes. Start-up of bands 0 and 15, the divider sweep at the smallest tank amplitude, the buffer swing, the oscillator's operating point and gm, and the capacitance on vctrl. The pump table, the pump's charge on the filter at 0.30, 0.575 and 0.85 V in a stream of pulses (a slide of the feedback edge over ±30 ps at a 2 ps step, and streams of four cycles at one offset each out to ±2.27 ns) and in the first cycle after `hold` (single pulses at 0, ±10 and ±20 ps and the same far offsets), the calibration path, the filter, and the reference spur in lock. The noise of the oscillator (impulse sensitivity from 24 charge kicks and `.noise` at 16 frozen points of the cycle), the pump, the reset pulse, the divider and the PFD, and the bias block's noise at vvar with the tank on it and its filter's bypass open, with df/dvvar from two band runs and vctrl's pull on vvar at 1 MHz. The phase window, from the feedback edge slid across it at a 1 ps step on either side (`bench/phase_window.sp`). Then the loop model on the bench's own parameters: lock from enable, the drift runs, and the small-signal rows of every band and drift lock point. |
| loop | command `bench/timba_bench loop` | The bias bench, the band that holds 6.4 GHz (stepped once if its lock voltage is outside the inner thresholds), the capacitance on vctrl and the pump currents of every trim at the lock voltage, the settling run from 30 mV and 100 ps off lock, followed at 1.4 µs by a 50 ps step of the feedback phase and 0.1 µs of its settling (behavioural oscillator and divider around the transistor PFD, phase window, pump, filter, bias and window monitor), in which the phase window's output must stay high over the 20 cycles before the step, a pre-roll of the whole loop under `hold`, and two ten-cycle runs of the whole analog top in transistors, the reference 150 ps ahead of and behind the feedback, from which the fb edge at the PFD and the alternation of the fb and ref periods are measured. Its own pump charge on the filter (one slide over ±160 ps at a 2 ps step, and single pulses after `hold` at up to ±160 ps), calibration-path and start-up decks give the model the parameters for the same starts, and single pulses at ±150 ps after 20 cycles under `hold` against the slide give `pump_memory_lock`. |
| pump | command `bench/timba_bench pump` | The PFD and pump gain over ±50 ps at a 1 ps slide at vctrl 0.30, 0.575 and 0.85 V, with vctrl on a source and with the pump on the loop filter carrying the tank's capacitance on vctrl (from a ramp of the tank oscillating in the band that holds 6.4 GHz at the corner), the slide holding the cycle-mean vctrl and printing each window's, single pulses at ±50 ps after 20 cycles under `hold` against the slide (`pump_memory`), the capacitance on the switched nodes (`bench/cp_nodes.sp`), the pump table, and the calibration offset with `cal` and `hold` asserted and fb 1% off |
| pfdcp | deck `bench/pfdcp.sp` | Static phase error at vctrl 0.30, 0.575 and 0.85 V, and 10 mismatch samples at tt |
| logic | command `bench/logic_bench` | The controller around the loop model on the typical tables (`tests/cases/typical_params`, from a tt blocks run): 24 cases, every rule of the design review that the controller carries. The Icarus reset test, which counts unknown outputs after reset |

`model_error_pct`, the figure of model_agreement, is the largest of four shares, each judged against the transistors from the same start. Phase errors are taken at the PFD's inputs, the feedback edge less the reference edge.

- Three phase steps are judged cycle by cycle, each apart: the small start inside the settling run (the feedback phase stepped by 50 ps at 1.4 µs, on frequency), and the ten-cycle runs started with the reference 150 ps ahead and 150 ps behind. In each of the first three reference cycles after the step, the difference between the model's and the transistors' change of phase error is taken as a share of the transistors' change in that cycle. A model whose loop gain is 20% off reads 20% (`tests/test_measure.cpp`, case loop_gain_error).
- The settling run's start (30 mV and 100 ps off lock) drifts and corrects at once, so its changes pass through zero within a few cycles, and it is judged only as a whole. The model's settling case starts from the transistors' first phase error, measured from each one's own settled error, and the share is the largest difference of the two responses, each about its own mean over the last 20 cycles before the small start, as a share of the 100 ps start.

| Fault | Patch applied to a copy | Must fail |
|---|---|---|
| cp_replica_open | the replica amplifier drives a net of its own instead of the dummy node | static_phase_error (pfdcp) |
| filter_c1_small | the eight C1 plates drawn at 18.8 µm square, C1 about 4.2 pF | the model's phase margin at tt (`tests/model_rows_typical`: the filter as drawn, simulated at tt, with the typical tables) |
| lock_after_six | lock declared after 6 samples in the phase window instead of 256 | logic_bench (cases pump_off_6400, held_0p1_percent, held_0p3_percent and manual_no_lock) |
| bypass_late | the varactor bias filter's bypass opens as the acquisition starts, 12.3 µs after `en` instead of 4 µs | logic_bench (cases normal_lock and autorecal) |
| bank_bit1_small | bit 1 of the bank drawn with bit 0's 4.5 µm capacitor (in `signoff/vco_tank.toml`) | lvs |

The measurement code (`src/`) counts edges and cycles, extracts phase errors, integrates power, fits tuning curves, pump charges and noise. The model (`model/`) and its tools (`model/tools/`) carry the loop's arithmetic. Their unit tests (`tests/`, `tests/model/`) run on synthetic signals with known answers and on the malformed inputs in `tests/cases/`.

The whole `.ci/run` of this revision ran on a clean clone with an empty HOME on an 8-core machine, with nothing else running. It took 26 min 6 s of wall time and 160.8 CPU-minutes (user 159.1 and system 1.7, from `time`), faults and both configurations included. That is over the budget of 150 and over the 140 that this revision was to keep for the controller's flow, and it stands in `signoff/pending`. Against the previous release, the blocks bench takes about 3.4 CPU-minutes more a corner (the pump's streams and first-cycle pulses, and a wider slide), and the pump bench about 1.7 more (the memory runs and a tighter tolerance on the on-source slides, whose cycle charges scattered by 0.1 fC). signoff runs every bench and corner side by side, so a bench's wall time (from its first file to its last) includes waiting for cores. The CPU time of a command bench is the sum over its ngspice runs (user and system, from each run's `seconds.txt`). signoff records no time for a deck's runs, so the pfdcp rows give the sum of each run's wall time from its files' times. Each run is one single-threaded ngspice process, so that sum bounds its CPU time from above.

| Bench | Corner | ngspice runs | Wall time (min) | CPU time (min) |
|---|---|---|---|---|
| blocks | tt | 63 | 16.0 | 15.9 |
| blocks | ss | 58 | 15.7 | 14.6 |
| blocks | ff | 58 | 16.0 | 16.0 |
| loop | tt | 29 | 18.8 | 22.0 |
| loop | ss | 29 | 18.8 | 20.8 |
| loop | ff | 29 | 18.9 | 21.8 |
| pump | tt | 14 | 11.6 | 11.7 |
| pump | ss | 14 | 11.0 | 10.8 |
| pump | ff | 14 | 5.7 | 10.7 |
| pfdcp | tt (3 points and 30 mismatch samples), ss, ff | 39 | | at most 13.1 |
| fault cp_replica_open (pfdcp with the patch) | tt, ss, ff | 9 | | at most 2.0 |
| fault filter_c1_small (`tests/model_rows_typical` with the patch) | tt | 1 | under 0.1 | under 0.1 |
| faults lock_after_six and bypass_late (logic bench with the patch, its build included) | | 0 | 0.3 each | not measured apart |
| tank (`signoff/vco_tank.toml`, DRC, LVS, extraction and the bank_bit1_small fault included) | tt, ss, ff | 3 | under 1 | about 2 |

The rest of the 160.8 CPU-minutes is the build, the unit tests, the logic bench and its fault. The `minutes` of each bench (blocks and loop 90, pump 60, pfdcp, logic and tank 10) are set for a machine with 2 cores, on which the whole run should take 75 to 85 minutes of wall time.

## Files

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block, and the two parent netlists |
| `layout/` | The tank's layout script and its make rule |
| `bench/` | ngspice decks, the serializer load, `timba_bench` and its parts, `logic_bench`, `crossings` and `ngrun` (one deck by hand) |
| `rtl/` | `timba_ctrl` and its submodules, one module a file, and the generated trim table |
| `model/` | The loop model and its tools |
| `src/`, `tests/` | Measurement library and tools, unit tests, the logic bench's checks, the reset test; test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | The two configurations, the copies of the locked limits and the pending list |
| `doc/` | Controller, loop model, design review, design failures, attempt records, crossings, plots and their scripts |
