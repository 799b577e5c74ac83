electrode_leak: leakage of the stator and electrode devices into the summing nodes
* The charge is counted from the static terminal currents of the devices on the stator and
* electrode nodes, because the sense charge on sp and sn (about 0.8 pC a cycle) would swamp it.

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
xcmp yn yp bit_unused bitb_unused p4 ib_cmp vdd 0 comparator

* The run starts from zero with uic, since most switched nodes float in every phase.
.options method=trap
.save v(stator_top) v(stator_bottom) v(p4d) v(vdd)
+ @n.xci.xsw.xftp.nsg13_lv_pmos[ide] @n.xci.xsw.xftn.nsg13_lv_nmos[ide] @n.xci.xsw.xpst.nsg13_lv_nmos[ide]
+ @n.xci.xsw.xrep.nsg13_lv_nmos[ide] @n.xci.xsw.xldt.nsg13_lv_nmos[ide]
+ @n.xci.xsw.xfbp.nsg13_lv_pmos[ide] @n.xci.xsw.xfbn.nsg13_lv_nmos[ide] @n.xci.xsw.xpsb.nsg13_lv_nmos[ide]
+ @n.xci.xsw.xren.nsg13_lv_nmos[ide] @n.xci.xsw.xldb.nsg13_lv_nmos[ide]
.tran 20n {ncycles*tcycle} 0 20n uic

.control
set num_threads=1
run
let tc = 6.666667e-6
let slot = 1.666667e-6

* current drawn from each side, every device counted at its stator or electrode terminal
let itop = @n.xci.xsw.xftp.nsg13_lv_pmos[ide] + @n.xci.xsw.xftn.nsg13_lv_nmos[ide]
+ + @n.xci.xsw.xpst.nsg13_lv_nmos[ide] + @n.xci.xsw.xrep.nsg13_lv_nmos[ide]
+ + @n.xci.xsw.xldt.nsg13_lv_nmos[ide]
let ibottom = @n.xci.xsw.xfbp.nsg13_lv_pmos[ide] + @n.xci.xsw.xfbn.nsg13_lv_nmos[ide]
+ + @n.xci.xsw.xpsb.nsg13_lv_nmos[ide] + @n.xci.xsw.xren.nsg13_lv_nmos[ide]
+ + @n.xci.xsw.xldb.nsg13_lv_nmos[ide]

* charge put on sp and sn from the end of phase 1 to the end of phase 3, over the last two
* cycles, one of each bit
let ta = 2*tc + slot
let tb = 2*tc + 3*slot
let tc2 = 3*tc + slot
let td = 3*tc + 3*slot
meas tran qtop_a integ itop from=$&ta to=$&tb
meas tran qtop_b integ itop from=$&tc2 to=$&td
meas tran qbottom_a integ ibottom from=$&ta to=$&tb
meas tran qbottom_b integ ibottom from=$&tc2 to=$&td
let q_top_fc = -1e15*(qtop_a + qtop_b)/2
let q_bottom_fc = -1e15*(qbottom_a + qbottom_b)/2
let q_diff_fc = q_top_fc - q_bottom_fc
meas tran q_pulldown_a integ @n.xci.xsw.xftn.nsg13_lv_nmos[ide] from=$&ta to=$&tb
meas tran q_pullup_a integ @n.xci.xsw.xftp.nsg13_lv_pmos[ide] from=$&ta to=$&tb
echo q_top_fc = $&q_top_fc
echo q_bottom_fc = $&q_bottom_fc
echo q_diff_fc = $&q_diff_fc

* 1% of full scale is 3.2 fF of differential sense capacitance, 1.28 fC at vs = 0.40 V
let offset_pct = abs(q_diff_fc)/1.28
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
