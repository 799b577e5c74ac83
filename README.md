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

The charge integrator (cint_ota and cint_switches) is drawn, and the sign-off
simulates Magic's extraction of it with wire capacitance. Every other block is
simulated from its schematic (hand-written SPICE with junction areas and
estimated wire loads). The real-number model (`model/axis_model.sv`, described
in `doc/model.rst`) takes its parameters from block runs at the same corner,
made inside its own bench. Unless a row says otherwise, the figures come from
the clean-clone run of `bash .ci/run` (`signoff run signoff/ashcap.toml`) on
commit 536480e. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V,
-40 C, res and cap wcs) and fast_hot (ff, 1.32 V, 85 C, res and cap bcs).

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| typ_mean, mean of the last 256 of 400 bits at +0.5 g, extracted core | 0.25 ± 0.02 | 0.242 | | |
| corner_mean, extracted core | 0.25 ± 0.04 | 0.242 | 0.250 | 0.242 |
| no_clip, differential virtual-ground error, extracted core | ≤ 10 mV | 0.47 mV | 0.34 mV | 0.68 mV |
| power at 1.2 V, 27 C, extracted core | ≤ 0.7 mW | 0.319 mW | 0.166 mW, no row | 0.558 mW, no row |
| model_agree, model against transistors at +0.5 g | ≤ 0.02 of full scale | 0.000 | 0.000 | 0.000 |
| ota_pm, charge-integrator OTA in its CDS network, extracted | ≥ 55 deg | 93.2 | 92.5 | 95.1 |
| ota_settle, to 0.1% after the sense step, extracted | ≤ 500 ns | 194 | 232 | 129 |
| noise, 0 to 500 Hz, estimate from .noise with fold-over, extracted | ≤ 1.0 uV/rtHz | 2.07 (open) | 1.86 (open) | 2.23 (open) |
| int_pm, Miller OTA in the real int_switches network | ≥ 55 deg | 67.5 | 66.0 | 70.6 |
| bias_start, 1 us and 1 ms supply ramps | ≤ 20 us | 1.81, 0 | 2.52, 0 | 1.49, 0 |
| cal_mismatch, 8 mismatch samples at tt, extracted | ≤ 1.0% of full scale | 0.07 to 0.85% over 8 samples | | |
| offset_trim, model with block runs | ≤ 1.0% of full scale | 2.93% (open) | 2.44% (open) | 5.57% (open) |
| offset_before, model, reported | stretch | 26.3% | 25.9% | 28.9% |
| cal_cycles, model | ≤ 64 cycles | 60 | 60 | 60 |
| ntf_match, model against the linearised loop | stretch, ≤ 3 dB | 8.6 dB (missed) | 7.3 dB (missed) | 7.5 dB (missed) |
| sar_bench, sar_reset, sar_setup, sar_hold, sar_route | see the specification | not built | | |

The noise row is the root-sum-square of every term that the loop does not
shape in band, each referred to a voltage in series with one 2 pF sense
capacitor through the gain that `cint_noise` measures.

| Noise term, uV/rtHz (`cint_noise`, extracted) | tt | slow_cold | fast_hot |
|---|---|---|---|
| vn_sense_uv, OTA noise in the sense phase | 0.44 | 0.38 | 0.48 |
| vn_reset_uv, OTA noise frozen on the CDS capacitors in the reset phase | 0.80 | 0.69 | 0.86 |
| vn_summing_uv, kT/C of the summing nodes | 0.41 | 0.37 | 0.43 |
| vn_integral_uv, 4kT/Cs of the loop integrator's integral branch | 1.81 | 1.64 | 1.95 |

The offset after trim is the worst zero-input bitstream mean of the model over
17 input offsets from -80 to +80 fF, each with the dummy pair's 3-sigma
mismatch of either sign and 20 noise seeds, 2048 bits a mean (a step of
0.098% of full scale). Each term run alone in the same bench shows what breaks
the row: the integral branch's charge error at 3 sigma of its 8 mismatch
samples and the leakage into the loop integrator's summing nodes at a stated
10% imbalance, both weighted as q/Cs on the 5.15 fF integral branch.

