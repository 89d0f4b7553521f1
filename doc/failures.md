# Design failures

Each entry is a failure met while designing the first release, with its cause and the fix now in the design. Figures are from schematic runs of the block benches.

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
- **Ringing bias amplifiers.** The varactor-bias amplifier rang at start-up, and its phase margin fell to 24° with 5 pF on its port. The ladder amplifier had 34° after upsizing. Both now have Miller compensation with a nulling resistor, and the varactor bias leaves through 20 kΩ and 1 pF, which gives 70 to 83° over the corners.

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

## Testbenches

- **ngspice measures that look like results.** Plain `meas` lines print `name = value`, which the runners read as figures. Measures now go to /dev/null or use vector operations, and results are echoed only after each measure is checked.
- **Measures outside the run.** A `meas max` or `min` whose window lies outside the run returns 0 rather than failing. Such zeros are treated as missing.
- **Comparisons in `.control`.** `let x = a < b` is read as input redirection. The decks use `lt`, `gt` and `and`.
- **Names that clash in the kit or in `.control`.** A `.param` named `ln` breaks the kit's MOS model ("Undefined parameter [l]"), and a `.csparam vdd` is shadowed by the node vector `v(vdd)`.

## Open

- **Varactor bias over-corrects with temperature.** The bias block's vvar follows the varactor threshold (about -0.75 mV/K), while the oscillator bench shows that the tuning curve stays centred with 0 to -0.4 mV/K. The drift over temperature at a fixed band is therefore larger than it needs to be. It is judged by the model's drift rows, which are not built yet.
- **Bias settling of 0.86 to 1.46 µs.** This is longer than the 1 µs BIAS step of the start-up sequence. The sequencer must allow 1.5 µs before the oscillator check.
- **Phase wander of 2.21 ps at ff in the settling run.** The locked phase error sits at -30 ps and wanders by ±1 ps over about 20 reference cycles, against the specification's 2 ps peak to peak. It is 0.83 ps at tt and under 0.001 ps at ss. The behavioural feedback edge is about 150 ps wide and the run's largest time step is 50 ps, so the PFD sees that edge at a few points a cycle, which we take to be the cause. A finer step, or feedback edges placed as breakpoints, is the next attempt. This is the first recorded attempt.
- **Whole-loop oscillator 2% fast at ff.** Under `hold`, the oscillator of the ten-cycle runs at ff runs at 6.527 GHz with vctrl preset to 0.671 V, where the oscillator bench gives 6.40 GHz (at tt it is 0.2% slow). The cause is not found yet. The pre-roll's Newton step on vctrl takes it out of the ten-cycle runs, and the tuning table, the settling run and the range rows are those of the oscillator bench.
- **Loop bench over its time budget at ff.** It took 21.1 minutes of wall time in the second whole run (18.8 in the first), against 20 minutes a corner. At ff the band search walks from code 8 to 11, one oscillator deck each, before the settling and ten-cycle runs start. Starting the walk from a band estimated from the corner, and a shorter pre-roll, are the next steps.
