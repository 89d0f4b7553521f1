Design review
=============

The plan was reviewed before design by reading and hand calculation. The findings are kept here with the
test or run that covers each one and its state in this release. "Built" means the test exists and runs in
CI, "met" or "missed" gives its outcome in the last whole run, and "pending" means that the part it needs
is not built yet or that the row is missed, so the case stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - R1
     - Without ``hold`` the PFD pumps about Icp/2 into the ladder during band search, so vctrl sits 0.3 V from
       vcal and the search ends one band off.
     - high
     - ``hold`` keeps both PFD flops reset. ``cal`` steers both unit currents into the dummy branch and ties
       vctrl to vcal through a transmission gate.
     - ``bench/pump_cal.sp`` with ``cal`` and ``hold`` asserted and fb 1% off, run by the ``pump`` bench at
       every corner as the row ``pump_cal_offset`` (under 5 mV): built, met. Logic bench case
       ``cal_source_search``, in which the model's search with the measured calibration path (8.3 kΩ at tt)
       picks the band that ideal counting picks: built, met.
   * - R2
     - A 0.14 V band step leaves too little room for drift after calibration at one temperature extreme.
     - high
     - The window monitor's inner thresholds (0.47 and 0.68 V) step the band once after acquisition.
     - Window monitor and its thresholds: ``bench/window.sp``, built. Logic bench case
       ``search_one_band_off``: built, met. Model drift rows ``drift_low`` and ``drift_high`` at every corner,
       both orders, 6.20 to 6.50 GHz in 10 MHz steps: built, met at every corner since vvar rises about 0.3 mV/K
       (second attempt, ``doc/attempts/drift-2.md``).
   * - R3
     - The search saturates at code 15 or never counts code 0, and raises FAIL on a band that would lock.
     - high
     - FAIL only when a step beyond code 0 or 15 is needed and vctrl is outside the outer thresholds.
     - Logic bench cases ``range_edge_top`` and ``range_edge_bottom`` (targets that only band 15 or only band 0
       holds, placed from the typical tables, lock there and report the range edge) and ``beyond_top`` and
       ``beyond_bottom`` (targets past each end end in FAIL with vctrl past the outer threshold): built, met.
       The cases run on the typical tables only, because the logic bench has no corners.
   * - R4
     - Trim indexed by the band found gives 0.86 of the needed current at ss.
     - high
     - The trim table is indexed by the programmed output frequency.
     - The controller's trim table is indexed by FREQ. The model's rows ``bandwidth_low``,
       ``bandwidth_high`` and ``phase_margin`` judge every band at its own frequency with the entry that
       FREQ selects, and every lock point of the drift runs (6.20 to 6.50 GHz): built.
   * - R5
     - A pump current copied from the beta multiplier moves Icp·R by 2.17:1 over temperature.
     - high
     - The bias block copies the buffered vref across an rppd of the filter's kind, so Icp·R follows vref.
     - ``bench/bias.sp`` at -40, 27 and 125 °C at the corner's supply, run by ``blocks`` at every corner as
       the row ``pump_current_spread`` (iref_cp times a filter rppd within ±3%): built. The pump's own
       mirror is not in that product. The model's bandwidth rows were not run at the crossings, which run the
       shortest block benches only.
   * - R6
     - A ladder across vdd moves vcal by 51 mV over the supply range.
     - medium
     - The ladder hangs from the buffered vref.
     - ``bench/bias.sp`` at 1.14 and 1.26 V and -40 and 125 °C, run by ``blocks`` as the row
       ``bias_reference_error`` (vcal and the four thresholds within ±15 mV): built.
   * - R7
     - With no tail the pairs may sit below threshold at ss, -40 °C and 1.14 V, and the oscillator may not start.
     - high
     - Start-up from rest is a row at both temperature extremes of every corner.
     - ``oscillator_startup`` from ``bench/vco_startup.sp``, bands 0 and 15 at the corner's temperature and
       both extremes, and ``bench/vco_op.sp`` printing (gm_n + gm_p)·Rp/2 as the row ``oscillator_gm``:
       built.
   * - R8
     - A frequency-count lock detector resolves only 3%, and a stopped clock leaves LOCKED high.
     - medium
     - Phase lock detection by sampling fb/2, loss of lock on the first change or a stopped clock.
     - Logic bench cases ``pump_off``, ``feedback_one_percent``, ``vctrl_clamp_short`` (loss of lock within
       2 µs), ``feedback_stop`` and ``reference_stop``: built, met. The planted fault ``lock_after_six`` is
       caught by ``feedback_one_percent``.
   * - R9
     - A 250 µA trim ceiling leaves the low bands at 5.96 MHz of bandwidth.
     - medium
     - Trim 150 to 300 µA in 10 µA steps.
     - The pump table (``bench/pump_table.sp``, every code at 0.30, 0.575 and 0.85 V) in ``blocks`` at every
       corner, and the model's per-band bandwidth table, band 0 included: built.
   * - R10
     - The CI budget left out the serial chain and the fault copies.
     - medium
     - Every band's seven points in one deck, ``minutes`` on every bench, the loop bench measures only the
       band it locks in, and the fault is aimed at the short ``pfdcp`` deck.
     - The CPU and wall time of each bench, from the logs of a whole run, in the README: built. This
       revision's final run took 144.0 CPU-minutes and 24.2 minutes on 8 cores, faults and both
       configurations included, within its 150 CPU-minutes, and no bench took over 17 minutes at a corner:
       met, with 4% to spare.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Rule for the part
     - Test or run, state
   * - 1
     - With ref and fb aligned in lock, identical halvers make every falling edge of ref/2 coincide with an
       fb/2 transition, so the lock detector samples on the edge and its margin is only clock skew.
     - high
     - The ref/2 halver is clocked from the inverted reference, so that fb/2 is sampled about 2.5 ns from
       its edges.
     - An inverter of kit transistors now clocks the ref/2 halver in ``ip/timba_analog.spice``, and the
       ten-cycle runs were run again on it. Logic bench case ``phase_skew`` (steps of +1 and -1 ns in lock
       hold lock): built, met.
   * - 2
     - Drift that the specification allows takes a locked vctrl past the outer thresholds, which the plan
       reports as loss of lock and may answer with a recalibration.
     - high
     - The outer thresholds only raise a drift flag while locked. Loss of lock comes from the phase samples
       and stopped clocks alone.
     - Logic bench case ``drift`` (locked between the inner and outer thresholds at one temperature extreme
       and taken to the other until vctrl passes the outer threshold: drift flag, no loss of lock): built,
       met. The model's drift runs fail when a run is not locked at its end.
   * - 3
     - After drift the loop may sit 0.25 V from the centre, where the Kvco slope moves the bandwidth out of
       6 to 12 MHz while rows judged at one frequency still pass.
     - medium
     - Bandwidth and phase margin are judged at every locked vctrl of the drift runs, at both temperature
       extremes. The varactor's Kvco flatness is budgeted over 0.325 to 0.825 V.
     - The loop bench prints the slope spread of the lock band's fitted tuning curve over 0.325 to
       0.825 V (``kvco_spread_pct``). At tt it is 18.8% (schematic, band 9), against the ±10% that the
       plan budgets over the inner window, so the case holds. The model's bandwidth and phase margin rows
       include every lock point of the drift runs at both temperature extremes: built.

