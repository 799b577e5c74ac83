Design notes
============

Each entry is a failure met while building ashcap, with its cause and the fix.
Runs named here are ``signoff sim signoff/ashcap.toml BENCH --corner CORNER``
unless another command is given.

Calibration logic saw two clock edges per phase-1 edge
------------------------------------------------------

In the first d_cosim run the search finished after 49 cycles instead of 60.
The input adc_bridge had in_low = 0.4 V and in_high = 0.8 V, and it gives X
while phi1 is between them, so Icarus saw 0, X, 1 on every rising edge and the
logic counted two positive edges. The bridge now has one threshold at vdd/2,
and the search finishes 60 cycles after pgood as intended (checked with a
stand-alone ngspice deck driving the bridge from a 150 kHz pulse).

Sensor operating point
----------------------

The first sensor model integrated position and velocity on capacitors with
no DC path and needed ``.ic`` on both states. The whole-axis transient then
stopped at 3 ns with "timestep too small". The mechanics are now the
electrical analogue (mass as a capacitor, damper as a resistor, spring as an
inductor whose current gives the displacement), so the operating point is the
static displacement itself and no ``.ic`` is needed. A 2 g bench with a
quarter-period pulse at 0.886 V holds the mass within 0.1 nm of centre, as the
full-scale force balance predicts.

Comparisons in ngspice control blocks
-------------------------------------

``let bits[k] = v > 0.5`` redirected the output of ``let`` to a file named
``0.5`` and stored the voltage itself. Control blocks use ``gt`` and ``lt``.

Wide single fingers in the kit model
------------------------------------

A 72 um single-finger NMOS carried 0.16 uA where 60 uA was expected, and a
32 um single-finger PMOS mirror gave 5.5 uA instead of about 18 uA. The kit
model's current per micrometre falls for very wide fingers. Every device now
uses fingers of a few micrometres with the junction areas of the kit's
multi-finger layout, and mirror ratios are set by the finger count at one
finger width.

Charge-integrator OTA gain
--------------------------

The first folded cascode had 42 dB of gain, because the 0.35 V output common
mode leaves the NMOS stack little voltage and the kit's NMOS has an Early
voltage of only 1 to 2 V at short length. Long current sinks on a fixed bias,
the CMFB moved to the top PMOS sources and a replica bias for the NMOS
cascodes bring it to about 48 dB, a gain error of 2 to 5% that the loop and
the calibration both absorb.

v moved in phase 4 at fast_hot
------------------------------

The electrode switch between stator and summing node leaked 1.5 nA at 85 C
while its stator sat at vss in phase 4, and v drifted 5 mV while it was
supposed to hold. The stators are now cut from the electrode nodes in phase 4
by their own switches and the electrode nodes are held at vrl, so the change
of v from the end of phase 3 to the end of phase 4 is under 0.1 mV
(``cint_settle``, dv34_mv, all three corners).

Settling with the loop integrator as load
-----------------------------------------

With the loop integrator as the real load, the charge integrator first settled
in 535 to 680 ns. The integrator's summing node jumps by 45 to 55 mV at the
sense step and recovers slowly, and v follows that tail. A larger cint_ota tail
(60 to 90 uA) and CDS capacitor (1 to 1.5 pF) brought tt to 462 ns. At
slow_cold the bias current drops to about 6 uA and settling was still 618 ns,
until the Miller OTA was made faster (see below).

Switch resistance at slow_cold
------------------------------

The CDS switches measured 6 kOhm at 0.47 V and the vrh switches 2.1 kOhm at
slow_cold, over the 2 kOhm budget. Both were widened; every switch is now at
or under 1.6 kOhm at the level it passes.

AC operating points of switched-capacitor benches
-------------------------------------------------

The AC benches of the charge integrator failed their operating point because
the CMFB, trim and integrator nodes float in any static phase. The benches
give those nodes a DC path with 1 kH chokes, a common-mode servo and 1 GOhm
shunts, and hold the trim and CMFB sample capacitors in a phase that connects
them.

Beta-multiplier mirror ratio and start-up
-----------------------------------------

The ib_cint output came out 5.4 times the core current instead of 4, because
the NMOS in weak inversion has a large output conductance. A 2/8 um NMOS at
higher overdrive brings the ratio within 3%. At slow_cold the start-up device
stayed on because its small sense transistor could not beat the pull-up at
-40 C; the sense device is now a copy of the core NMOS and the pull-up is
0.2 uA. Without the start-up device the bias rests at 18 pA on a 1 ms ramp at
slow_cold, so it is needed.

Trim array
----------

With a 2.06 um bridge capacitor every eighth code stepped 1.055 LSB, because
of the 1.3 fF of wiring on the bridge node; 2.07 um brings every step within
0.995 to 1.001 LSB at tt. The 0.5 um sign switches let 30 pA of gate
tunnelling into the summing nodes at fast_hot, so they are 0.3 um wide. The
first trim bench integrated the holding current after the run, which does not
follow the solver's own steps and showed steps of 0.37 to 1.49 LSB. It now
copies the holding current onto a 1 pF meter capacitor, which counts the
charge exactly.

Solver stops on phase-4 edges
-----------------------------

