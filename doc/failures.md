# Design failures

Each entry is a failure met while designing, with its cause and the fix now in the design. Figures are from schematic runs of the block benches. The first release's failures come first, then those of the release that added the controller, the loop model and every corner.

## Oscillator

- **No start-up at ss, -40 °C and 1.14 V in band 0.** With NMOS 30u and PMOS 60u at 0.26 µm, the amplitude stayed at the 1 mV imbalance (gm ratio 1.34, and below 1 against the whole tank's loss). The pairs were widened to 64u and 120u.
- **No room left for the bank.** The wider PMOS pair at 0.26 µm added 260 fF across the tank, and band 15 reached only 6.66 GHz. The PMOS pair moved to 0.18 µm. The NMOS pair stayed at 0.26 µm, because at 0.13 µm its threshold rises (reverse short-channel effect) and its current at ss and -40 °C collapsed.
- **Varactor Q of 3 to 9.** The kit's `rfmode=1` model adds 40 Ω of gate resistance to each instance whatever its finger count. The varactor is now eight instances a side (Q about 25).
- **Tuning points read 2.7 MHz low.** The 5 kΩ varactor gate bias settled with a 6 ns time constant after each control step. It is now 2.5 kΩ (3 ns), at about 3% more tank loss.
- **Open bank switches overstressed at ff.** With the open plates held at vdd, the tank swing put 1.77 V across the switch gate oxide. The open plates are now held at vdd/3, which keeps the swing under 1 V.
- **Process spread of the opposite sign to the range budget.** ff runs 2.5% low and ss 2% high, because the tank is dominated by MOS capacitance (thinner oxide at ff) and not by the ±10% MIM spread. Coverage still holds at every corner, and ss is the high corner when codes 0 and 15 are reasoned about.

## Divider chain

- **Clock pair starved at the tank's 0.6 V common mode.** Driven straight from the tank over a mirrored tail, a 4 µm clock device carried under 0.1 mA, and the divider never toggled. The clock is now AC-coupled through cap_cmim and biased from the ibias diode.
- **A separate tail left no headroom.** At 1.14 V the tail sat in triode and the latch gain was 0.6 to 1.2. The clock devices are now the tails themselves, which frees 0.15 to 0.25 V.
- **Self-biased inverter too slow at ss.** At ss, 125 °C and 1.14 V the inverter idled at 22 µA with about unity gain at 4 GHz, and the chain topped out at 7.0 GHz. A mirror-loaded differential pair now precedes it, and the chain reaches 8.5 GHz there.
- **Duty cycle lost without re-centring.** Inverters DC-coupled after the differential pair drifted in duty cycle and the first TSPC stuck. The AC-coupled self-biased inverter stays after the pair.
- **TSPC evaluate path too slow at ss.** It limited the stage to 4.5 GHz, and scaling every width changed nothing because the load scaled too. Only the evaluate devices were widened, which gives 5.5 GHz at ss.
- **fb_ratio of 32.005.** The fb/2 halver loads fb differently on alternate cycles, so fb periods alternate by ±2.5 ps. The bench now counts an even number of periods.

## Edges at the PFD

- **fb rose in 170 to 250 ps at the PFD.** The last TSPC stage's 2 µm output inverter drove 200 µm of wire, the PFD, the phase window and the fb/2 halver, while ref rose in 19 ps. The PFD's and the window's receivers switch at different points of such an edge, and the benches that placed fb from a source drove it in 20 to 90 ps. An edge buffer now drives fb, and a copy of it takes the reference pin, so both inputs carry the same edge (31 ps at tt) and the same delay.
- **fb's period alternated by ±2.5 ps.** The fb/2 halver's clock load depends on its state. The halvers now hang on the buffers' taps, and the alternation at the PFD is 0.02 to 0.07 ps at tt.
- **A two-stage buffer gave 50 ps at ss.** Widening both stages (6 and 24 µm) made it slower, 53 ps, because the chain's 2 µm inverter then took 80 ps to drive the first stage. Four stages at a fan-out of about 2.5 give 45 ps at ss.
- **The edge buffer in every source-driven bench cost a third more CPU time.** The static phase error deck went from 12.3 to 16.7 s at tt, which would have taken CI past its budget. The pump, pulse, spur, reset noise and settling decks now drive the PFD from sources with the edge that the loop bench measures at the corner, and the row edge_benches holds the two within 20%.
- **The ten-cycle runs placed the reference 175 ps late.** The deck assumed 15 ps from the reference source to the PFD, and the buffer adds about 190 ps at tt. The deck now reads the delay from an edge of the pre-roll.
- **One mismatch sample gave no static phase error.** With the buffered edges, the secant search at tt, 0.30 V and mismatch sample 3 took two offsets 0.4 ps apart whose averaged currents (-24 and -29 nA) sloped the wrong way, about 30 nA of numerical noise, and the search stopped without a figure. The search now keeps the nearest offsets on either side of zero current and interpolates between them when a slope comes out wrong, and a bracket under 1 ps ends it. The sample reads 4.7 ps.
- **The divider noise deck read a node that had gone.** After the buffer went in, the deck still measured the last TSPC stage at `xchain.fbb`. ngspice printed "no such vector" and the noise tool still gave a figure from the log. The deck now reads `xchain.fbd`, and the bench's log check fails such a run.

## Output buffer

- **DC-coupled input at the tank's common mode.** An input device at 0.6 V carried only 0.52 mA at tt and 0.2 mA at ss and -40 °C, and the swing at ss was 523 mV. The inputs are now AC-coupled through cap_cmim and biased at 0.87 × vdd from an rppd divider, which also frees the buffer from the tank's common mode.
- **Mirror ratio set by width alone.** A tail of 10 µm fingers against a 2 µm diode gave 2.3 mA for 2.0 mA, from the model's width dependence. The tail is now drawn in fingers of the diode's size (48 × 2 µm).

## Bias

- **A MOS threshold reference can't hold ±15 mV.** The sg13_lv NMOS gate voltage at 1 µA moves about ±42 mV between ss and ff. The reference is now a current-mode bandgap on npn13G2.
- **Self-heating stalled transients.** The bipolars' thermal node gave "timestep too small" at start-up at the hot corners. Self-heating is off in every npn13G2 (`selft=0`), because at microwatts it heats the device by millikelvins.
- **Amplifier offset from short input devices.** L = 1 µm input pairs with drains 55 mV apart gave 2.9 mV of offset, multiplied to 13 mV on vref. The pairs are now long, and the loads run at the current density of the device they drive.
- **Wide single-finger PMOS.** An 80 µm PMOS in one finger needed 190 mV more Vsg than the same device in eight fingers, which gave a 15 mV ladder-amplifier offset. Every PMOS now has fingers of 5 µm or less.
- **Core amplifier out of saturation at -40 °C.** A Vbe of 0.77 V left the input pair no drain voltage. The amplifier now senses 3/4 taps on R2, with capacitors compensating the taps.
- **Start-up too slow or overshooting.** A trickle tail took 7 µs, and pulling the core gate to ground drove vref to 1.0 V and nearly latched at ss and -40 °C. A switched boost from the multiplier now feeds the amplifier tail until the core has started, with a small lift on the core.
- **Start-up detector.** Watching the node that the kick lifts made a relaxation oscillation, and a bipolar base on a core node drew 8.5 nA at 125 °C and moved vref by 2.8 mV. A long NMOS gate on vref is now the detector.
- **Ringing bias amplifiers.** The varactor-bias amplifier rang at start-up, and its phase margin fell to 24° with 5 pF on its port. The ladder amplifier had 34° after upsizing. Both now have Miller compensation with a nulling resistor, and the varactor bias leaves through 20 kΩ and 1 pF, which gave 70 to 83° over the corners. The quiet filter later put 10 pF behind the 20 kΩ while its bypass is closed. That margin was not measured again, and the settling transients at tt, ss and ff show no ringing.
- **vvar's noise was most of the jitter.** The varactor-bias amplifier puts about 0.7 µV/√Hz on vvar, and 20 kΩ into 1 pF and the tank's gates filtered it only from 0.4 to 0.5 MHz, inside the loop's bandwidth, where the loop no longer removes it. It gave 0.82 to 0.88 ps of the 0.89 to 0.94 ps of jitter. vvar now leaves through a further 500 kΩ rhigh into 10 pF, a 25 kHz corner. The bypass across the 500 kΩ is closed while the bias starts and opens before the band search counts.
- **Bypass too slow for the sequence.** The bias at ss and -40 °C brings vvar's amplifier to 1 V only 1.8 µs after `en`, and vvar then follows through 20 kΩ into 12.5 pF. A single PMOS bypass, tried first, passed little while vvar rose from 0. With a transmission gate opened 2 µs after `en`, as the old BIAS state would have done, vvar was still 33, 87 and 6 mV from its final value at the first count at tt, ss and ff. The gate's PMOS is now 6 µm wide and BIAS lasts 3.5 µs, which gives at most 0.5 mV and adds 2.2 µs to the lock time.
- **A floating tank in the first settling deck.** The coil has no centre tap, so a disabled tank left tp and tn to leakage, and their slow fall dragged vvar by 4 mV through the coupling capacitors for tens of microseconds after the bypass opened. The deck now enables the tank with `en`, as the product does, and damps the coil so that it does not oscillate.

## Phase detector and pump

- **Reset pulse of 575 ps.** Minimum-size gates drove heavy loads through a long-channel delay chain. The trigger and reset gates were upsized and the long channels dropped, so the reset path alone sets the overlap (146 ps at tt).
- **Reset pulse of 103 ps at ff.** Gate delay spreads about 1.95:1 from ff to ss, more than the 1.67:1 that a 120 to 200 ps window allows, and an RC delay does not help because the passives move with the transistors at these corners. It stays below 120 ps at ff. The pump bench shows no dead zone there (the current against offset is monotonic over ±20 ps).
- **Replica amplifier collapsed at ss with vctrl at 0.85 V.** The single-stage NMOS-input amplifier had no drain headroom at 1.14 V, the dummy node sat 27 mV low and the static phase error was 98 ps. The amplifier is now a folded cascode with a common-source output.
- **Up side short by about 8 fC a cycle.** The PMOS steering path lost about 20 ps of charge at every corner, and a wider switch made it worse. The nand2 that drives the up switch is now skewed (strong pull-down, weak pull-up).
- **Mismatch samples at 200 to 880 ps.** The operating point left one PFD latch set, so up ran alone for 4 ns and pulled the dummy node to 25 mV, from which the slew-limited amplifier never recovered within the run. Every loop bench now holds the PFD through the operating point, and the hazard is noted in the pump's netlist.
- **PFD gain of 2.3 near lock.** The latch outputs drove the reset stack directly, so the side that fired first saw a lighter load and switched sooner. An isolating inverter on each side now drives the reset gate. The pump bench still reports 1.4 to 1.9 times the DC pump current near lock (`icp_lock_ua`), which the loop model must take as its pump gain.
- **Amplifier overshoot of 38%** after its bias branch was halved to save power. The Miller capacitor went from 0.8 to 1.1 pF.

## Loop benches

- **Preset filter discharged at the start.** The operating point of the settling run left the PFD in a state with dn asserted, so the pump moved the preset vctrl by 40 mV before the first edge. `hold` now keeps the PFD reset through the operating point in every loop bench.
- **No pump current in the first microsecond.** With `en` ramped at the start, the bias block took about 1 µs to settle, so the pump had no reference current and vcal was 0 V. `en` is now high from the operating point on in the loop benches.
- **No operating point for the whole loop.** An initial condition of ±10 mV across the tank fought the cross-coupled pairs, and gmin stepping, source stepping and the transient fallback all failed. The ten-cycle runs set only vctrl, and the asymmetric states of the divider latches at the operating point start the oscillator within 2 ns.
- **Ten-cycle correction of the wrong sign with the reference 80 ps behind.** The feedback edge from the divider chain reaches the PFD with a slower edge than the reference, so the PFD sees the feedback later than its 50% crossing, and the fast loop (a loop time constant is a few reference cycles) had turned the correction round by the tenth cycle. The offset is now 150 ps either way, and vctrl is averaged over all ten cycles.
- **Cycle slip at hold release.** Releasing `hold` on a reference edge let the PFD miss that edge, so the next feedback edge pumped down for 3.5 ns. The ten-cycle runs now place the reference edge 150 ps from the first feedback edge after the release.
- **The ten-cycle runs started unsettled.** While the oscillator starts under `hold`, the varactors' charge lifts vctrl about 25 mV above C1 at tt, and the excess relaxes through R over tens of nanoseconds after the release, so the oscillator slows by about 9 MHz over the first cycles. The model started settled, and the drift read as a leading step corrected too slowly and a lagging one too fast (model_agreement 125% at tt). The loop bench now measures that difference 2 ns before the release and the model starts with it, which gave 32.7% at tt.

## Testbenches

- **ngspice measures that look like results.** Plain `meas` lines print `name = value`, which the runners read as figures. Measures now go to /dev/null or use vector operations, and results are echoed only after each measure is checked.
- **Measures outside the run.** A `meas max` or `min` whose window lies outside the run returns 0 rather than failing. Such zeros are treated as missing.
- **Comparisons in `.control`.** `let x = a < b` is read as input redirection. The decks use `lt`, `gt` and `and`.
- **Names that clash in the kit or in `.control`.** A `.param` named `ln` breaks the kit's MOS model ("Undefined parameter [l]"), and a `.csparam vdd` is shadowed by the node vector `v(vdd)`.

## Second release: benches and corners

- **Every command-bench deck ran at 1.20 V.** The deck's own `.param vdd` came after the corner's header, and ngspice keeps the last definition. The composer now appends the corner's supply after the deck, and each run prints the supply and temperature it saw, which the bench checks.
- **Band 0 at ss read up to 68 MHz high.** A 1 mA kick into one side and 2 ns a point left the amplitude still growing when the frequency was read. Each point now starts with a differential 3 mA kick and is read after 2.5 ns.
- **Stepping vctrl inside one tuning run needs about 12 ns a point,** because the varactor gates couple the step and settle with a 3 ns time constant. Each point is now a run of its own from its operating point, and 13 of the 16 bands are simulated at their ends only, with the inner points filled from the 1/f² capacitance relation (within 0.15 MHz of simulated points on the ss table).
- **Too few time steps at the top of band 15.** A fixed 2.8 ps step gave fewer than 50 steps a period at ss. The step is now set per point, and a point with fewer steps prints no frequency.
- **Start-up run stopped on "timestep too small"** for band 15 at ss and -40 °C with a 5 ps step. It stays at 4 ps.
- **Divider runs missed edges.** At ss the chain's first feedback edge comes 1.2 periods after the start, and the first period holds 32.3 input periods. Each run now lasts four feedback periods and is judged from the second edge.
- **The capacitance on vctrl read differently up and down** (1.07 and 0.87 pF) with the pump attached, because the replica amplifier slews. The tank's share is read from a ramp up and back, and the idle pump and window monitor from a small-signal deck of their own.
- **PFD gain of 1.35 near lock on its own.** The latch outputs and the output split were still settling when the reset arrived, so the side that fired first ended its pulse later. They were resized, and the PFD's share is now about 1.07. The reset pulse grew to 185 ps at tt, 258 ps at ss and 133 ps at ff.
- **Gain deck windows ended on the PFD's edge,** because the clock inverter turns the source's falling edge into the PFD's rising edge. The sources are now inverted pulses.
- **Scattered cycle charges in the gain deck.** The default truncation error scattered each cycle's charge by about 1 fC at a 1 ps slide. The deck runs with `trtol=1`, and the static phase error deck with a tight truncation error and a 100 ps step limit, which halves its cost and moves no figure by more than 0.4 ps.
- **Filter phase margin of 48° at most.** With about 0.82 pF on vctrl from the varactors, pump and window monitor beside the 0.53 pF plate, b = C1/C2 fell to about 6. The filter became 12 kΩ (11.4 kΩ since the tank was drawn) and 16 pF with no C2 plate, so the measured capacitance serves as C2 (b of 16 to 25, phase margin near 62° in the model at tt).
- **Filter values pulled at high frequency.** Fitting R, C1 and C2 to an admittance swept to 10 GHz read 11.4 kΩ for 12.0 kΩ, because the route capacitor and rppd's own capacitance take over. The sweep now stops at 100 MHz.
- **The whole loop's operating point at ff found the bias block off** (vvar 0.55 V, vcal 0.19 V), which made the oscillator 2.25% fast against the oscillator bench. `rshunt=1e10` in the ten-cycle runs lets the operating point converge with the bias on, and the two now agree within 0.01%.
- **A second initial condition on the filter's zero node stopped the whole loop's operating point at ff.** Only vctrl is preset, lowered by the start-up kick that the pre-roll measures, because the oscillator's start lifts the floating vctrl by about 20 mV.
- **Ten-cycle reference placed wrongly** whenever the Newton step on vctrl moved the oscillator, because it came from the pre-roll's feedback edge. Each run now stops when hold falls and places its own reference from its last feedback edge.
- **A stale lock flag after a band step.** The controller accepted the lock detector's flag from before the step. Lock is now taken in ACQUIRE only while the detector is enabled.
- **The logic bench's drift case found no target on the real typical tables,** because the tank runs faster when heated, so vctrl falls with temperature. The case now reads the direction of drift from the tables and locks at the extreme from which the other takes vctrl past the outer threshold.
- **Two unit tests built to the same binary name.** The noise measurement's tests are now `test_noise_measure`.
- **Drift over temperature at ff.** vvar fell 0.8 mV/K, while the tank needs vvar to rise by 0.9 to 1.2 mV/K at ff and to fall by 0.3 to 0.45 mV/K at ss, so the locked vctrl moved 0.28 V at ff and the drift rows read 0.245 and 0.951 V. The replica now carries four multiplier units less half a core branch, which gives vvar about +0.3 mV/K at every corner, and the rows read 0.421 and 0.783 V at ff in the second attempt's runs (`doc/attempts/drift-2.md`).
- **vvar noise left out of the jitter.** The oscillator noise decks drove vvar from an ideal source, so the bias block's noise behind xriso (about 700 nV/√Hz up to a few hundred kHz), which tunes the tank at about -0.9 times Kvco, never reached the jitter row. It is now measured by `bench/noise_vvar.sp` with the tank on vvar and by two band 8 runs at vvar ±20 mV, and it is the largest share of the jitter at every corner.
- **The logic bench lost its drift scenarios with the new varactor bias.** The locked vctrl now moves by about ±0.03 V over temperature at tt (drift runs of the blocks bench), too little for a temperature step to put the search one band off or to take a locked vctrl past the outer threshold. Where the typical tables allow no such step, the cases `search_one_band_off` and `drift` stand in a feedback scale of up to 2% (a slower or faster tank) for the temperature move, and the placements have unit tests of their own.
- **The loop bench could not build the model for model_agreement.** The model's oscillator wanted every band, and the bench measured neither the pump's gain near lock nor its reset pulse. The oscillator now takes a table of some bands and refuses the others, and the loop bench runs its own gain, calibration-path and start-up decks at the lock voltage.

- **CPU budget read over its limit.** The previous release's figures (32 to 38 CPU-minutes for the loop bench at a corner, about 17 for blocks) came from runs that shared the machine with other simulations, and the whole CI was estimated at about 220 CPU-minutes. Two CI runs of this release, an hour apart, took 113 and 138 CPU-minutes for the same simulations, with the loop bench at 14 to 17 and blocks at 7 to 11 a corner. CPU time on this machine varies by about a quarter from run to run, which may explain part of the earlier figures, and the whole run is within its 150 CPU-minutes with little margin.

## Drawn tank

The tank is drawn by `layout/vco_tank.py`. Each failure below was met on the way to a layout that passes the kit's DRC and matches the schematic, or in the loop's runs on its extraction.

- **pSD.b between varactors.** The rfnmos cells at a 4.7 µm pitch left their pSD rings 0.22 µm apart. They are placed at 4.8 × 7.76 µm.
- **M2.c1 at a source strap.** A strap ended 0.045 µm short of the innermost strip's via. Straps now run 0.05 µm past the active.
- **V2.b1 in large via arrays.** Arrays of more than 3 × 3 cuts need 0.29 µm spacing, which every 0.19 µm cut array now has.
- **Cnt.b and M1.b at the ring corners.** ntap1 pieces butted at the corners put contacts too close. The corners have 0.4 µm gaps bridged by Metal1.
- **TV2.d at the coil terminals.** The TopMetal2 pad enclosed TopVia2 by 0.45 µm and is now widened to 0.55 µm.
- **Off-grid vias.** Positions from fractional steps and from half of an odd finger width (2.525/2 µm) fell off the 5 nm grid. Every position is rounded to the grid.
- **V1.a and V1.b on the spine.** Two overlapping via arrays were drawn on one pad, and the copy was removed.
- **LU.b at the bank switches.** The switches were more than 20 µm from a substrate tie. A ptap1 strip sits above each switch.
- **M2.e between the bank cells' links.** In each of the four bank cells the b and s links, both 0.4 µm Metal2 lines, ran side by side for 1.85 µm only 0.22 µm apart, where the kit's rule asks for 0.24 µm beside a line wider than 0.39 µm. signoff's DRC run passed the cell with them. The s link now starts 0.24 µm above the b link.
- **Every bank switch with drain equal to source in LVS, and M5.c1.** A sign error drew the plate resistors' Metal5 tabs to the opposite side, which shorted each bit's two plates across the axis. The sign was corrected.
- **Eleven pmos devices against eight in LVS.** The mirrored header gate lines stopped 0.6 µm apart at the axis and the halves' top rails were never joined. The gate line now crosses the axis and a Metal2 bridge joins the top straps.
- **97 fF on tp in the first clean layout, 35 fF of it to tn,** for a range margin of 149 MHz at tt. Metal2 gate lines ran beside the drain straps, the drain straps lay over their own gates, and the trunks were 1.8 µm apart. The drain straps moved off the active, the gate lines leave each half at its inner end only, and tp is now at 73.5 fF, 12 fF of it to tn.
- **A Metal3 copy over the drain straps added 3.5 fF to each tank node.** One 1.6 µm Metal2 strap replaces it, which still carries the pair's 1.5 mA a half.
- **Band 15 fell 171 MHz at tt and reached only 6.59 GHz at ff.** Wiring costs 527 MHz at band 15 (273 on tp and tn, 134 on the varactor gates, 88 on the bank plates). Without its wiring capacitors the extracted cell runs 341 MHz above the schematic, which carried 22 fF of estimated wire load a side and the kit's pre-layout device estimates. With a 90 MHz margin at ff against more than 500 MHz at the bottom of the range, the coil was re-centred from 1.0 to 0.94 nH, which gives a tank margin of 310 to 336 MHz at every corner.
- **The extraction simulated five times slower than the schematic.** Extraction splits each device into its 386 single fingers. `build/bin/merge_fingers` gathers identical fingers into one instance with `m`, which the kit's model multiplies exactly (gate and drain capacitance equal to the fingers' to five digits), and the loop's benches simulate that netlist. The tank bench gives the same margin on both to within 0.3 MHz, in a seventh of the time.
- **Magic puts a shared diffusion's whole area on one finger** (84.7 µm² on one varactor finger and none on the other 127). A zero area makes the kit's model compute its own, so the single-finger netlist counts the vctrl junctions twice. The gathered netlist shares the extracted area among the fingers.
- **Probes of the pair devices found nothing on the extraction.** The oscillator's gm and flicker decks read `@n.xvco.xnp.nsg13_lv_nmos[gm]` and the noise of each pair device, and extraction renumbers every finger. Each gathered instance takes the name of the schematic device on the same nodes.
- **A noise record split by an ngspice note.** On the extracted tank at ff one frozen point needed gmin stepping, and its note on stderr landed inside a line of the deck's output, which the noise estimate refused. Each run now keeps stderr apart and appends it to the log after the deck's output.
- **A ten-cycle run's feedback edge went unread** once stderr was apart, because ngspice's progress ends in carriage returns with no line end, so the next output line was glued to it. Carriage returns in the log now become line ends.
- **Bandwidth of 11.8 MHz at ss against 12.** The drawn tank with its re-centred coil raised the top bands' bandwidth from 11.2 to 11.8 MHz at ss, and those bands already sat at the lowest trim code, so the pump could not take it back. The filter resistor went from 12.0 to 11.4 kΩ (44.2 µm of rppd), and the trim table was generated again. The CI run gives 11.41 MHz at ss and 6.72 MHz at ff.

