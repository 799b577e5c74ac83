* miller_ota: fully differential two-stage Miller OTA, NMOS input pair

.subckt miller_ota inp inn outp outn vcm ibias vdd vss

* bias, mirrored from the 10 uA reference in 1 uA units
xmbias ibias ibias vss vss sg13_lv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ long for mirror accuracy
xmtail tail ibias vss vss sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ 5 uA

* input stage
xm1 stage1n inp tail vss sg13_lv_nmos w=8u l=5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ 40 um2 for 0.9 mV of pair offset, W/L near 1 lowers the tail node for headroom at slow_cold
xm2 stage1p inn tail vss sg13_lv_nmos w=8u l=5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm3 stage1n cmfb vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ 16 um2 keeps the loads near 0.7 mV of the offset
xm4 stage1p cmfb vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* The bleeders pull the first stage down when the inputs sit at ground, so that a reset with
* the outputs low cannot hold the OTA off.
xmbleedp stage1n ibias vss vss sg13_lv_nmos w=0.4u l=8u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ about 0.1 uA, long to keep its mismatch out of the offset
xmbleedn stage1p ibias vss vss sg13_lv_nmos w=0.4u l=8u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* output stage
xm6p outp stage1n vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u $ 4 um fingers, wide ones raise the PMOS threshold
xm6n outn stage1p vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xm7p outp ibias vss vss sg13_lv_nmos w=12u l=2u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u $ 12 uA
xm7n outn ibias vss vss sg13_lv_nmos w=12u l=2u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u

* compensation
xrzp stage1n zp vss rppd w=0.5u l=10u $ about 5 kohm, zero pushed past the unity-gain frequency
xccp outp zp cap_cmim w=25.8u l=25.8u $ 1 pF keeps 70 deg with Ci shorted and 1.3 pF of load
xrzn stage1p zn vss rppd w=0.5u l=10u
xccn outn zn cap_cmim w=25.8u l=25.8u

* common-mode feedback
xmcs1 cmfb outp cmtailp vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmcr1 cmref vcm cmtailp vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmcs2 cmfb outn cmtailn vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmcr2 cmref vcm cmtailn vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmct1 cmtailp ibias vss vss sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 3 uA, so xmcd carries what xm1 and its bleeder need
xmct2 cmtailn ibias vss vss sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmcd cmfb cmfb vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xmcdref cmref cmref vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ equal drain voltages on both halves of each pair

.ends miller_ota