Whole-axis transients stopped with "timestep too small" 1 to 3 ns into a
phase-4 edge, at different cycles for different options, with gear and with
trapezoidal integration. The reported trouble nodes were the inner nodes of
the kit's delay cells that made p4d. Those cells are replaced by four loaded
inverters, and the benches ran with ``rshunt`` (1e12 ohm from every node to
ground, 0.7 pA at 0.7 V) because capacitor plates float in phases 3 and 4, and
``chgtol=1e-16``. That tolerance only hid the stops by shrinking every step
and doubled the time points, and it is gone (see the sensor and comparator
notes below).

Miller OTA headroom and start-up
--------------------------------

A 48 um single-finger PMOS needed about 0.2 V more source-gate voltage than
the same width in eight fingers, so the Miller OTA's input pair went into
triode at slow_cold and its gain fell to 31 to 52 dB. Fingers of 5 um or less
and an input pair near W/L = 1 give 62 to 63 dB. With unity feedback at
slow_cold the operating point also had both outputs at 0 V and the whole OTA
off; 0.1 uA bleeders on the first-stage outputs prevent that state. The CMFB
reference halves drained straight to vdd and left the output common mode 30
to 47 mV high; a diode on the reference side and 3 uA tails fix it.

Loop-integrator clamp leakage
-----------------------------

A cross-gated short NMOS clamp leaked 67 pA at 50 mV of y at fast_hot, so the
integrator lost 3.5% of its state every cycle, more than ki itself. The clamp
is now two long, narrow PMOS devices, which conduct 4 pA there in normal
operation (``int_loop``, clamp_pa).

Comparator in the simulator
---------------------------

The first comparator (a preamplifier of gain 12 with cross-coupled loads, a
double-tail latch and a set-reset latch of kit NOR gates) needed reltol =
1e-4. At the loop's own settings the solver crossed the strobe in one step
of about 1.2 ns, because the truncation-error control does not see the
latch's femtofarad nodes at the default charge tolerance. fn and fp
discharged completely inside that step, so the latch had no input left and
stayed on its balanced point, or jumped in one coarse step. The NOR latch
also stopped the solver on the falling strobe through the floating inner
node of its PMOS stack, and the cross-coupled loads gave 1.5 to 1.95 mV of
hysteresis once y swung in phase 4.

The comparator now has three resistor-loaded preamplifier stages (gain 290,
so 0.1 mV gives 29 mV at the latch, with no positive feedback and 0.15 mV of
hysteresis or less), an integrating stage whose tail is a 5 uA mirror that
stays on between strobes, so fn and fp take about 3 ns to fall and the
solver lands points while they differ, and an output latch built from single
devices with no stack node. A faster latch (half-width pull-downs) cut the
delay to 0.3 to 0.5 ns but stuck at 0.7 V on both sides at fast_hot, because
set and reset rose together inside one step, so the equal widths stay. A
strobe-switched tail floated between strobes and kept the level left by the
phase-4 swing at -40 C (0.8 mV of hysteresis), and its mirror drain rang
under the trapezoidal method into ib_cmp until a 50 kOhm and 50 fF filter was
put on the mirror gate.

p4d after the decision
----------------------

The new comparator decides 1.0 to 1.4 ns after the strobe at every corner,
because a bias current sets that time, while the four-inverter chain that
made p4d gave only 0.5 to 1.3 ns. p4d would have steered the stators with the
old bit. Each of the first three inverters now drives a 240 fF MIM
capacitor, and p4d trails p4 by about 2.3, 3.6 and 6.6 ns at fast_hot, tt and
slow_cold. The feedback pulse is a few ns shorter, which moves the full-scale
force by 0.2% at most.

Strobe kick on the bias lines
-----------------------------

With p4d lengthened, the comparator bench stopped with "timestep too small"
at tt and fast_hot on nodes kick and gn of beta_bias. Each strobe kicks
ib_cmp, and the beta multiplier's gn and gp lines sit at 2.5 uA on long
devices. A 1 pF MIM capacitor on gn and on gp and 100 fF on kick hold them
across a strobe. The bias now starts in 1.8, 2.5 and 1.5 us on a 1 us ramp at
tt, slow_cold and fast_hot.

Sense charge of the bench sensor
--------------------------------

The sensor's gap-dependent charge was a ``ddt()`` inside a B source. Once
the mass moved it cost about 45 Newton iterations a time point under the
trapezoidal method, and it read C(x) 0.5% high with the mass 62 nm off
centre. The moving part of each capacitance is now carried as a voltage
(C(x) - C0) V / C0 on an auxiliary node, a linear C0 from that node through a
0 V source carries the derivative of that charge, and an F source passes the
same current from stator to rotor. It reads C(x) to 1e-5, keeps the 2 g
balance with a quarter-period pulse at 0.886 V, and normal cycles take about
5.5 iterations a point.

Start-up of the whole-axis benches
----------------------------------

With the supply already up, the whole-axis operating point failed at tt and
slow_cold even with rshunt, so the whole-axis benches start from a supply ramp
with ``uic`` and the phases start one cycle later (the ramp is now 100 ns, see
the whole-axis stops below). pgood must rise after a phi1 edge, because that
edge resets the calibration logic. With pgood before the first phi1 edge the
logic stayed unknown and never calibrated.

Where the time points go
------------------------

