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
with junction areas and estimated wire loads); nothing is drawn or extracted
yet, and the real-number model is not built yet. Loop and mismatch figures
come from the sign-off run `signoff run signoff/ashcap.toml` in a clean clone
(`bash .ci/run`); block figures come from `signoff sim signoff/ashcap.toml
BENCH --corner CORNER`, which runs the same decks. The corners are tt (1.2 V,
27 C), slow_cold (ss, 1.08 V, -40 C, res and cap wcs) and fast_hot (ff,
1.32 V, 85 C, res and cap bcs).

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| typ_mean, mean of the last 256 of 400 bits at +0.5 g | 0.25 ± 0.02 | 0.242 | | | schematic, `loop` |
| corner_mean | 0.25 ± 0.04 | 0.242 | run stops at cycle 181 (open); cycles 100 to 179 average 0.25 | 0.242 | schematic, `loop` |
| no_clip, differential virtual-ground error | ≤ 10 mV | 0.34 mV | 0.22 mV up to cycle 181 (open) | 0.57 mV | schematic, `loop` |
| power at 1.2 V, 27 C | ≤ 0.7 mW | 0.264 mW | | | schematic, `loop` |
| cal_done after pgood | ≤ 64 cycles (model row) | 60 | 60 | 60 | schematic, `loop` |
| ota_pm, charge-integrator OTA in its CDS network | ≥ 55 deg | 93.7 | 93.1 | 95.7 | schematic, `cint_loop` |
| ota_settle, to 0.1% after the sense step | ≤ 500 ns | bench stops at its operating point (open); 459 in a block run earlier in development | 621 (unmet) | 306 | schematic, `cint_settle` |
| noise, 0 to 500 Hz, estimate from .noise with fold-over | ≤ 1.0 uV/rtHz | 0.63 | 0.55 | 0.68 | schematic, `cint_noise` |
| int_pm, loop-integrator OTA in its SC network | ≥ 55 deg | 71.0, but the deck's transient part stops (open) | 72.5 | 70.3 | schematic, `int_loop` |
| bias_start, 1 us and 1 ms supply ramps | ≤ 20 us | 0.75, 0 | 0.89, 0 | 0.68, 0 | schematic, `bias_start` |
| cal_mismatch, 8 mismatch samples at tt | ≤ 1.0% of full scale | 0.77% worst, 0.12% least | | | schematic, `cal_mismatch` |
| offset_trim, offset_before, cal_cycles, model_agree, ntf_match | see the specification | not built | | | model |
| sar_bench, sar_reset, sar_setup, sar_hold, sar_route | see the specification | not built | | | logic |

Other block figures (schematic). Those of `int_loop`, `cint_loop` and
`cint_settle` come from the same sign-off run; `trim_steps` and `comparator`
judge no row, so `signoff run` does not run them, and their figures come from
`signoff sim` on the same files.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| loop coefficients kp, a, ki (`int_loop`) | +1.995, +0.852, +0.0204 | +1.995, +0.852, +0.0203 | +1.994, +0.852, +0.0206 |
| calibration gain over six cycles (`int_loop`) | 22.0 | 22.0 | 22.0 |
| trim LSB and range (`trim_steps`) | 0.821 fF, ±104.3 fF | 0.899 fF, ±114.2 fF | 0.743 fF, ±94.4 fF |
| trim steps, least and greatest (`trim_steps`) | 0.995, 1.001 LSB | 0.965, 1.001 LSB | 0.999, 1.000 LSB |
| comparator decision time for 1 mV (`comparator`) | 0.3 ns | 0.4 ns | 0.2 ns |
| charge-integrator OTA tail margin (`cint_loop`) | 276 mV | 141 mV | 414 mV |
| Miller OTA tail margin (`int_loop`) | 230 mV | 204 mV | 257 mV |
| change of v over phase 4 at full trim (`cint_settle`) | bench stops (open) | 0.024 mV | 0.094 mV |
| bias current into the Miller OTA (`bias_start`) | 10.0 uA | 6.1 uA | 15.5 uA |

![typical loop run](doc/loop_tt.png)

The plot shows the typical run: the eight calibration trials (cycles 3 to
59, v stepping through the trim bits while y integrates each trial), the
capture of the displaced mass after cal_done, and the 32-cycle mean of the
bitstream settling near 0.25. It was drawn with `scripts/loop_plot.gp` from
the tt loop run of the sign-off run above; `make loop` draws the same plot
into `build/`.

The typical loop run takes about 40 minutes of CPU on one thread (306
transistors, 6 s a cycle with trapezoidal integration), and a 20-cycle run
of the whole axis, timed before the long benches were written, took 5.5 s a
cycle. The whole `bash .ci/run` in a clean clone took 46 minutes of wall time
on this 8-core machine, with the three loop runs in parallel; on a 2-core
machine it will take about three times as long.

### Open items

The sign-off ends in SIGNOFF OPEN. The open rows are in `signoff/pending`
with their best figures. On the circuit side, the 400-cycle run at slow_cold
stops with "timestep too small" at cycle 181, charge-integrator settling
misses 500 ns at slow_cold (621 ns), and the cint_settle deck at tt and the
int_loop deck at tt stop in the solver. The real-number model, the search's
bench, reset test and flow, the layout of the charge integrator and the four
planted faults are not built yet.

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
| doc/ | design review table and design notes |
| scripts/ | the datasheet plot |
