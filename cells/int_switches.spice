* int_switches: capacitors and switches of the loop integrator

.subckt int_switches sump sumn yp yn vp vn p1b p2b p3b p4d int_reset int_resetb cal calb vcm vdd vss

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

* integral branch, Cs = 5.2 fF on minimum switches of its own
* The smallest MIM plate is 1.14 um square (1.3 um2), so Cs is a single 1.8 um plate.
* Charge that these switches leave on Cs reaches Ci as an offset 160 times larger, referred
* to v, than the same charge on Cs_cal, and calibration never sees it, so they are the
* smallest devices the kit allows. Cs stays on in calibration, where it adds 0.5% to the gain.
xcsp csp vp cap_cmim w=1.8u l=1.8u
xcsn csn vn cap_cmim w=1.8u l=1.8u
xmint1p csp p1b vcm vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmint2p csp p2b sump vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmint3p csp p3b sump vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmint1n csn p1b vcm vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmint2n csn p2b sumn vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmint3n csn p3b sumn vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* calibration branch, Cs_cal = 0.85 pF
* PMOS only, since the plates sit near vcm where an NMOS has no overdrive at slow_cold.
* Phases 2 and 3 get a switch each, so that the plate never bridges to vcm at a phase edge.
* Outside calibration the static select cuts the branch from the summing node, so the
* charge its switches inject stays off Ci.
xccalp cscalp vp cap_cmim w=23.75u l=23.75u $ gain kp + 6 Cs_cal/Ci = 22 over a trial
xccaln cscaln vn cap_cmim w=23.75u l=23.75u
xmsum2p cscalp p2b sharep vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 7 kohm at slow_cold, Cs_cal through two of these settles in under 100 ns
xmsum3p cscalp p3b sharep vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcm1p cscalp p1b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcalp sharep calb sump vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsum2n cscaln p2b sharen vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsum3n cscaln p3b sharen vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcm1n cscaln p1b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcaln sharen calb sumn vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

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

.ends int_switches