The eight clock edges of a cycle take 16 to 33 points and 90 to 190 Newton
iterations each, about 75% of the points and 85% of the iterations, with 4 to
9 rejected steps an edge. ngspice cuts trtol to 1 when XSPICE code models are
present, and the d_cosim bridges then doubled the points (476 against about
210 a cycle), so the benches set ``xtrtol`` back to 7, the default of trtol.
Splitting each clock ramp into four breakpoints cut the iterations to 4.1 to
4.3 a point but raised the points to 340 a cycle. One corner in the middle of
the edges of phi3 and phi4 is what the bench clock keeps (see the whole-axis
stops below).

Operating point of the settling bench
-------------------------------------

``cint_settle`` failed its DC operating point at tt. The switched network
has no defined operating point, because most switched nodes float in every
static phase, and the Newton solution diverged on every node (phi1 was only
the first in the list). The bench now starts from a 0.5 us supply ramp with
``uic``. The ramp lies inside the first phase 1, so p1 resets the trim array's
arm latch before it is used, and the comparator's output latch is written at
the first strobe, five cycles before the measured one. ``int_loop`` and
``int_charge`` also start from zero with ``uic``.

Comparator latch tail between strobes
-------------------------------------

With the default charge tolerance, transients stopped on edges of phase 4
(slow_cold at 33.3 us, fast_hot at 26.7 us in ``cint_settle``) and ran through
with the comparator removed. The latch tail node ``ltail`` floated near 0.2 V
between strobes and was slammed by the 2 um PMOS tail at each strobe. An NMOS
(xmlhold) now holds it low while the strobe is low, and ``cint_settle`` runs
through at every corner.

Settling limited by the loop integrator
---------------------------------------

At slow_cold the error of v tracked about 0.11 times the loop integrator's
summing-node difference, which recovered with a time constant of 138 ns set
by gm1/Cc of the Miller OTA (35 uS on 1.1 pF), because the current through Cp
needs an input error at the charge integrator. The Miller OTA now has a 15 uA
tail, a 16/2.5 um input pair (the same 40 um2 of gate), 0.7 pF of Cc and
24 uA a side in its output stage. The time constant is near 70 ns, and
``cint_settle`` gives 191, 261 and 126 ns at tt, slow_cold and fast_hot. The
OTA draws 34 uA more at tt. We did not flatten the bias over temperature
because a weak-inversion beta multiplier would raise the slow_cold current by
only about 13%.

Charge injection into the integral branch
-----------------------------------------

Cs (5.2 fF) shared its 2 um PMOS switches with Cs_cal, and their injection
mismatch left 0.5 to 2% of full scale a sample that calibration never sees
(``int_charge``, three mismatch samples at tt). Cs now has minimum switches of
its own (0.15/0.13 um), and Cs_cal has a static select on the summing-node
side, so its switches stay off Ci outside calibration. What is left is about
0.0075 fC rms of differential charge a cycle, the injection mismatch of the
two minimum switches that open on Cs at the ends of phases 1 and 3, and it
still gives up to 0.9% of full scale at tt and 1.1% at fast_hot over eight
samples. The charge does not depend on Cs: with every loop-filter capacitor
scaled by four (an unreviewed trial on one sample) the same 0.0073 fC gave
0.14% instead of 0.54%. That fix changes the loop filter and waits for a
design review, so the row stays open.

Stator pull-down leakage
------------------------

An off 2 um NMOS pull-down with 0.25 V across it drew 5.3 fC a cycle from each
summing node at fast_hot in phases 2 and 3, and its mismatch gave up to 2.7%
of full scale over eight samples (``electrode_leak``). Each pull-down is now a
T-switch whose middle node is held at vrl while it is off. The 0.14 fC a side
that is left is junction leakage of the vfb PMOS, which the kit model draws
without mismatch, and the stator still reaches vss or vfb within 24 ns.

Once the charge integrator was drawn, the bench could no longer count the
current of single devices, because the extracted netlist renumbers them. It
now reads the drift of vp - vn in the quiet part of phases 2, 3 and 4, takes
out the phase-4 drift (the electrodes are cut from sp and sn then), and refers
the rest to charge with a 4 fC step injected after everything else is
measured. A 5 GOhm test resistor from stator_top to ground was read within
1.2% at fast_hot and 0.5% at tt and slow_cold. The new figure is larger than
the old one (worst 0.106% of full scale over eight fast_hot samples on the
extracted netlist, against 0.0015%), because it also counts the gate current
of the switches that are on in phases 2 and 3 (the electrode switches and the
stator link, 150 to 320 pA each at fast_hot), which the device list never
held. It is still inside the row's 0.15%.

Whole-axis stops
----------------

The 400-cycle loop and the cal_mismatch samples stopped with "timestep too
small" at different cycles for any change of step history. The node that
ngspice names is only the first one in its list (phi1 and vcm were named, and
neither was involved), so each stop was traced by logging every Newton iterate
of the kit's MOS devices from the last good time point on.

The kit's MOS model, loaded through OSDI, has no voltage limiting. ngspice's
transient Newton loop runs up to 100 iterations whatever itl4 says (runs with
itl4 = 30 and 100 were identical to the default), and when a step fails, the
retry at an eighth of the step starts from the last iterate rather than from
the last good point. An iteration that cycles for 100 iterations can wander
off to kilovolts and then to NaN, and from NaN no step size converges. Every
step thrown away after 100 iterations is therefore a possible stop. Four
causes were found and fixed.