## Pump on the filter

The loop model's pump now comes from the pump driving `loop_filter`, with the tank's capacitance on vctrl. These failures were met on the way to the charge tables.

- **Cycle charges off by up to 0.26 fC at a 20 ps step limit.** At tt over ±20 ps, against a run with a 2 ps step limit, a 10 ps limit was off by 0.13 fC and a 5 ps limit by 0.023 fC, at four times the cost. The step limit made no difference once the relative tolerance was tight: reltol 2e-4 with a 100 ps limit stays within 0.032 fC at a fifth of the 2 ps run's cost, and both charge decks use it.
- **C1 charged by the slide.** Over a slide the cycle charges add up on C1 (about 18 mV over ±50 ps and 160 mV over ±150 ps), which moves the pump's operating point. An ideal current into C1's node takes away each cycle's expected charge and a pull with a 50 ns time constant takes the rest. C1 then stays within 2.2 mV of its set point over ±50 ps. Neither current passes through the meter.
- **Coarse slides far from lock did not measure what they named.** A slide of 200 ps a cycle is a 4% frequency offset, so the PFD detects frequency and paired the edges the other way beyond about ±600 ps, and vctrl ran to the rails. Offsets beyond the fine slide are measured as single pulses from rest instead, one operating point each, which is what the first pulse after calibration or hold sees.
- **The earliest feedback edge fell under hold.** With the reference at 6 ns, a pulse 5 ns early came before hold was released at 1.03 ns, so the table read a positive charge at -5 ns. The pulse deck now places the reference 1.2 ns plus the largest offset after the start.
- **A single pulse from rest delivers less than a slide.** At tt and 0.575 V a pulse from rest gives 0.66 to 0.98 of the DC current times the offset over 30 ps to 3.3 ns, while the slide gives 1.1 near lock. The pump's switched source nodes and dummy node carry a state from one pulse to the next. The blocks bench uses the pulses from rest beyond ±20 ps, for the first pulse of acquisition. The loop bench, whose starts are followed by cycles in the slide's state, uses one slide over ±160 ps. With the pulses from rest its settling share of model_agreement was 32.6% at tt, and with a slide 8.8%.
- **The model stopped in the logic bench.** A stopped clock leaves one side of the PFD on for many periods, far beyond any table. A pulse of a whole reference period or more now keeps its DC charge, and any other offset beyond the table still stops the model.
- **The model's pump ran from the wrong reference at ss and ff.** The pump decks run from an ideal 10 µA, while in the loop the bias block's iref_cp is 8.94 µA at ss and 11.17 µA at ff (it is a reference voltage across rppd, so Icp·R holds). The blocks bench wrote iref_cp_a, and the model never read it, so its pump was 12% strong at ss and 10% weak at ff. With the pump on the filter and the regenerated trim table that put the bandwidth at 6.33 to 10.77 MHz over the corners, outside the 10% margins at ff. The decks now print their reference, and the model scales the pump by iref_cp over it: 6.85 to 9.73 MHz.
- **The model's settling case did not start where the transistors did.** The settling deck sets its phase at t = 0, and the 30 mV start and the reference's 15 ps edge delay move it to -127 ps by the first edge, where the model started at -100 ps. The model now starts at the transistors' first phase error, measured from each one's own settled error.

