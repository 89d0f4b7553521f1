Design review
=============

The plan was reviewed before design by reading and hand calculation. The findings are kept here with the
test or run that covers each one and its state in this release. "Built" means the test exists and runs in
CI; "pending" means the part it needs is not built yet, and the case stands in ``signoff/pending``.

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
     - ``bench/pump_cal.sp`` with ``cal`` and ``hold`` asserted and fb 1% off, run by ``blocks`` at every
       corner as the row ``pump_cal_offset`` (under 5 mV): built. Logic bench case of the search with the
       real source resistance: pending, no logic yet.
   * - R2
     - A 0.14 V band step leaves too little room for drift after calibration at one temperature extreme.
     - high
     - The window monitor's inner thresholds (0.47 and 0.68 V) step the band once after acquisition.
     - Window monitor and its thresholds: ``bench/window.sp``, built. Drift rows of the model and the logic
       case of a search one band off: pending, no model or logic yet.
   * - R3
     - The search saturates at code 15 or never counts code 0, and raises FAIL on a band that would lock.
     - high
     - FAIL only when a step beyond code 0 or 15 is needed and vctrl is outside the outer thresholds.
     - Logic bench cases at 193.75 and 203.1 MHz on the ss and ff tables: pending, no logic yet.
   * - R4
     - Trim indexed by the band found gives 0.86 of the needed current at ss.
     - high
     - The trim table is indexed by the programmed output frequency.
     - Model bandwidth rows at 6.20 and 6.50 GHz targets: pending, no model yet.
   * - R5
     - A pump current copied from the beta multiplier moves Icp·R by 2.17:1 over temperature.
     - high
     - The bias block copies the buffered vref across an rppd of the filter's kind, so Icp·R follows vref.
     - ``bench/bias.sp`` at -40, 27 and 125 °C at the corner's supply, run by ``blocks`` at every corner as
       the row ``pump_current_spread`` (iref_cp times a filter rppd within ±3%): built. The pump's own
       mirror is not in that product. Model bandwidth rows at the crossings: pending.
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
     - Logic bench cases: pending, no logic yet.
   * - R9
     - A 250 µA trim ceiling leaves the low bands at 5.96 MHz of bandwidth.
     - medium
     - Trim 150 to 300 µA in 10 µA steps.
     - ``bench/pump_current.sp`` at codes 0 and 15, run by hand at tt (up current 156 and 311 µA,
       schematic): built, not in CI. Per-band bandwidth table of the model: pending.
   * - R10
     - The CI budget left out the serial chain and the fault copies.
     - medium
     - Every band's seven points in one deck, ``minutes`` on every bench, the loop bench measures only the
       band it locks in, and the fault is aimed at the short ``pfdcp`` deck.
     - The CPU and wall time of each bench, from the logs of a whole run, in the README: built.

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
     - Logic bench cases with small phase errors of both signs and with clock skew: pending, no logic yet.
   * - 2
     - Drift that the specification allows takes a locked vctrl past the outer thresholds, which the plan
       reports as loss of lock and may answer with a recalibration.
     - high
     - The outer thresholds only raise a drift flag while locked. Loss of lock comes from the phase samples
       and stopped clocks alone.
     - Lock flag checked in the model's drift runs: pending, no model or logic yet.
   * - 3
     - After drift the loop may sit 0.25 V from the centre, where the Kvco slope moves the bandwidth out of
       6 to 12 MHz while rows judged at one frequency still pass.
     - medium
     - Bandwidth and phase margin are judged at every locked vctrl of the drift runs, at both temperature
       extremes. The varactor's Kvco flatness is budgeted over 0.325 to 0.825 V.
     - The loop bench prints the slope spread of the lock band's fitted tuning curve over 0.325 to
       0.825 V (``kvco_spread_pct``). At tt it is 18.8% (schematic, band 9), against the ±10% that the
       plan budgets over the inner window, so the case holds. Model rows over drift: pending.