Review of the first release
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - F1
     - The command benches ran at 1.20 V at every corner, because the deck's own ``.param vdd`` came after
       the corner's.
     - high
     - The composer appends the corner's supply after the deck's lines, and every command-bench deck prints
       the supply and temperature it ran at.
     - ``bench/timba_bench`` fails a run whose printed supply or temperature differs from the one it was
       meant to have: built. Every block row was run again at ss (1.14 V) and ff (1.26 V), the cold start
       at 1.14 V included: met.
   * - F2
     - The settling run started exactly on frequency, so a dead pump passed the lock rows.
     - high
     - The settling run starts 30 mV above the lock voltage as well as 100 ps early.
     - The project's row ``settle_phase_offset`` (mean phase error at the PFD over the last 20 cycles, at
       most 50 ps) at every corner: built, met.
   * - F3
     - C2 left out the capacitance that the varactors, the pump and the window monitor put on vctrl.
     - high
     - The capacitance on vctrl is measured with the tank oscillating (``bench/vctrl_cap.sp``) and with the
       idle pump and window monitor (``bench/vctrl_load.sp``), 0.82 pF at 0.575 V and tt. The filter is now
       11.4 kΩ and 16 pF with no C2 plate, so the measured capacitance serves as C2.
     - The measured capacitance is in the model and the settling run, and the model's ``phase_margin`` row
       judges every band and drift lock point at every corner: built.
   * - F4
     - The PFD and pump gain near lock is 1.4 to 1.9 times the DC pump current.
     - medium
     - The PFD's latches, reset pull-ups and output split were resized, which brought its own share from
       about 1.35 to 1.07. The rest comes from the pump.
     - The project's rows ``pump_gain_low`` and ``pump_gain_high`` (10 ps slopes over ±50 ps at a 1 ps
       slide, 0.9 to 1.1) in the ``pump`` bench at every corner and control voltage: built, missed after
       three recorded attempts, pending. The model takes the pump's charge on the filter (G1).
   * - F5
     - The divider bench could not show a failure below 7 GHz.
     - medium
     - The divider sweep starts on the 0.25 GHz grid below band 0's lowest frequency, fails on the first
       miss, and is driven at the smallest tank amplitude that the oscillator bench prints.
     - ``divider_margin`` from that sweep at every corner: built, met.

