electrode_leak: leakage of the stator and electrode devices into the summing nodes
* The sense charge (about 0.8 pC a cycle) would swamp the leakage, so we read the leakage from
* the drift of v = vp - vn while it flows onto Cf, and refer v to charge with a known step.

.include benches/clock.spice
.include benches/references.spice
.include benches/sensor.spice
.include cells/charge_integrator.spice
.include cells/loop_integrator.spice

.param tcycle=6.666667u tslot=1.666667u ncycles=4

vsupply vdd 0 {vdd}
xclock phi1 phi2 phi3 phi4 bench_clock vhigh={vdd}
xref vrl vrh vfb vcmc vcm bench_references
xsensor rotor stator_top stator_bottom sensor_clamped x_nm=0

* logic inputs through 1 kOhm, the bit changes 2 ns after each strobe
vbit bit_source 0 pulse(0 {vdd} {3*tslot+12n} 1n 1n {tcycle-1n} {2*tcycle})
rbit bit_source bit 1k
vcal cal_source 0 0
rcal cal_source cal_in 1k
vchop chop_source 0 0
rchop chop_source chop_in 1k
vreset reset_source 0 0
rreset reset_source int_reset_in 1k
vtrim trim_source 0 0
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
xcmp yn yp bit_unused bitb_unused p4 p4d ib_cmp vdd 0 comparator

* charge step for the integrator gain, 4 fC into sp and out of sn in phase 2 of cycle 4
* The step comes after everything else is measured, because any new breakpoint moves the
* time grid and with it the stator levels that stator_ns reads. The sources are ideal, so
* the 10 fF on each summing node adds no charge outside the step.
vstepp stepp 0 pwl(0 0 {ncycles*tcycle+tslot+800n} 0 {ncycles*tcycle+tslot+810n} 0.4)
vstepn stepn 0 pwl(0 0 {ncycles*tcycle+tslot+800n} 0 {ncycles*tcycle+tslot+810n} -0.4)
cstepp stepp sp 10f
cstepn stepn sn 10f

* The run starts from zero with uic, since most switched nodes float in every phase.
.options method=trap
.save v(stator_top) v(stator_bottom) v(p4d) v(vdd) v(vp) v(vn) v(vrh) v(vrl)
.tran 20n {ncycles*tcycle+tslot+1.35u} 0 20n uic

.control
set num_threads=1
run
let tc = 6.666667e-6
let slot = 1.666667e-6

let v_diff = v(vp) - v(vn)

* drift of v in the quiet part of phases 2, 3 and 4, cycles 2 and 3, one of each bit
* Each window starts 400 ns into its phase, once the OTA has settled from the edge, and
* its slope is the difference of the means of its two halves.
let early = 400e-9
let late = slot - 50e-9
let half = (late - early)/2
let a1 = 2*tc + slot + early
let a2 = 2*tc + 2*slot + early
let a3 = 2*tc + 3*slot + early
let a4 = 3*tc + slot + early
let a5 = 3*tc + 2*slot + early
let a6 = 3*tc + 3*slot + early
let m1 = a1 + half
let m2 = a2 + half
let m3 = a3 + half
let m4 = a4 + half
let m5 = a5 + half
let m6 = a6 + half
let b1 = m1 + half
let b2 = m2 + half
let b3 = m3 + half
let b4 = m4 + half
let b5 = m5 + half
let b6 = m6 + half
meas tran v1_early avg v_diff from=$&a1 to=$&m1
meas tran v1_late avg v_diff from=$&m1 to=$&b1
meas tran v2_early avg v_diff from=$&a2 to=$&m2
meas tran v2_late avg v_diff from=$&m2 to=$&b2
meas tran v3_early avg v_diff from=$&a3 to=$&m3
meas tran v3_late avg v_diff from=$&m3 to=$&b3
meas tran v4_early avg v_diff from=$&a4 to=$&m4
meas tran v4_late avg v_diff from=$&m4 to=$&b4
meas tran v5_early avg v_diff from=$&a5 to=$&m5
meas tran v5_late avg v_diff from=$&m5 to=$&b5
meas tran v6_early avg v_diff from=$&a6 to=$&m6
meas tran v6_late avg v_diff from=$&m6 to=$&b6
let drift_2 = (v1_late - v1_early) + (v4_late - v4_early)
let drift_3 = (v2_late - v2_early) + (v5_late - v5_early)
let drift_4 = (v3_late - v3_early) + (v6_late - v6_early)

