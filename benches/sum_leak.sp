ashcap sum_leak: leakage into the loop integrator's summing nodes in normal operation
* A charge q a cycle into a summing node acts like q/Cs of v on the integral,
* so a difference between the two nodes' leakage is an offset that calibration
* never sees when it grows with temperature after power-up.

.include benches/references.spice
.include benches/sensor.spice
.include benches/cv_gain.spice

.param gain_run=0
.param s_p1b=1 s_p2b=1 s_p3b=1 s_p4d=0 y_mv=0

* C-V gain of the charge integrator, in a second circuit for the AC run
.if (gain_run == 1)
vcvsupply cv_vdd 0 {vdd}
xcv cv_vdd cv_vp cv_vn cv_gain_network
.else

vsupply vdd 0 {vdd}
xref vrl vrh vfb vcmc vcm bench_references

* bias, with copies of the cint_ota reference and the comparator's input diode
xbias ib_cint ib_int ib_cmp vdd 0 beta_bias
xcintdiode ib_cint ib_cint vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xcmp_diode ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* switch controls of one phase of normal operation, static
vsp1b ap1b 0 {vdd*s_p1b}
vsp2b ap2b 0 {vdd*s_p2b}
vsp3b ap3b 0 {vdd*s_p3b}
vsp4d ap4d 0 {vdd*s_p4d}
vsrst arst 0 0
vsrstb arstb 0 {vdd}
vscal acal 0 0
vscalb acalb 0 {vdd}

* summing nodes held where the Miller OTA keeps them, y around the same level
* The current each source takes from its node is the leakage into that node.
* The OTA's inputs have their own sources, because its gate current and the
* switches' leakage flow in opposite directions and do not share a mismatch.
vsum_level sum_level 0 0.70
vsump sump sum_level 0
vsumn sumn sum_level 0
votap ota_sump sum_level 0
votan ota_sumn sum_level 0
vyp yp 0 {0.70 + 0.5e-3*y_mv}
vyn yn 0 {0.70 - 0.5e-3*y_mv}
vv_level v_level 0 0.35

xnet sump sumn yp yn v_level v_level ap1b ap2b ap3b ap4d arst arstb acal acalb sum_level vdd 0 int_switches
xota ota_sumn ota_sump yp yn vcm ib_int vdd 0 miller_ota

* plates that float in this phase, held at the level they keep
* In normal operation the Cs and Cs_cal plates stay near vcm and the lead
* plates near v. 1 Mohm holds a floating plate within microvolts and takes
* under 1% of a plate's leakage while a switch joins it to a summing node.
rcsp xnet.csp sum_level 1meg
rcsn xnet.csn sum_level 1meg
rcscalp xnet.cscalp sum_level 1meg
rcscaln xnet.cscaln sum_level 1meg
rsharep xnet.sharep sum_level 1meg
rsharen xnet.sharen sum_level 1meg
rleadp xnet.leadp v_level 1meg
rleadn xnet.leadn v_level 1meg
.endif

.control
set num_threads=1

* phases 1 to 4 of normal operation, y at zero and at 50 mV
compose cp1b values 0 1 1 1
compose cp2b values 1 0 1 1
compose cp3b values 1 1 0 1
compose cp4d values 0 0 0 1
set switches_p = ( )
set switches_n = ( )
set ota_p = ( )
set ota_n = ( )
foreach y 0 50
  let k = 0
  while k < 4
    let sel = cp1b[k]
    alterparam s_p1b = $&sel
    let sel = cp2b[k]
    alterparam s_p2b = $&sel
    let sel = cp3b[k]
    alterparam s_p3b = $&sel
    let sel = cp4d[k]
    alterparam s_p4d = $&sel
    alterparam y_mv = $y
    reset
    op
    let into = 1e12*i(vsump)
    set switches_p = ( $switches_p "$&into" )
    let into = 1e12*i(vsumn)
    set switches_n = ( $switches_n "$&into" )
    let into = 1e12*i(votap)
    set ota_p = ( $ota_p "$&into" )
    let into = 1e12*i(votan)
    set ota_n = ( $ota_n "$&into" )
    setplot const
    let k = k + 1
  end