## Pump, second cut

The pump was rebuilt so that a table of charge against offset can hold it. These came up in hand runs at tt, ss and ff and in single-corner bench runs.

- **320 fF on the up sources' switched node.** The up sources (600 µm of 20/2 µm PMOS) put 319 fF on sp at 1 GHz and the down sources 114 fF on sn (`bench/cp_nodes.sp`). That capacitance follows vctrl while a switch is on, so on the filter each pulse lost about a quarter of its charge at 0.85 V. The units now have the first cut's ratios at a quarter of the width and length, which leaves 115 and 48 fF at tt.
- **The sources' gates moved with sp.** With a sixteenth of the gate area on pb, a swing of sp reached pb through the sources' overlap, and the pump's current recovered over nanoseconds: at 100 MHz sp looked like 273 fF, three times its value at 1 GHz. Plates of 2 pF (pb to vdd) and 1 pF (iref to vss) now hold the gates, and the trim pass gates are 4 µm wide so that each group's gates follow the plate.
- **A replica amplifier scaled four times rang.** Four times the width and current kept its internal poles where they were while its unity gain rose, and a 10 mV step overshot by 67%. It was replaced by a two-stage amplifier whose load and output are sized for speed, with 0.6 pF of Miller capacitance and 0.15 pF on the dummy node.
- **The new amplifier had no headroom at ss with vctrl at 0.85 V.** A 4 µm PMOS load took 0.66 V at 1.14 V supply, so the NMOS pair's drains sat below its sources, the dummy node settled over 5 ns and the static offset reached 57 ps. The loads are 40 µm wide (about 0.45 V) and the output 240 µm, six times the load.
- **A pulse from rest read 7 to 10% short.** The pump's own capacitance on vctrl (about 90 fF, its amplifier's input and its switches) sits inside the meter, and half a period after a pulse vctrl is still 10 mV or more above its start, so the window missed that share. The memory deck now measures that capacitance at 30 MHz and adds its charge back. With the correction, a window of 2 periods agrees with one of 8 periods within 0.3%, at a quarter of the cost.
- **The static offset left the blocks bench's slide at 0.30 V.** The quartered down sources keep less current at 0.27 V (202 µA against 222 µA up at ss), which puts the static offset at -25 to -28 ps at ss and ff. The blocks bench's slide now spans ±30 ps at 2 ps a cycle.
- **The pump's noise rose.** The quartered sources raise their flicker noise: the pump's output noise is 1.0e-10 A/√Hz at 100 kHz against 4.1e-11 before, and its share of the jitter at tt rose to about 0.4 ps, and in a whole run with two units in the leg jitter_aim read 0.530 ps at ss. PMOS sources at 1 µm length gave 7e-11 but put 184 fF on sp and took the slope on the filter at 0.85 V from 0.82 to 0.70, so they were not taken. The up side's leg and PMOS diode, whose noise reaches the up sources alone and does not cancel against the down side, now carry 24 units instead of two (220 µA more), which gives 4.2e-11 at 100 kHz and 1.8e-11 at 1 MHz, as low as the first pump at 100 kHz and lower above it.
- **The PFD's share near zero stayed at 1.10.** The side that fired first ends its pulse 2 to 3 ps later than the other at ±30 ps, so the width difference rises 1.10 to 1.11 times as fast as the offset near zero. Widening the latch pull-ups (c and g) and the trigger pull-ups (a and b) to 4 and 6 µm changed nothing, and the cause was not traced.
- **The PFD's excess is the settling of e and f.** When rd falls, the late side's e is still about 20 mV above the early side's and ends its pulse 1.3 to 1.5 ps sooner, and the first side's fall leaves rd 34 mV lower when the second side fires, so that side also starts late. A resize that ended the pulse faster and fired the reset later brought the PFD's share to 1.04 to 1.06 with the reset within 0.2 ps of its width and 8.6% more current, but it lowered `pump_gain_low` at every corner and was not taken (the fifth pump_gain attempt).
- **A 120 mV ripple on vctrl in the loop.** In the ten-cycle runs vctrl carries about 120 mV peak to peak at twice the oscillator frequency, which the pump benches' ideal capacitor does not. It moves the dummy node's mean by about 4.5 mV through the amplifier's input pair (an ideal 120 mV ripple in a hand run). An RC of 640 MHz at both inputs removed that but slowed the amplifier's settling at ss, so it was not taken.
- **Cycle charge that follows the ripple's phase.** With the oscillating tank on vctrl, the charge of a stream at tt moves by ±2.3 to 2.5 fC at ±150 ps and ±3.2 to 6.8 fC at ±50 ps with the phase of the 12.8 GHz ripple at the pulse edges, and on the loop's own offsets, with fb at its phase in the loop, the leading step's up charges come out 7 to 9% below the ideal capacitor's while the lagging step's down charges agree in sum. The tables, taken on an ideal capacitor, leave this out, and it is a smaller share of the lead and lag asymmetry than the ten-cycle runs' unsettled start (model_agreement, sixth attempt).

