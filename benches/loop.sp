ashcap loop: whole axis on transistors, 400 cycles at +0.5 g from power-good
* The bench ramps vdd, supplies the four phases, pgood and the references
* through a source resistance, and adds the sensor with its mechanics.

.include benches/clock.spice
.include benches/references.spice
.include benches/sensor.spice
.include cells/ashcap_axis.spice

* vfb for full scale at +-2 g with the pulse this bench makes:
*   F = 0.5 C0/d0 vfb^2 x tpulse/T = m x 2 g = 98.07 nN, C0/d0 = 1 uF/m
*   a quarter period would need vfb = 0.886 V. The stator reaches vfb about
*   30 ns after p4d rises and leaves it at the falling edge, so the pulse
*   lasts about 1.617 us of the 6.667 us cycle and
*   vfb = sqrt(2 x 98.07n x 6.667u / (1u x 1.617u)) = 0.899 V.
.param accel=0.5 vfb_bench=0.899
.param tcycle=6.666667u tslot=1.666667u ncycles=400
.param tpgood=8u
.csparam ncycles={ncycles}
.csparam tpgood_at={tpgood}
.csparam vfb_level={vfb_bench}

.include benches/axis_startup.spice
xref vrl vrh vfb vcmc vcm bench_references vfb={vfb_bench}

xsensor rotor stator_top stator_bottom sensor accel_g={accel}

xaxis vdd 0 phi1 phi2 phi3 phi4 pgood vrl vrh vfb vcmc vcm rotor stator_top
+ stator_bottom bitstream cal_done ashcap_axis
cbitstream bitstream 0 20f
ccal_done cal_done 0 20f

* solver counts are saved with the waveforms: @accept and @totiter are running totals
.save v(bitstream) v(cal_done) i(vdd) v(vdd) v(xaxis.sp) v(xaxis.sn)
+ v(xaxis.vp) v(xaxis.vn) v(xaxis.yp) v(xaxis.yn) v(xaxis.xloop.sump) v(xaxis.xloop.sumn)
+ v(stator_top) v(stator_bottom) v(xsensor.xm)
+ i(v.xref.vvrl) i(v.xref.vvrh) i(v.xref.vvfb) i(v.xref.vvcmc) i(v.xref.vvcm)
+ @n.xaxis.xloop.xnet.xmclampp.nsg13_lv_pmos[ids] @n.xaxis.xloop.xnet.xmclampn.nsg13_lv_pmos[ids]
+ @accept @totiter @rejected
.tran 20n {ncycles*tcycle} 0 200n uic

.control
* The XSPICE bridges of the calibration logic make ngspice cut trtol from its
* default of 7 to 1, which doubles the time points of the whole axis. They only
* carry phi1, pgood and the decision, so the default is restored.
set xtrtol=7
run
* ngspice keeps six digits of these, so $tcycle is 3.3 ps long and the last
* cycle's end lands 1.3 ns after the run's
set tcycle = 6.666667e-6
set tslot = 1.666667e-6
let last = ncycles - 1

* solver effort, from the simulator's own running counts
let accepted = v(@accept)
let iterations = v(@totiter)
let npoints = length(time)
let tran_points = accepted[npoints - 1] - accepted[0]
let tran_iterations = iterations[npoints - 1] - iterations[0]
let points_per_cycle = tran_points/(time[npoints - 1]/$tcycle)
let iterations_per_point = tran_iterations/tran_points
echo "points_per_cycle = $&points_per_cycle"
echo "iterations_per_point = $&iterations_per_point"

* differential nodes
let vdiff_wave = v(xaxis.vp) - v(xaxis.vn)
let ydiff_wave = v(xaxis.yp) - v(xaxis.yn)
let vg_cint = v(xaxis.sp) - v(xaxis.sn)
let vg_loop = v(xaxis.xloop.sump) - v(xaxis.xloop.sumn)

* supply and calibration
meas tran vddv avg v(vdd) from=3u to=4u
let half = vddv/2
meas tran tcaldone when v(cal_done)=$&half rise=1
let cal_cycles_from_pgood = ceil((tcaldone - tpgood_at)/$tcycle)
echo "cal_cycles_from_pgood = $&cal_cycles_from_pgood"

* bench cycle k runs from k tcycle, as does the clock's, which starts one
* whole cycle late, so this is the index of the cycle in which cal_done rose
let cal_done_cycle = floor(tcaldone/$tcycle)

