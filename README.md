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

The charge integrator (cint_ota and cint_switches) is drawn and the sign-off
simulates its extracted netlist with wire capacitance. Every other block is
simulated from its schematic (hand-written SPICE with junction areas and
estimated wire loads). The real-number model is not built yet. Unless a row
says otherwise, the figures come from the clean-clone run of `bash .ci/run`
(`signoff run signoff/ashcap.toml`) on commit ae944a2, whose circuits and
benches are the ones committed here. An earlier run of the same benches in the
work tree gave the same figures. Figures in parentheses are the schematic
with estimated wire loads, from the clean-clone run of commit 18dd3be. The corners are tt (1.2 V,
27 C), slow_cold (ss, 1.08 V, -40 C, res and cap wcs) and fast_hot (ff,
1.32 V, 85 C, res and cap bcs).

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| typ_mean, mean of the last 256 of 400 bits at +0.5 g | 0.25 ± 0.02 | 0.242 | | |
| corner_mean | 0.25 ± 0.04 | 0.242 | 0.250 | 0.242 |
| no_clip, differential virtual-ground error | ≤ 10 mV | 0.47 mV | 0.34 mV | 0.68 mV |
| power at 1.2 V, 27 C | ≤ 0.7 mW | 0.319 mW | 0.166 mW, no row | 0.558 mW, no row |
| cal_done after pgood | ≤ 64 cycles (model row) | 60 | 60 | 60 |
| ota_pm, charge-integrator OTA in its CDS network, extracted | ≥ 55 deg | 93.2 (93.7) | 92.5 (93.1) | 95.1 (95.7) |
| ota_settle, to 0.1% after the sense step, extracted | ≤ 500 ns | 194 (187) | 232 (266) | 129 (125) |
| noise, 0 to 500 Hz, estimate from .noise with fold-over, extracted | ≤ 1.0 uV/rtHz | 0.65 (0.63) | 0.57 (0.55) | 0.71 (0.68) |
| int_pm, Miller OTA in the real int_switches network | ≥ 55 deg | 67.5 | 66.0 | 70.6 |
| bias_start, 1 us and 1 ms supply ramps | ≤ 20 us | 1.81, 0 | 2.52, 0 | 1.49, 0 |
| cal_mismatch, 8 mismatch samples at tt, extracted | ≤ 1.0% of full scale | 0.06 to 0.75%, that is 0.25 to 2.9 LSB | | |
| offset_trim, offset_before, cal_cycles, model_agree, ntf_match | see the specification | not built | | |
| sar_bench, sar_reset, sar_setup, sar_hold, sar_route | see the specification | not built | | |

Power at slow_cold and fast_hot is printed by the same loop runs and held by
no row, because the specification states power at 1.2 V and 27 C.

