* ashcap bench part: the charge integrator's C-V gain, measured as cint_noise does
* The cells sit static in the phase-2 network with the sensor at centre and
* the loop integrator's network as the load. The source vin in series with the
* top sense capacitor gives the gain from a voltage there to v = vp - vn, and
* that gain times vs/2 pF is v per fF of sense-capacitance difference. A deck
* runs op and "ac lin 1 100k 100k" with option rshunt=1e9, and reads v(cv_vp)
* and v(cv_vn) of its instance's ports, and vrh less vrl inside it.

.subckt cv_gain_network vdd vp vn
xref vrl vrh vfb vcmc vcm bench_references

* phase 2 held static through the phase logic
vphi2 phi2 0 {vdd}
xlogic 0 phi2 0 0 0 0 0 0
+ p1 p1b p2 p2b p3 p3b p4 p4b p4d p4db p23 p23b
+ cal calb chop chopb int_reset int_resetb
+ rotor_vss fb_top fb_topb fb_bottom fb_bottomb stator_link electrode_reset vdd 0 phase_logic

* bias, with copies of the loop integrator's and the comparator's input diodes
xbias ib_cint ib_int ib_cmp vdd 0 beta_bias
xint_diode ib_int ib_int 0 0 sg13_lv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xcmp_diode ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* sensor at centre, the input source in series with its top capacitor
xsensor rotor sensor_top stator_bottom sensor_clamped x_nm=0
vin sensor_top stator_top dc 0 ac 1

* trim array held in its phase-1 state, which has the same capacitance at sp
xtrim sp sn vdd 0 0 0 0 0 0 0 vdd 0 vrl vrh vdd 0 trim_array

* charge integrator, the cells placed apart so the operating point can be held
xsw rotor stator_top stator_bottom sp sn gp gn vp vn vrl vrh vfb
+ p1 p1b p2 p2b p23 p23b rotor_vss fb_top fb_topb fb_bottom fb_bottomb
+ stator_link electrode_reset cal calb chop chopb vdd 0 cint_switches
xota gn gp vp vn vcmc ib_cint p1 p1b p2 p2b cmfb cmfb vdd 0 cint_ota

* loop integrator's network as the load on v, its summing nodes held at vcm
xint vcm vcm vcm vcm vp vn p1b p2b p3b p4d int_reset int_resetb cal calb vcm vdd 0 int_switches

* operating point only, as in cint_noise
ldcp vp gp 1k
ldcn vn gn 1k
ldsp sp vrl 1k
ldsn sn vrl 1k
bservo servo 0 v = v(ib_cint) + 3*((v(vp) + v(vn))/2 - v(vcmc))
lservo servo cmfb 1k
.ends cv_gain_network
