* loop_integrator: lead-lag switched-capacitor integrator around miller_ota

.subckt loop_integrator vp vn yp yn p1b p2b p3b p4d int_reset int_resetb cal calb vcm ib_int vdd vss

xota sumn sump yp yn vcm ib_int vdd vss miller_ota

* integrating capacitors, Ci = 0.25 pF
xcip sump yp cap_cmim w=12.85u l=12.85u
xcin sumn yn cap_cmim w=12.85u l=12.85u

* proportional branch, kp = Cp/Ci = 2
xcpp sump vp cap_cmim w=18.2u l=18.2u
xcpn sumn vn cap_cmim w=18.2u l=18.2u

* lead branch, a = Cd/Cp = 0.85
* Each Cd is cross-coupled and joins v only in phase 4, so at the strobe it still carries -v(n-1).
xcdp sump leadp cap_cmim w=16.78u l=16.78u
xcdn sumn leadn cap_cmim w=16.78u l=16.78u
xmleadp leadp p4d vn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ v stays below 0.5 V, an NMOS suffices
xmleadn leadn p4d vp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* integral branch Cs = 5.2 fF and calibration branch Cs_cal = 0.85 pF
* The smallest MIM plate is 1.14 um square (1.3 um2), so Cs is a single 1.8 um plate.
xcsp csp vp cap_cmim w=1.8u l=1.8u
xcsn csn vn cap_cmim w=1.8u l=1.8u
xccalp cscalp vp cap_cmim w=23.75u l=23.75u $ gain kp + 6 Cs_cal/Ci = 22 over a trial
xccaln cscaln vn cap_cmim w=23.75u l=23.75u

* sampling switches, shared by both branches
* PMOS only, since the plates sit near vcm where an NMOS has no overdrive at slow_cold.
* Phases 2 and 3 get a switch each, so that the share node never bridges to vcm at a phase edge.
xmsum2p sharep p2b sump vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 7 kohm at slow_cold, Cs_cal through two of these settles in under 100 ns
xmsum3p sharep p3b sump vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcm1p sharep p1b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsum2n sharen p2b sumn vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsum3n sharen p3b sumn vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcm1n sharen p1b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* branch select, the idle branch is parked at vcm
xmintp sharep cal csp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, Cs is 5 fF
xmintoffp csp calb vcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmcalp sharep calb cscalp vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcaloffp cscalp cal vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmintn sharen cal csn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmintoffn csn calb vcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmcaln sharen calb cscaln vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcaloffn cscaln cal vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reset of Ci
xmrstnp sump int_reset yp vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmrstpp sump int_resetb yp vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ with xmrstnp 3.4 kohm at slow_cold, its pole stays above 20 MHz in the unity-gain reset loop
xmrstnn sumn int_reset yn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmrstpn sumn int_resetb yn vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* output clamp
* Each PMOS is gated by the opposite output, so it conducts only when |yp - yn| nears its
* threshold (0.37 to 0.55 V over the corners). The long narrow channel keeps its leakage at the
* tens of mV that y spans in closed loop near 1 pA at fast_hot, where a short or NMOS clamp
* leaks enough to make the integral lossy.
xmclampp sump yn yp vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmclampn sumn yp yn vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* wire loads
xcwsump sump vss cparasitic c=10f
xcwsumn sumn vss cparasitic c=10f
xcwyp yp vss cparasitic c=20f
xcwyn yn vss cparasitic c=20f
xcwvcm vcm vss cparasitic c=20f
xcwib ib_int vss cparasitic c=20f

.ends loop_integrator
