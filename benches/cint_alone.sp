ashcap cint_alone: charge-integrator loop gain with only its two drawn cells
* The same measurement as cint_loop, with the phase logic, the bias and the trim
* array replaced by bench sources at their phase-2 levels, so that the analog
* configuration simulates nothing but the drawn cells.

.include benches/references.spice
.include benches/sensor.spice

vsupply vdd 0 {vdd}
xref vrl vrh vfb vcmc vcm bench_references

* phase 2 as the phase logic drives it with bit = 0 and cal = 0
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp23 p23 0 {vdd}
vp23b p23b 0 0
vrotor_vss rotor_vss 0 0
vfb_top fb_top 0 0
vfb_topb fb_topb 0 {vdd}
vfb_bottom fb_bottom 0 0
vfb_bottomb fb_bottomb 0 {vdd}
vstator_link stator_link 0 {vdd}
velectrode_reset electrode_reset 0 0
vcal cal 0 0
vcalb calb 0 {vdd}
vchop chop 0 0
vchopb chopb 0 {vdd}

* the bias's design value
ibias ib_cint 0 10u

* sensor at centre, and the trim array's capacitance on each summing node
xsensor rotor stator_top stator_bottom sensor_clamped x_nm=0
xctrimp sp vrl cap_cmim w=8.1u l=8.1u $ about 100 fF, the array at full code
xctrimn sn vrl cap_cmim w=8.1u l=8.1u

* charge integrator with both loops opened
xsw rotor stator_top stator_bottom sp sn gp gn vp vn vrl vrh vfb
+ p1 p1b p2 p2b p23 p23b rotor_vss fb_top fb_topb fb_bottom fb_bottomb
+ stator_link electrode_reset cal calb chop chopb vdd 0 cint_switches
xota ota_inp ota_inn vp vn vcmc ib_cint p1 p1b p2 p2b cmfb_sense cmfb_gate vdd 0 cint_ota

* loop integrator input branches, as in cint_loop
xcpp vp vcm cap_cmim w=18.2u l=18.2u
xcpn vn vcm cap_cmim w=18.2u l=18.2u
xcsp vp vcm cap_cmim w=23.75u l=23.75u
xcsn vn vcm cap_cmim w=23.75u l=23.75u

.include benches/cint_tian.spice
.end
