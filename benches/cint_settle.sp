ashcap cint_settle: charge integrator settling in phase 2 and hold through phase 4
* The clamped sensor sits at 40 nm and the trim array at full code on sp, so
* the step is close to 180 fF. The loop integrator and the comparator behind it
* are the load, and the bit alternates from cycle to cycle.

.include benches/clock.spice
.include benches/references.spice
.include benches/sensor.spice
.include cells/charge_integrator.spice
.include cells/loop_integrator.spice

.param tcycle=6.666667u tslot=1.666667u ncycles=6

* The supply ramps up inside the first phase 1, so p1 resets the trim array's
* arm latch before it is first used. The comparator's output latch takes its
* first decision at the strobe of cycle 0, long before the measured cycle.
vsupply vdd 0 pwl(0 0 0.5u {vdd})
xclock phi1 phi2 phi3 phi4 bench_clock vhigh={vdd}
xref vrl vrh vfb vcmc vcm bench_references
xsensor rotor stator_top stator_bottom sensor_clamped x_nm=40

* logic inputs through 1 kOhm, the bit changes 2 ns after each strobe
vbit bit_source 0 pulse(0 {vdd} {3*tslot+12n} 1n 1n {tcycle-1n} {2*tcycle})
rbit bit_source bit 1k
vcal cal_source 0 0
rcal cal_source cal_in 1k
vchop chop_source 0 0
rchop chop_source chop_in 1k
vreset reset_source 0 0
rreset reset_source int_reset_in 1k
vtrim trim_source 0 {vdd}
rtrim7 trim_source t7 1k
rtrim6 trim_source t6 1k
rtrim5 trim_source t5 1k
rtrim4 trim_source t4 1k
rtrim3 trim_source t3 1k
rtrim2 trim_source t2 1k
rtrim1 trim_source t1 1k
rtrim0 trim_source t0 1k

xbias ib_cint ib_int ib_cmp vdd 0 beta_bias

xlogic phi1 phi2 phi3 phi4 bit cal_in chop_in int_reset_in
+ p1 p1b p2 p2b p3 p3b p4 p4b p4d p4db p23 p23b
+ cal calb chop chopb int_reset int_resetb
+ rotor_vss fb_top fb_topb fb_bottom fb_bottomb stator_link electrode_reset vdd 0 phase_logic
xci rotor stator_top stator_bottom sp sn vp vn vrl vrh vfb vcmc ib_cint
+ p1 p1b p2 p2b p3 p3b p23 p23b rotor_vss fb_top fb_topb fb_bottom fb_bottomb
+ stator_link electrode_reset cal calb chop chopb vdd 0 charge_integrator
xtrim sp sn t7 t6 t5 t4 t3 t2 t1 t0 p1 p2 vrl vrh vdd 0 trim_array
xint vp vn yp yn p1b p2b p3b p4d int_reset int_resetb cal calb vcm ib_int vdd 0 loop_integrator

* The comparator loads y. Its decision is left unused, so the feedback follows
* the bench bit and the stators switch the same way at every corner.
xcmp yn yp bit_unused bitb_unused p4 p4d ib_cmp vdd 0 comparator

* The run starts from the supply ramp with uic. A DC operating point of this
* network is not defined, since most switched nodes float in every phase.
.options method=trap
.save v(vp) v(vn) i(vsupply)
.tran 20n {ncycles*tcycle} 0 5n uic

.control
set num_threads=1
run
* last cycle, the earlier ones let the CMFB and the loop integrator settle
let t0 = 5*6.666667e-6
let slot = 1.666667e-6
let t2 = t0 + slot + 12.5e-9
let end1 = t0 + slot - 15e-9
let end2 = t0 + 2*slot - 15e-9
let end3 = t0 + 3*slot - 15e-9
let end4 = t0 + 4*slot - 15e-9
let v = v(vp) - v(vn)
let vcm_out = (v(vp) + v(vn))/2
meas tran v_reset find v at=$&end1
meas tran v_final find v at=$&end2
meas tran v_end3 find v at=$&end3
meas tran v_end4 find v at=$&end4
meas tran out_cm avg vcm_out from=$&t2 to=$&end2

* last time in phase 2 that v lies outside 0.1% of the step from its reset level
let tolerance = 0.001*abs(v_final - v_reset)
let outside = (abs(v - v_final) gt tolerance) * (time gt t2) * (time lt end2)
let last_outside = vecmax(time*outside)
let settle_ns = 1e9*(last_outside - t2)
let dv34_mv = 1000*(v_end4 - v_end3)
let step_mv = 1000*(v_final - v_reset)
let out_cm_mv = 1000*out_cm
echo "settle_ns = $&settle_ns"
echo "dv34_mv = $&dv34_mv"
echo "step_mv = $&step_mv"
echo "out_cm_mv = $&out_cm_mv"
.endc
.end