- In ``trim_steps`` at fs the trim array's arm latch flipped in 0.4 ns inside
  a 1.15 ns step. 100 fF MIM loads on armed and armedb spread the flip over
  about 2 ns and 17 steps, and the same bench ran through in 10 of 10
  step-history variants (3 of 6 before).
- When p4d closes the comparator's capture window, set_n or reset_n rises
  while the stack node of its NAND gate floats. The iteration cycled with a
  period of six iterations between set_n and the stack nodes of the set and
  hold gates in every step of 0.35 ns or more, once a cycle. The first stop
  of cal_mismatch sample 7, at 11.7 us, was this edge. 20 fF MIM on set_n and
  reset_n spread the edge over several points.
- On the rising edge of phase 4 the solver took a 2 ns step from the start of
  the 5 ns edge across the point where the phase buffers switch, and the
  iteration cycled between electrode_reset and the stack node of its NAND
  gate. The bench clock now draws phi3 and phi4 with a corner in the middle
  of each edge. The ramp is the same, but the corner is a breakpoint, so a time
  point falls where the buffers switch.
- The supply ramp. With ramps of 0.5 and 2 us, every gate of the axis wakes up
  near vdd = 0.4 V within one step of up to 200 ns, and the runs stopped at
  0.16 to 0.9 us at slow_cold. A plain 100 ns ramp ran through 26 start-up
  decks, but stopped at slow_cold in an 8 ns step near 0.77 V once the step
  history had moved. The ramp is now drawn in 5 ns segments of the same slope,
  and the supply source drives vdd directly, because a ramp through a 1 ohm
  source resistance stopped at tt as well.

Over cycles 16 to 22 of a 24-cycle loop run at tt, counted from the iterate
log, the steps thrown away after 100 iterations went from 14 (one a cycle on
the set_n edge, one a cycle on the rising edge of phase 4, and one on the
rising edge of phase 3) to 8 with the set_n loads, and to none with the
corners on phi3 and phi4 as well.

With the default charge tolerance (1e-14 C), a node of a few femtofarads that
moves a full volt in one step stays under the truncation test, and the
comparator's output latch once flipped that way in a 0.94 ns step across the
rising edge of phase 4. A tenth of that tolerance took 318 time points and 5.9
iterations a point over the first 30 cycles at tt, against 237 and 6.7 at the
default, and the fast_hot loop still stopped in cycle 302, so the benches stay
at the default.

We also tried ngspice's cshunt option, 1 fF from every node to ground. All
eight cal_mismatch samples and the fast_hot loop ran through, but the tt loop
still stopped in cycle 165, the slow_cold loop stopped in the supply ramp, and
the capacitor on the bottom plate of Cs moved the integral branch's charge
error by 0.24% of full scale (``int_charge`` at fast_hot, mismatch sample 1,
0.99 to 0.75%). That is far more than the 0.05% a solver aid may move the
mean, so it is not used.

With these fixes the sign-off run of this change (``signoff run
signoff/ashcap.toml``, extracted charge integrator) ran every whole-axis
transient to its end: the three 400-cycle loops and all eight cal_mismatch
samples. The loops take 280, 268 and 285 points a cycle at tt, slow_cold and
fast_hot, and 5.1 to 5.4 Newton iterations a point (see below).

Operating points of int_loop
----------------------------

The 21 AC operating points of ``int_loop`` were found by gmin and source
stepping from zero, with the whole netlist, the comparators' bistable output
latches included, solved at every point. At sf the stepping diverged to NaN in
several switch states, and with the present comparator it failed at slow_cold
too. A 5 us settling run in reset, with the bench clock held off, now gives
every node that no source fixes a starting value, and each operating point
starts from these as nodesets and converges without stepping. The phase
margins are unchanged and the bench takes about a third of its old CPU time.
The nodeset list names inner nodes of comparator and phase_logic, so it must
be written again when those cells change.

Newton iterations a time point
------------------------------

The budget of 4 iterations a point is not met. The eight clock edges of a
cycle take 85% of the iterations, with 4 to 9 rejected steps each. Over the
first 30 cycles at tt, unless a row says otherwise, we measured:

.. list-table::
   :header-rows: 1

   * - Run
     - Points a cycle
     - Iterations a point
   * - default tolerances, 5 ns bench edges
     - 237
     - 6.7
   * - each edge split into four breakpoints (earlier run, 400 cycles)
     - 340
     - 4.1 to 4.3
   * - method = gear
     - 343
     - 7.2
   * - chgtol = 1e-15
     - 318
     - 5.9
   * - 1 ns bench edges
     - 250
     - 5.4
   * - 0.2 ns bench edges
     - 285
     - 4.5
   * - 20 fF on set_n and reset_n (24-cycle run)
     - 232
     - 5.9
   * - and a corner in the middle of every phase edge (24-cycle run)
     - 308
     - 4.6
   * - the same with a 400 ns maximum step (24-cycle run)
     - 297
     - 4.7
   * - corners on the edges of phi3 and phi4 only, as kept (24-cycle run)
     - 270
     - 4.9
   * - as kept, 400-cycle runs at tt, slow_cold and fast_hot
     - 280, 268, 285
     - 5.1, 5.4, 5.1

