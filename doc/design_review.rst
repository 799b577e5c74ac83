Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in
it, working only from the requirements and the plan. They worked concrete
cases by hand and reported faults they could show. The table keeps each fault
with its failing case, how serious it was, the fix, and the test or run in
this project that covers it. A second review of the plan added the cases C1 to
C4 further down.

Faults found in the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Part of Cx was driven in operation only, so calibration never saw
       its mismatch (2.0 fF at 3 sigma, 0.62% of full scale).
     - blocks offset_trim
     - Cx is driven the same way in both modes, the dummy pair equals the
       sensor, and the dummy's own mismatch is chopped every phase 1.
     - ``cal_mismatch`` (8 mismatch samples from a supply ramp). The model's
       offset sweep is not built yet.
   * - R2
     - Decision noise was budgeted at 0.05%; kT/C and OTA noise give about
       0.34% at 3 sigma over six samples.
     - blocks offset_trim
     - Six integrating cycles a trial, and the model must draw this noise.
       The second review's case C2 shows the figure is still 2.5 times low.
     - ``cint_noise`` gives the density (0.63 uV/rtHz at tt). The model row
       is not built yet.
   * - R3
     - Cd joined like Cp gives -(Cd/Ci) v(n-1) with the wrong sign, and the
       loop limit-cycles near 6 kHz.
     - blocks typ_mean
     - Cd is cross-coupled.
     - ``int_loop`` prints kp, a and ki with their signs from a known input
       sequence: +1.995, +0.852, +0.0204 at tt. ``loop`` typ_mean, 0.242 at
       tt.
   * - R4
     - d_cosim had no phase-1 input, so the search never ran in transistor
       runs.
     - blocks typ_mean, corner_mean, cal_mismatch
     - phi1 enters the logic through an adc_bridge with one threshold.
     - ``loop`` prints cal_done_cycle (60) and its measures fail when
       cal_done never rises. The reset test is not built yet.
   * - R5
     - The CPU budget was too small for 400 transistors over 400 cycles.
     - CI time
     - Budget 2.5 to 4 s a cycle, as few kit cells as the gating needs.
     - A 20-cycle run of the whole axis (306 transistors) took 5.5 s of CPU
       a cycle at tt with trapezoidal integration, before the long benches
       were finished. See the README for the loop run and CI wall times.
   * - R6
     - A 256-bit mean cannot resolve a 1% offset.
     - blocks cal_mismatch
     - cal_mismatch reads the residual at the charge integrator output, with
       the sensor clamped and feedback off, at 0.31% per fF.
     - ``cal_mismatch``. The model's agreement row is not built yet.
   * - R7
     - Settling ignored the loop integrator's load on the charge integrator.
     - blocks ota_settle
     - Ci = 0.25 pF, Cp = 0.5 pF, GBW of 40 MHz or more.
     - ``cint_settle`` with the loop integrator, comparator and trim array as
       load: 306 ns at fast_hot, 621 ns at slow_cold (open). At tt the deck
       stops at its operating point in the sign-off run (open); a block run
       earlier in development gave 459 ns.
   * - R8
     - The input common modes left no headroom for the tails at slow_cold.
     - degrades ota_settle and ota_pm
     - vcmc = 0.35 V, vcm = 0.70 V with NMOS input pairs, the PMOS pair in
       its own n-well.
     - ``cint_loop`` and ``int_loop`` print tail_margin_mv: 141 and 204 mV at
       slow_cold.
   * - R9
     - The trim plates fell to vss in phase 4 and moved v while it was held.
     - blocks offset_trim
     - Cx and the trim array move only between vrl and vrh in phases 1 and 2.
     - ``cint_settle`` prints dv34_mv at full trim code: 0.024 and 0.094 mV
       at slow_cold and fast_hot in the sign-off run, 0.018 mV at tt in a
       block run earlier in development.
   * - R10
     - After a 6 g, 2 ms shock the integral winds up and the output stays at
       full scale for about 1.8 ms.
     - degrades fall detection, no locked row
     - A clamp on the loop integrator output.
     - ``int_loop`` prints the clamp current in normal operation. The model's
       overload run is not built yet.
   * - R11
     - pgood can rise while the bias is still starting.
     - blocks offset at power-up
     - The search waits three phase-1 edges after pgood.
     - ``cal_mismatch`` starts from a 10 us supply ramp with pgood at 90% of
       vdd. ``bias_start`` shows the bias settles within 1 us of the supply.
   * - R12
     - The per-node virtual-ground error moves by 16 mV with capacitor
       corners.
     - blocks no_clip
     - The no_clip figure is the differential virtual-ground error.
     - ``loop`` vg_error_mv, differential, at the end of each transfer phase.
   * - R13
     - The trim range at cap bcs fell short; four slots plus gaps made
       6.748 us.
     - cosmetic
     - Range of +-104 fF nominal; the gaps sit inside the 1.667 us slots.
     - ``trim_steps``: 104.3 fF at tt and 94.4 fF at fast_hot; the bench
       clock keeps 6.667 us.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 50

   * - Id
     - Failing case
     - Status
     - Notes
   * - C1
     - Charge errors in the 5 fF integral branch shift the bitstream by
       q/Cs, and neither calibration nor any row sees them: 2 pA of
       leakage imbalance is 1% of full scale.
     - open, listed
     - Worked through as L6 below. ``int_charge`` measures the charge a
       cycle into Ci in both modes with v at zero. Cs now has minimum
       switches of its own, and the worst of eight mismatch samples is 0.91%
       at tt and 1.12% at fast_hot against 0.3%.
   * - C2
     - The decision noise term is 2.5 times low: 164 uV rms a sample on
       5.4 pF is 2.2 fF, and six samples at 3 sigma give 2.7 fF or 0.84% of
       full scale, taking the offset budget past 1%.
     - rejected
     - The arithmetic counts the summing-node capacitance twice, because
       ``cint_noise`` already refers its figure to a voltage in series with
       one 2 pF sense capacitor. The charge a sample is 2 pF x vn x
       sqrt(fs/2): with vn = 0.63 uV/rtHz and fs/2 = 75 kHz that is
       2 pF x 172.5 uV = 0.345 fC, or 0.86 fF of sense capacitance at
       vs = 0.40 V. Six samples give 0.86/sqrt(6) = 0.35 fF, and 3 sigma is
       1.05 fF, 0.33% of full scale at 0.31% per fF, as the plan had it. The
       model must still draw this noise and judge the worst offset over many
       seeds, and it is not built.
   * - C3
     - An ordinary sampled branch adds the Miller OTA offset to every cycle,
       so calibration trims v to that offset, not to zero.
     - answered
     - Cs and Cs_cal take their right plates between vcm and the same
       summing node, so both null at the same v and the Miller offset
       cancels. ``int_charge`` with eight mismatch samples at tt and
       fast_hot is the check that compares the two branches, and its
       misses are those of C1.
   * - C4
     - A clamp that only loads the output hides clipping from no_clip.
     - covered
     - The ``loop`` bench prints clamp_share_pct, the charge through the
       clamp after calibration a cycle against the 1.34 fC that the integral
       branch carries at full scale (5.2 fF x 258 mV), held under 1% by a row
       of the project's own configuration.

