* loop_integrator: lead-lag switched-capacitor integrator, miller_ota and its network

.include miller_ota.spice
.include int_switches.spice

.subckt loop_integrator vp vn yp yn p1b p2b p3b p4d int_reset int_resetb cal calb vcm ib_int vdd vss
xota sumn sump yp yn vcm ib_int vdd vss miller_ota
xnet sump sumn yp yn vp vn p1b p2b p3b p4d int_reset int_resetb cal calb vcm vdd vss int_switches
xcwib ib_int vss cparasitic c=20f
.ends loop_integrator
