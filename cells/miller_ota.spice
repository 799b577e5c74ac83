* miller_ota: fully differential two-stage Miller OTA, NMOS input pair

.subckt miller_ota inp inn outp outn vcm ibias vdd vss

* bias, mirrored from the 10 uA reference in 1 uA units
xmbias ibias ibias vss vss sg13_lv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ long for mirror accuracy
xmtail tail ibias vss vss sg13_lv_nmos w=15u l=2u ng=3 ad=2.6p as=3.6p pd=16.04u ps=22.64u $ 15 uA

* input stage
* The charge integrator's output v drags the summing nodes through Cp at the
* sense step, and v settles only as fast as this stage pulls them back, so
* gm1/Cc sets the charge integrator's settling as much as its own OTA does.
xm1 stage1n inp tail vss sg13_lv_nmos w=16u l=2.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ 40 um2 for 0.9 mV of pair offset, W/L 6.4 keeps it near weak inversion for gm
xm2 stage1p inn tail vss sg13_lv_nmos w=16u l=2.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xm3 stage1n cmfb vdd vdd sg13_lv_pmos w=24u l=2u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u $ three times xmcd
xm4 stage1p cmfb vdd vdd sg13_lv_pmos w=24u l=2u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u

* The bleeders pull the first stage down when the inputs sit at ground, so that a reset with
* the outputs low cannot hold the OTA off.
xmbleedp stage1n ibias vss vss sg13_lv_nmos w=0.4u l=8u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ about 0.1 uA, long to keep its mismatch out of the offset
xmbleedn stage1p ibias vss vss sg13_lv_nmos w=0.4u l=8u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* output stage
xm6p outp stage1n vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u $ 4 um fingers, wide ones raise the PMOS threshold
xm6n outn stage1p vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
xm7p outp ibias vss vss sg13_lv_nmos w=24u l=2u ng=6 ad=5.76p as=5.76p pd=34.88u ps=34.88u $ 24 uA, keeps the second pole ahead of the faster first stage
xm7n outn ibias vss vss sg13_lv_nmos w=24u l=2u ng=6 ad=5.76p as=5.76p pd=34.88u ps=34.88u

* compensation
xrzp stage1n zp vss rppd w=0.5u l=10u $ about 5 kohm, zero pushed past the unity-gain frequency
xccp outp zp cap_cmim w=21.6u l=21.6u $ 0.7 pF
xrzn stage1p zn vss rppd w=0.5u l=10u
xccn outn zn cap_cmim w=21.6u l=21.6u

* common-mode feedback
xmcs1 cmfb outp cmtailp vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmcr1 cmref vcm cmtailp vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmcs2 cmfb outn cmtailn vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmcr2 cmref vcm cmtailn vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmct1 cmtailp ibias vss vss sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 3 uA, so xmcd carries a third of what xm1 and its bleeder need
xmct2 cmtailn ibias vss vss sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmcd cmfb cmfb vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xmcdref cmref cmref vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ equal drain voltages on both halves of each pair

.ends miller_ota
