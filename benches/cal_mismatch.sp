ashcap cal_mismatch: offset left after power-up calibration, with mismatch
* The search runs from power-good, and right after cal_done the residual is
* read at the charge integrator output with the sensor clamped at centre and
* the feedback reference at 0 V.

.include benches/clock.spice
.include benches/references.spice
.include benches/sensor.spice
.include cells/ashcap_axis.spice

.param tcycle=6.666667u tslot=1.666667u
.param tpgood=8u

.include benches/axis_startup.spice
xref vrl vrh vfb vcmc vcm bench_references vfb=0

xsensor rotor stator_top stator_bottom sensor_clamped x_nm=0

* electronic offset at sp for the calibration sweep (make cal-sweep)
* A capacitor of |offset_ff| is driven from vrl to vrh in phase 2 and back in
* phase 1, like the rotor, or the reverse for a negative offset, so both modes
* see it. At offset_ff = 0 it is 1 aF with no swing.
.param offset_ff=0
.param offset_low={offset_ff < 0 ? 0.65 : 0.25}
.param offset_high={offset_ff < 0 ? 0.25 : 0.65}
voffset offset_source 0 pulse({offset_low} {offset_high} {1.666667u + 10n} 5n 5n {5u - 5n} {tcycle})
roffset offset_source offset_drive 1k
coffset xaxis.sp offset_drive {max(abs(offset_ff), 0.001)*1f}

* known step for the C-V gain, 10 fF at sp driven like the rotor from cycle 67 on
* The residual is read by cycle 66, and the drive starts after that, so the
* step takes no time point from the earlier cycles. Its twin on sn stays at
* vrl, so both summing nodes carry the same load until then.
.param tgain={67*tcycle + tslot + 10n}
vgain gain_source 0 pwl(0 0.25 {tgain} 0.25 {tgain+5n} 0.65)
rgain gain_source gain_drive 1k
cgain xaxis.sp gain_drive 10f
vgain_twin gain_twin 0 0.25
cgain_twin xaxis.sn gain_twin 10f

xaxis vdd 0 phi1 phi2 phi3 phi4 pgood vrl vrh vfb vcmc vcm rotor stator_top
+ stator_bottom bitstream cal_done ashcap_axis
cbitstream bitstream 0 20f
ccal_done cal_done 0 20f

.save v(cal_done) v(vdd) v(xaxis.vp) v(xaxis.vn)
.tran 20n {tpgood + 67*tcycle} 0 200n uic

.control
* ngspice cuts trtol to 1 for the XSPICE bridges of the calibration logic;
* they carry only slow logic signals, so its default of 7 is restored
set xtrtol=7
run
set tcycle = 6.666667e-6
set tslot = 1.666667e-6

let vdiff_wave = v(xaxis.vp) - v(xaxis.vn)
meas tran vddv avg v(vdd) from=3u to=4u
let half = vddv/2
meas tran tcaldone when v(cal_done)=$&half rise=1
let first = ceil((tcaldone - 10e-9)/$tcycle) + 1

* residual v(n) - v(reset) over four cycles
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

* C-V gain from the 10 fF step in cycle 67, less the residual
let k = 67
if first + 4 > k
  echo "cal_mismatch: calibration ended too late for the gain step"
else
  let treset = 10e-9 + k*$tcycle + $tslot - 15e-9
  let theld = 10e-9 + k*$tcycle + 3*$tslot - 15e-9
  meas tran vreset find vdiff_wave at=$&treset
  meas tran vheld find vdiff_wave at=$&theld
  let gain_mv_per_ff = abs(1e3*(vheld - vreset) - residual_mv)/10

  * residual as sense capacitance, 0.31% of full scale per fF
  let residual_ff = residual_mv/gain_mv_per_ff
  let offset_pct = abs(residual_ff)*0.31
  let residual_lsb = residual_ff/0.821
  echo "residual_mv = $&residual_mv"
  echo "gain_mv_per_ff = $&gain_mv_per_ff"
  echo "offset_pct = $&offset_pct"
  echo "residual_lsb = $&residual_lsb"
end
.endc
.end