These came up in the attempts that followed the release, on the pump bench at single corners and in hand runs of its decks.

- **A switched cascode on the up pair switched slowly.** At 0.85 V the up switch is in triode and sp follows vctrl at 0.86 V/V, while the down switch runs saturated and sn barely moves, so sp alone takes the slope on the filter. Holding the up switches' on-level at 0.40 V with 40 µm switches kept sp within 0.2 V/V of vctrl, but the drivers, sized for a full swing into 20 µm, left the up switch carrying about 37 µA for more than 0.5 ns after its pulse, and the greatest slope rose to 1.52 at tt. It was not taken.
- **The replica amplifier at twice its current starved its tail at 0.30 V.** The input pair then needs more gate voltage, so its sources sat at 47 mV at 0.30 V and tt, and the memory there rose to 6.1% while it fell to 4.5% at 0.85 V. It was not taken.
- **A wide input pair loaded vctrl.** Three times the pair's width gave the tail its headroom back and met the memory row at tt (2.9%), but doubled the pump's own capacitance on vctrl (172 to 188 fF against about 90 fF), and the row read 15.1% at ss and 7.9% at ff. It was not taken.
- **A plate from vctrl to the dummy node over-corrected where the amplifier is slow.** A 0.6 pF plate lets the dummy node follow vctrl within a pulse, which took the memory at ff and 0.85 V from 7.5 to 0.9% and the least slope on the filter at tt from 0.749 to 0.923, but at tt the pulses after hold then delivered up to 7.2% more than the slide. With the amplifier at twice its current as well, the row read 2.7% at tt and 1.3% at ff, and 7.8% at ss in hand runs with the own capacitance taken at the set point. Neither was taken.
- **Less loss on the filter raised the greatest slope.** With the plate and the faster amplifier, pump_loop_gain_low was met at every corner (0.906 to 0.945), but near zero at 0.30 V the slope on the filter moved toward the 1.13 to 1.16 that the pump gives on a source, and pump_loop_gain_high rose to 1.103 to 1.137. The excess near zero, most of it the PFD's own 1.10, must come down before the loss can be removed.
- **A 0.45 pF plate balanced the corners but not the greatest slope.** With the amplifier at twice its current, a 0.45 pF plate kept the pulses after hold within 3.6% of the slide at every corner in hand runs with the own capacitance taken at the set point (the bench read 31.4% at ss, for the reason in the next entry). pump_loop_gain_high still rose to 1.099 to 1.133, and the least slope at ff was 0.890. It was not taken.