Review of the third release
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - G1
     - The model took the pump gain measured with vctrl on a source (1.19 to 1.27 times the DC current),
       while the pump on the filter gives about 0.88 of that, so the model's bandwidth was 12 to 33% above
       6 MHz where the loop's was 4 to 6%.
     - high
     - The blocks and loop benches measure the pump's charge against offset with the pump driving
       ``loop_filter`` and the tank's capacitance on vctrl (``bench/pump_charge.sp``,
       ``bench/pump_pulse.sp``), and the model takes that table in its event-driven loop and, as the slope
       at the static offset, in its small-signal rows. The model also scales the pump by the bias block's
       reference current at the corner, which it had not read before. The trim table was generated again
       from a tt blocks run on it.
     - The project's rows ``pump_loop_gain_low`` and ``pump_loop_gain_high`` (10 ps slopes over ±50 ps on
       the filter, 0.9 to 1.1) in the ``pump`` bench at every corner: built, missed (0.76, 0.45 and 0.71 least,
       1.14, 1.11 and 1.18 greatest at tt, ss and ff), pending. The bandwidth rows from the model on the pump
       as it is on the filter: 7.46 to 9.44, 6.51 to 9.90 and 7.18 to 9.17 MHz at tt, ss and ff, at least
       8.5% inside 6 and 12 MHz, with a phase margin of 59.2° or more: met.
   * - G2
     - The ten-cycle share of model_agreement averaged the leading and lagging starts and could not see a
       loop-gain error.
     - medium
     - ``model_error_pct`` compares the change of phase error at the PFD in each of the first five cycles
       after four starts (the settling start, a 20 ps step on frequency in the same run, and each ten-cycle
       run apart), and the settling response as before.
     - Built, then replaced by the figure of H1 below, which judges each step apart over its first three
       cycles.
   * - G3
     - ``make`` on a fresh clone only drew the layout, because a fragment's first target became the
       default goal.
     - high
     - The Makefile names ``all`` as its default goal, and the README's first command is ``make``.
     - ``.ci/run`` reads the README's first command and fails unless its dry run runs the typical loop:
       built, met.
   * - G4
     - The varactor bias is most of the jitter.
     - medium
     - A quieter varactor bias, which comes with its own change.
     - The model prints the jitter by source at every corner, the varactor bias share as ``rj_vvar_ps``:
       built. With vvar behind a 25 kHz filter whose bypass the controller opens for the first 4 µs, the
       share is 0.031, 0.029 and 0.029 ps of 0.323, 0.454 and 0.251 ps at tt, ss and ff: met (it was 0.88,
       0.82 and 0.85 ps).
   * - G5
     - CI's CPU budget had little room, and the model-row fault reran the blocks bench at every corner.
     - medium
     - The fault ``filter_c1_small`` is aimed at the model's rows at tt on the filter as drawn
       (``tests/model_rows_typical``), which takes seconds and still moves the model's phase margin
       (62.7° to 43.2°).
     - The README's table of times from the final CI run, pfdcp included: built. The third release's final
       run took 134.2 CPU-minutes and 23.4 minutes on 8 cores. With the phase window (G6) a first run took
       163.3 CPU-minutes, and after the ten-cycle runs and the settling run's tail were cut to what their
       measurements read, 144.0 CPU-minutes and 24.2 minutes. This release's final run took 150.6
       CPU-minutes and 24.9 minutes, and its first run of the same benches 134.1 and 22.5: missed, the
       run-to-run spread being as large as the margin.
   * - G6
     - LOCKED rose while the output was off frequency: the detector declared lock after 64 samples of fb/2
       with no change, and only a half-cycle slip changed the sample. With vctrl held after lock, ``locked``
       was high for 91% of 40 µs at 0.02% off and 66% at 0.1%, and STATUS read LOCKED with the pump off.
     - high
     - A phase window beside the PFD (``ip/phase_window.spice``, about 92 ps either side at tt) feeds
       ``inwin`` to the controller. Lock needs 256 samples of ref/2 in a row inside the window, and at
       200 ppm the phase crosses a window of up to 125 ps either side in at most 125. Lock is lost after 32
       samples outside, on a slip of the fb/2 sample, or when a clock stops. The model takes the window's
       two sides from the blocks bench.
     - Logic bench cases held_200ppm, held_0p1_percent and held_0p3_percent (lock lost within 2 µs, never
       regained in 40 µs), pump_off_6400, pump_off_6250 and pump_off_6450 (``locked`` never high), and
       phase_skew (a 1 ns reference step still holds lock): built, met. The project's rows
       ``phase_window_narrow`` (at least 65 ps) and ``phase_window_wide`` (at most 125 ps) from the blocks
       bench, and ``settle_in_window`` (a settled loop keeps ``inwin`` high) from the loop bench, at every
       corner: built, met (81.7 to 98.1 ps over tt, ss and ff, and ``inwin`` high through the settled stretch
       at every corner).
   * - G7
     - A loop that can't lock with vctrl inside the inner thresholds alternated ACQUIRE and CHECK for ever:
       with the pump off at 6.25 and 6.45 GHz, FAIL never came.
     - medium
     - An acquisition that ends without lock counts as failed, and the third since the last search or lock
       ends the sequence in FAIL with STATUS.fail_reason 3 (no lock). FAIL also gives its reason when the
       oscillator does not start (1) and when the target is beyond the range (2). Manual mode has the same
       bound.
     - Logic bench cases pump_off_6400, pump_off_6250 and pump_off_6450 (FAIL with reason 3 within 34 µs of
       enable, 30.5 to 31.5 µs in the run; the bound was 30 µs until the BIAS state grew by 2 µs, see H5),
       manual_no_lock (22.4 µs), beyond_top and beyond_bottom (reason
       2) and oscillator_dead (reason 1): built, met.

