* cint_switches: capacitors and switches of the CDS charge integrator

.subckt cint_switches rotor stator_top stator_bottom sp sn gp gn vp vn vrl vrh vfb
+ p1 p1b p2 p2b p23 p23b rotor_vss fb_top fb_topb fb_bottom fb_bottomb
+ stator_link electrode_reset cal calb chop chopb vdd vss

* feedback, CDS and offset capacitors, top plates on the sensitive side
xcfp sp vp cap_cmim w=18.2u l=18.2u $ Cf 0.5 pF, 0.8 mV/fF differential
xcfn sn vn cap_cmim w=18.2u l=18.2u
xcdsp gp sp cap_cmim w=31.57u l=31.57u $ 1.5 pF, five times the OTA input capacitance
xcdsn gn sn cap_cmim w=31.57u l=31.57u
xcxp sp cx_drive cap_cmim w=36.46u l=36.46u $ Cx 2 pF, cancels the sensor common-mode charge
xcxn sn cx_drive cap_cmim w=36.46u l=36.46u

* on-chip dummy pair, separate instances so each draws its own mismatch
xcd1 dummy1 dummy_rotor cap_cmim w=36.46u l=36.46u $ 2 pF, equal to one sense capacitor
xcd2 dummy2 dummy_rotor cap_cmim w=36.46u l=36.46u

* reset in phase 1
xrspn sp p1 vrl vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1 kOhm at 0.25 V, slow_cold
xrspp sp p1b vrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twice the NMOS, balances injection
xrsnn sn p1 vrl vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrsnp sn p1b vrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcdpn gp p1 vp vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 1.3 kOhm at 0.37 V, slow_cold, keeps the unity-gain loop stable
xcdpp gp p1b vp vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcdnn gn p1 vn vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xcdnp gn p1b vn vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* electrodes to the summing nodes in phases 2 and 3
xjpn electrode_top p23 sp vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1 kOhm, three in series keep 6 ns on 2 pF
xjpp electrode_top p23b sp vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xjnn electrode_bottom p23 sn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xjnp electrode_bottom p23b sn vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* electrodes held at vrl in phases 1 and 4
* In phase 4 a stator sits at vss, and an NMOS at zero gate drive leaks about
* 1.5 nA at fast_hot. The stators are therefore cut from the electrodes in
* phase 4 and the electrodes held at vrl, so the switches into sp see no voltage.
xrep electrode_top electrode_reset vrl vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xren electrode_bottom electrode_reset vrl vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* sensor or dummy on the electrodes
* These switches pass signal charge only near vrl and switch only while the
* electrodes are cut from sp, so a single NMOS does.
xlst electrode_top stator_link stator_top vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 0.5 kOhm at 0.25 V
xlsb electrode_bottom stator_link stator_bottom vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xldt electrode_top cal dummy_top vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xldb electrode_bottom cal dummy_bottom vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xch1 dummy_top chopb dummy1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xch2 dummy_top chop dummy2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xch3 dummy_bottom chopb dummy2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xch4 dummy_bottom chop dummy1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* stator feedback and parking
* vfb is passed by a PMOS alone and vss by an NMOS alone, because the other
* half of a transmission gate would be off at those levels.
xftp stator_top fb_topb vfb vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 0.5 kOhm, stator settles in 5 ns
xfbp stator_bottom fb_bottomb vfb vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* Each pull-down is a T-switch. While it is off its middle node is held at vrl, so the
* device on the stator sees almost no drain voltage in phases 2 and 3, where a single
* off NMOS leaked 1.5 nA from the summing node at fast_hot.
xftn stator_top fb_bottom pull_top vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 0.4 kOhm with xftnlow, as the single 2 um device had
xftnlow pull_top fb_bottom vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xftnhold pull_top fb_bottomb vrl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ carries only the leakage of xftnlow
xfbn stator_bottom fb_top pull_bottom vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xfbnlow pull_bottom fb_top vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xfbnhold pull_bottom fb_topb vrl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpst stator_top cal vrl vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static, any size will do
xpsb stator_bottom cal vrl vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* rotor drive, steered to the sensor or the dummy
xrdln rotor_drive p1 vrl vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrdlp rotor_drive p1b vrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrdhn rotor_drive p23 vrh vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrdhp rotor_drive p23b vrh vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ 1.6 kOhm at 0.65 V, slow_cold
xrds rotor_drive rotor_vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xsrn rotor_drive calb rotor vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xsrp rotor_drive cal rotor vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ must pass vrh, as above
xsdrn rotor_drive cal dummy_rotor vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ same path as the sensor rotor
xsdrp rotor_drive calb dummy_rotor vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xpr rotor cal vrl vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpdr dummy_rotor calb vrl vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Cx drive, vrh in phase 1 and vrl in phase 2
xcxhn cx_drive p1 vrh vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcxhp cx_drive p1b vrh vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ 1.6 kOhm at 0.65 V on 4 pF
xcxln cx_drive p2 vrl vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xcxlp cx_drive p2b vrl vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

.ends cint_switches
