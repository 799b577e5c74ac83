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
     - The branch is 5.2 fF. Its per-cycle charge error with mismatch and
       leakage at each corner has not been simulated, and the model that
       must carry it is not built.
   * - C2
     - The decision noise term is 2.5 times low: 164 uV rms a sample on
       5.4 pF is 2.2 fF, and six samples at 3 sigma give 2.7 fF or 0.84% of
       full scale, taking the offset budget past 1%.
     - open, listed
     - The arithmetic holds for the plan. With the measured 0.63 uV/rtHz the
       term is about 0.85%. The model must judge the worst offset over many
       seeds; it is not built.
   * - C3
     - An ordinary sampled branch adds the Miller OTA offset to every cycle,
       so calibration trims v to that offset, not to zero.
     - open, listed
     - Cs and Cs_cal here share one structure (left plate on v, right plate
       between vcm and the summing node), so both null at the same v and the
       bitstream stays right, but v itself carries the Miller offset (about
       1 mV rms) and cal_mismatch reads it. No check yet compares the two
       branches under mismatch.
   * - C4
     - A clamp that only loads the output hides clipping from no_clip.
     - open, listed
     - The loop bench does not yet measure the charge through the clamp after
       calibration.