Review of the fourth release
----------------------------

H2 (the pump's charge depends on the pulses before it) and H4 (the pump-on-filter slide holds C1, not vctrl)
belong to the pump's second cut and were not built in that release; their rows are under the next heading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - H1
     - ``model_error_pct`` took each cycle's difference as a share of the transistors' change in that cycle,
       and the settling start's changes pass through zero, so a 7.8 ps miss on a 150 ps start read 221%.
     - high
     - Three phase steps are judged cycle by cycle in their first three cycles, where the transistors' change
       never passes through zero: a 50 ps step on frequency inside the settling run and the ten-cycle runs
       150 ps ahead and behind, each apart. The settling start (100 ps and 30 mV) is judged only as a whole,
       about its final mean. The figure is defined once in the README.
     - Unit tests on synthetic first-order responses of known answer, among them a pair whose loop gains
       differ by 20%, which reads 20% (``tests/test_measure.cpp``, case loop_gain_error): built, met.
       model_agreement at every corner: built, missed (170.8, 261.1 and 152.2% at tt, ss and ff; the lagging steps agree within 8% and the leading steps' first pulses from rest are the miss), pending, with the fourth record
       (``doc/attempts/model_agreement-4.md``).
   * - H3
     - The fb edge at the PFD took 120 to 250 ps from 20 to 80%, against 19 ps for ref and 20 to 90 ps in the
       benches that placed fb from a source, and the fb/2 halver's load made the fb period alternate by about
       ±2.5 ps.
     - high
     - ``ip/edge_buffer.spice`` (four inverters, 2 to 28 µm) at the end of the divider chain drives the PFD and
       the window, and a copy takes the reference pin, so both inputs have the same edge and delay. The
       halvers hang on the buffers' taps. The window's receivers take the PFD's ratio and its two delay
       resistors are equal. The pump, pulse, spur, reset noise and settling decks drive the PFD with the
       corner's buffered edge from sources; the static phase error, phase window and divider noise decks use
       the buffers themselves.
     - Rows at every corner from the ten-cycle runs: ``fb_edge`` (at most 50 ps): built, met (31.0, 44.7 and 22.4 ps at tt, ss and ff);
       ``edge_alternation`` (at most 0.3 ps, cubic trend removed): built, met (at most 0.069, 0.057 and 0.019 ps);
       ``edge_benches`` (the benches' edge within 20% of the measured one): built, met (0.3, 0.7 and 2.0%).
       ``settle_phase_offset`` and ``settle_in_window`` on the buffered edge: met (1.9, 9.6 and 0.1 ps, against 26.0, 20.1 and 26.0 ps with the old edges, ``inwin``
       high at every corner). The divider and PFD noise counts both buffers' switching nodes, and the model
       prints that share of the jitter as ``rj_divider_ps`` (0.193, 0.351 and 0.130 ps of 0.323, 0.454 and 0.251 ps at tt, ss and ff): built.
   * - H5
     - The review table and the README gave figures of earlier runs, and the logic bench's FAIL bound had
       moved from 30 to 34 µs without a word.
     - medium
     - Every figure in this table and in the README comes from the final CI run of this revision. The FAIL
       bound of the cases pump_off_6400, pump_off_6250, pump_off_6450 and manual_no_lock is 34 µs because
       the BIAS state grew from 150 to 350 ref/2 cycles (2 µs) when the varactor bias filter came in, and
       FAIL now comes at 30.5 to 31.5 µs (22.4 µs in manual mode) after ``en``.
     - Read at the next review.
   * - H6
     - ``make`` printed nothing for about ten minutes while the loop bench ran, and the layout script printed
       four KLayout warnings.
     - low
     - The command benches print each simulation as it starts and ends, with its time, and ``make`` shows
       these lines while ``signoff sim`` runs. The four warnings ("Box.destroy: already destroyed!") come
       from the kit's rfnmos PCell, which draws the varactor; a script that builds only that device prints
       them too. The kit is not edited, so they remain.
     - Read at the next review: built; the warnings stand.

Review of the pump's second cut
-------------------------------

The figures are from the CI run of this revision (the pump bench and the pfdcp deck on the schematic, the loop
bench on the extracted tank, the model on the blocks bench's parameters).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - H2
     - The pump's charge depended on the pulses before it: single pulses from rest delivered 0.4 to 0.7 of a
       slide's slope, the model's table joined the two, and its bandwidth at ss was probably below 6 MHz.
     - high
     - The pump's second cut: quartered sources (115 and 48 fF on the switched nodes), plates on their gates,
       a two-stage replica amplifier that settles within a reference period, and the up sources' leg and
       diode at 24 units for noise. The model's table comes from a stream of pulses over its whole span,
       with single pulses after ``hold`` for the first cycle after ``hold`` or ``cal``. The trim table was
       generated again from a tt blocks run, aimed at 8.7 MHz.
     - ``pump_memory`` (at most 5%): built, missed (5.8 and 10.4% at tt and ss, met at ff with 2.7%, with the
       pump's own capacitance read at the set point), pending with six records.
       ``pump_memory_lock`` (at most 5%, ±150 ps at the lock voltage): built, met (2.3, 2.9 and 1.7%).
       ``bandwidth_low`` and ``bandwidth_high`` with 10% of margin: met (6.91 to 10.45 MHz, the least margin
       13% at ss), ``phase_margin`` at least 55°: met (59.8° at ss). ``pump_gain`` and ``pump_loop_gain``:
       missed, pending, see P1. ``model_agreement``: missed (32.6, 61.2 and 63.4%, with the
       transistors' start given to the model), pending with seven records.
   * - H4
     - The pump-on-filter slide held C1, so vctrl ran R times the mean current away from its set point, down to
       0.279 V at ss and 0.30 V.
     - medium
     - An ideal sink on vctrl takes the pump's own current, low-passed over two periods, and a weak pull holds
       C1. ``pump_measure gain`` prints each window's mean vctrl.
     - ``pump_loop_gain_low`` and ``pump_loop_gain_high`` with each window's vctrl printed: built; every
       window's mean lies 0.8 to 1.4 mV above its set point at every corner and voltage.
   * - P1
     - A switched node under 3% of C2 can't be built on the up side.
     - high
     - The nodes are as small as the sources allow and are printed at every corner; the loss is carried by the
       model's table.
     - ``switched_up_ff`` and ``switched_down_ff``: 115 to 118 fF and 47 to 51 fF. ``pump_loop_gain_low``:
       missed (0.746, 0.798 and 0.713, at 0.85 V, where the tank puts 0.58 pF on vctrl), pending with four
       records; a plate on the dummy node met it at every corner but raised ``pump_loop_gain_high``, missed at
       tt and ff (1.102 and 1.127 at 0.30 V). ``pump_gain``: missed (0.830 to 1.182), pending with five
       records; the PFD's own share near zero is 1.09 to 1.11, because the late side's e and f have not
       settled when the reset comes. ``static_phase_error``: met (at most 29.8 ps, 30.9 ps over the mismatch
       samples, the PFD driven through its edge buffers).
   * - P2
     - A share of the largest change can't see a 20% gain error.
     - high
     - H1's figure, built in the fourth release.
     - ``model_agreement`` and the unit test loop_gain_error: built; the row is missed, see H2.
   * - P3
     - A replica that tracks vctrl within 0.5 mV needs about 1 GHz.
     - medium
     - The requirement is the residue at the next pulse. The amplifier is about 150 MHz in unity gain and is
       within 0.8 mV of its settled value 5 ns after an 11.5 fC kick at the ends of the range (hand runs). The
       pump's power at tt and 0.575 V is 0.93 mW, and the loop's 10.97 mW (10.44 mW in the previous release).
     - ``pump_memory``: missed, see H2. In a stream the dummy node still lags vctrl's relaxation by 2 to 3 mV
       at the next pulse.
   * - P4
     - The memory row would compare the pump at two control voltages.
     - medium
     - The slides hold the cycle-mean vctrl (H4), and each pulse after ``hold`` starts at the set point. The
       pump's own capacitance on vctrl is measured in the memory deck and its charge added back, because it
       sits inside the meter.
     - The memory row prints each point's charges and vctrls: the slide's lie 0.9 to 1.7 mV above the pulse's.
   * - P5
     - The new rows could push CI past 150 CPU-minutes.
     - medium
     - ±150 ps only at the loop bench's lock voltage from its slide; the pulses after ``hold`` take two periods
       with the correction of P4 instead of eight; the blocks bench's slide runs at 2 ps a cycle.
     - Each bench's CPU time is in the README. The product release merged the pump bench into the blocks bench,
       closed the charge tables with three far sizes and slid the pumps at 2 ps, and its final run took 172.6
       CPU-minutes. With the static phase error deck on the edge buffers and the bias block, a final run
       took 292.6 CPU-minutes and 51.4 minutes on a slower machine, over 150, and the final run of this
       revision, with the same benches, 130.2 CPU-minutes and 22.5 minutes, within 150.
   * - P6
     - The bias core can rest with both bipolars off, vref at 0.26 V and the pump reference at 4.2 µA (ff).
     - high
     - Start-up detector lengthened to 0.3/20 µm.
     - ``bias_restart``, ``pfd_pump_slope``: built, met.

