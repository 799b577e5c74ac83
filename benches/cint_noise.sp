ashcap cint_noise: electronic noise of the charge integrator, referred to its input
* An estimate from .noise with sampling fold-over, after "Design and noise
* analysis of a sigma-delta capacitive micromachined accelerometer", Section 3.2,
* Eqs. 12 to 16. The continuous-time noise at the output in the phase-2 network
* is sampled once per cycle and doubled by CDS, so its whole power folds into
* 0 to fs/2 twice. The kT/C of the reset switches is taken on the capacitance
* that the summing node and the electrode each see in phase 1. Both are referred
* to the input through the gain from a voltage in series with the top sense
* capacitor (Cs/Cf, 4 nominal). Flicker noise is left out because CDS removes
* it below fs/2.

.include benches/references.spice
.include benches/sensor.spice

.param phase1=0 phase2=1 ac_in=1 ac_sp=0 ac_stator=0

vsupply vdd 0 {vdd}
xref vrl vrh vfb vcmc vcm bench_references

* phases held static through the phase logic
vphi1 phi1 0 {vdd*phase1}
vphi2 phi2 0 {vdd*phase2}
vphi3 phi3 0 0
vphi4 phi4 0 0
vbit bit 0 0
vcal cal_in 0 0
vchop chop_in 0 0
vreset int_reset_in 0 0
xlogic phi1 phi2 phi3 phi4 bit cal_in chop_in int_reset_in
+ p1 p1b p2 p2b p3 p3b p4 p4b p4d p4db p23 p23b
+ cal calb chop chopb int_reset int_resetb
+ rotor_vss fb_top fb_topb fb_bottom fb_bottomb stator_link electrode_reset vdd 0 phase_logic

* bias, with copies of the loop integrator's and the comparator's input diodes
xbias ib_cint ib_int ib_cmp vdd 0 beta_bias
xint_diode ib_int ib_int 0 0 sg13_lv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xcmp_diode ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* sensor at centre, the input source in series with its top capacitor
xsensor rotor sensor_top stator_bottom sensor_clamped x_nm=0
vin sensor_top stator_top dc 0 ac {ac_in}

* trim array held in its phase-1 state, which has the same capacitance at sp
vtrim_phase1 trim_p1 0 {vdd}
vtrim_phase2 trim_p2 0 0
vtrim7 t7 0 {vdd}
xtrim sp sn t7 0 0 0 0 0 0 0 trim_p1 trim_p2 vrl vrh vdd 0 trim_array

* charge integrator, the cells placed apart so the operating point can be held
xsw rotor stator_top stator_bottom sp sn gp gn vp vn vrl vrh vfb
+ p1 p1b p2 p2b p23 p23b rotor_vss fb_top fb_topb fb_bottom fb_bottomb
+ stator_link electrode_reset cal calb chop chopb vdd 0 cint_switches
xota gn gp vp vn vcmc ib_cint p1 p1b p2 p2b cmfb cmfb vdd 0 cint_ota

* loop integrator input branches
* Cp goes to the loop integrator's summing node and Cs_cal, parked in normal
* operation, to vcm; both are AC grounds at these frequencies. The cell itself
* is the load in cint_settle. Here the stand-in keeps the operating point
* well posed, since the integrator's own nodes float in any static phase.
xcpp vp vcm cap_cmim w=18.2u l=18.2u
xcpn vn vcm cap_cmim w=18.2u l=18.2u
xcsp vp vcm cap_cmim w=23.75u l=23.75u
xcsn vn vcm cap_cmim w=23.75u l=23.75u

* capacitance test currents, phase 1 only
isp 0 sp dc 0 ac {ac_sp}
ist 0 stator_top dc 0 ac {ac_stator}

* temperature for kT
btemp temperature 0 v = temper

* operating point only
* The 1 kH chokes put the floating nodes at their phase-2 levels and are open
* above a few kilohertz, and they make no noise. The 1 GOhm shunts give the
* nodes that stay floating a path. The servo stands in for the sampled CMFB at DC. The OTA's sample caps see phase 2 in place of phase 3,
* which keeps them off the outputs either way.
ldcp vp gp 1k
ldcn vn gn 1k
ldsp sp vrl 1k
ldsn sn vrl 1k
bservo servo 0 v = v(ib_cint) + 3*((v(vp) + v(vn))/2 - v(vcmc))
lservo servo cmfb 1k
.options rshunt=1e9

.control
set num_threads=1
op
let kt = 1.380649e-23*(273.15 + v(temperature))
set kt = "$&kt"

* gain and continuous-time noise in the phase-2 network
noise v(vp,vn) vin dec 40 100k 2g
setplot noise1
let f = frequency
let s_out = onoise_spectrum^2
let n = length(f)
let sigma2 = s_out[0]*f[0]
let k = 1
while k < n
  let sigma2 = sigma2 + 0.5*(s_out[k] + s_out[k-1])*(f[k] - f[k-1])
  let k = k + 1
end
set sigma2 = "$&sigma2"
ac lin 1 100k 100k
let gain = mag(v(vp) - v(vn))
set gain = "$&gain"

* capacitance at the summing node and at the electrode in phase 1
alterparam phase1=1
alterparam phase2=0
alterparam ac_in=0
alterparam ac_sp=1
reset
ac lin 1 1meg 1meg
let c_sum = imag(1/v(sp))/(2*pi*1e6)
set c_sum = "$&c_sum"
alterparam ac_sp=0
alterparam ac_stator=1
reset
ac lin 1 1meg 1meg
let c_electrode = imag(1/v(stator_top))/(2*pi*1e6)
set c_electrode = "$&c_electrode"

* fold-over at fs = 150 kHz, referred to a 2 pF sense capacitor
* CDS doubles the sampled power, which then spreads over 0 to fs/2.
let fs = 150e3
let csense = 2e-12
let ota_fold_uv = 1e6*sqrt(2*2*$sigma2/fs)/$gain
let c_sampled = $c_sum + $c_electrode
* kT/C on both sides, frozen once per cycle
let ktc_uv = 1e6*sqrt(2*$kt*c_sampled/(fs/2))/csense
let vn_uv = sqrt(ota_fold_uv^2 + ktc_uv^2)
let c_sampled_pf = 1e12*c_sampled
echo "ota_fold_uv = $&ota_fold_uv"
echo "ktc_uv = $&ktc_uv"
echo "vn_uv = $&vn_uv"
echo "gain = $gain"
echo "c_sampled_pf = $&c_sampled_pf"
.endc
.end
