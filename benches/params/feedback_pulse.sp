ashcap feedback pulse: force-equivalent width of the stator pulse in phase 4

.include benches/clock.spice
.include benches/references.spice
.include benches/sensor.spice
.include cells/charge_integrator.spice

.param tcycle=6.666667u tslot=1.666667u vfb_bench=0.9

vsupply vdd 0 {vdd}
xclock phi1 phi2 phi3 phi4 bench_clock vhigh={vdd}
xref vrl vrh vfb vcmc vcm bench_references vfb={vfb_bench}
xsensor rotor stator_top stator_bottom sensor_clamped x_nm=0

* logic inputs through 1 kOhm, the bit changes 2 ns after each strobe
* The bit in phase 4 is 1 in cycles 0 and 2 and 0 in cycles 1 and 3.
vbit bit_source 0 pulse(0 {vdd} {3*tslot+12n} 1n 1n {tcycle-1n} {2*tcycle})
rbit bit_source bit 1k
vcal cal_source 0 0
rcal cal_source cal_in 1k
vchop chop_source 0 0
rchop chop_source chop_in 1k
vreset reset_source 0 0
rreset reset_source int_reset_in 1k

xbias ib_cint ib_int ib_cmp vdd 0 beta_bias
xint_diode ib_int ib_int 0 0 sg13_lv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xcmp_diode ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

xlogic phi1 phi2 phi3 phi4 bit cal_in chop_in int_reset_in
+ p1 p1b p2 p2b p3 p3b p4 p4b p4d p4db p23 p23b
+ cal calb chop chopb int_reset int_resetb
+ rotor_vss fb_top fb_topb fb_bottom fb_bottomb stator_link electrode_reset vdd 0 phase_logic
xci rotor stator_top stator_bottom sp sn vp vn vrl vrh vfb vcmc ib_cint
+ p1 p1b p2 p2b p3 p3b p23 p23b rotor_vss fb_top fb_topb fb_bottom fb_bottomb
+ stator_link electrode_reset cal calb chop chopb vdd 0 charge_integrator

* The run starts from zero with uic, since most switched nodes float in every phase.
.options method=trap
.save v(stator_top) v(stator_bottom) v(rotor) v(vfb)
.tran 20n {4*tcycle+200n} 0 20n uic

.control
set num_threads=1
run
let tc = 6.666667e-6
let slot = 1.666667e-6

* force of each pulse against that of a rectangle at vfb
* The pulsed stator floats at vfb from the end of phase 4 until the electrode
* reset takes it back to vrl in phase 1, so the window runs 150 ns into the
* next cycle. Both stators see the same sense and hold voltages, so only the
* difference of the squares carries the feedback.
let force = (v(stator_top) - v(rotor))^2 - (v(stator_bottom) - v(rotor))^2
let t3a = 3*tc + 3*slot
let t3b = 4*tc + 150e-9
let t2a = 2*tc + 3*slot
let t2b = 3*tc + 150e-9
meas tran top_area integ force from=$&t2a to=$&t2b
meas tran bottom_area integ force from=$&t3a to=$&t3b
let t3mid = 3*tc + 3.5*slot
let t3end = 4*tc - 20e-9
meas tran vfb_level avg v(vfb) from=$&t3mid to=$&t3end
let pulse_top_us = 1e6*top_area/vfb_level^2
let pulse_bottom_us = -1e6*bottom_area/vfb_level^2
let pulse_us = (pulse_top_us + pulse_bottom_us)/2
let vfb_v = vfb_level
echo "pulse_top_us = $&pulse_top_us"
echo "pulse_bottom_us = $&pulse_bottom_us"
echo "pulse_us = $&pulse_us"
echo "vfb_v = $&vfb_v"
.endc
.end