end
echo "switches into sump by phase, y at zero and at 50 mV: $switches_p"
echo "OTA input into sump by phase, y at zero and at 50 mV: $ota_p"
let cs = @c.xnet.xcsp.c1[capacitance]
set cs = "$&cs"

* each slot is a quarter of the cycle
let sw_p = ($switches_p[1] + $switches_p[2] + $switches_p[3] + $switches_p[4])/4
let sw_n = ($switches_n[1] + $switches_n[2] + $switches_n[3] + $switches_n[4])/4
let in_p = ($ota_p[1] + $ota_p[2] + $ota_p[3] + $ota_p[4])/4
let in_n = ($ota_n[1] + $ota_n[2] + $ota_n[3] + $ota_n[4])/4
let sw_p50 = ($switches_p[5] + $switches_p[6] + $switches_p[7] + $switches_p[8])/4
let sw_n50 = ($switches_n[5] + $switches_n[6] + $switches_n[7] + $switches_n[8])/4
let in_p50 = ($ota_p[5] + $ota_p[6] + $ota_p[7] + $ota_p[8])/4
let in_n50 = ($ota_n[5] + $ota_n[6] + $ota_n[7] + $ota_n[8])/4
let leak_sump_pa = sw_p + in_p
let leak_sumn_pa = sw_n + in_n
let leak_diff_pa = leak_sump_pa - leak_sumn_pa
let leak_diff_y50_pa = (sw_p50 + in_p50) - (sw_n50 + in_n50)
let leak_ota_pa = (in_p + in_n)/2
let leak_switches_pa = (sw_p + sw_n)/2

* The imbalance applies to each part, and the parts add in quadrature.
let leak_sum_pa = sqrt(leak_ota_pa^2 + leak_switches_pa^2)
set leak_sum_pa = "$&leak_sum_pa"

* C-V gain at this corner
alterparam gain_run=1
reset
option rshunt=1e9
op
let vs = v(xcv.vrh) - v(xcv.vrl)
set vs = "$&vs"
ac lin 1 100k 100k
let gain_mv_per_ff = 1e3*mag(v(cv_vp) - v(cv_vn))*$vs*1e-15/2e-12

* offset from a stated imbalance between the two nodes
* The OTA's part is the gate tunnelling of its input pair, and the switches'
* part is mostly the gate-edge junction leakage of the PMOS reset and
* calibration-select switches at 85 C. The kit's mismatch reaches these only
* through threshold and mobility (the two nodes' net currents differed by 1 to
* 7% in four samples at tt and fast_hot) and draws no tunnelling or junction
* mismatch of its own, so we state 10%.
let leak_imbalance_pct = 10
let tcycle = 6.666667e-6
let q_diff = abs($leak_sum_pa)*1e-12*leak_imbalance_pct/100*tcycle
let leak_sum_offset_pct = 1e3*q_diff/$cs/gain_mv_per_ff*0.31
let cs_ff = 1e15*$cs
echo "leak_sump_pa = $&leak_sump_pa"
echo "leak_sumn_pa = $&leak_sumn_pa"
echo "leak_ota_pa = $&leak_ota_pa"
echo "leak_switches_pa = $&leak_switches_pa"
echo "leak_sum_pa = $&leak_sum_pa"
echo "leak_diff_pa = $&leak_diff_pa"
echo "leak_diff_y50_pa = $&leak_diff_y50_pa"
echo "leak_imbalance_pct = $&leak_imbalance_pct"
echo "leak_sum_offset_pct = $&leak_sum_offset_pct"
echo "cs_ff = $&cs_ff"
echo "gain_mv_per_ff = $&gain_mv_per_ff"
.endc

.end
