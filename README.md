# ashcap

ashcap is a closed-loop electromechanical sigma-delta readout for one axis of
a capacitive MEMS accelerometer, built at transistor level on the IHP SG13G2
PDK (sg13_lv devices, cap_cmim, rppd and the kit's standard cells). It turns
±2 g into a 150 kHz bitstream, runs from 1.08 to 1.32 V over -40 to 85 C,
and nulls its own electronic offset at every power-up.

Every 6.667 us the charge integrator reads the difference of the two sense
capacitors with correlated double sampling, the loop integrator filters it
with a lead term, the comparator decides a bit, and in the last quarter of the
same cycle one electrostatic pulse pulls the proof mass back toward centre. The
mean of the bits is the acceleration, +1 meaning +2 g. At power-good a
successive-approximation search swaps the sensor for an on-chip dummy pair and
sets a sign-plus-seven-bit trim array until the charge integrator sees zero.

```
 sensor (bench)          electrode and          charge          loop            comparator
 rotor, stator_top  <--> swap switches  ---->  integrator --v--> integrator --y--> + latch ---bit---> bitstream
 stator_bottom              ^    ^           (CDS, Cx)         (lead+integral)      |
                            |    |               ^                   ^              |
          dummy pair -------+    |          trim array          int_reset           |
          (chopped in cal)       |               ^                   |              |
                                 +-- phase 4: bit picks the stator that goes to vfb <-+
                                                 |                   |              |
                            SAR search (trim[7:0], cal, chop, int_reset, cal_done) <- decisions
 beta-multiplier bias --> both OTAs and the comparator preamplifier
```

## Results

All figures below come from simulation of the schematic (hand-written SPICE
with junction areas and estimated wire loads). Nothing is drawn or extracted
yet, and the real-number model is not built yet. Unless a row says otherwise,
the figures come from one clean-clone run of `bash .ci/run` (the sign-off run
`signoff run signoff/ashcap.toml`) on commit 18dd3be, whose circuits and
benches are the ones committed here. The corners are tt (1.2 V, 27 C),
slow_cold (ss, 1.08 V, -40 C, res and cap wcs) and fast_hot (ff, 1.32 V,
85 C, res and cap bcs).

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| typ_mean, mean of the last 256 of 400 bits at +0.5 g | 0.25 ± 0.02 | run stops in cycle 249; cycles 144 to 248 average 0.01 (open) | | |
| corner_mean | 0.25 ± 0.04 | as typ_mean | run stops in cycle 112 (open) | run stops in cycle 116 (open) |
| no_clip, differential virtual-ground error | ≤ 10 mV | 0.02 mV up to the stop | 0.15 mV up to the stop | 0.60 mV up to the stop |
| power at 1.2 V, 27 C | ≤ 0.7 mW | run stops; 0.32 mW over an 80-cycle run (`--at ncycles=80`) | | |
| cal_done after pgood | ≤ 64 cycles (model row) | 60 | 60 | 60 |
| ota_pm, charge-integrator OTA in its CDS network | ≥ 55 deg | 93.7 | 93.1 | 95.7 |
| ota_settle, to 0.1% after the sense step | ≤ 500 ns | 187 | 266 | 125 |
| noise, 0 to 500 Hz, estimate from .noise with fold-over | ≤ 1.0 uV/rtHz | 0.63 | 0.55 | 0.68 |
| int_pm, Miller OTA in the real int_switches network | ≥ 55 deg | 67.5 | 66.0 | 70.6 |
| bias_start, 1 us and 1 ms supply ramps | ≤ 20 us | 1.81, 0 | 2.52, 0 | 1.49, 0 |
| cal_mismatch, 8 mismatch samples at tt | ≤ 1.0% of full scale | 6 of 8 samples stop in the solver, one ends at 27.8% and one at 0.76% (open) | | |
| offset_trim, offset_before, cal_cycles, model_agree, ntf_match | see the specification | not built | | |
| sar_bench, sar_reset, sar_setup, sar_hold, sar_route | see the specification | not built | | |

The project holds its own rows beside the specification's, on the offset
terms that calibration does not see and on the solver.

| Row of the project | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| int_charge, integral-branch charge against the calibration branch's | ≤ 0.3% | 3e-5 | 8e-6 | 4e-6 |
| int_charge_mismatch, 8 samples at tt and fast_hot | ≤ 0.3% | worst 0.77 (open) | | worst 0.99 (open) |
| electrode_leak, 8 samples at fast_hot | ≤ 0.15% | 2e-9 | 2e-10 | worst 0.0015 |
| loop_points, accepted time points a cycle | ≤ 300 | 235 up to the stop | 218 up to the stop | 228 up to the stop |
| loop_iterations, Newton iterations a point | ≤ 4 | 6.2 (open) | 5.7 (open) | 5.5 (open) |
| midrail_bits, bits between 10 and 90% of vdd | 0 | 0 up to the stop | 0 up to the stop | 0 up to the stop |
| bit_errors, bit against the stator pulsed | 0 | 0 up to the stop | 0 up to the stop | 0 up to the stop |
| clamp_share, clamp charge against the integral branch's at full scale | ≤ 1% | 0.0008% up to the stop | 0.00000018% up to the stop | 0.18% up to the stop |
| comparator_bits, comparator_midrail at plus and minus 0.1 mV | 0 | 0, 0 | 0, 0 | 0, 0 |
| comparator_margin, p4d after the decision | ≥ 0.5 ns | 2.42 | 5.21 | 1.29 |

Other block figures (schematic, same run unless named).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| loop coefficients kp, a, ki (`int_loop`) | +1.994, +0.851, +0.0205 | +1.994, +0.851, +0.0204 | +1.992, +0.852, +0.0208 |
| calibration gain over six cycles (`int_loop`) | 22.2 | 22.2 | 22.2 |
| comparator decision time for 0.1 mV (`comparator`) | 1.23 ns | 1.41 ns | 1.02 ns |
| comparator hysteresis and offset (`comparator`) | 0.05, 0.00 mV | 0.05, 0.00 mV | 0.15, 0.05 mV |
| comparator supply current (`comparator`) | 24.5 uA | 14.6 uA | 38.1 uA |
| charge-integrator OTA tail margin (`cint_loop`) | 276 mV | 141 mV | 414 mV |
| trim LSB and range (`trim_steps`, first landing's run) | 0.821 fF, ±104.3 fF | 0.899 fF, ±114.2 fF | 0.743 fF, ±94.4 fF |

The crossed corners (fast and hot at low supply, transistors against the
opposite passives, sf and fs) are in `doc/crossed_corners.rst`. Every block
row holds there except three runs that stop or are void (`int_loop` at sf,
`comparator` at slow_cold_bcs, `trim_steps` at fs), and at fast and hot with
the low supply the comparator's preamplifier loses most of its gain.

The plot `doc/loop_tt.png` is still the typical run of the first landing
(commit d81b879), from before the changes above. It shows the eight
calibration trials, the capture of the displaced mass after cal_done, and the
32-cycle mean settling near 0.25. No loop run of the present circuit has
reached its end, so it is not redrawn yet. `make loop` draws the same plot
from a new run into `build/`.

### CPU

Each figure is the user CPU of one run on this 8-core machine, read from
`/usr/bin/time` or ngspice's rusage. Runs made while other simulations
shared the machine are marked loaded.

| Bench | CPU a run | Runs a sign-off |
|---|---|---|
| loop, 400 cycles | stops in every corner; 80 cycles at tt took 497 s loaded (6.2 s a cycle), so 400 cycles would take about 40 min | 3 |
| cal_mismatch, one sample | about 7 min when it runs through | 8 |
| int_loop | 480 to 545 s | 3 |
| int_charge | about 110 s | 19 |
| comparator | 124 to 176 s | 3 |
| cint_settle | 85 to 98 s | 3 |
| electrode_leak | 27 to 37 s | 11 |
| cint_loop, cint_noise, bias_start | under 12 s each | 3, 3, 6 |

Summed, one sign-off would be about 255 CPU-min if every run went through,
against the aim of 150. A clean-clone `bash .ci/run` of the final commit took
1671 s (28 min) of wall time on this machine with nothing else running
(8 cores). The loop runs stop early, so a run in which they go through will
take longer. On a 2-core machine the loop runs set the time, and the
sign-off would need about 130 minutes, over CI's 120, once the loops run
through.

### Open items

The sign-off ends in SIGNOFF OPEN, and `signoff/pending` lists every open
row with its best figure. The whole-axis transient is the main one. The
bench sensor and the comparator were reworked so that the benches run at
ngspice's default charge tolerance, and every block bench now runs through
at every locked corner, but the 400-cycle loop stops with "timestep too
small" in normal operation at all three corners (cycles 249, 112 and 116 at
tt, slow_cold and fast_hot, on phase-4 and phase-2 edges), and six of the
eight calibration samples stop during start-up or calibration. Calibration
itself now ends the wrong way: in the tt loop the first magnitude trial moved
v from -0.1 to -40 mV and the search kept the bit, so the trim ends about 109
LSB off and the bits average 0.01 instead of 0.25. One cal_mismatch sample
shows the same 109 LSB, and `make cal-sweep` (offsets of -80 to +80 fF at sp,
tt) left 120 to 210 LSB after calibration where it ran through. The cause was found after the sign-off run and is not fixed
yet: the new comparator's regenerative latch flips as fn and fp precharge at
the falling strobe, so its output latch holds a random bit through the gap
where the search samples it at the next phase-1 edge. Normal operation reads
the bit in phase 4 and is not affected (see the design notes). The loop takes 5.5
to 6 Newton iterations a point against the budget of 4. The integral branch's
charge error misses its 0.3% row with mismatch (worst 0.99%), and the fix, a
larger Cs with the loop filter scaled, waits for a design review. The
real-number model, the search's bench, reset test and flow, the layout of the
charge integrator and the four planted faults are not built yet.

## Ports of ashcap_axis

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | analog and logic supply; power counts vdd only |
| phi1 to phi4 | in | vdd | four non-overlapping phases, 1.667 us slots with 20 ns gaps |
| pgood | in | vdd | power-good; rising starts calibration, falling resets the search |
| vrl, vrh | in | 0.25 V, 0.65 V | sense reference, vs = 0.40 V |
| vfb | in | about 0.9 V | feedback pulse level, set for full scale of ±2 g |
| vcmc | in | 0.35 V | charge integrator input and output common mode |
| vcm | in | 0.70 V | loop integrator and comparator common mode |
| rotor, stator_top, stator_bottom | inout | | sensor electrodes |
| bitstream | out | vdd | one bit a cycle, valid in phase 4 |
| cal_done | out | vdd | high once calibration has finished |

## Build and test

Two commands do all the set-up and work on a fresh machine with the IHP
SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Icarus Verilog and `signoff`:

```
make loop        # the typical 400-cycle run: prints mean256, writes build/loop_tt.png
bash .ci/run     # installs packages, builds, runs the tests (make test)
```

Two longer records run outside CI:

```
make crossed     # block benches at the crossed corners (doc/crossed_corners.rst)
make cal-sweep   # calibration at tt with -80 to +80 fF placed at sp, residual in LSB
```

`make test` runs `signoff run` on every configuration in `signoff/` and then
prints `signoff/pending`. `signoff` is the project's sign-off tool and must be
installed on the machine (`signoff help` describes it). Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, where every unmet row,
missing part and open fault of the specification stands with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, `ashcap_axis.spice` is the top |
| rtl/ | the calibration search in SystemVerilog |
| benches/ | ngspice testbenches and the bench parts (clock, references, sensor) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| signoff/crossed/ | the crossed-corner configuration, run by `make crossed` |
| doc/ | design review table, design notes and the crossed-corner table |
| scripts/ | the datasheet plot |