Review of the first whole axis
------------------------------

The first landing was reviewed by reading its netlists, benches and
waveforms and by a clean-clone run. Figures below are from the schematic,
with ``signoff sim signoff/ashcap.toml BENCH --corner CORNER`` unless the
README names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The 400-cycle loop stopped at slow_cold in cycle 181, ``cint_settle``
       failed its operating point at tt, and the ``int_loop`` transient
       stopped at tt.
     - blocks corner_mean, no_clip, ota_settle, int_pm
     - The bench sensor carries its moving charge on a linear capacitor
       through an F source instead of ``ddt()`` in a B source. The benches
       run at ngspice's default charge tolerance and start from a supply
       ramp with ``uic``. The comparator's latch tail is held between strobes
       and its integrating stage is current-limited.
     - ``cint_settle`` and ``int_loop`` run through at every corner
       (``int_loop`` now from nodesets, see the design notes). The
       whole-axis benches start from a 100 ns supply ramp in 5 ns segments,
       the comparator's set_n and reset_n carry 20 fF, and the bench clock
       has a corner in the middle of the edges of phi3 and phi4. In the
       sign-off run of this change the three 400-cycle loops and all eight
       cal_mismatch samples ran to their end.
   * - L2
     - The loop cost 40 to 65 min of CPU and the sign-off four to five
       CPU-hours.
     - blocks landing on a 2-core machine
     - Default charge tolerance, a 200 ns TMAX and ngspice's default trtol
       for the XSPICE bridges.
     - ``loop`` prints points_per_cycle and iterations_per_point, held by
       the rows loop_points (300, met with 268 to 285) and loop_iterations
       (4, open with 5.1 to 5.4). The CPU table is in the README.
   * - L3
     - ``int_loop`` measured a copy of the network with ideal bias currents.
     - int_pm unsupported at the corner ends
     - ``loop_integrator`` is split into ``int_switches`` and
       ``miller_ota``, and every block bench takes its bias from
       ``beta_bias``.
     - ``int_loop`` on the real cells: int_pm 67.0, 65.5 and 70.2 deg at tt,
       slow_cold and fast_hot.
   * - L4
     - The comparator gave mid-rail bits at the loop's solver settings, and
       its decision time was read before the latch split.
     - typ_mean and corner_mean could pass or fail on a solver artifact
     - A three-stage resistor-loaded preamplifier (gain 290, so 0.1 mV gives
       29 mV at the latch), a current-limited integrating stage, an output
       latch with no stack node, and p4d lengthened to 2.3 to 6.6 ns.
     - ``comparator`` at default tolerances prints midrail_bits,
       wrong_bits, unheld_bits, delay_ns and p4d_margin_ns (0, 0, 0, 1.2 to
       1.4 ns, 1.31 to 5.28 ns at the three corners). ``loop`` prints
       midrail_bits and bit_errors. The regenerative latch could rewrite the
       output latch at the falling strobe, so the output latch is now written
       only between the strobe and p4d, and the planted fault
       ``capture_window`` (the window left open) gave 83 unheld bits at tt.
       With 20 fF on set_n and reset_n it gives none, and it is listed as a
       miss in ``signoff/pending`` (see the design notes). The planted fault
       ``p4d_delay`` (the delay chain's load capacitors left out) gives
       margins of -0.47, -0.11 and -0.52 ns and fails comparator_margin.
   * - L5
     - The stator pull-downs leaked 1.5 nA each at fast_hot into the
       summing nodes in normal operation only.
     - blocks offset_trim at fast_hot
     - T-switches with the middle node held at vrl while off.
     - ``electrode_leak`` with eight mismatch samples at fast_hot. With the
       device currents counted (schematic): worst 0.0013% against 0.15%
       (2.7% before the fix). Read from the drift of v on the extracted
       netlist, which also counts the gate current of the switches that are
       on in phases 2 and 3: worst 0.106%.
   * - L6
     - The shared 2 um switches on the share node of Cs and Cs_cal left up
       to 2% of full scale a sample that calibration never sees.
     - blocks offset_trim
     - Minimum switches of its own for Cs, and a static select that keeps
       Cs_cal's switches off Ci outside calibration. What is left is the
       injection mismatch of the minimum switches (0.0075 fC rms), and only
       a larger Cs with Ci, Cp and Cd scaled would meet the row. That
       changes the loop filter and needs a design review first.
     - ``int_charge`` at every corner (met) and with eight mismatch samples
       at tt and fast_hot (open, worst 0.83% and 1.09% against 0.3% in the
       sign-off run of this change). The change of the loop filter is under
       design review.
   * - L7
     - The second review's case C2 counted the summing-node capacitance
       twice.
     - would fail offset_trim wrongly in a model
     - C2 is corrected above, 0.33% at 3 sigma.
     - The model draws 0.86 fF a sample at tt once it is built.
   * - L8
     - ``ota_settle`` was 621 ns at slow_cold, because v followed the loop
       integrator's slow summing-node recovery.
     - blocks ota_settle
     - A faster Miller OTA (15 uA tail, 16/2.5 um pair, 0.7 pF Cc, 24 uA a
       side in the output stage).
     - ``cint_settle``: 191, 261 and 126 ns at tt, slow_cold and fast_hot
       on the schematic, 194, 232 and 129 ns on the extracted charge
       integrator in the sign-off run of this change.

Calibration over the trim range
-------------------------------

``make cal-sweep`` calibrates the nominal circuit at tt with an offset
capacitor of -80, -40, 0, +40 and +80 fF at sp, driven like the rotor, and
reads the residual at the charge integrator after cal_done. In the run of
this change the residuals were -0.89, +0.08, -0.01, -1.03 and -1.33 LSB
(0.23, 0.02, 0.003, 0.26 and 0.34% of full scale). These were first taken
for design failures, against half an LSB. Case V5 below answers them. A plain
successive-approximation search truncates, so it leaves 0 to 1 LSB of the
offset's own sign plus the decision's offset over the calibration gain (about
0.35 LSB). The trim array's block run gives binary weights within 0.1%, and
the model's search on them leaves at most 1.0 LSB over the whole range, so the
array is not at fault. The model's offset sweep carries this term.

Review of the loop-filter scaling
---------------------------------

The integral branch's charge error (L6) misses its row, and scaling every
loop-integrator capacitor by four was proposed: Ci 1 pF, Cp 2 pF, Cd 1.7 pF,
Cs 20.8 fF and Cs_cal 3.4 pF, keeping kp, a, ki and the calibration gain. A
reviewer who had no part in the plan worked it by hand and with short runs
(``signoff sim``, one ngspice at a time) on a copy of commit 1948f88 with the
cells changed: V1 with the capacitors alone, V2 with the reset and Cs_cal
switches four times wider as well, V3 with only the reset switches wider. The
int_charge samples were the signoff-built decks run with mismatch seeds 2
and 8. We checked the arithmetic of each case below and accept them all, so
the change does not go ahead as proposed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Case
     - Severity
     - Fix
     - Run
   * - M1
     - In phase 2 v drives Cf(1 - beta), the CMFB capacitor, Cs and Cp,
       about 2.8 pF a side instead of 1.3 pF. With beta gm near 40 uS at
       slow_cold the time constant goes from 33 to 70 ns, and seven of them
       take 455 ns. ota_settle measured 458 ns at slow_cold and 363 ns at
       tt, against the 350 ns aim.
     - blocking
     - Twice the charge integrator's bias (323 ns at slow_cold), about
       0.18 mW more at tt.
     - ``cint_settle`` at slow_cold and tt, V2, and with 15 and 20 uA of
       bias
   * - M2
     - In reset the switch sees about 5 pF instead of 1.4 pF, so its pole
       falls from 33 to 9.5 MHz (3.4 kohm at slow_cold) against a loop
       crossover of 10 to 22 MHz. int_pm: 51.9 deg at slow_cold (V1), and
       51.5 and 51.1 deg at tt and fast_hot with the reset switches four
       times wider (V2).
     - blocking
     - Twice the Miller output-stage current and reset switches four times
       wider: 62.3, 66.6 and 62.2 deg.
     - ``int_loop`` at three corners, V1, V2 and V3, with and without the
       doubled output stage
   * - M3
     - The charge error fell by 1.65 to 5.9 times, not four. Two samples:
       tt 0.29 to 0.05% and 0.59 to 0.15%, fast_hot 0.10 to 0.06% and 0.55
       to 0.16 to 0.20%. Scaled, the worst fast_hot sample of the sign-off
       lands near 0.29 to 0.36% against 0.3%, and 3 sigma of the measured
       charge spread gives 0.36 to 0.43% at tt.
     - minor, blocking if the 8-sample run misses
     - Run the row's eight samples on the final cell first.
     - ``int_charge`` decks, seeds 2 and 8, tt and fast_hot
   * - M4
     - At fast_hot the off PMOS on each loop summing node leak about 30 pA
       (reset and select switches), 84 to 115 pA with wider switches. That
       charge sits at v as I T/Cs (39 mV now), so 1% of imbalance between
       the sides costs 0.15% of full scale. The kit's mismatch model does
       not vary it, so no row sees it.
     - minor, present today
     - Keep the Cs_cal switches at 2 um, put the reset PMOS in a well tied
       to vcm, and carry the term in the offset budget.
     - operating points at fast_hot of the summing nodes, by device
   * - M5
     - ota_pm holds: 92.1 deg at slow_cold with the 4x load (92.5 now).
     - none
     - none
     - ``cint_loop`` at slow_cold with the stand-in scaled
   * - M6
     - Calibration holds: gain over a trial 22.19 to 22.23, and the trim
       LSB is still 14.6 mV at y against 5 mV of comparator offset.
     - none
     - none
     - ``int_loop`` cal_gain, ``int_charge`` v_cal
   * - M7
     - kT/C of Cs is 1.79 mV rms a cycle at v now (0.90 mV at 4x), about
       1.6 uV/rtHz referred to the charge integrator's input, the largest
       electronic noise in band, and no budget line carries it.
     - minor for the budget
     - Add the Cs and Cs_cal kT/C terms to the noise budget and the model.
     - by hand
   * - M8
     - The clamp level rises (504 to 581 mV at tt), and clamp_share falls
       about four times with the larger integral charge.
     - minor
     - Keep the clamp devices; rerun the overload model.
     - ``int_loop`` y_clamp_mv
   * - M9
     - The loop integrator's MIM area grows from 2,690 to 10,790 um2.
     - minor
     - none
     - by hand, 1.5 fF/um2
   * - M10
     - Lead switches (3.5 ns with 1.7 pF), comparator levels and reset
       timing hold.
     - none
     - none
     - ``cint_settle`` dv34_mv, by hand
   * - M11
     - ``int_charge``, ``loop`` (the 1.34 fC of clamp_share), ``cint_loop``,
       ``cint_noise`` and ``cint_alone`` carry copies of the loop filter.
     - minor
     - Scale every copy with the cell.
     - by hand
   * - M12
     - A short between the two Cs plates that opens after phase 1 removes
       only the phase-1 part of the error: tt seed 2 went from 0.29 to
       0.15%, but seed 8 from 0.59 to 0.68%.
     - blocks this alternative
     - not used
     - ``int_charge`` decks, tt, seeds 2 and 8
   * - M13
     - Other timings, chopping the Cs connections, or a T-network after Cs
       leave e/Cs as it is.
     - none of them meets 0.3%
     - not used
     - by hand

The scaling can go ahead only with M1 and M2 fixed, which adds about 0.2 mW
at tt and reruns every charge-integrator bench, and with M3 checked on eight
samples first. That work is open, and int_charge_mismatch stays in
``signoff/pending`` with three recorded attempts: own minimum switches for Cs
(worst 0.83% at tt and 1.09% at fast_hot), the scaling (0.16 to 0.20% on the
worst of two fast_hot samples, failing int_pm), and the phase-1 short (0.68%
on one tt sample).

Review of the corners, mismatch and drawn core
----------------------------------------------

The landing that closed the corners and drew the charge integrator was
reviewed by reading its cells, benches and pending list, by a clean-clone run,
by whole-axis runs on the extracted core and by a 25-cycle CPU profile of the
loop deck. We worked the arithmetic of each case again before taking it, and
all six stand. For V1, kT/C on 5.15 fF at 300 K is 0.90 mV rms a sample, and
four samples (two a side, two sides) give 1.79 mV rms. White at one sample a
cycle over 0 to 75 kHz that is 6.5 uV/rtHz at v, and 1.8 uV/rtHz at the input
through the gain of 3.61. For V2, 83.7 uV rms times 9.24 is 0.77 mV at v, or
0.78 uV/rtHz at the input. For V3, 0.72/0.8 is 0.90, so 1.09% and 0.75% read
with the nominal gain are 1.21% and 0.83%. For V4, 1 pA for 6.667 us is
6.7 aC, 1.28 mV on 5.2 fF, 1.78 fF at 0.72 mV/fF and 0.55% of full scale,
against 16.7 aF and 0.005% for the same current into sp. For V5, one LSB plus
0.35 LSB at the cap wcs LSB of 0.90 fF is 1.2 fF, 0.38% of full scale. Figures
below come from ``signoff sim signoff/ashcap.toml BENCH --corner CORNER`` on
the extracted core unless the README names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The integral branch's 4kT/Cs (1.8 mV rms a cycle at v) is not shaped
       in band and was in no noise figure. It is 1.8 uV/rtHz at the input at
       tt, against 1.0.
     - blocks noise at every corner
     - Counted in full now. The circuit fix (an integral path that samples
       on 0.3 pF or more) waits for the rebuilt loop filter.
     - ``cint_noise`` prints vn_integral_uv, 1.81, 1.64 and 1.95 at tt,
       slow_cold and fast_hot, and adds it into vn_uv (2.07, 1.86, 2.23).
       The noise row is in ``signoff/pending``.
   * - V2
     - The reset-phase sample frozen on the CDS capacitors was given the
       sense phase's bandwidth, and a stand-in for Cs_cal loaded v.
     - blocks noise even with V1 fixed
     - ``.noise`` in the reset configuration, weighted by the offset gain the
       deck measures (9.26 at tt), and the real int_switches network on v.
       Band-limiting the reset phase waits for the rebuilt loop filter.
     - ``cint_noise`` prints vn_sense_uv 0.44 and vn_reset_uv 0.80 at tt.
       The review's 0.70 after the difference of phases 3 and 1 does not
       hold: in a transient at tt, 1 mV frozen at the OTA input in phase 1
       moved v at the end of phase 3 by -8.12 mV and the difference by
       -9.12 mV, so the difference carries the whole offset gain.
       A kit RC in the same deck checks the fold-over arithmetic
       (ktc_check_ratio 0.996, row noise_ktc_check).
   * - V3
     - Offsets in % of full scale used the nominal 0.8 mV/fF.
     - understated offsets by 10%
     - ``int_charge``, ``cal_mismatch`` and ``electrode_leak`` measure the
       C-V gain in the same deck and print it as gain_mv_per_ff.
     - 0.709 to 0.722 mV/fF at tt in those benches, and the model takes
       cv_gain_mv_per_ff from its own block run.
   * - V4
     - Leakage into the loop integrator's summing nodes counts through Cs,
       107 times the weight of the same current into sp, and no mismatch
       row sees its imbalance.
     - threatens offset_trim at fast_hot
     - ``sum_leak`` prints each part of the leakage (the Miller OTA's gate
       current and the switches' junction leakage) and the offset of a
       stated 10% imbalance of each. Moving the switches off the node waits
       for the rebuilt loop filter.
     - ``sum_leak``: 0.45% of full scale at tt and 2.9% at fast_hot. The
       30 pA a node at fast_hot is two opposing parts, the Miller OTA's gate
       current (40.9 pA out) and the switches' junction leakage (30.4 pA in),
       so moving the switches removes only the smaller part. The model
       carries it, 0.68% and 3.03% alone.
   * - V5
     - A plain search truncates, leaving 0 to 1 LSB plus the decision's
       offset over the calibration gain, so half an LSB was wrong and the
       calibration sweep's 1.03 and 1.33 LSB are what the search does.
     - the trim line of the budget rises to 0.40%
     - Carried in the budget and in the model, which runs the real search on
       the trim array's measured weights.
     - ``model_trim`` (row trim_residual): 0.99, 1.00 and 0.98 LSB at tt,
       slow_cold and fast_hot, every 0.5 fF from -80 to +80 fF. The
       planted fault ``trim_bridge`` gives 4.2 LSB.
   * - V6
     - The sign-off sums about 324 CPU-min, and a 2-core CI machine could not
       land a change.
     - blocks landing on a 2-core machine
     - The project's own extraction with fingers merged by ``m`` and dummies
       dropped (``layout/extract.tcl``), 1.4 times faster on a 25-cycle
       window with the same bits. The int_charge deck runs 9 cycles instead
       of 26. The whole axis stays on Magic's extraction, because the
       400-cycle loop on the merged netlist stopped in the solver at
       fast_hot.
     - The README's CPU table. The bar is not met, and ``cpu_budget`` is in
       ``signoff/pending``.