| Offset term alone, % of full scale (`model`) | tt | slow_cold | fast_hot |
|---|---|---|---|
| search and trim truncation | 0.20 | 0.29 | 0.29 |
| integral-branch charge, 3 sigma | 1.66 | 1.56 | 1.95 |
| summing-node leakage, 10% imbalance | 0.68 | 0.68 | 3.03 |
| decision noise | 0.63 | 0.55 | 0.72 |
| dummy mismatch, 3 sigma | 0.39 | 0.49 | 0.29 |
| electrode leakage | 0.20 | 0.29 | 0.20 |
| offsets behind the charge integrator | 0.20 | 0.29 | 0.29 |

Power at slow_cold and fast_hot is printed by the same loop runs and held by
no row, because the specification states power at 1.2 V and 27 C.

The analog configuration `signoff/cint.toml` passes on the drawn cells alone:
zero DRC errors, LVS match, and ota_pm of 93.1, 93.2 and 94.1 deg at tt, slow_cold and
fast_hot in its own bench (`cint_alone`, bench sources for the phase logic, a
10 uA bias and the trim array's capacitance). It simulates the project's own
extraction (`layout/extract.tcl`, run by `make layout`), which merges parallel
fingers with `m` and drops shorted dummies: cint_ota goes from 127 fingers to
25 devices and cint_switches from 82 to 47, with all of Magic's wiring
capacitance. cint_ota takes 7,972 um2 and cint_switches 22,020 um2. Its planted
fault (one unit of the interdigitated input pair drawn on the wrong side)
fails LVS, as it must. The layout is in `doc/cint_layout.png`.

The project holds its own rows beside the specification's, on the offset
terms that calibration does not see, on the comparator, on the trim array and
on the solver.

| Row of the project | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| noise_ktc_check, the fold-over arithmetic on a kit RC | 0.97 to 1.03 | 0.997 | 0.997 | 0.996 |
| int_charge, integral-branch charge against the calibration branch's | ≤ 0.3% | 1.0e-04% | 6.1e-06% | 1.8e-04% |
| int_charge_mismatch, 8 samples at tt and fast_hot | ≤ 0.3% | worst 1.17% (open) | | worst 1.51% (open) |
| electrode_leak, 8 samples at fast_hot, extracted | ≤ 0.15% | 1.4e-04% | 3.8e-05% | 8.5e-04%, worst sample 0.099% |
| trim_residual, the model's search on the trim block run, noise off | ≤ 1.5 LSB | 0.99 | 1.00 | 0.98 |
| loop_points, accepted time points a cycle | ≤ 300 | 280 | 268 | 285 |
| loop_iterations, Newton iterations a point | ≤ 4 | 5.12 (open) | 5.40 (open) | 5.08 (open) |
| midrail_bits, bits between 10 and 90% of vdd | 0 | 0 | 0 | 0 |
| bit_errors, bit against the stator pulsed | 0 | 0 | 0 | 0 |
| clamp_share, clamp charge against the integral branch's at full scale | ≤ 1% | 0.0015% | 6.1e-07% | 0.33% |
| comparator_bits, comparator_midrail, comparator_held at plus and minus 0.1 mV | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| comparator_margin, p4d after the decision | ≥ 0.5 ns | 2.48 | 5.25 | 1.32 |

Three planted circuit faults are patches that the sign-off applies to a copy.
`tests/cases/fault_trim_bridge.patch` draws the trim array's bridge capacitor
at half its length, and the model's search on the faulted block run leaves
about 4.2 LSB, so trim_residual fails. `tests/cases/fault_p4d_delay.patch`
leaves out the 240 fF loads of the delay chain that makes p4d, so p4d rises
before the comparator has decided, and comparator_margin fails (margins of
-0.47, -0.11 and -0.52 ns at tt, slow_cold and fast_hot in an earlier run).
`tests/cases/fault_capture_window.patch` (the comparator's capture gate tied
to vss) is no longer caught since set_n and reset_n were loaded with 20 fF for
the solver, and it is a listed miss in `signoff/pending`.

Other block figures (same run unless named).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| C-V gain in mV/fF (`cint_noise`) | 0.722 | 0.672 | 0.772 |
| loop coefficients kp, a, ki (`int_loop`) | +1.994, +0.851, +0.0205 | +1.994, +0.851, +0.0204 | +1.992, +0.852, +0.0208 |
| calibration gain over six cycles (`int_loop`) | 22.2 | 22.2 | 22.2 |
| feedback pulse, force-equivalent width (model block run) | 1.655 us | 1.655 us | 1.658 us |
| leakage into each loop-integrator summing node, net (`sum_leak`, `signoff sim`) | 7.2 pA | 7.4 pA | 10.6 pA |
| comparator decision time for 0.1 mV (`comparator`) | 1.24 ns | 1.43 ns | 1.03 ns |
| charge-integrator OTA tail drain-source voltage (`cint_loop`, extracted) | 417 mV | 246 mV | 590 mV |

The measured feedback pulse is 1.655 us, not the 1.617 us that the loop bench
assumed when it set vfb = 0.899 V, so full scale is 2.4% strong and the
+0.5 g mean reads 0.242 rather than 0.250 at tt. The model, whose pulse comes
from the same block run, gives the same figure. Setting vfb from the measured
pulse (about 0.889 V) is open.

The crossed corners (fast and hot at low supply, transistors against the
opposite passives, sf and fs) are in `doc/crossed_corners.rst`. Every block
row run there holds except the noise row, which misses for the same two
causes as at the locked corners, and comparator_bits at fast and hot with the
low supply, where the comparator's preamplifier loses most of its gain and 6
of the bits at plus and minus 0.1 mV come out wrong.

The plot `doc/loop_tt.png` is the tt loop of an earlier run of the same deck,
drawn by `scripts/loop_plot.gp` from the bench's `loop_cycles.txt`. It shows
the calibration trials up to cycle 60, the capture of the displaced mass after
cal_done, and the 32-cycle mean settling at 0.25 from cycle 110 on. `make loop`
draws the same plot from a new run into `build/`.

Note that signoff's own table (`spec/values.csv`) labels every row of this
configuration "schematic", because its kind is models. The decks it ran hold
the extracted cint_ota and cint_switches (each run's `cells.spice` begins
"cint_switches, extracted by Magic"), which is what the word extracted means
in the tables above.

### CPU

The CPU of each bench taken alone at tt, one thread, by the process times of
`/usr/bin/time` or of the bench's own runs, is below with the runs that one
sign-off makes. The loop's own figure is from the clean-clone run, where it
shared the machine.

| Bench | CPU a run | Runs a sign-off | CPU summed |
|---|---|---|---|
| loop, 400 cycles on Magic's extraction, then nominal block runs and the model | 3,457 to 3,524 s for the loop, then 290 to 321 s of block runs | 3 | 190 min |
| cal_mismatch, one sample | 650 s | 8 | 87 min |
| model, block runs with 8 integral-branch samples and the model | 864 to 913 s | 3 | 45 min |
| comparator | 205 s | 3, and 6 more for the two comparator faults | 31 min |
| int_charge | 40 to 47 s | 19 | 14 min |
| electrode_leak | 64 s | 11 | 12 min |
| int_loop | 218 s | 3 | 11 min |
| cint_settle | 120 s | 3 | 6 min |
| model_trim | 15 s | 3, and 3 more for its fault | 1.5 min |
| cint_noise, cint_loop, bias_start | 25, 15 and 3 s | 3, 3 and 6 | 2 min |

Summed, one sign-off is about 390 CPU-min, against the bar of 150 and
the 200 above which a 2-core CI machine cannot finish inside its 120 minutes.
The clean-clone `bash .ci/run` of 536480e took 5,249 s (87 min) of wall time
on this 8-core machine, while other simulations shared it for most of the run.
In that run `signoff/ashcap.toml` ended SIGNOFF OPEN, with every failure on the
pending list, but `signoff/cint.toml` ended SIGNOFF ERROR, because its output
folder held files that a run killed shortly before had written into the same
path, so `.ci/run` exited 2. `signoff run signoff/cint.toml` run again in that
clone, with the stale folder removed, ended SIGNOFF PASS. The clean-clone
`bash .ci/run` of 54d94aa, which differs from 536480e only in documents and
the pending list's text, ran alone on this machine and ended green in one go
in 2,741 s (46 min) of wall time: SIGNOFF OPEN for `signoff/ashcap.toml` with
every failure on the pending list, SIGNOFF PASS for `signoff/cint.toml`.
The bar is not met (`cpu_budget` in `signoff/pending`, and the design notes
list what was tried). The largest lever left is the merged extraction in the whole-axis
benches, about 1.4 times less CPU a cycle, which waits until the 400-cycle loop
runs through on it at every corner. Each bench's `minutes` is about three
times its CPU alone, and the loop's allows for the block runs after it.

### Open items

The sign-off ends in SIGNOFF OPEN for `signoff/ashcap.toml` and SIGNOFF PASS
for `signoff/cint.toml`, and `signoff/pending` lists every open row with its
best figure. The noise row misses at every corner (2.07 uV/rtHz at tt),
mostly through the integral branch's 4kT/Cs, and offset_trim misses at every
corner (2.9% of full scale at tt, 5.6% at fast_hot), through the integral
branch's charge error and the leakage into the loop integrator's summing
nodes. Both wait for an integral path that samples on 0.3 pF or more and
keeps leaky devices off the main summing node. The integral branch's charge
error also misses its own row with mismatch (worst 1.51%). The loop takes
5.1 to 5.4 Newton iterations a point against the project's budget of 4. The
sign-off is over its CPU bar, and the merged extraction that would cut the
loop's CPU by 1.4 times is used only in `signoff/cint.toml` until the whole
axis runs through on it at every corner. The comparator's preamplifier loses
most of its gain at fast and hot with the low supply. The first planted
comparator fault is no longer caught (see the design notes). The search's
bench, reset test and flow, and the logic fault are not built yet.

## Ports of ashcap_axis

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | analog and logic supply; power counts vdd only |
| phi1 to phi4 | in | vdd | four non-overlapping phases, 1.667 us slots with 20 ns gaps |
| pgood | in | vdd | power-good; must rise after a rising phi1 edge while low (that edge clears the search; low from time zero without one, a simulation never calibrates); rising then starts calibration, falling resets the search |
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
`build/gds/` and writes their merged extraction into `build/pex/` (the
sign-off and `make loop` run it first). Three longer records run outside CI:

```
make crossed     # block benches at the crossed corners (doc/crossed_corners.rst)
make cal-sweep   # calibration at tt with -80 to +80 fF placed at sp, residual in LSB
make model-sweep # the model from -2 to +2 g and a 6 g, 2 ms shock, at tt
```

`make test` runs the scripts' own tests (`make script-tests`: deck assembly,
the model's figures and its spectra, each ending in a count of passed and
failed cases), then `signoff run` on every configuration in `signoff/`, and
then prints `signoff/pending`. The model's spectra need numpy and scipy, which
`scripts/install_packages.sh` installs with pip where they are missing. `signoff/ashcap.toml` holds the whole IP with the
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
| layout/ | `cint.tcl`, the Magic script that draws cint_ota and cint_switches, and `extract.tcl`, their merged extraction |
| rtl/ | the calibration search in SystemVerilog |
| benches/ | ngspice testbenches and the bench parts (clock, references, sensor) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| signoff/crossed/ | the crossed-corner configuration, run by `make crossed` |
| doc/ | design review table, design notes, the crossed-corner table and the layout plot |
| model/ | the real-number model of the axis, its testbench and its physics check |
| tests/ | the scripts' own tests; `tests/cases/` holds the planted faults and the model's parameter sets |
| scripts/ | the command benches (loop, model, block runs), the model's driver and spectra, the plot |
