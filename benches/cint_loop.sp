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

.include benches/cint_tian.spice
.end
