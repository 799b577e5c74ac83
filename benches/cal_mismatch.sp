ashcap cal_mismatch: offset left after power-up calibration, with mismatch
* The supply ramps up, pgood follows at 90% of vdd, the search runs, and six
* cycles after cal_done the residual is read at the charge integrator output
* with the sensor clamped at centre and the feedback reference at 0 V.

.include benches/clock.spice
.include benches/references.spice
.include benches/sensor.spice
.include cells/ashcap_axis.spice

.param tcycle=6.666667u tramp=10u
.param tpgood={0.9*tramp}

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 1
xclock phi1 phi2 phi3 phi4 bench_clock vhigh={vdd}
xref vrl vrh vfb vcmc vcm bench_references vfb=0
vpgood pgood_source 0 pwl(0 0 {tpgood} 0 {tpgood+5n} {vdd})
rpgood pgood_source pgood 200

xsensor rotor stator_top stator_bottom sensor_clamped x_nm=0

xaxis vdd 0 phi1 phi2 phi3 phi4 pgood vrl vrh vfb vcmc vcm rotor stator_top
+ stator_bottom bitstream cal_done ashcap_axis
cbitstream bitstream 0 20f
ccal_done cal_done 0 20f

.options method=trap chgtol=1e-16 rshunt=1e12
.save v(cal_done) v(vdd) v(xaxis.vp) v(xaxis.vn)
.tran 50n {tpgood + 67*tcycle}

.control
run
set tcycle = 6.666667e-6
set tslot = 1.666667e-6

let vdiff_wave = v(xaxis.vp) - v(xaxis.vn)
meas tran vddv avg v(vdd) from=20u to=30u
let half = vddv/2
meas tran tcaldone when v(cal_done)=$&half rise=1
let first = ceil((tcaldone - 10e-9)/$tcycle) + 1

* residual v(n) - v(reset) over four cycles, 0.8 mV/fF and 0.31 % of full scale per fF
let sum = 0
let k = first
while k < first + 4
  let treset = 10e-9 + k*$tcycle + $tslot - 15e-9
  let theld = 10e-9 + k*$tcycle + 3*$tslot - 15e-9
  meas tran vreset find vdiff_wave at=$&treset
  meas tran vheld find vdiff_wave at=$&theld
  let sum = sum + vheld - vreset
  let k = k + 1
end
let residual_mv = sum/4*1e3
let residual_ff = residual_mv/0.8
let offset_pct = abs(residual_ff)*0.31
echo "residual_mv = $&residual_mv"
echo "offset_pct = $&offset_pct"
.endc
.end
