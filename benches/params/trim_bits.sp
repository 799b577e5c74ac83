ashcap trim bit weights: magnitude 0 and each magnitude bit alone, for both signs

.include benches/clock.spice
.include benches/references.spice

xclock phi1 phi2 phi3 phi4 bench_clock vhigh={vdd}
xref vrl vrh vfb vcmc vcm bench_references
vvdd vdd 0 {vdd}
vvss vss 0 0

* phase lines, driven by the bench clock as in trim_steps
xcw_phi1 phi1 vss cparasitic c=50f
xcw_phi2 phi2 vss cparasitic c=50f

* codes, one a cycle, changed 50 ns into phase 1 like the search logic
* Cycle 1 holds magnitude 0 with t7 = 0, cycles 2 to 8 one magnitude bit each
* from t0 to t6, and cycles 9 to 16 the same with t7 = 1.
.param tcycle=6.666667u tcode=50n tedge=2n
.func high(c) {c*tcycle + tcode}
vc0 c0 0 pwl(0 0 {high(2)} 0 {high(2)+tedge} {vdd} {high(3)} {vdd} {high(3)+tedge} 0 {high(10)} 0 {high(10)+tedge} {vdd} {high(11)} {vdd} {high(11)+tedge} 0)
vc1 c1 0 pwl(0 0 {high(3)} 0 {high(3)+tedge} {vdd} {high(4)} {vdd} {high(4)+tedge} 0 {high(11)} 0 {high(11)+tedge} {vdd} {high(12)} {vdd} {high(12)+tedge} 0)
vc2 c2 0 pwl(0 0 {high(4)} 0 {high(4)+tedge} {vdd} {high(5)} {vdd} {high(5)+tedge} 0 {high(12)} 0 {high(12)+tedge} {vdd} {high(13)} {vdd} {high(13)+tedge} 0)
vc3 c3 0 pwl(0 0 {high(5)} 0 {high(5)+tedge} {vdd} {high(6)} {vdd} {high(6)+tedge} 0 {high(13)} 0 {high(13)+tedge} {vdd} {high(14)} {vdd} {high(14)+tedge} 0)
vc4 c4 0 pwl(0 0 {high(6)} 0 {high(6)+tedge} {vdd} {high(7)} {vdd} {high(7)+tedge} 0 {high(14)} 0 {high(14)+tedge} {vdd} {high(15)} {vdd} {high(15)+tedge} 0)
vc5 c5 0 pwl(0 0 {high(7)} 0 {high(7)+tedge} {vdd} {high(8)} {vdd} {high(8)+tedge} 0 {high(15)} 0 {high(15)+tedge} {vdd} {high(16)} {vdd} {high(16)+tedge} 0)
vc6 c6 0 pwl(0 0 {high(8)} 0 {high(8)+tedge} {vdd} {high(9)} {vdd} {high(9)+tedge} 0 {high(16)} 0 {high(16)+tedge} {vdd})
vc7 c7 0 pwl(0 0 {high(9)} 0 {high(9)+tedge} {vdd})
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
* Each copies the holding current onto 1 pF, so v(qp) is the charge into sp
* (1 mV per fC) whatever steps the solver takes.
fqp 0 qp vsp 1
fqn 0 qn vsn 1
cqp qp 0 1p
cqn qn 0 1p
rqp qp 0 1e15
rqn qn 0 1e15
.ic v(qp)=0 v(qn)=0

xtrim sp sn t7 t6 t5 t4 t3 t2 t1 t0 phi1 phi2 vrl vrh vdd vss trim_array

* Trapezoidal runs of trim_steps stopped on phase edges with timestep too small.
.options method=gear
.tran 10n 113.4u 0 100n
.save qp qn

.control
set num_threads=1
run
let tend = time[length(time) - 1]
set tend = "$&tend"

* charge in phase 2 of cycles 1 to 16, read in the gaps between phases
linearize v(qp) v(qn)
let qp = v(qp)
let qn = v(qn)
let tcycle = 6.666667e-6
let grid = 10e-9
let vs = 0.4
let trim = vector(16)
let n = 0
while n < 16
  let start = floor(((n + 1.25)*tcycle)/grid + 0.5)
  let mid = floor(((n + 1.5)*tcycle)/grid + 0.5)
  let trim[n] = 1e-12*((qp[mid] - qp[start]) - (qn[mid] - qn[start]))/vs*1e15
  let n = n + 1
end

* sp less sn, as fF of top sense capacitance, for t7 = 0 (p) and t7 = 1 (n)
if $tend > 16.9*tcycle
  let trim_p_zero_ff = trim[0]
  let trim_n_zero_ff = trim[8]
  echo "trim_p_zero_ff = $&trim_p_zero_ff"
  echo "trim_n_zero_ff = $&trim_n_zero_ff"
  let trim_p_bit0_ff = trim[1] - trim[0]
  let trim_p_bit1_ff = trim[2] - trim[0]
  let trim_p_bit2_ff = trim[3] - trim[0]
  let trim_p_bit3_ff = trim[4] - trim[0]
  let trim_p_bit4_ff = trim[5] - trim[0]
  let trim_p_bit5_ff = trim[6] - trim[0]
  let trim_p_bit6_ff = trim[7] - trim[0]
  let trim_n_bit0_ff = trim[9] - trim[8]
  let trim_n_bit1_ff = trim[10] - trim[8]
  let trim_n_bit2_ff = trim[11] - trim[8]
  let trim_n_bit3_ff = trim[12] - trim[8]
  let trim_n_bit4_ff = trim[13] - trim[8]
  let trim_n_bit5_ff = trim[14] - trim[8]
  let trim_n_bit6_ff = trim[15] - trim[8]
  echo "trim_p_bit0_ff = $&trim_p_bit0_ff"
  echo "trim_p_bit1_ff = $&trim_p_bit1_ff"
  echo "trim_p_bit2_ff = $&trim_p_bit2_ff"
  echo "trim_p_bit3_ff = $&trim_p_bit3_ff"
  echo "trim_p_bit4_ff = $&trim_p_bit4_ff"
  echo "trim_p_bit5_ff = $&trim_p_bit5_ff"
  echo "trim_p_bit6_ff = $&trim_p_bit6_ff"
  echo "trim_n_bit0_ff = $&trim_n_bit0_ff"
  echo "trim_n_bit1_ff = $&trim_n_bit1_ff"
  echo "trim_n_bit2_ff = $&trim_n_bit2_ff"
  echo "trim_n_bit3_ff = $&trim_n_bit3_ff"
  echo "trim_n_bit4_ff = $&trim_n_bit4_ff"
  echo "trim_n_bit5_ff = $&trim_n_bit5_ff"
  echo "trim_n_bit6_ff = $&trim_n_bit6_ff"
end
.endc
.end
