Crossed corners
===============

The locked corners tie slow transistors to the cold end, the low supply and
slow passives, and fast transistors to the hot end, the high supply and fast
passives. The block benches were also run where these cross: fast and hot at
the low supply, each transistor corner against the opposite passives, and the
skewed NMOS and PMOS corners. These runs sit outside CI in their own
configuration, ``signoff/crossed/ashcap_crossed.toml``, and ``make crossed``
runs them. Every row keeps the specification's limit, or the project's own
limit where the specification has none.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - slow_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - fast_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
   * - sf
     - sf
     - 1.2 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.2 V
     - 27 C
     - typical

Results
-------

The comparator, trim, ``int_loop`` and bias rows are from the schematic and
come from ``signoff sim signoff/crossed/ashcap_crossed.toml BENCH --corner
CORNER`` on the circuits as committed here (comparator with its capture
window, trim array with its loaded arm latch, ``int_loop`` with its
nodesets). The comparator rows were run again at every crossing after the
20 fF loads on set_n and reset_n and the corners in the middle of the edges of
phi3 and phi4 went in. The trim, ``int_loop`` and bias rows were not run
again after that change. The charge-integrator rows (ota_pm, ota_settle,
noise, int_charge, electrode_leak) were run again in the same way on the
extracted core (Magic's extraction of the drawn cint_ota and cint_switches),
with ``cint_noise`` counting all four terms and the offset benches converting
with the C-V gain that they measure.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
     - sf
     - fs
   * - bias_start, 1 us ramp (20 us)
     - 1.84
     - 2.09
     - 1.72
     - 1.69
     - 1.97
   * - ota_pm (55 deg), extracted
     - 95.7
     - 93.6
     - 93.7
     - 93.1
     - 93.2
   * - ota_settle (500 ns), extracted
     - 145
     - 308
     - 192
     - 191
     - 194
   * - noise (1.0 uV/rtHz), extracted
     - 2.23
     - 1.73
     - 2.38
     - 2.06
     - 2.07
   * - int_pm (55 deg)
     - 67.6
     - 62.2
     - 75.2
     - 68.8
     - 66.3
   * - int_charge (0.3%), extracted
     - 4.7e-5
     - 5.3e-5
     - 4.1e-5
     - 9.0e-5
     - 1.7e-5
   * - electrode_leak (0.15%), extracted
     - 1.1e-4
     - 3.3e-5
     - 1.1e-3
     - 9.1e-5
     - 2.4e-4
   * - comparator wrong, mid-rail and unheld bits (0)
     - 6, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - comparator p4d margin (0.5 ns)
     - 2.25
     - 4.49
     - 1.38
     - 2.60
     - 2.37
   * - trim range (93 fF)
     - 94.4
     - 94.3
     - 114.2
     - 104.3
     - 104.3
   * - smallest trim step (0.5 LSB)
     - 0.999
     - 0.956
     - 0.992
     - 0.996
     - 0.995

The 1 ms ramp gives 0 us of bias settling at every crossing, because the bias
is up before the supply reaches 90%.

What failed
-----------

The noise row misses at every crossing, as it does at the locked corners,
because the integral branch's 4kT/Cs alone is 1.50 to 2.10 uV/rtHz (design
review V1). Its figures follow the locked corners' (1.73 at slow_cold_bcs, 2.38
at fast_hot_wcs, where the larger Cs of the wcs capacitors is outweighed by
the lower C-V gain of 0.65 mV/fF), and the fix is the same rebuilt integral
path. Every other charge-integrator row holds on the extracted core, with
ota_settle at most 308 ns (slow_cold_bcs).

At fast_hot_low the comparator's preamplifier gives only 1.6 mV at the latch
for 0.1 mV, against 28 to 30 mV at the other crossings. Its resistor-loaded
stages run out of headroom with fast transistors, low resistors and a 1.08 V
supply. With 0.35 mV of hysteresis, 6 of the bits at plus and minus 0.1 mV
come out wrong, so comparator_bits fails there. The preamplifier needs its
loads or bias reworked for this corner.

The comparator bench used to stop in the solver at slow_cold_bcs and sf. With
the output gates loaded and a corner in the middle of the edges of phi3 and
phi4 (see the whole-axis stops in the design notes) it runs through at every
crossing.

Two more failures of an earlier run are fixed. ``int_loop`` was void at sf,
because its AC operating points needed gmin and source stepping, which
diverged there; it now starts them from nodesets taken from a settling run.
``trim_steps`` stopped at fs, because the trim array's arm latch flipped inside
one solver step; its outputs now carry 100 fF each. Both are in the design
notes.

Each failed row is listed in ``signoff/pending`` under ``ashcap_crossed``.
The whole-axis loop and the calibration bench were not run at the crossings.