Only the edge breakpoints come near the iteration budget, and they break the
point budget. Faster bench edges help, but the clock's 5 ns edges belong to
the bench's definition of the phases, so they stay. ngspice's convergence test
needs at least two iterations a point, and the quiet points of a cycle take
2.9 on average, so the budget leaves about one iteration a point for the
edges. A corner in the middle of every edge removed the steps that were thrown
away after 100 iterations, but the points it adds cost more than the
iterations it saves, and only the corners on phi3 and phi4 are kept. The row
stays open with these attempts recorded.

Comparator output rewritten at the falling strobe
-------------------------------------------------

The tt loop kept its first magnitude trial (sign 0, bit 6) although that trial
moved v from -0.1 to -40 mV, and every later bit was kept too, so the bits
averaged 0.01 instead of 0.25. A run that saved the comparator's nodes showed
the bit right through phase 4 and changed when the strobe fell. The search
samples the bit at the next phase-1 edge, 20 ns later, so about half its
decisions were random. Normal operation reads the bit in phase 4 only, which
is why the loop still balanced.

The calibration sweep (``make cal-sweep``, the nominal circuit at tt with an
offset capacitor at sp) shows the same failure. With 0, +40 and +80 fF the
residual v after calibration was +79, -110 and -140 mV, that is 99 to 175 fF
or 120 to 210 LSB, where half an LSB is what the trim's resolution explains.
The runs at -40 and -80 fF stopped with "timestep too small" during start-up
and calibration.

Two quick fixes failed. NMOS pull-downs on set and reset driven by strobeb made
the rewrite systematic (the bit at phase 1 was the inverse of the phase-4 bit
in every cycle), and gating the output latch's pull-downs with the strobe still
left 15 of 29 cycles rewritten. Precharging fn and fp from ltail instead of the
strobe left 6 of 89 bits rewritten in the comparator bench at tt. The saved
nodes showed why: in one step of about 1 ns across the edge of phase 4, with
the strobe still high and fn and fp still low, the regenerative latch landed
in its other state, so no ordering of the precharge can help.

The output latch is now written only in a window from the strobe to p4d
(``capture``, a NOR of strobeb and p4d), through NAND gates into a NAND
set-reset latch. p4d rises after every decision (the margin row), so the bit
holds from the decision to the next strobe, and the feedback, the bitstream
and the search see the same bit. The comparator bench now also reads the bit
in the middle of the next phase 1 and prints ``unheld_bits``, held at zero by
the ``comparator_held`` row. At slow_cold one bit still flipped, this time in
the NAND latch, whose inputs were both high: a few femtofarads moved by a
volt stay under the charge tolerance, so the step was accepted. 20 fF MIM
loads on hold and holdb removed it. With the window, the tt calibration run
(``cal_mismatch``, nominal) left a residual of -0.10 LSB (0.026% of full
scale), against 109 LSB before.

The planted fault ``capture_window`` (the capture gate on vss, so the window
stays open through the whole strobe) gave 83 unheld bits of 89 at tt. Once
set_n and reset_n carried 20 fF for the solver (see the whole-axis stops), the
same fault gave no unheld bit at tt or fast_hot, because the spurious flips of
set and reset at the falling strobe no longer reach the output latch before
the window closes, and at slow_cold the faulted bench stops in the solver. The
fault is kept and listed as a miss in ``signoff/pending``. We have not settled
how much of the rewrite it caught came from the circuit and how much from the
solver's one-step latch flips. The window stays either way, because it is what
keeps the bit fixed from the decision to the next strobe.

Charge integrator layout
------------------------

``layout/cint.tcl`` draws cint_ota and cint_switches with Magic's kit
generators, placed and wired by coordinates (``make layout``). The input pair
and the folded-cascode sinks are interdigitated ABBA in 2-finger units with a
shorted dummy at each end, the input pair sits in its own n-well on tail
inside an n-tap ring and a substrate ring, and Cf, Cds, Cx and the dummy pair
are 2 x N checkerboards of equal MIM units, so each pair is common-centroid and
mirror-symmetric. The transistor rows of cint_switches are much narrower than
its capacitor array, so the nets to the capacitors run long.

The first drawing passed DRC and LVS, but calibration on its extracted
netlist left 41.5 LSB (10.6% of full scale) at tt, against -0.10 LSB on the
schematic (``cal_mismatch``, nominal, both runs of this change). Its
parasitics were not symmetric between the two sides of the sense path: rotor
coupled 4.2 fF to electrode_top and nothing to electrode_bottom, rotor_drive
6.5 fF to stator_top alone, dummy_rotor 5.2 and 0.1 fF to the two sides and
52 and 21 fF to dummy1 and dummy2, and cx_drive 24.6 and 21.1 fF to sp and sn.
These nets swing by 0.4 V every cycle, and one femtofarad of difference is
0.3% of full scale. The parts that only the sensor path sees (rotor,
rotor_drive) or only the dummy path sees (dummy_rotor) are an offset that
calibration cannot null. cint_switches is now drawn as its own mirror image,
each shared net has a spine on both sides, and the busy nets run midway
between the pairs with vss or vrl between. Every swinging net now couples to
the two sides within 0.2 fF and to dummy1 and dummy2 within 0.4 fF, and the
extracted tt calibration leaves -0.003 LSB. Extraction gives about 160 and
162 fF on sp and sn in all.
The benches that probed devices inside these cells (``cint_loop``'s tail
margin and ``electrode_leak``) now use node voltages only, and the analog
configuration uses its own stand-alone bench, ``cint_alone``, with bench
sources for the phase logic, the bias and the trim array, because a row there
may simulate only drawn cells.

