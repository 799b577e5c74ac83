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
vsum_level sum_level 0 0.70
vsump sump sum_level 0
vsumn sumn sum_level 0
vyp yp 0 {0.70 + 0.5e-3*y_mv}
vyn yn 0 {0.70 - 0.5e-3*y_mv}
vv_level v_level 0 0.35

xnet sump sumn yp yn v_level v_level ap1b ap2b ap3b ap4d arst arstb acal acalb sum_level vdd 0 int_switches
xota sumn sump yp yn vcm ib_int vdd 0 miller_ota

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
set sump_pa = ( )
set sumn_pa = ( )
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
    let into_p = 1e12*i(vsump)
    let into_n = 1e12*i(vsumn)
    set sump_pa = ( $sump_pa "$&into_p" )
    set sumn_pa = ( $sumn_pa "$&into_n" )
    setplot const
    let k = k + 1
  end
end
echo "sump by phase, y at zero and at 50 mV: $sump_pa"
echo "sumn by phase, y at zero and at 50 mV: $sumn_pa"
let cs = @c.xnet.xcsp.c1[capacitance]
set cs = "$&cs"

* each slot is a quarter of the cycle
let leak_sump_pa = ($sump_pa[1] + $sump_pa[2] + $sump_pa[3] + $sump_pa[4])/4
let leak_sumn_pa = ($sumn_pa[1] + $sumn_pa[2] + $sumn_pa[3] + $sumn_pa[4])/4
let leak_sum_pa = (leak_sump_pa + leak_sumn_pa)/2
let leak_diff_pa = leak_sump_pa - leak_sumn_pa
let diff_y50 = ($sump_pa[5] + $sump_pa[6] + $sump_pa[7] + $sump_pa[8])/4
let diff_y50 = diff_y50 - ($sumn_pa[5] + $sumn_pa[6] + $sumn_pa[7] + $sumn_pa[8])/4
let leak_diff_y50_pa = diff_y50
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
* Most of the current is the gate tunnelling of the Miller OTA's input pair,
* with the gate-edge junction leakage of the reset switches added at 85 C. The
* kit's mismatch reaches it only through threshold and mobility (1 to 7%
* between the nodes in four samples at tt and fast_hot) and draws no
* tunnelling or junction mismatch of its own, so we state 10%.
let leak_imbalance_pct = 10
let tcycle = 6.666667e-6
let q_diff = abs($leak_sum_pa)*1e-12*leak_imbalance_pct/100*tcycle
let leak_sum_offset_pct = 1e3*q_diff/$cs/gain_mv_per_ff*0.31
let cs_ff = 1e15*$cs
echo "leak_sump_pa = $&leak_sump_pa"
echo "leak_sumn_pa = $&leak_sumn_pa"
echo "leak_sum_pa = $&leak_sum_pa"
echo "leak_diff_pa = $&leak_diff_pa"
echo "leak_diff_y50_pa = $&leak_diff_y50_pa"
echo "leak_imbalance_pct = $&leak_imbalance_pct"
echo "leak_sum_offset_pct = $&leak_sum_offset_pct"
echo "cs_ff = $&cs_ff"
echo "gain_mv_per_ff = $&gain_mv_per_ff"
.endc

.end
