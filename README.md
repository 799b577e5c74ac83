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

RESULTS_PLACEHOLDER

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