Noise terms that the loop does not shape
----------------------------------------

``cint_noise`` first gave only the charge integrator's own noise (0.65
uV/rtHz at tt), with the sample frozen in the reset phase given the bandwidth
of the sense phase and a stand-in for Cs_cal loading v in every phase. It now
prints each term that the loop does not shape in band as a sample a cycle,
white over 0 to fs/2, referred to a voltage in series with the top 2 pF sense
capacitor through the gain measured in the same deck.

.. list-table::
   :header-rows: 1

   * - Term (uV/rtHz)
     - How it is counted
     - tt
     - slow_cold
     - fast_hot
   * - vn_sense_uv
     - ``.noise`` of v in the phase-2 network
     - 0.44
     - 0.38
     - 0.48
   * - vn_reset_uv
     - ``.noise`` across the CDS capacitors in phase 1, times the offset gain
     - 0.80
     - 0.69
     - 0.86
   * - vn_summing_uv
     - kT/C of the summing node and the electrode in phase 1, both sides
     - 0.41
     - 0.37
     - 0.43
   * - vn_integral_uv
     - kT/Cs of the integral branch, two samples a side, two sides
     - 1.81
     - 1.64
     - 1.95
   * - vn_uv
     - root-sum-square
     - 2.07
     - 1.86
     - 2.23

The loop integrator's own network (int_switches, its summing nodes and
outputs held at vcm) now loads v, so Cs_cal takes v to vcm in phase 1 and
hangs on the floating share node in phase 2, as it does in normal operation.
Cs is read from that cell at the corner. A kit rppd of about 26 kOhm on a
0.6 pF cap_cmim in the same deck goes through the same integration and
fold-over, and its density comes out 0.996 to 0.997 of sqrt(2kT/(C fs)) at
every corner (``noise_ktc_check``).

The reset-phase sample is weighted by the whole offset gain (9.26 at tt), not
by the gain less one. The integral branch takes v at the end of phase 3 less
v at the end of phase 1, and the voltage frozen at the end of phase 1 is on
Cf as well as on the CDS capacitors. In a transient of the charge integrator
at tt, a 1 mV differential step held at the OTA input through the end of
phase 1 and removed in the gap moved v at the end of phase 3 by -8.12 mV and
that difference by -9.12 mV. So v in phase 3 alone carries the frozen voltage
times the gain less one, and the difference carries the whole gain.

The split between the reset and summing-node terms is still an estimate. By
charge balance over the edge from phase 1 to phase 2 the CDS capacitor keeps
the summing node's own sampled voltage, so that sample moves no charge
through Cf except where the electrode joins, while the OTA's gate voltage
counts in full. Counted that way (an E source combining the two voltages in
one ``.noise`` of the reset phase), the two terms are 0.85 and 0.22 uV/rtHz at
tt instead of 0.80 and 0.41, and their root-sum-square differs by 2%. The
bench keeps the terms as printed until a transient with seeded noise settles
the split.

The integral branch's 1.8 mV rms a cycle at v sets the total. The
specification's 1.0 uV/rtHz is missed at every corner, and it stays missed
until the integral path samples on 0.3 pF or more.

C-V gain in the offset benches
------------------------------

The offset benches converted v to sense capacitance with the nominal 0.8
mV/fF, while the drawn core gives about 0.72 at tt, so they read offsets 10%
low. Each now measures the gain at its corner and prints it as
``gain_mv_per_ff``: ``electrode_leak`` from its 4 fC step (0.710 at tt),
``cal_mismatch`` from a 10 fF capacitor at sp that is driven like the rotor
from cycle 67 on, after the residual is read (0.709 at tt), and ``int_charge``
and ``sum_leak`` from the AC gain of the charge integrator in the phase-2
network (0.722 at tt, ``benches/cv_gain.spice``), run as a second circuit
under ``.if`` in the same deck so that it adds nothing to the transient.
The step capacitor of ``cal_mismatch`` first sat on sp alone. Static as it is
until cycle 67, it moved the nominal residual at tt from -0.007 to -0.127 mV
(0.22 LSB), because the two summing nodes no longer carried the same load. A
twin on sn, held at vrl, brings it back to -0.009 mV.

``int_charge`` now runs 9 cycles instead of 26. The first cycle after each
reset still carries the reset switch's charge, and from the second on the
charge a cycle settles, so each mode is read over two cycles. On one
mismatch sample at tt, twelve normal cycles gave 10.9 uV a cycle across Ci
from the third cycle on and the two-cycle window 11.15 uV, and the
calibration cycles drift by about 0.3% a cycle as y moves. The run takes 40 s
of CPU against about 90 s. ``electrode_leak`` keeps its four cycles, because
its drift still falls by about 10% a cycle from the first to the third, and
ends right after the gain step is read.

Leakage into the loop integrator's summing nodes
------------------------------------------------

