ashcap loop: whole axis on transistors, 400 cycles at +0.5 g from power-good
* The bench supplies vdd, the four phases, pgood and the references, each
* through a source resistance, and the sensor with its mechanics.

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
.param tpgood=1u

vdd vdd 0 {vdd}
xclock phi1 phi2 phi3 phi4 bench_clock vhigh={vdd}
xref vrl vrh vfb vcmc vcm bench_references vfb={vfb_bench}
vpgood pgood_source 0 pwl(0 0 {tpgood} 0 {tpgood+5n} {vdd})
rpgood pgood_source pgood 200

xsensor rotor stator_top stator_bottom sensor accel_g={accel}

xaxis vdd 0 phi1 phi2 phi3 phi4 pgood vrl vrh vfb vcmc vcm rotor stator_top
+ stator_bottom bitstream cal_done ashcap_axis
cbitstream bitstream 0 20f
ccal_done cal_done 0 20f

* rshunt puts 1e12 ohm from every node to ground (0.7 pA at 0.7 V), because
* capacitor plates float in phases 3 and 4 and the solver otherwise stops
* with "timestep too small".
.options method=trap chgtol=1e-16 rshunt=1e12
.save v(bitstream) v(cal_done) i(vdd) v(vdd) v(xaxis.sp) v(xaxis.sn)
+ v(xaxis.vp) v(xaxis.vn) v(xaxis.yp) v(xaxis.yn) v(xaxis.xloop.sump) v(xaxis.xloop.sumn)
+ v(xsensor.xm) i(v.xref.vvrl) i(v.xref.vvrh) i(v.xref.vvfb) i(v.xref.vvcmc) i(v.xref.vvcm)
.tran 50n {ncycles*tcycle}

.control
run
set tcycle = 6.666667e-6
set tslot = 1.666667e-6

* differential nodes
let vdiff_wave = v(xaxis.vp) - v(xaxis.vn)
let ydiff_wave = v(xaxis.yp) - v(xaxis.yn)
let vg_cint = v(xaxis.sp) - v(xaxis.sn)
let vg_loop = v(xaxis.xloop.sump) - v(xaxis.xloop.sumn)

* supply and calibration
meas tran vddv avg v(vdd) from=1u to=2u
let half = vddv/2
meas tran tcaldone when v(cal_done)=$&half rise=1
let cal_done_cycle = ceil((tcaldone - 1e-6)/$tcycle)
echo "cal_done_cycle = $&cal_done_cycle"

* one sample a cycle: the bit in phase 4, v and y held at the end of phase 3
let bits = vector(400)*0
let vheld = vector(400)*0
let yheld = vector(400)*0
let k = 0
while k < 400
  let tbit = 10e-9 + k*$tcycle + 3.8*$tslot
  let tend3 = k*$tcycle + 3*$tslot - 20e-9
  meas tran bitv find v(bitstream) at=$&tbit
  meas tran vdiff find vdiff_wave at=$&tend3
  meas tran ydiff find ydiff_wave at=$&tend3
  let bits[k] = bitv gt vddv/2
  let vheld[k] = vdiff
  let yheld[k] = ydiff
  let k = k + 1
end
let mean256 = 2*mean(bits[144,399]) - 1
echo "mean256 = $&mean256"

* virtual-ground error of both integrators after calibration
let vgmax = 0
let k = cal_done_cycle + 1
while k < 400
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

* power over the closed-loop window, and charge from the references
let tw0 = 144*$tcycle
let tw1 = 400*$tcycle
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

* per-cycle table for the datasheet plot
let mean32 = vector(400)*0
let k = 31
while k < 400
  let k0 = k - 31
  let mean32[k] = 2*mean(bits[k0,k]) - 1
  let k = k + 1
end
setplot new
let cycle = vector(400)
let bit = tran1.bits
let mean32 = tran1.mean32
let v_mv = tran1.vheld*1e3
let y_mv = tran1.yheld*1e3
setscale cycle
wrdata loop_cycles.txt bit mean32 v_mv y_mv
.endc
.end