## Phase window

These came up in hand runs of `bench/phase_window.sp` at tt, ss, ff and the crossings while the block was sized.

- **Up to 9 ps between the two sides.** fb also drives the fb/2 halver and rises about 10% slower than ref, and balanced input inverters turned that into skew. The input inverters are now skewed for a fast falling output, and the ref side's delay resistor is longer than the fb side's to take out the rest.
- **47 ps at ss with bcs passives.** A delay of rppd into cap_cmim alone was flat over tt, ss and ff, where the passives and transistors move together, but the flop's setup grows at ss while bcs passives shorten the RC. The delay now charges an NMOS gate capacitor held in inversion (thick oxide where rppd is high), with two inverters after each receiver, so that the window follows the RC more than the transistor corner. It now stays within 80 to 105 ps at all seven corners and crossings tried.
- **Several picoseconds of hysteresis.** The slave's old state leaked back onto the master through the pass gate and moved the decision point with the previous cycle's result. Each master now drives its slave through an inverter.
- **930 CPU-seconds for one slide.** A 340-cycle slide at 1 ps a cycle cost too much for a bench that runs at every corner. The bench now finds the edges with a coarse slide at 8 ps a cycle and a fine 1 ps slide across each edge, in about a minute. The fb/2 halver loads fb differently on alternate cycles, which moves the edges by 4 to 10 ps, so each edge is found on even and odd cycles apart and the figure is their mean.

