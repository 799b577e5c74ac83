* charge_integrator: CDS charge integrator, OTA and switches

.include cint_ota.spice
.include cint_switches.spice

.subckt charge_integrator rotor stator_top stator_bottom sp sn vp vn vrl vrh vfb vcmc ib_cint
+ p1 p1b p2 p2b p3 p3b p23 p23b rotor_vss fb_top fb_topb fb_bottom fb_bottomb
+ stator_link electrode_reset cal calb chop chopb vdd vss

* gp is the inverting input for vp, so vp falls when charge enters sp.
* The CMFB loop closes on the net cmfb here, so that the loop testbench can open it.
xota gn gp vp vn vcmc ib_cint p1 p1b p3 p3b cmfb cmfb vdd vss cint_ota
xsw rotor stator_top stator_bottom sp sn gp gn vp vn vrl vrh vfb
+ p1 p1b p2 p2b p23 p23b rotor_vss fb_top fb_topb fb_bottom fb_bottomb
+ stator_link electrode_reset cal calb chop chopb vdd vss cint_switches
.ends charge_integrator