The analog configuration `signoff/cint.toml` passes on the drawn cells alone:
zero DRC errors, LVS match, and ota_pm of 93.1, 93.2 and 94.1 deg at tt,
slow_cold and fast_hot in its own bench (`cint_alone`, bench sources for the
phase logic, a 10 uA bias and the trim array's capacitance). cint_ota takes
7,972 um2 and cint_switches 22,020 um2, with 449 and 1,123 fF of wiring.
Its planted fault (one unit of the interdigitated input pair drawn on the
wrong side) fails LVS, as it must. The layout is in `doc/cint_layout.png`.

The project holds its own rows beside the specification's, on the offset
terms that calibration does not see, on the comparator and on the solver.

| Row of the project | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| int_charge, integral-branch charge against the calibration branch's | ≤ 0.3% | 3.5e-6 | 2.7e-6 | 3.4e-5 |
| int_charge_mismatch, 8 samples at tt and fast_hot | ≤ 0.3% | worst 0.83 (open) | | worst 1.09 (open) |
| electrode_leak, 8 samples at fast_hot, extracted | ≤ 0.15% | 1.4e-4 | 3.8e-5 | 8.5e-4, worst sample 0.100 |
| loop_points, accepted time points a cycle | ≤ 300 | 280 | 268 | 285 |
| loop_iterations, Newton iterations a point | ≤ 4 | 5.12 (open) | 5.40 (open) | 5.08 (open) |
| midrail_bits, bits between 10 and 90% of vdd | 0 | 0 | 0 | 0 |
| bit_errors, bit against the stator pulsed | 0 | 0 | 0 | 0 |
| clamp_share, clamp charge against the integral branch's at full scale | ≤ 1% | 0.0015% | 6e-7% | 0.33% |
| comparator_bits, comparator_midrail, comparator_held at plus and minus 0.1 mV | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| comparator_margin, p4d after the decision | ≥ 0.5 ns | 2.48 | 5.25 | 1.32 |

A planted circuit fault, `tests/cases/fault_capture_window.patch` (the
comparator's capture gate tied to vss instead of p4d, so its output latch stays
open through the whole strobe), must make comparator_held fail. Run alone at
tt it gave 83 unheld bits of 89 before set_n and reset_n were loaded with
20 fF for the solver. It now gives none at tt and fast_hot and stops in the
solver at slow_cold, so it is a listed miss in `signoff/pending` (see the
design notes). A second planted circuit fault,
`tests/cases/fault_p4d_delay.patch`, leaves out the 240 fF load capacitors of
the delay chain that makes p4d, so p4d rises before the comparator has
decided, and must make comparator_margin fail. Run alone with `signoff sim`
it gave margins of -0.47, -0.11 and -0.52 ns at tt, slow_cold and fast_hot,
and 3 wrong bits at each.

Other block figures (same run unless named).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| loop coefficients kp, a, ki (`int_loop`) | +1.994, +0.851, +0.0205 | +1.994, +0.851, +0.0204 | +1.992, +0.852, +0.0208 |
| calibration gain over six cycles (`int_loop`) | 22.2 | 22.2 | 22.2 |
| comparator decision time for 0.1 mV (`comparator`) | 1.24 ns | 1.43 ns | 1.03 ns |
| comparator supply current (`comparator`) | 24.5 uA | 14.6 uA | 38.1 uA |
| charge-integrator OTA tail drain-source voltage (`cint_loop`, extracted) | 417 mV | 246 mV | 590 mV |
| trim range and smallest step (`trim_steps` run alone with `signoff sim` on this change, as no row uses it) | 104.3 fF, 0.995 LSB | 114.2 fF, 0.965 LSB | 94.4 fF, 0.999 LSB |

The crossed corners (fast and hot at low supply, transistors against the
opposite passives, sf and fs) are in `doc/crossed_corners.rst`. Every block
row run there holds except comparator_bits at fast and hot with the low
supply, where the comparator's preamplifier loses most of its gain and 6 of
the bits at plus and minus 0.1 mV come out wrong.

The plot `doc/loop_tt.png` is the tt loop of the run above, drawn by
`scripts/loop_plot.gp` from the bench's `loop_cycles.txt`. It shows the
calibration trials up to cycle 60, the capture of the displaced mass after
cal_done, and the 32-cycle mean settling at 0.25 from cycle 110 on. `make loop`
draws the same plot from a new run into `build/`.

Note that signoff's own table (`spec/values.csv`) labels every row of this
configuration "schematic", because its kind is models. The decks it ran hold
the extracted cint_ota and cint_switches (each run's `cells.spice` begins
"cint_switches, extracted by Magic"), which is what the word extracted means
in the tables above.

### CPU

Each figure is the wall time of the runs in the clean-clone CI run of commit
ae944a2 on this 8-core machine with nothing else running (from the run
folders' file times). Up to eight runs shared the cores, so these are upper
bounds on CPU. A loop run used 54 to 55 min of CPU by ngspice's process times
in an earlier run of the same deck.

| Bench | Time a run | Runs a sign-off |
|---|---|---|
| loop, 400 cycles | 3,310 to 3,411 s | 3 |
| cal_mismatch, one sample | 597 to 666 s | 8 |
| int_charge | 78 to 107 s | 19 |
| int_loop | 162 to 201 s | 3 |
| comparator | 148 to 182 s | 3, and 6 more for the two planted faults |
| cint_settle | 125 to 134 s | 3 |
| electrode_leak | 47 to 58 s | 11 |
| cint_loop, cint_noise, bias_start | under 20 s each | 3, 3, 6 |

Summed, this sign-off took about 324 min of run time, against the aim of 150,
and the loops are 168 min of it. The clean-clone `bash .ci/run` took 3,623 s
(60 min) of wall time on 8 cores, a little over one loop run, because the
three loops run side by side; `signoff run signoff/cint.toml` takes about
40 s of it. A 2-core machine would need about 165 min, well over CI's 120
minutes. The `minutes` of each bench is about three times its longest run.
The budget is open, with the loop's iterations a point.

### Open items

The sign-off ends in SIGNOFF OPEN for `signoff/ashcap.toml` and SIGNOFF PASS
for `signoff/cint.toml`, and `signoff/pending` lists every open row with its
best figure. Every whole-axis transient now runs to its end: the 400-cycle
loops at all three corners and the eight calibration samples. The design notes
give the mechanism of the stops (the kit's MOS model has no voltage limiting,
ngspice retries a failed step from the last Newton iterate, and a NAND gate
whose stack node floats made the iteration cycle for 100 iterations) and the
fixes at each node. The loop takes 5.1 to 5.4 Newton iterations a point
against the budget of 4, with 268 to 285 points a cycle against 300, and no
setting tried meets both budgets. The integral branch's charge error misses
its 0.3% row with mismatch (worst 1.09%). A design review of the fix, a
larger Cs with the loop filter scaled by four, found that int_pm and
ota_settle would then miss unless the bias and the Miller output stage are
raised, so the change waits (`doc/design_review.rst`). The calibration sweep
leaves more than one LSB at +40 and +80 fF, and its cause is not found yet. The comparator's preamplifier
loses most of its gain at fast and hot with the low supply, where 6 bits of
the crossed-corner bench come out wrong. The first planted comparator fault is no
longer caught (see the design notes); the second one is. The real-number model, the search's
bench, reset test and flow, and the model and logic faults are not built yet.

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

`make layout` draws the charge integrator's two cells with Magic into
`build/gds/` (the sign-off and `make loop` run it first). Two longer records
run outside CI:

```
make crossed     # block benches at the crossed corners (doc/crossed_corners.rst)
make cal-sweep   # calibration at tt with -80 to +80 fF placed at sp, residual in LSB
```

`make test` runs `signoff run` on every configuration in `signoff/` and then
prints `signoff/pending`. `signoff/ashcap.toml` holds the whole IP with the
charge integrator extracted, and `signoff/cint.toml` judges the two drawn cells
alone (DRC, LVS, extraction, ota_pm and a planted layout fault). `signoff` is the project's sign-off tool and must be
installed on the machine (`signoff help` describes it). Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, where every unmet row,
missing part and open fault of the specification stands with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, `ashcap_axis.spice` is the top |
| layout/ | `cint.tcl`, the Magic script that draws cint_ota and cint_switches |
| rtl/ | the calibration search in SystemVerilog |
| benches/ | ngspice testbenches and the bench parts (clock, references, sensor) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| signoff/crossed/ | the crossed-corner configuration, run by `make crossed` |
| doc/ | design review table, design notes, the crossed-corner table and the layout plot |
| tests/cases/ | the planted faults, as patches that the sign-off applies to a copy |
| scripts/ | the datasheet plot |