``sum_leak`` holds sump and sumn at 0.70 V with ideal sources in each of the
four phases of normal operation, with the floating plates held at their
levels through 1 MOhm, and reads the current each node takes. The Miller
OTA's inputs have sources of their own, because two parts flow in opposite
directions: the gate tunnelling current of the OTA's 40 um2 input device takes
8.0 pA out of each node at tt and 40.9 pA at fast_hot, and the switches put
0.8 and 30.4 pA back, most of it the gate-edge junction leakage of the PMOS
reset and calibration-select switches at 85 C. The net is 7.2 pA at tt and
10.6 pA at fast_hot, but the parts do not share a mismatch, so the imbalance
applies to each. The kit's mismatch reaches them only through threshold and
mobility (the two nodes' net currents differed by 1 to 7% in four samples)
and draws no tunnelling or junction mismatch of its own, so the bench states
10% of each part, in quadrature: 0.45% of full scale at tt and 2.9% at
fast_hot, against the budget's 0.05%. Moving the reset and calibration switches off the summing
node would remove the smaller part only. With y at 50 mV the two nodes
differ by 1.9 pA at fast_hot, which acts as a small loss in the integral
rather than an offset.

The feedback pulse
------------------

The loop bench sets vfb = 0.899 V for a pulse of 1.617 us, taken as ending at
the falling edge of phase 4. The pulsed stator floats at vfb from the end of
phase 4 until the electrode reset takes it back to vrl in the next phase 1,
and the force-equivalent width (the integral of the difference of the two
stators' squared voltages over vfb squared) is 1.655 us at tt
(``benches/params/feedback_pulse.sp``). Full scale is then 2.4% stronger than
the bench assumes, which by itself lowers the mean at +0.5 g from 0.250 to
0.244, close to the 0.242 that the loop gives at tt.

Real-number model in Icarus
---------------------------

The first model stepped the sensor with a fourth-order Runge-Kutta method, four
steps a phase, and drew each noise sample through a task. In Icarus every real
statement costs about half a microsecond and every task call about five, so a
cycle took about 900 us and the offset sweep (680 runs of about 2,100 cycles)
would have needed more than 20 minutes of CPU. The mass-spring-damper is linear
apart from the electrostatic force, so the model now steps it exactly over each
phase with the force held from the start of the step, draws the noise inline,
and keeps the trim charge from one code change to the next. A cycle takes
about 100 us, and one step a phase gives the same bit means as eight (checked
by ``tests/test_model_run.tcl``). The bench runs its list in two Icarus
processes.

Worst sign of the integral branch's charge
------------------------------------------

The first offset sweep put the integral branch's charge error at the sign of
the residual that calibration left, and the worst case came out smaller than
either term alone. A charge q a cycle into Ci settles where ki v cancels q/Ci,
that is at q/Cs of v, and v falls as the top capacitance grows, so q acts as
-q/(Cs x gain) of sense capacitance. The worst charge has the opposite sign of
the residual, and the model now takes it so.

Offset after trim in the model
------------------------------

The model bench (``signoff sim signoff/ashcap.toml model``, block runs of the
same corner) misses offset_trim at every corner. Each term was also run alone
beside the search's own truncation, over nine offsets. The noise term is the
worst calibration residual of 340 noise-only calibrations, taken through the
loop's 0.303% of full scale per fF. Every mean moves in steps of 0.098%.

.. list-table:: Worst zero-input mean after trim, % of full scale
   :header-rows: 1

   * - Run
     - tt
     - slow_cold
     - fast_hot
   * - every term, 17 offsets, both dummy signs, 20 seeds
     - 2.93
     - 2.44
     - 5.57
   * - the search alone
     - 0.20
     - 0.29
     - 0.29
   * - integral-branch charge error, 3 sigma
     - 1.66
     - 1.56
     - 1.95
   * - summing-node leakage, 10% of each part
     - 0.68
     - 0.68
     - 3.03
   * - decision noise
     - 0.63
     - 0.55
     - 0.72
   * - dummy mismatch, 3 sigma
     - 0.39
     - 0.49
     - 0.29
   * - electrode leakage
     - 0.20
     - 0.29
     - 0.20
   * - offsets behind the charge integrator
     - 0.20
     - 0.29
     - 0.29
   * - before trim (reported)
     - 26.3
     - 25.9
     - 28.9

Two terms break the row, and both enter at the loop integrator's summing node,
where the integral path weighs a charge a cycle as q/Cs. The integral branch's
charge error (0.0062 fC at 1 sigma at tt, 0.0187 fC at 3 sigma) settles at
3.6 mV of v, 5.0 fF of sense capacitance, and the summing-node leakage at its
stated imbalance (0.80 pA at tt, 5.1 pA at fast_hot) adds 1.4 and 9.4 fF.
Calibration sees both through Cs + Cs_cal, 166 times more weakly. These are the
int_charge_mismatch row's cause and the design review's case V4, and the fix
is the same: an integral path that samples on a much larger capacitor, and no
leaky device on the main summing node.

The search and the trim array alone leave at most 0.99, 1.00 and 0.99 LSB
(``model_trim``, every 0.5 fF from -80 to +80 fF), because the trim block run
gives binary weights within 0.1% at every corner (LSB 0.821 fF at tt). The
array's weights therefore do not explain the 1.03 and 1.33 LSB that
``make cal-sweep`` left at +40 and +80 fF on transistors.

With the same block runs, the model's +0.5 g run from power-good gives 0.242,
0.250 and 0.242 at tt, slow_cold and fast_hot, which are the transistor loop's
figures, so the model reproduces the 2.4% strong full scale of the measured
pulse (see the feedback pulse above). The acceleration sweep shows the same
gain error, at most 0.018 of full scale from -2 to +2 g. After a 2 ms, 6 g
shock at tt every 64-bit mean is back within 0.1 of full scale of zero 0.98 ms
after the shock ends (``make model-sweep``).

Quantisation noise against the linearised loop
----------------------------------------------

The stretch row ntf_match compares the model's in-band quantisation noise with
the quasi-linear model of "Design and noise analysis of a sigma-delta
capacitive micromachined accelerometer", Section 3.3. Over four inputs of 2^16
bits each with electronic noise off, the model's noise below 500 Hz is 8.6,
7.3 and 7.5 dB under the prediction at tt, slow_cold and fast_hot. The linear
forward path is right: with the development figures its gain from the bit to
y matched the model's own, taken from the cross-spectrum of a run at 0.37 g,
within 1% from 1 kHz to 75 kHz (3 to 7% from 180 to 500 Hz, where 4096-bit
segments resolve little). The difference is the quantisation error itself,
which the quasi-linear model takes as white. In a run at 0.01 g it lay 14 to
20 dB under its white level below 1 kHz, and one steady input gave 4.7 to 9 dB
depending on the tones it makes (zero input gives a pure limit cycle and no
in-band noise at all). The row stays unmet.

Shorter comparator bench, not kept
----------------------------------

The comparator bench runs 600 us and then a second timing transient, about
3.5 min of CPU at tt, nine times a sign-off with its two planted faults. A
single 49-cycle run (a ramp of plus and minus 0.5 mV, then plus and minus
0.1 mV, with the decision timed in its last three cycles) gave the same rows at
tt, slow_cold and fast_hot in about 2 min. With the planted p4d_delay fault
applied, though, that run stopped at tt with "timestep too small" on node
ib_cmp at 313.3 us, where the long bench had read margins of -0.47 ns. A
fault seen only as a solver stop is not a catch, so the long bench stays.

CPU of the sign-off
-------------------

The sign-off summed about 324 CPU-min on the previous landing, against a bar
of 150 (and 200, above which a 2-core CI machine cannot finish in 120
minutes). Device evaluation of the kit's PSP model dominates, about 12 us for
every transistor at every Newton iteration, so the levers are transistors,
time points and iterations. What was tried here:

1. The project's own extraction (``layout/extract.tcl``, run by ``make
   layout``) merges the parallel fingers of the drawn cells with ``m`` and
   drops shorted dummies. cint_ota goes from 127 fingers to 25 devices and
   cint_switches from 82 to 47, with all of Magic's wiring capacitance. The
   kit model scales a device by ``m`` exactly, mismatch included, while one
   device of the total width with ``ng`` is not the same (v moved 0.25% and one
   calibration bit flipped). Over a 25-cycle window of the loop deck at tt the
   merged netlist gave the same 25 bits as Magic's, with v and y at the end of
   phase 3 within 0.09 and 0.41 mV (of 36 and 399 mV), about what a 190 ns
   instead of a 200 ns maximum step does to Magic's own netlist. The window
   took 161 to 176 s of CPU against 247 s, 1.4 times less. On the merged
   netlist, though, the 400-cycle loop stopped with "timestep too small" at tt
   in cycle 25 and at slow_cold in cycle 12, on the rising edge of phase 4
   where p4b crosses the thresholds of the p4 buffer and the electrode_reset
   NAND inside one step. 20 fF on electrode_reset and 100 fF on p4 let the tt
   and slow_cold runs through (41 min of CPU at tt), but the fast_hot run
   stopped in cycle 313. ``signoff/cint.toml`` simulates the merged netlist,
   and ``signoff/ashcap.toml`` stays on Magic's until the loop runs through on
   it at every corner.
2. The kit's standard cells are 146 of the 314 schematic transistors. Every
   cell of phase_logic drives a signal that some block uses in both polarities,
   and the trim array's latch, gates and sign inverter and the comparator's
   output latch are all needed. Only the two output buffers of ashcap_axis
   could go, 6 transistors, and that change waits with the merged extraction,
   because any change of the axis netlist needs the three 400-cycle loops run
   again. Driving the trim array's sign switches from
   t7 itself moved the zero code by 0.017 fF of either sign, cause not found,
   so that inverter stays.
3. Rejected time points sit on the clock edges (about 59 a cycle against 284
   accepted in normal operation), and a deck of phase_logic alone under the
   bench clock takes nearly as many points and iterations a cycle as the
   whole axis. No change in the cells removed them: load changes on the phase
   lines moved the iterations by -1.4 to +10%, and a 400 ns maximum step by 2%.
4. The benches of the project's own rows were shortened where their figures
   allow it. ``int_charge`` runs 9 cycles instead of 26 (40 s of CPU against
   about 110). A 49-cycle comparator bench was not kept (see above).

The loop bench now also makes its own block runs and the model run (about 4 min
of CPU a corner), and the model bench makes its block runs with eight mismatch
samples of the integral branch (about 15 min of CPU a corner), so the summed
CPU grows. It is listed under ``cpu_budget`` in ``signoff/pending`` with the
figures of the last clean-clone run in the README.