* integrator gain, mV of v per fC of differential charge on sp and sn
* Cycle 4 has the bit of cycle 2, so the drift of its first window is taken out of the step.
let tstep = 4*tc + slot + 800e-9
let tstep_before = tstep - 20e-9
let tstep_after = tstep + 500e-9
meas tran v_before find v_diff at=$&tstep_before
meas tran v_after find v_diff at=$&tstep_after
let mv_per_fc = 1e3*(v_after - v_before - (v1_late - v1_early)*(tstep_after - tstep_before)/half)/8
echo mv_per_fc = $&mv_per_fc

* the same as v per fF of sense capacitance, which moves vs times that charge
meas tran vrh_level avg v(vrh) from=$&a1 to=$&b1
meas tran vrl_level avg v(vrl) from=$&a1 to=$&b1
let vs = vrh_level - vrl_level
let gain_mv_per_ff = abs(mv_per_fc)*vs
echo gain_mv_per_ff = $&gain_mv_per_ff

* charge over the whole of phases 2 and 3, averaged over the two cycles
* The electrodes are cut from sp and sn in phase 4, so its drift holds only the other leaks
* onto the summing nodes (reset and CDS switches, OTA input, trim array), which stay as they
* are in phases 2 and 3 and are taken out. The gain in phase 4 is up to 8% higher without the
* sensor on sp and sn, so up to that share of those leaks is left in the figure.
* The rate is taken to hold through the edges as well. The charge that the switches move at
* the edges is left out, since it is not leakage.
let dv_cycle = slot*(drift_2 + drift_3 - 2*drift_4)/(2*half)
let q_diff_fc = 1e3*dv_cycle/mv_per_fc
echo q_diff_fc = $&q_diff_fc

* as sense capacitance at the gain measured above, 0.31% of full scale per fF
* The charge into sp acts like a larger top sense capacitor, q/vs of it.
let q_diff_ff = q_diff_fc/vs
let offset_pct = abs(1e3*dv_cycle)/gain_mv_per_ff*0.31
echo q_diff_ff = $&q_diff_ff
echo offset_pct = $&offset_pct

* stator drive in phase 4, from p4d at mid-rail to within 5 mV of the level at the end of phase 4
let vhalf = 0.5*v(vdd)[0]
let t4a = 2*tc + 3*slot
let t4b = 3*tc + 3*slot
let t4a_end = 3*tc - 20e-9
let t4b_end = 4*tc - 20e-9
meas tran p4d_a when v(p4d)=$&vhalf rise=1 from=$&t4a
meas tran p4d_b when v(p4d)=$&vhalf rise=1 from=$&t4b
meas tran top_a find v(stator_top) at=$&t4a_end
meas tran top_b find v(stator_top) at=$&t4b_end
meas tran bottom_a find v(stator_bottom) at=$&t4a_end
meas tran bottom_b find v(stator_bottom) at=$&t4b_end
let inband_top_a = (abs(v(stator_top) - top_a) lt 5m) * (time gt p4d_a) * (time lt t4a_end)
let inband_top_b = (abs(v(stator_top) - top_b) lt 5m) * (time gt p4d_b) * (time lt t4b_end)
let inband_bottom_a = (abs(v(stator_bottom) - bottom_a) lt 5m) * (time gt p4d_a) * (time lt t4a_end)
let inband_bottom_b = (abs(v(stator_bottom) - bottom_b) lt 5m) * (time gt p4d_b) * (time lt t4b_end)
let out_top_a = (1 - inband_top_a) * (time gt p4d_a) * (time lt t4a_end)
let out_top_b = (1 - inband_top_b) * (time gt p4d_b) * (time lt t4b_end)
let out_bottom_a = (1 - inband_bottom_a) * (time gt p4d_a) * (time lt t4a_end)
let out_bottom_b = (1 - inband_bottom_b) * (time gt p4d_b) * (time lt t4b_end)
let last_a = vecmax(time*out_top_a) - p4d_a
let last_b = vecmax(time*out_top_b) - p4d_b
let last_c = vecmax(time*out_bottom_a) - p4d_a
let last_d = vecmax(time*out_bottom_b) - p4d_b
let stator_ns = 1e9*max(max(last_a, last_b), max(last_c, last_d))
echo stator_ns = $&stator_ns
echo stator levels at the end of phase 4: top $&top_a $&top_b, bottom $&bottom_a $&bottom_b
.endc
.end
