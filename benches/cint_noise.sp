ashcap cint_noise: electronic noise referred to the charge integrator's input
* An estimate from .noise with sampling fold-over, after "Design and noise
* analysis of a sigma-delta capacitive micromachined accelerometer", Section 3.2,
* Eqs. 12 to 16. Each term is a sample a cycle, white over 0 to fs/2, referred
* to a voltage in series with the top 2 pF sense capacitor through the gain
* measured here. Flicker noise is left out because CDS removes it below fs/2.

.include benches/references.spice
.include benches/sensor.spice

.param phase1=0 phase2=1 ac_in=1 ac_cds=0 ac_sp=0 ac_stator=0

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
* A differential source between each CDS capacitor and its OTA input gives
* the gain from a voltage stored on the CDS capacitors to v.
xsw rotor stator_top stator_bottom sp sn cds_p cds_n vp vn vrl vrh vfb
+ p1 p1b p2 p2b p23 p23b rotor_vss fb_top fb_topb fb_bottom fb_bottomb
+ stator_link electrode_reset cal calb chop chopb vdd 0 cint_switches
vcdsp cds_p gp dc 0 ac {ac_cds/2}
vcdsn cds_n gn dc 0 ac {-ac_cds/2}
xota gn gp vp vn vcmc ib_cint p1 p1b p2 p2b cmfb cmfb vdd 0 cint_ota

* loop integrator's switched network as the load on v
* Its summing nodes and outputs are held at vcm, where the Miller OTA keeps
* them. In phase 1 Cs and Cs_cal take v to vcm, and in phase 2 Cs_cal hangs on
* the floating share node, as in normal operation.
xint vcm vcm vcm vcm vp vn p1b p2b p3b p4d int_reset int_resetb cal calb vcm vdd 0 int_switches

* capacitance test currents, phase 1 only
isp 0 sp dc 0 ac {ac_sp}
ist 0 stator_top dc 0 ac {ac_stator}

* voltage across the CDS capacitors, for the reset-phase noise
ecdsp cds_voltage_p 0 cds_p sp 1
ecdsn cds_voltage_n 0 cds_n sn 1

* sampled kT/C check, a kit rppd and cap_cmim
* About 26 kohm on 0.6 pF, a 10 MHz corner inside the band of the noise runs.
vcheck check_in 0 dc 0 ac 0
xrcheck check_in check_out 0 rppd w=0.5u l=50u
xccheck check_out 0 cap_cmim w=20u l=20u

* temperature for kT
btemp temperature 0 v = temper

* operating point only
* The 1 kH chokes put the floating nodes at their phase-2 levels and are open
* above a few kilohertz, and they make no noise. The 1 GOhm shunts give the
* nodes that stay floating a path. The servo stands in for the sampled CMFB
* at DC. The OTA's sample caps see phase 2 in place of phase 3, which keeps
* them off the outputs either way.
ldcp vp gp 1k
ldcn vn gn 1k
ldsp sp vrl 1k
ldsn sn vrl 1k
bservo servo 0 v = v(ib_cint) + 3*((v(vp) + v(vn))/2 - v(vcmc))
lservo servo cmfb 1k
.options rshunt=1e9

.control
set num_threads=1
let fs = 150e3
let csense = 2e-12

* sense phase: gain, offset gain and OTA noise
op
let kt = 1.380649e-23*(273.15 + v(temperature))
set kt = "$&kt"
let vs = v(vrh) - v(vrl)
set vs = "$&vs"
let cs_p = @c.xint.xcsp.c1[capacitance]
let cs_n = @c.xint.xcsn.c1[capacitance]
let check_c = @c.xccheck.c1[capacitance]
set cs_p = "$&cs_p"
set cs_n = "$&cs_n"
set check_c = "$&check_c"
noise v(vp,vn) vin dec 40 100k 2g
setplot previous
set spectra = ( $curplot )
ac lin 1 100k 100k
let gain = mag(v(vp) - v(vn))
set gain = "$&gain"

* kT/C check on the RC, in the same band
noise v(check_out) vcheck dec 40 100k 2g
setplot previous
set spectra = ( $spectra $curplot )

alterparam ac_in=0
alterparam ac_cds=1
reset
ac lin 1 100k 100k
let offset_gain = mag(v(vp) - v(vn))
set offset_gain = "$&offset_gain"

* reset phase: the OTA at unity gain, noise across the CDS capacitors
alterparam ac_cds=0
alterparam phase1=1
alterparam phase2=0
reset
noise v(cds_voltage_p,cds_voltage_n) vin dec 40 100k 2g
setplot previous
set spectra = ( $spectra $curplot )

* capacitance at the summing node and at the electrode in phase 1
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

* total power of each spectrum, flat below the first point
set powers = ( )
foreach spectrum $spectra
  setplot $spectrum
  let f = frequency
  let s2 = onoise_spectrum^2
  let n = length(f)
  let power = s2[0]*f[0] + mean(0.5*(s2[1,n-1] + s2[0,n-2])*(f[1,n-1] - f[0,n-2]))*(n - 1)
  set powers = ( $powers "$&power" )
end
setplot const

* One sample a cycle of variance p spreads as p/(fs/2) over 0 to fs/2.
let sense_v2 = $powers[1]
let check_v2 = $powers[2]
let reset_v2 = $powers[3]

* check against kT/C of the RC, sampled the same way
let check_expected = sqrt(2*$kt/($check_c*fs))
let check_simulated = sqrt(2*check_v2/fs)
let ktc_check_ratio = check_simulated/check_expected

* sense-phase OTA noise, at v through the gain
let vn_sense_uv = 1e6*sqrt(2*sense_v2/fs)/$gain

* reset-phase OTA noise frozen on the CDS capacitors
* The integral branch takes v at the end of phase 3 less v at the end of
* phase 1. That difference carries the frozen voltage times the full offset
* gain, while v at the end of phase 3 alone carries it times the offset gain
* less one, because v in phase 1 also held it on Cf.
let vn_reset_uv = 1e6*sqrt(2*reset_v2/fs)*$offset_gain/$gain
let cds_uv = 1e6*sqrt(reset_v2)

* kT/C of the summing node and the electrode, both sides
let c_sampled = $c_sum + $c_electrode
let vn_summing_uv = 1e6*sqrt(2*$kt*c_sampled/(fs/2))/csense

* integral branch: kT/Cs at the end of phases 1 and 3, both sides, at v
let integral_v2 = 2*$kt/$cs_p + 2*$kt/$cs_n
let vn_integral_uv = 1e6*sqrt(2*integral_v2/fs)/$gain

let vn_uv = sqrt(vn_sense_uv^2 + vn_reset_uv^2 + vn_summing_uv^2 + vn_integral_uv^2)
let cv_gain_mv_per_ff = 1e3*$gain*$vs*1e-15/csense
let cs_ff = 0.5e15*($cs_p + $cs_n)
echo "vn_sense_uv = $&vn_sense_uv"
echo "vn_reset_uv = $&vn_reset_uv"
echo "vn_summing_uv = $&vn_summing_uv"
echo "vn_integral_uv = $&vn_integral_uv"
echo "vn_uv = $&vn_uv"
echo "gain = $gain"
echo "offset_gain = $offset_gain"
echo "cv_gain_mv_per_ff = $&cv_gain_mv_per_ff"
echo "cds_uv = $&cds_uv"
echo "cs_ff = $&cs_ff"
echo "ktc_check_ratio = $&ktc_check_ratio"
.endc
.end
