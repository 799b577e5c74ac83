int_charge: charge a cycle into Ci with v at zero, normal against calibration mode

.include benches/clock.spice
.include benches/references.spice
.include benches/sensor.spice
.include benches/cv_gain.spice
.include cells/loop_integrator.spice

.param tcycle=6.666667u
.param gain_run=0

* C-V gain of the charge integrator, in a second circuit for the control block's AC run
.if (gain_run == 1)
vcvsupply cv_vdd 0 {vdd}
xcv cv_vdd cv_vp cv_vn cv_gain_network
.else

.options method=gear

* supply ramp, so that the run can start from zero with uic
vsupply vdd 0 pwl(0 0 1u {vdd})
xclock phi1 phi2 phi3 phi4 bench_clock vhigh={vdd}
xref vrl vrh vfb vcmc vcm bench_references

* bias, with a copy of the cint_ota reference on the unused output
xbias ib_cint ib_int ib_cmp vdd 0 beta_bias
xcintdiode ib_cint ib_cint vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u

* v held at zero on the charge integrator's output common mode
rvp vcmc vp 100
rvn vcmc vn 100

* control inputs, switched 100 ns after phase 1 rises as the phase-1 clocked logic would
* cycle 0 reset; 1 to 4 normal; 5 reset with cal, as a calibration trial starts; 6 to 8 cal
.param tsw=100n tedge=5n
vrstsrc rstsrc 0 pwl(0 {vdd} {tcycle+tsw} {vdd} {tcycle+tsw+tedge} 0
+ {5*tcycle+tsw} 0 {5*tcycle+tsw+tedge} {vdd} {6*tcycle+tsw} {vdd} {6*tcycle+tsw+tedge} 0)
vcalsrc calsrc 0 pwl(0 0 {5*tcycle+tsw} 0 {5*tcycle+tsw+tedge} {vdd})
rrstsrc rstsrc int_reset_in 200
rcalsrc calsrc cal_in 200
vchopsrc chop_in 0 0

xlogic phi1 phi2 phi3 phi4 bit cal_in chop_in int_reset_in
+ p1 p1b p2 p2b p3 p3b p4 p4b p4d p4db p23 p23b
+ cal calb chop chopb int_reset int_resetb
+ rotor_vss fb_top fb_topb fb_bottom fb_bottomb stator_link electrode_reset vdd 0 phase_logic

xdut vp vn yp yn p1b p2b p3b p4d int_reset int_resetb cal calb vcm ib_int vdd 0 loop_integrator
* The comparator loads y with its strobe held low. With v at zero y rests near zero, and a
* latch strobed on a balanced input stopped the solver on the phase 4 edge.
xcmp yn yp bit bitb 0 0 ib_cmp vdd 0 comparator
.endif

.control
set num_threads=1
save v(yp) v(yn) v(xdut.sump) v(xdut.sumn)
* The switched plates float at the first time point and leave no operating point, so the run
* starts from zero on the supply ramp. Cycle 0 is the start-up, with Ci held in reset.
tran 20n 58.7u 0 50n uic

* differential voltage across Ci at the end of phase 3
* The first cycle after each reset still carries the reset switch's charge, so
* each mode is read over the two cycles after it.
let across = (v(yp) - v(xdut.sump)) - (v(yn) - v(xdut.sumn))
let tc = 6.666667u
let tend3 = 0.75*tc - 20n
let ncount = 2
let t0 = 2*tc + tend3
let t1 = 4*tc + tend3
let t2 = 6*tc + tend3
let t3 = 8*tc + tend3
meas tran normal_start find across at=$&t0
meas tran normal_end find across at=$&t1
meas tran cal_start find across at=$&t2
meas tran cal_end find across at=$&t3

* capacitors of the loop integrator at this corner and sample
let ci = @c.xdut.xnet.xcip.c1[capacitance]
let cs = @c.xdut.xnet.xcsp.c1[capacitance]
let cs_cal = @c.xdut.xnet.xccalp.c1[capacitance]

* Charge a cycle into Ci, differential (sump side less sumn side). Charge into sump lowers
* yp, so the sign is reversed.
let q_normal = -ci*(normal_end - normal_start)/ncount
let q_cal = -ci*(cal_end - cal_start)/ncount
let q_normal_fc = 1e15*q_normal
let q_cal_fc = 1e15*q_cal
let ci_ff = 1e15*ci
let cs_ff = 1e15*cs
let cs_cal_ff = 1e15*cs_cal
echo q_normal_fc = $&q_normal_fc
echo q_cal_fc = $&q_cal_fc
echo ci_ff = $&ci_ff
echo cs_ff = $&cs_ff
echo cs_cal_ff = $&cs_cal_ff

* Referred to v, a charge q a cycle moves the v at which the integral rests by q/Cs in
* normal operation, and the v that calibration nulls by q/(Cs_cal + Cs), since Cs stays on
* in calibration. The lead path adds Cp (1 - a)/6 over a six-cycle trial, 1.5% of that,
* which is left out. Calibration cancels only the second, so the offset left is their
* difference.
let v_normal = q_normal/cs
let v_cal = q_cal/(cs_cal + cs)
let v_normal_mv = 1000*v_normal
let v_cal_mv = 1000*v_cal
set v_normal_mv = "$&v_normal_mv"
set v_cal_mv = "$&v_cal_mv"

* C-V gain at this corner, v per fF of sense capacitance
alterparam gain_run=1
reset
option rshunt=1e9
op
let vs = v(xcv.vrh) - v(xcv.vrl)
set vs = "$&vs"
ac lin 1 100k 100k
let gain_mv_per_ff = 1e3*mag(v(cv_vp) - v(cv_vn))*$vs*1e-15/2e-12

* 1 fF of differential sense capacitance is 0.31% of full scale
let offset_pct = abs($v_normal_mv - ($v_cal_mv))/gain_mv_per_ff*0.31
echo v_normal_mv = $v_normal_mv
echo v_cal_mv = $v_cal_mv
echo gain_mv_per_ff = $&gain_mv_per_ff
echo offset_pct = $&offset_pct
.endc

.end
