* phase_logic: phase buffers and switch gating, kit standard cells only

.subckt phase_logic phi1 phi2 phi3 phi4 bit cal_in chop_in int_reset_in
+ p1 p1b p2 p2b p3 p3b p4 p4b p4d p4db p23 p23b
+ cal calb chop chopb int_reset int_resetb
+ rotor_vss fb_top fb_topb fb_bottom fb_bottomb stator_link electrode_reset vdd vss

* phase buffers
x1b p1b phi1 vdd vss sg13g2_inv_2
x1 p1 p1b vdd vss sg13g2_inv_4
x2b p2b phi2 vdd vss sg13g2_inv_2
x2 p2 p2b vdd vss sg13g2_inv_4
x3b p3b phi3 vdd vss sg13g2_inv_2
x3 p3 p3b vdd vss sg13g2_inv_4
x4b p4b phi4 vdd vss sg13g2_inv_2
x4 p4 p4b vdd vss sg13g2_inv_4

* phase 4 after the comparator has decided
* Loaded inverters make the delay. The comparator decides 1.0 to 1.4 ns after
* p4 at every corner, because a bias current sets it, while the chain is 2.6
* times faster at fast_hot than at slow_cold, so fast_hot sets the load: p4d
* trails p4 by about 2.3, 3.6 and 6.6 ns at fast_hot, tt and slow_cold. The
* kit's delay cells stopped the whole-axis transient with "timestep too small"
* on their slow inner nodes.
xd1 p4_delay1 p4 vdd vss sg13g2_inv_1
xd2 p4_delay2 p4_delay1 vdd vss sg13g2_inv_1
xd3 p4_delay3 p4_delay2 vdd vss sg13g2_inv_1
xd4 p4d p4_delay3 vdd vss sg13g2_inv_1
xcd1 p4_delay1 vss cap_cmim w=12.65u l=12.65u $ 240 fF
xcd2 p4_delay2 vss cap_cmim w=12.65u l=12.65u
xcd3 p4_delay3 vss cap_cmim w=12.65u l=12.65u
xcw_d1 p4_delay1 vss cparasitic c=40f
xcw_d2 p4_delay2 vss cparasitic c=40f
xcw_d3 p4_delay3 vss cparasitic c=40f
xd5 p4db p4d vdd vss sg13g2_inv_2

* sense window, phases 2 and 3
* It drops for the 20 ns gap between the two phases. The stators and the
* rotor float for that time with nothing moving, so v is not disturbed.
x23 p23 p2b p3b vdd vss sg13g2_nand2_2
x23b p23b p23 vdd vss sg13g2_inv_2

* calibration controls
xcalb calb cal_in vdd vss sg13g2_inv_2
xcal cal calb vdd vss sg13g2_inv_2
xchopb chopb chop_in vdd vss sg13g2_inv_1
xchop chop chopb vdd vss sg13g2_inv_1
xintresetb int_resetb int_reset_in vdd vss sg13g2_inv_1
xintreset int_reset int_resetb vdd vss sg13g2_inv_1

* electrode link and reset
* In phase 4 the electrodes are cut from the stators and held at vrl. The link
* closes again only after p4d has fallen, so it never meets a driven stator.
xlink stator_link p4 p4d cal vdd vss sg13g2_nor3_1
xreset electrode_reset p1b p4b vdd vss sg13g2_nand2_1

* rotor pull-down and feedback select, off in calibration
xrv rotor_vss p4db cal vdd vss sg13g2_nor2_1
xft fb_topb p4d bit calb vdd vss sg13g2_nand3_1
xftn fb_top fb_topb vdd vss sg13g2_inv_1
xfb fb_bottom p4db bit cal vdd vss sg13g2_nor3_1
xfbn fb_bottomb fb_bottom vdd vss sg13g2_inv_1

* phase line wire loads
xcw_p1 p1 vss cparasitic c=20f
xcw_p1b p1b vss cparasitic c=20f
xcw_p2 p2 vss cparasitic c=20f
xcw_p2b p2b vss cparasitic c=20f
xcw_p3 p3 vss cparasitic c=20f
xcw_p3b p3b vss cparasitic c=20f
xcw_p4 p4 vss cparasitic c=20f
xcw_p4b p4b vss cparasitic c=20f
xcw_p4d p4d vss cparasitic c=20f
xcw_p4db p4db vss cparasitic c=20f
xcw_p23 p23 vss cparasitic c=10f
xcw_p23b p23b vss cparasitic c=10f
.ends phase_logic