- **Skewed receivers out of place with equal edges.** Once both inputs came through edge buffers, the late side ran 13 to 20 ps wider than the early side, and the late side reached 122 ps at ss against 125. The receivers now have the PFD's ratio (2 µm over 1 µm) and both delay resistors are 7.6 µm, which gives 81 to 98 ps over tt, ss, ff and the four crossings, the two sides within 2 ps.

## Lock detector and sequence

The controller now declares lock from a phase window at the PFD, and its sequence ends in FAIL after three acquisitions without lock. These failures were met on the way, in the logic bench on the typical tables.

- **Lock lost on a 1 ns reference step.** With lock dropped after 16 samples outside the window, the phase_skew case lost lock: the loop pulls a 1 ns step back inside the window in 15 reference cycles, then overshoots to -167 ps and stays outside for 35 more. Loss now needs 32 samples in a row outside the window, and the phase_skew case holds lock through both steps.
- **Lock time of 17.7 µs after a band step.** The band check in CHECK waited for lock, and lock now takes 256 samples in the window, so each acquisition took 3.5 µs and a band step doubled it (17.7 µs from enable on the synthetic tables, against a 20 µs row). The band check now starts once the loop has been in the window for 64 samples, and the detector goes on counting through it: 14.7 µs with a band step and 13.5 µs without.
- **A lock seen for 2 ns after the loss.** The feedback_one_percent case read `locked` from a trace taken at reference edges, so a fall between two edges counted the time up to the next one as a relock. The bench now notes the time that it saw the fall.
- **The planted lock fault was claimed to fail the 200 ppm case.** With lock after 6 samples, the held_200ppm case still passed: the sequence ends in FAIL about 19 µs after the loss, before the drifting phase comes back round to the window, 25 µs later. The cases that fail on it are pump_off_6400, held_0p1_percent, held_0p3_percent and manual_no_lock, and the patch says so.