* one sample a cycle: the bit in phase 4, v and y held at the end of phase 3,
* and the highest level of each stator in phase 4
let bits = vector(ncycles)*0
let vheld = vector(ncycles)*0
let yheld = vector(ncycles)*0
let cycle_points = vector(ncycles)*0
let cycle_iterations = vector(ncycles)*0
let midrail_bits = 0
let bit_errors = 0
let pulse_level = 0.9*vfb_level
let k = 0
while k < ncycles
  let tbit = 10e-9 + k*$tcycle + 3.8*$tslot
  let tend3 = k*$tcycle + 3*$tslot - 20e-9
  let t4 = k*$tcycle + 3*$tslot
  let tnext = (k + 1)*$tcycle
  meas tran bitv find v(bitstream) at=$&tbit
  meas tran vdiff find vdiff_wave at=$&tend3
  meas tran ydiff find ydiff_wave at=$&tend3
  meas tran top4 max v(stator_top) from=$&t4 to=$&tnext
  meas tran bottom4 max v(stator_bottom) from=$&t4 to=$&tnext
  let bits[k] = bitv gt vddv/2
  let vheld[k] = vdiff
  let yheld[k] = ydiff
  if bitv gt 0.1*vddv
    if bitv lt 0.9*vddv
      let midrail_bits = midrail_bits + 1
    end
  end
  if k gt cal_done_cycle
    let pulsed_top = top4 gt pulse_level
    let pulsed_bottom = bottom4 gt pulse_level
    if pulsed_top ne bits[k]
      let bit_errors = bit_errors + 1
    else
      if pulsed_bottom eq bits[k]
        let bit_errors = bit_errors + 1
      end
    end
  end
  let t0 = k*$tcycle + 5e-9
  let t1 = (k + 1)*$tcycle - 5e-9
  meas tran acc0 find v(@accept) at=$&t0
  meas tran acc1 find v(@accept) at=$&t1
  meas tran it0 find v(@totiter) at=$&t0
  meas tran it1 find v(@totiter) at=$&t1
  let cycle_points[k] = acc1 - acc0
  let cycle_iterations[k] = it1 - it0
  let k = k + 1
end
let first_mean = ncycles - 256
if first_mean lt cal_done_cycle + 1
  let first_mean = cal_done_cycle + 1
end
let mean256 = 2*mean(bits[first_mean, last]) - 1
echo "mean256 = $&mean256"
echo "midrail_bits = $&midrail_bits"
echo "bit_errors = $&bit_errors"

* virtual-ground error of both integrators after calibration
let vgmax = 0
let k = cal_done_cycle + 1
while k < ncycles
  let tend2 = k*$tcycle + 2*$tslot - 20e-9
  let tend3 = k*$tcycle + 3*$tslot - 20e-9
  meas tran vgc find vg_cint at=$&tend2
  meas tran vgl find vg_loop at=$&tend3
  if abs(vgc) gt vgmax
    let vgmax = abs(vgc)
  end
  if abs(vgl) gt vgmax
    let vgmax = abs(vgl)
  end
  let k = k + 1
end
let vg_error_mv = vgmax*1e3
echo "vg_error_mv = $&vg_error_mv"

* charge through the output clamp after calibration, against the 1.34 fC that
* the integral branch carries a cycle at full scale (5.2 fF x 258 mV)
let tc0 = (cal_done_cycle + 1)*$tcycle
let tc1 = ncycles*$tcycle
let clamp_abs = abs(@n.xaxis.xloop.xnet.xmclampp.nsg13_lv_pmos[ids]) + abs(@n.xaxis.xloop.xnet.xmclampn.nsg13_lv_pmos[ids])
meas tran qclamp integ clamp_abs from=$&tc0 to=$&tc1
let clamp_share_pct = qclamp/(ncycles - cal_done_cycle - 1)/1.34e-15*100
echo "clamp_share_pct = $&clamp_share_pct"

* power over the closed-loop window, and charge from the references
let tw0 = (ncycles - 256)*$tcycle
let tw1 = ncycles*$tcycle
meas tran idd avg i(vdd) from=$&tw0 to=$&tw1
let power_mw = -idd*vddv*1e3
echo "power_mw = $&power_mw"
meas tran qvrl integ i(v.xref.vvrl) from=$&tw0 to=$&tw1
meas tran qvrh integ i(v.xref.vvrh) from=$&tw0 to=$&tw1
meas tran qvfb integ i(v.xref.vvfb) from=$&tw0 to=$&tw1
meas tran qvcmc integ i(v.xref.vvcmc) from=$&tw0 to=$&tw1
meas tran qvcm integ i(v.xref.vvcm) from=$&tw0 to=$&tw1
let qref_vrl_pc = -qvrl/256*1e12
let qref_vrh_pc = -qvrh/256*1e12
let qref_vfb_pc = -qvfb/256*1e12
let qref_vcmc_pc = -qvcmc/256*1e12
let qref_vcm_pc = -qvcm/256*1e12
echo "qref_vrl_pc = $&qref_vrl_pc"
echo "qref_vrh_pc = $&qref_vrh_pc"
echo "qref_vfb_pc = $&qref_vfb_pc"
echo "qref_vcmc_pc = $&qref_vcmc_pc"
echo "qref_vcm_pc = $&qref_vcm_pc"

* per-cycle table for the datasheet plot, with the solver effort of each cycle
let mean32 = vector(ncycles)*0
let k = 31
while k < ncycles
  let k0 = k - 31
  let mean32[k] = 2*mean(bits[k0,k]) - 1
  let k = k + 1
end
setplot new
let cycle = vector(tran1.ncycles)
let bit = tran1.bits
let mean32 = tran1.mean32
let v_mv = tran1.vheld*1e3
let y_mv = tran1.yheld*1e3
let points = tran1.cycle_points
let iterations = tran1.cycle_iterations
setscale cycle
wrdata loop_cycles.txt bit mean32 v_mv y_mv points iterations
.endc
.end
