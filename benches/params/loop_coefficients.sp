ashcap loop coefficients: kp, a, ki, calibration gain, output offset and clamp level

.include benches/clock.spice
.include benches/references.spice
.include cells/loop_integrator.spice

.param tcycle=6.666667u tslot={tcycle/4}
.param vstep=5m vbig=20m vcal=1m vover=40m

vsupply vdd 0 {vdd}
xref vrl vrh vfb vcmc vcm bench_references
xclock phi1 phi2 phi3 phi4 bench_clock vhigh={vdd}

* bias, with a copy of the cint_ota reference on the unused output
xbias ib_cint ib_int ib_cmp vdd 0 beta_bias
xcintdiode ib_cint ib_cint vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u

* control inputs, switched 100 ns after phase 1 rises as the phase-1 clocked logic would
* cycle 0 reset; 1 to 11 normal; 12 reset with cal; 13 to 18 cal; 19 reset with cal;
* 20 to 25 cal; 26 reset with cal; 27 to 30 cal overload
.param tsw=100n tedge=5n
vrstsrc rstsrc 0 pwl(0 {vdd} {tcycle+tsw} {vdd} {tcycle+tsw+tedge} 0
+ {12*tcycle+tsw} 0 {12*tcycle+tsw+tedge} {vdd} {13*tcycle+tsw} {vdd} {13*tcycle+tsw+tedge} 0
+ {19*tcycle+tsw} 0 {19*tcycle+tsw+tedge} {vdd} {20*tcycle+tsw} {vdd} {20*tcycle+tsw+tedge} 0
+ {26*tcycle+tsw} 0 {26*tcycle+tsw+tedge} {vdd} {27*tcycle+tsw} {vdd} {27*tcycle+tsw+tedge} 0)
vcalsrc calsrc 0 pwl(0 0 {12*tcycle+tsw} 0 {12*tcycle+tsw+tedge} {vdd})
rrstsrc rstsrc int_reset_in 200
rcalsrc calsrc cal_in 200
vchopsrc chop_in 0 0

xlogic phi1 phi2 phi3 phi4 bit cal_in chop_in int_reset_in
+ p1 p1b p2 p2b p3 p3b p4 p4b p4d p4db p23 p23b
+ cal calb chop chopb int_reset int_resetb
+ rotor_vss fb_top fb_topb fb_bottom fb_bottomb stator_link electrode_reset vdd 0 phase_logic

* v as the charge integrator gives it, at its reset level in phase 1 and the new sample from phase 2 on
* values per cycle: 0 0 +s 0 0 -s 0 0 +b +b +b +b | +c x7 | -c x7 | +o x4
.func vcyc(n) {
+ n<2 ? 0 : n<3 ? vstep : n<5 ? 0 : n<6 ? -vstep : n<8 ? 0 :
+ n<12 ? vbig : n<19 ? vcal : n<26 ? -vcal : vover}
.func vnow(t) {
+ (t - floor(t/tcycle)*tcycle) < tslot ? 0 : vcyc(floor(t/tcycle))}
bvsig vsig 0 v={vnow(time)}
rsig vsig vsigf 1k
csig vsigf 0 100f
bvp vps 0 v={0.35 + 0.5*v(vsigf)}
bvn vns 0 v={0.35 - 0.5*v(vsigf)}
rvp vps vp 1k
rvn vns vn 1k

xdut vp vn yp yn p1b p2b p3b p4d int_reset int_resetb cal calb vcm ib_int vdd 0 loop_integrator
* The comparator loads y with its strobe held low. Strobed, its latch stopped
* the solver on a phase 4 edge of a calibration cycle at tt.
xcmp yn yp bit bitb 0 0 ib_cmp vdd 0 comparator

.control
set num_threads=1
save v(yp) v(yn) v(vp) v(vn)
* The switched plates float at the first time point, so the run starts from zero.
tran 10n 206.7u 0 200n uic
let y = v(yp) - v(yn)
let vdiff = v(vp) - v(vn)

* y and v at the end of phase 3 of every cycle
linearize y vdiff
let tc = 6.666667u
let ys = vector(31)
let vv = vector(31)
let n = 0
while n < 31
  let index = floor((n*tc + 0.75*tc - 20n)/10n + 0.5)
  let ys[n] = y[index]
  let vv[n] = vdiff[index]
  let n = n + 1
end

* y0, the output offset after a reset, and kp, a and ki from
* y(n) = y0 - kp v(n) + kd v(n-1) - ki sum v, with a = kd/kp
let vs = vv[2]
let vb = vv[9]
let vc = vv[14]
let kp = ((ys[4] - ys[2]) + (ys[5] - ys[1]))/(2*vs)
let kd = ((ys[3] - ys[4]) + (ys[1] - ys[6]))/(2*vs)
let a = kd/kp
let ki = (ys[9] - ys[11])/(2*vb)
let y_offset_mv = 1000*ys[1]
echo "y_offset_mv = $&y_offset_mv"
echo "kp = $&kp"
echo "a = $&a"
echo "ki = $&ki"

* calibration gain over the six cycles after a reset, from opposite inputs
let cal_gain = (ys[25] - ys[18])/(2*vc)
echo "cal_gain = $&cal_gain"

* clamped level in overload
let over = ys[27,30]
let clamp_mv = 1000*vecmax(abs(over))
let clamp_last_mv = 1000*abs(ys[30])
echo "clamp_mv = $&clamp_mv"
echo "clamp_last_mv = $&clamp_last_mv"
echo "overload y: $&over"
.endc

.end