## Product release

- **STATUS showed LOCKED beside a locked bit of 0.** The status word took the sequencer's state straight from its register, while the `locked` and `fail` flags are flops of that state, one ref/2 cycle later. The model library's first test read LOCKED with the locked bit clear right after the `locked` output rose. The state now enters the status word one cycle late.
- **The memory deck read the pump's own capacitance at the wrong operating point.** Its AC analysis left vctrl free, and with the filter open at DC the pump's leakage took vctrl to 1.06 V at ss, where the amplifier had no headroom, so the deck read 207 fF instead of 94 fF and every pulse after `hold` at ss was corrected by too much. The deck now holds vctrl at its set point through 1 kΩ for that reading and through 1 TΩ for the pulses.
- **CI over its CPU budget.** The release before took 160.8 CPU-minutes. The pump bench's runs moved into the blocks bench, which shares its slides, its pump table and its capacitance run with them, three far sizes close the charge tables instead of six, the pumps slide at 2 ps and the loop bench's at 5 ps, and the measurement sources are compiled once. A whole run with the slides still at 1 ps took 152.2 CPU-minutes, but the final run took 172.6, because the same decks took 25 to 65% more CPU time in it (the tt divider sweep took 99, 105, 150 and 116 s in four runs of that day). The budget of 150 is missed. The static phase error deck on the edge buffers and the bias block then added about 28 CPU-minutes with its fault, and the final run took 292.6 on a machine on which the unchanged tt divider sweep took 216 s. The final run of the next revision, with the same benches, took 130.2 CPU-minutes on a faster machine, within the budget.
- **The detailed router's passes.** The controller's detailed routing starts with about 1,070 Metal2 violations at the pins and needs three passes to clear them, 6 of the flow's 7.6 CPU-minutes. A larger or smaller core, two sites of padding and a higher layer adjustment did not change that much.

