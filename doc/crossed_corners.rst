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

All figures are from the schematic. The block rows come from one ``make
crossed`` run (``signoff run signoff/crossed/ashcap_crossed.toml``) of the
circuit as committed with the bias-line decoupling, and the comparator and
trim rows from ``signoff sim signoff/crossed/ashcap_crossed.toml BENCH
--corner CORNER`` on the same circuit, after those rows were added.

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
   * - ota_pm (55 deg)
     - 96.3
     - 94.3
     - 94.2
     - 93.7
     - 93.7
   * - ota_settle (500 ns)
     - 134
     - 199
     - 184
     - 186
     - 188
   * - noise (1.0 uV/rtHz)
     - 0.68
     - 0.53
     - 0.72
     - 0.62
     - 0.63
   * - int_pm (55 deg)
     - 67.6
     - 62.2
     - 75.2
     - run void
     - 66.3
   * - int_charge (0.3%)
     - 3.0e-5
     - 5.2e-5
     - 3.5e-5
     - 2.8e-5
     - 1.3e-5
   * - electrode_leak (0.15%)
     - 1.1e-5
     - 2e-10
     - 2.6e-6
     - 1.6e-8
     - 5.9e-9
   * - comparator wrong and mid-rail bits (0)
     - 0, 0
     - run stops
     - 0, 0
     - 0, 0
     - 0, 0
   * - comparator p4d margin (0.5 ns)
     - 2.22
     - run stops
     - 1.36
     - 2.57
     - 2.33
   * - trim range (93 fF)
     - 94.4
     - 94.3
     - 114.2
     - 104.3
     - run stops
   * - smallest trim step (0.5 LSB)
     - 0.999
     - 0.956
     - 0.992
     - 0.960
     - run stops

The 1 ms ramp gives 0 us of bias settling at every crossing, because the bias
is up before the supply reaches 90%.

What failed
-----------

Three runs stopped or were void, and one block lost most of its gain.

- At sf two of the 21 operating points of the ``int_loop`` AC part did not
  converge ("timestep too small", trouble with node vcm), so the run is
  void, although the 19 that converged give a phase margin of 68.8 deg. The
  operating points of that deck already need gmin and source stepping at the
  locked corners.
- The comparator bench stopped at slow_cold_bcs at 307 us with "timestep too
  small" (trouble with node p4), in the ramp of its input.
- ``trim_steps`` stopped at fs at 1.10 ms (trouble with node phi1).
- At fast_hot_low the comparator's preamplifier gave only 1.6 mV at the latch
  for 0.1 mV, against 29 mV at every other corner, and 1.55 mV of
  hysteresis. Its resistor-loaded stages run out of headroom with fast
  transistors, low resistors and a 1.08 V supply. The bits were still right at
  0.1 mV, so no row failed, but the preamplifier needs its loads or bias
  reworked for this corner.

Each failed row is listed in ``signoff/pending`` under ``ashcap_crossed``.
The whole-axis loop and the calibration bench were not run at the crossings.
