ashcap trim_steps: charge of the trim array per code, both signs
.include benches/clock.spice
.include benches/references.spice

* clock and references
xclock phi1 phi2 phi3 phi4 bench_clock vhigh={vdd}
xref vrl vrh vfb vcmc vcm bench_references
vvdd vdd 0 {vdd}
vvss vss 0 0

* phase lines
* The bench clock drives p1 and p2 itself. Kit buffers in its place made
* mismatch runs stop with timestep too small on their edges.
xcw_phi1 phi1 vss cparasitic c=50f
xcw_phi2 phi2 vss cparasitic c=50f

* code counter, one code a cycle
* Bit i toggles every 2^i cycles, 50 ns into phase 1 like the search logic,
* starting from code 0 in cycles 0 and 1. Cycles 1 to 128 run t7 = 0 with
* magnitudes 0 to 127, cycles 129 to 256 the same with t7 = 1.
.param tcycle=6.666667u tcode=50n tedge=2n
vc0 c0 0 pulse(0 {vdd} {tcode+2*tcycle} {tedge} {tedge} {1*tcycle-tedge} {2*tcycle})
vc1 c1 0 pulse(0 {vdd} {tcode+3*tcycle} {tedge} {tedge} {2*tcycle-tedge} {4*tcycle})
vc2 c2 0 pulse(0 {vdd} {tcode+5*tcycle} {tedge} {tedge} {4*tcycle-tedge} {8*tcycle})
vc3 c3 0 pulse(0 {vdd} {tcode+9*tcycle} {tedge} {tedge} {8*tcycle-tedge} {16*tcycle})
vc4 c4 0 pulse(0 {vdd} {tcode+17*tcycle} {tedge} {tedge} {16*tcycle-tedge} {32*tcycle})
vc5 c5 0 pulse(0 {vdd} {tcode+33*tcycle} {tedge} {tedge} {32*tcycle-tedge} {64*tcycle})
vc6 c6 0 pulse(0 {vdd} {tcode+65*tcycle} {tedge} {tedge} {64*tcycle-tedge} {128*tcycle})
vc7 c7 0 pulse(0 {vdd} {tcode+129*tcycle} {tedge} {tedge} {128*tcycle-tedge} {256*tcycle})
rc0 c0 t0 500
rc1 c1 t1 500
rc2 c2 t2 500
rc3 c3 t3 500
rc4 c4 t4 500
rc5 c5 t5 500
rc6 c6 t6 500
rc7 c7 t7 500

* summing nodes held at vrl, a stand-in for the charge integrator's virtual ground
vsp sp 0 0.25
vsn sn 0 0.25

* charge meters
* Each copies the holding current onto 1 pF. The solver integrates the copy
* exactly as it integrates the array's own capacitors, so v(qp) is the charge
* into sp (1 mV per fC) whatever steps it takes.
fqp 0 qp vsp 1
fqn 0 qn vsn 1
cqp qp 0 1p
cqn qn 0 1p
rqp qp 0 1e15
rqn qn 0 1e15
.ic v(qp)=0 v(qn)=0

xtrim sp sn t7 t6 t5 t4 t3 t2 t1 t0 phi1 phi2 vrl vrh vdd vss trim_array

* Trapezoidal runs stopped on phase edges with timestep too small.
.options method=gear
.tran 10n 1.7134m 0 100n
.save qp qn

.control
set num_threads=1
run

* end of the run, kept as a variable because linearize opens a new plot
let tend = time[length(time) - 1]
set tend = "$&tend"

* charge meters on a 10 ns grid
* Every sampling point lies in a 20 ns gap between phases, where nothing moves.
linearize v(qp) v(qn)
let qp = v(qp)
let qn = v(qn)
let tcycle = 6.666667e-6
let grid = 10e-9
let count = 256
let cm = 1e-12
let qsp = vector(count)
let qsn = vector(count)
let qhold = vector(count)

* charge in phase 2 and in phases 3 and 4 of every cycle
* A run that stopped early prints no figures. Its linearized vectors still
* reach the stop time, so the check is on the last solver point.
if $tend > (count + 1)*tcycle
  let n = 0
  while n < count
    let start = floor(((n + 1.25)*tcycle)/grid + 0.5)
    let mid = floor(((n + 1.5)*tcycle)/grid + 0.5)
    let stop = floor(((n + 2)*tcycle)/grid + 0.5)
    let qsp[n] = cm*(qp[mid] - qp[start])
    let qsn[n] = cm*(qn[mid] - qn[start])
    let qhold[n] = cm*max(abs(qp[stop] - qp[mid]), abs(qn[stop] - qn[mid]))
    let n = n + 1
  end
  let failed = 0
else
  let failed = 1
end

* trim capacitance per signed code, -127 to +127
* Code 0 is taken from the positive half, the other zero is the offset check.
if failed = 0
  let vstep = 0.4
  let trim = (qsp - qsn)/vstep*1e15
  let signed = vector(255)
  let k = 0
  while k < 127
    let signed[k] = trim[127 - k]
    let k = k + 1
  end
  let k = 0
  while k < 128
    let signed[127 + k] = trim[128 + k]
    let k = k + 1
  end

  let lsb = (signed[254] - signed[0])/254
  let steps = (signed[1,254] - signed[0,253])/lsb
  let positive = signed[254]
  let negative = -signed[0]
  let most = vecmax(steps)
  let least = vecmin(steps)
  let zero = (trim[0] + trim[128])/2
  let hold = vecmax(qhold)/vstep*1e15
  echo "lsb_ff = $&lsb"
  echo "range_pos_ff = $&positive"
  echo "range_neg_ff = $&negative"
  echo "max_step_lsb = $&most"
  echo "min_step_lsb = $&least"
  echo "zero_ff = $&zero"
  echo "hold_ff = $&hold"
else
  echo "trim_steps: the run stopped before the last code"
end
.endc
.end