## Static phase error through the edge buffers

- **A second equilibrium of the bandgap core.** With the PFD driven through its edge buffers and the pump fed by the bias block, hand runs gave about 49 ps of static phase error at ff and 0.30 V, with a slope of only 69 to 74 µA near lock. In those runs the operating point had put the core in a state with both bipolars off and the branch currents in the CTAT resistors alone, vref at 0.26 V and the pump reference at 4.2 µA. At ff and -40 °C the bias stayed there for 20 µs, because the start-up detector (1/5 µm on vref) sank its pull-up from 0.25 V of vref and held ckick at 0.33 V, too low for the kick to lift na. The detector is now 0.3/20 µm and trips at 0.41 to 0.56 V of vref over the corners, and the bias restart deck releases the core from that state at every corner (row `bias_restart`). The edges themselves were not the cause: with the bias in its right state the buffered deck gives 24 ps at ff and 0.30 V.
- **The static phase error deck drove the PFD from ideal ramps and the pump from an ideal reference.** It could see neither the bias block's state nor the buffers' edges. The deck now drives the PFD as the analog top does, takes the pump's reference and vcal from the bias block and prints the slope near lock (rows `pfd_pump_slope` and `pfd_pump_slope_mismatch`).
- **A run for every point of the search was too slow.** With the buffers, the halvers, the phase window and the bias, each run of 27 ns took 30 to 60 s at tt, up to 40% of it in the operating point. Every point is now a stretch of one transient, in which the feedback clock is moved in the middle of a plateau, so a deck takes about 40 s at tt. A looser truncation error (trtol 7) moved the figure by up to 4 ps and was not taken.

## Open

- **Pump gain on a source of 1.14 to 1.18 near zero offset.** The PFD's own width difference rises 1.09 to 1.11 times as fast as the offset near zero, because the late side's e and f have not settled when the reset comes. A resize that took that share to 1.04 to 1.06 lowered the least slope at 0.85 V at every corner, which points at the pump's down side there. Five attempts are recorded (`doc/attempts/pump_gain-1.md` to `-5.md`).
- **Slope on the filter of 0.71 to 0.80 at 0.85 V.** Both switched nodes follow vctrl while their switches are on, and at 0.85 V the tank puts only 0.58 pF on vctrl. A plate on the dummy node met the low row at every corner, but the slope at 0.30 V then showed the PFD's excess, and the memory got worse at ss. Four attempts are recorded (`doc/attempts/pump_loop_gain-1.md` to `-4.md`). The model's table carries the loss.
- **Memory of 5.8 and 10.4% at tt and ss (2.7% at ff).** With the pump's own capacitance read at the set point, every pulse after `hold` at tt and ss delivers less than the same offset in a slide, by up to 0.8 fC at 0.85 V. The worst share at ss is at 0.30 V and -50 ps, where the static offset leaves only 4.4 fC of net charge. At ff the worst is the single pulse at 0.85 V and -50 ps, which the same deck gives as 2.5, 8.2 and 7.2% with 0.390, 0.401 and 0.410 pF of tank capacitance on vctrl, so that figure is not smooth in its inputs: it moved from 2.4 to 8.2% when the bias block changed, and the final run of the next revision read 2.7% with 0.4008 pF. Six attempts are recorded (`doc/attempts/pump_memory-1.md` to `-6.md`), and a faster amplifier with a 0.45 pF plate on the dummy node is the variant to take up again once the PFD's excess near zero is down.
- **The model agrees with the transistors within about a third (model_agreement).** With the transistors' start given to the model, the ten-cycle steps differ by 27 to 33% and the small step by 27% at tt. The charge that follows the phase of the ripple on vctrl is left out of the pump tables. Seven attempts are recorded (`doc/attempts/model_agreement-1.md` to `-7.md`).
- **The controller draws 7.0 mW.** The flow's power report of the routed controller at the typical Liberty, with every clock at 100 MHz and an input activity of 0.1, gives 7.0 mW against the 1 mW that the plan allowed. No row bounds it, and the analog top and the controller together draw about 18 mW at tt.
- **Oscillator bench 0.4% fast against the whole loop at tt.** The divider chain's 10 fF route capacitor on each tank node is missing from the oscillator bench, and the ripple on vctrl at twice the oscillator frequency, which the bench's ideal source hides, moves the other way by 0.17%. The row `oscillator_agreement` is met (0.20% at tt), and loading the oscillator bench with the route capacitors is the fix.
- **Reset pulse outside 120 to 200 ps at ss.** It is 258 ps at ss and 133 ps at ff. Gate delay spreads about 1.9:1 from ff to ss, more than the window allows. No row bounds it, and the pump's slides see no dead zone.
