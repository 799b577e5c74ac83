Real-number model
=================

``model/axis_model.sv`` is a SystemVerilog model of one axis in real numbers,
run in Icarus (``iverilog -g2012``). It holds the bench sensor, the charge
integrator, the trim array, the loop integrator and the comparator, and it
instantiates ``rtl/sar_calibration.sv`` unchanged, clocked by phase 1, so every
model run calibrates with the real search. Its figures come from block runs of
one corner through a parameter file, ``params.txt``.

Each phase has its own process. It moves the proof mass through its 1.667 us
slot with the electrode voltages of that phase and then does what the circuit
does at the end of the phase.

.. list-table::
   :header-rows: 1

   * - Phase
     - Electrodes (normal operation)
     - At the end of the phase
   * - 1
     - no voltage
     - v back to zero, the search's new trim, cal, chop and int_reset taken
   * - 2
     - 0.40 V on both sides (rotor at vrh, stators at vrl)
     -
   * - 3
     - the same
     - v from the sense capacitors and every charge term, y, the comparator's decision
   * - 4
     - the bit's stator at vfb for pulse_us from 40 ns into the slot, rotor at vss
     - Cd takes v

In calibration the electrodes are parked, so no force acts, and the
charge integrator sees the dummy pair in place of the sensor.

Equations
---------

The sensor is the bench's: m = 5 ug, k = 0.79 N/m, b = 63 uN.s/m, C0 = 2 pF a
side over a 2 um gap, C = C0 d0/(d0 -+ x) and an electrostatic force of
0.5 C0 d0 V^2/(d0 -+ x)^2 on each electrode. x is positive toward stator_top,
and a positive acceleration pushes the mass toward stator_bottom. The end stops
sit at 1.8 um, as in ``benches/sensor.spice``, and stop the mass without a bounce.
The mass-spring-damper is stepped exactly over each step with the force held
from its start, one step a phase (the part of phase 4 before the pulse and the
pulse itself are one step each). Eight steps a phase give the same bit means.

The charge integrator inverts, so that

  v = -cv_gain x (C_top - C_bottom + offset + trim + leakage + noise)

in normal operation, clipped at its linear range of 300 fF. In calibration the
dummy pair's difference replaces the sense capacitors, and its sign follows
``chop``. The electrode leakage (``leak_sp_ff``) flows in normal operation only.
The trim array adds its measured bit weights, ``trim_n_*`` with t7 = 1, which
joins the array to sp (positive, sp less sn), or ``trim_p_*`` with t7 = 0, the
array on sn (negative).

The loop integrator gives

  y(n) = y_offset - kp (v(n) - a v(n-1)) - ki sum v - sum q/Ci

with the calibration branch adding (cal_gain - kp)/6 a cycle to ki, so that a
reset and six cycles of constant v give cal_gain. A reset holds y at its
offset and leaves Cd's charge so that y starts from its offset again. q is the
charge a cycle into Ci from the integral branch's switches and the summing-node
leakage. The clamp holds y at plus or minus clamp_mv and takes the excess charge
off Ci. The comparator gives 1 for y below comp_offset_mv, with the hysteresis
centred on it.

Every ``cint_noise`` term is drawn once a cycle as 2 pF x vn x sqrt(fs/2) of
charge, 0.86 fF for 0.63 uV/rtHz, with ``$dist_normal`` and a fixed seed for
each term and run. The sense, reset and summing-node terms enter at the input.
The integral branch's 4kT/Cs term enters only the integral path.

Mismatch terms
--------------

The dummy pair's mismatch is set at 3 sigma of either sign. The integral
branch's charge error (``int_q_sigma_fc``) and the summing-node leakage at its
stated imbalance are set at 3 sigma and at their worst sign, which is chosen in
each run when calibration ends: a charge q into Ci settles at q/Cs at v, that is
-q/(Cs x gain) of sense capacitance, so the worst q has the sign opposite to the
residual that the search left. The leakage also flows in calibration, where the
search nulls q/(Cs + Cs_cal) of it, so normal operation carries
q Cs_cal/(Cs + Cs_cal) of it, the same referral as ``int_q_sigma_fc``.

Runs
----

``scripts/model_run.tcl PARAMS --mode MODE`` compiles the model, writes a run
list, runs it in up to two Icarus processes and prints ``name = number``
figures. ``scripts/model_bench.tcl`` first runs the block decks of the corner
that signoff set up, which write ``params.txt``.

.. list-table::
   :header-rows: 1

   * - Mode
     - Runs
     - Figures
   * - bench
     - 17 offsets from -80 to +80 fF, both dummy signs, 20 seeds, every term on,
       2048 bits after 32 cycles; the same offsets with the trim held at code
       zero; each term alone at 9 offsets; calibration alone every 0.5 fF; 2^16
       bits at each of 0.11, 0.37, 0.73 and 1.13 g without electronic noise
     - offset_max_pct, offset_worst_ff, offset_before_pct, cal_cycles,
       residual_max_lsb, pct_per_ff, term_*_pct, ntf_error_db
   * - trim
     - calibration alone every 0.5 fF from -80 to +80 fF with electronic noise,
       the dummy mismatch and the offsets behind the charge integrator off
     - residual_max_lsb, cal_cycles
   * - loop
     - the loop testbench's run: +0.5 g from power-good, 400 cycles, no mismatch,
       no electronic noise
     - model_mean256 (cycles 144 to 399 of the testbench), model_cal_cycles
   * - sweep
     - -2 to +2 g in 0.25 g steps, 4096 bits each, and a 6 g shock of 2 ms
     - sweep_error_max_fs, overload_recovery_us, files sweep.txt and overload.txt
   * - ntf
     - the noise transfer runs of the bench mode alone
     - ntf_error_db

A traced run writes one line a cycle to LABEL.txt in the run folder (cycle,
bit, v in mV, y in mV, x in nm, cal, cal_done, trim code, acceleration in g),
for example ``loop.txt`` and ``overload.txt``.

A mean over 2048 bits of plus or minus one moves in steps of 0.098% of full
scale. The residual is the offset that calibration leaves at the charge
integrator with the mass at centre, in trim LSB (the array's range over 254).
The overload recovery counts from the end of the shock to the first cycle from
which every 64-bit running mean lies within 0.1 of full scale of zero.

The noise transfer check follows "Design and noise analysis of a sigma-delta
capacitive micromachined accelerometer", Section 3.3.
``scripts/model_spectra.py`` fits the comparator gain to the run by least
squares, builds the loop gain from the sensor (its mean electrostatic
softening included, the force of cycle n reaching x at the end of phase 3 of
cycle n + 1), the lead compensator and the C-V gain, and compares the white
quantisation error through 1/(1 + L) with the bitstream's Welch spectrum (Hann
window, 16384-bit segments, half overlapping) from the first bin above DC to
500 Hz. Each of the four inputs gets its own comparator gain, and the powers are
summed over them, because one steady input makes its own tones.

Tests
-----

``tclsh tests/test_model_run.tcl`` checks the driver's parsing and figures,
the refusal of missing and garbled inputs, the closed loop against the
full-scale force balance, and the model's physics against hand answers
(``model/axis_model_check.sv``: the static displacement under 1 g, the 2.0 kHz
resonance, 2 fF/nm, 98.07 nN at full scale, the noise sample and the trim codes).
``python3 tests/test_spectra.py`` checks the spectra.
