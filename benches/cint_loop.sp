ashcap cint_loop: charge-integrator OTA loop gain in the phase-2 network, by Tian's method
* The OTA and its switches are placed as separate cells so the loop can be opened
* between the CDS capacitors and the OTA inputs (differential loop) and between
* the CMFB capacitors and the gates they drive (common-mode loop). Each loop takes
* a voltage and a current injection, and T = (Tv Ti - 1)/(Tv + Ti + 2).

.include benches/references.spice
.include benches/sensor.spice

vsupply vdd 0 {vdd}
xref vrl vrh vfb vcmc vcm bench_references

* phase 2 held static, every gate driven through the phase logic
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}
vphi3 phi3 0 0
vphi4 phi4 0 0
vbit bit 0 0
vcal cal_in 0 0
vchop chop_in 0 0
vreset int_reset_in 0 0
xlogic phi1 phi2 phi3 phi4 bit cal_in chop_in int_reset_in
+ p1 p1b p2 p2b p3 p3b p4 p4b p4d p4db p23 p23b
+ cal calb chop chopb int_reset int_resetb
+ rotor_vss fb_top fb_topb fb_bottom fb_bottomb stator_link electrode_reset vdd 0 phase_logic

* bias, with copies of the loop integrator's and the comparator's input diodes
xbias ib_cint ib_int ib_cmp vdd 0 beta_bias
xint_diode ib_int ib_int 0 0 sg13_lv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xcmp_diode ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* sensor at centre, trim array at full code on sp
* The trim array sees its phase 1, so every node of it has a DC path. Its
* plates are driven in either phase, so sp sees the same capacitance.
xsensor rotor stator_top stator_bottom sensor_clamped x_nm=0
vtrim7 t7 0 {vdd}
vtrim6 t6 0 {vdd}
vtrim5 t5 0 {vdd}
vtrim4 t4 0 {vdd}
vtrim3 t3 0 {vdd}
vtrim2 t2 0 {vdd}
vtrim1 t1 0 {vdd}
vtrim0 t0 0 {vdd}
xtrim sp sn t7 t6 t5 t4 t3 t2 t1 t0 p2 p1 vrl vrh vdd 0 trim_array

* charge integrator with both loops opened
* The OTA's CMFB sample caps see phase 3 rather than float, so they have a DC
* path. In both phases they sit off the outputs and off cmfb.
xsw rotor stator_top stator_bottom sp sn gp gn vp vn vrl vrh vfb
+ p1 p1b p2 p2b p23 p23b rotor_vss fb_top fb_topb fb_bottom fb_bottomb
+ stator_link electrode_reset cal calb chop chopb vdd 0 cint_switches
xota ota_inp ota_inn vp vn vcmc ib_cint p1 p1b p2 p2b cmfb_sense cmfb_gate vdd 0 cint_ota

* loop integrator input branches
* Cp goes to the loop integrator's summing node and Cs_cal, parked in normal
* operation, to vcm; both are AC grounds at these frequencies. The cell itself
* is the load in cint_settle. Here the stand-in keeps the operating point
* well posed, since the integrator's own nodes float in any static phase.
xcpp vp vcm cap_cmim w=18.2u l=18.2u
xcpn vn vcm cap_cmim w=18.2u l=18.2u
xcsp vp vcm cap_cmim w=23.75u l=23.75u
xcsn vn vcm cap_cmim w=23.75u l=23.75u

* injections
.param vd=0 id=0 vc=0 ic=0
vzp ota_inn gp dc 0 ac {vd/2}
vzn ota_inp gn dc 0 ac {vd/2} 180
izp 0 gp dc 0 ac {id/2}
izn 0 gn dc 0 ac {id/2} 180
vzc cmfb_gate cmfb_sense dc 0 ac {vc}
izc 0 cmfb_sense dc 0 ac {ic}

* operating point only
* The 1 kH chokes put the floating nodes at their phase-2 levels and are open
* above a few kilohertz, and the 1 GOhm shunts give the nodes that stay
* floating a path. The servo stands in for the sampled CMFB at DC.
ldcp vp ota_inn 1k
ldcn vn ota_inp 1k
ldsp sp vrl 1k
ldsn sn vrl 1k
bservo servo 0 v = v(ib_cint) + 3*((v(vp) + v(vn))/2 - v(vcmc))
lservo servo cmfb_sense 1k
.options rshunt=1e9

.control
set num_threads=1
op
let tail_margin_mv = 1000*(abs(@n.xota.xmtail.nsg13_lv_pmos[vds]) - abs(@n.xota.xmtail.nsg13_lv_pmos[vdss]))
let out_cm_mv = 1000*(v(vp) + v(vn))/2
echo "tail_margin_mv = $&tail_margin_mv"
echo "out_cm_mv = $&out_cm_mv"

* differential loop
alterparam vd=1
reset
ac dec 40 100k 2g
let tv = -(v(gp) - v(gn))/(v(ota_inn) - v(ota_inp))
let gain = (v(vp) - v(vn))/(v(ota_inp) - v(ota_inn))
let gain_db = db(gain)
meas ac gbw_hz when gain_db=0 fall=1
let gbw_mhz = gbw_hz/1e6
meas ac a_100k_db find gain_db at=100k
echo "gbw_mhz = $&gbw_mhz"
alterparam vd=0
alterparam id=1
reset
ac dec 40 100k 2g
let iin = i(vzn) - i(vzp)
let ti = -(iin - 1)/iin
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac fc_hz when t_db=0 fall=1
meas ac t_phase find t_deg at=fc_hz
let pm_deg = 180 + t_phase
meas ac t_100k_db find t_db at=100k
let fc_mhz = fc_hz/1e6
echo "pm_deg = $&pm_deg"
echo "loop_fc_mhz = $&fc_mhz"

* common-mode loop
alterparam id=0
alterparam vc=1
reset
ac dec 40 100k 2g
let tvc = -v(cmfb_sense)/v(cmfb_gate)
alterparam vc=0
alterparam ic=1
reset
ac dec 40 100k 2g
let iinc = -i(vzc)
let tic = -(iinc - 1)/iinc
let tc = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
let tc_db = db(tc)
let tc_deg = 180/pi*cph(tc)
meas ac fcm_hz when tc_db=0 fall=1
meas ac tc_phase find tc_deg at=fcm_hz
let cm_pm_deg = 180 + tc_phase
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
