int_loop: loop integrator phase margin, tail headroom and loop coefficients

.include benches/clock.spice
.include benches/references.spice
.include cells/loop_integrator.spice

.param tcycle=6.666667u tslot={tcycle/4}
.param vstep=5m vbig=20m vcal=1m vover=40m
.param rv=100

* supplies and references, the loop integrator on its own supply for its current
vsupply vdd 0 {vdd}
vintsupply vddint 0 {vdd}
xref vrl vrh vfb vcmc vcm bench_references

* bias for each part, with a copy of the cint_ota reference on the unused output
xbiasac ib_cintac ib_intac ib_cmpac vdd 0 beta_bias
xcintdiodeac ib_cintac ib_cintac vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xbias ib_cint ib_int_source ib_cmp vdd 0 beta_bias
xcintdiode ib_cint ib_cint vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
vintbias ib_int_source ib_int 0

**** (a) stability of miller_ota in the int_switches network

* static switch states, set per configuration from the control section
.param s_p1b=0 s_p2b=1 s_p3b=1 s_p4d=0 s_rst=0 s_cal=0
vsp1b ap1b 0 {vdd*s_p1b}
vsp2b ap2b 0 {vdd*s_p2b}
vsp3b ap3b 0 {vdd*s_p3b}
vsp4d ap4d 0 {vdd*s_p4d}
vsrst arst 0 {vdd*s_rst}
vsrstb arstb 0 {vdd*(1-s_rst)}
vscal acal 0 {vdd*s_cal}
vscalb acalb 0 {vdd*(1-s_cal)}

* The charge integrator output is a resistance of about 1/(beta gm) at these frequencies,
* so rv is swept over a decade either side.
vvpac avps 0 0.35
vvnac avns 0 0.35
rvpac avps avp {rv}
rvnac avns avn {rv}

xnetac asump asumn ayp ayn avp avn ap1b ap2b ap3b ap4d arst arstb acal acalb vcm vdd 0 int_switches
xotaac agaten agatep ayp ayn vcm ib_intac vdd 0 miller_ota
xcwibac ib_intac 0 cparasitic c=20f
* the comparator load stays in reset, since a latch that is evaluating has no operating point
xcmpac ayn ayp abit abitb 0 ib_cmpac vdd 0 comparator

* loop opened in series with the OTA inputs, closed for dc through the inductors
vinjp agatep asump dc 0 ac 0.5
vinjn agaten asumn dc 0 ac -0.5
ldcp ayp asump 1e12
ldcn ayn asumn 1e12

**** (b) coefficients of loop_integrator under the bench clock

xclock phi1 phi2 phi3 phi4 bench_clock vhigh={vdd}

* control inputs, switched 100 ns after phase 1 rises as the phase-1 clocked logic would
* cycle 0 reset; 1 to 12 normal; 13 reset with cal; 14 to 19 cal; 20 reset with cal;
* 21 to 26 cal; 27 reset with cal; 28 to 33 cal overload
.param tsw=100n tedge=5n
vrstsrc rstsrc 0 pwl(0 {vdd} {tcycle+tsw} {vdd} {tcycle+tsw+tedge} 0
+ {13*tcycle+tsw} 0 {13*tcycle+tsw+tedge} {vdd} {14*tcycle+tsw} {vdd} {14*tcycle+tsw+tedge} 0
+ {20*tcycle+tsw} 0 {20*tcycle+tsw+tedge} {vdd} {21*tcycle+tsw} {vdd} {21*tcycle+tsw+tedge} 0
+ {27*tcycle+tsw} 0 {27*tcycle+tsw+tedge} {vdd} {28*tcycle+tsw} {vdd} {28*tcycle+tsw+tedge} 0)
vcalsrc calsrc 0 pwl(0 0 {13*tcycle+tsw} 0 {13*tcycle+tsw+tedge} {vdd})
rrstsrc rstsrc int_reset_in 200
rcalsrc calsrc cal_in 200
vchopsrc chop_in 0 0

xlogic phi1 phi2 phi3 phi4 bit cal_in chop_in int_reset_in
+ p1 p1b p2 p2b p3 p3b p4 p4b p4d p4db p23 p23b
+ cal calb chop chopb int_reset int_resetb
+ rotor_vss fb_top fb_topb fb_bottom fb_bottomb stator_link electrode_reset vdd 0 phase_logic

* v as the charge integrator gives it, at its reset level in phase 1 and the new sample from phase 2 on
* values per cycle, in order: 0 0 +s 0 0 -s 0 0 +b +b +b +b -b | +c x7 | -c x7 | +o x7
.func vcyc(n) {
+ n<2 ? 0 : n<3 ? vstep : n<5 ? 0 : n<6 ? -vstep : n<8 ? 0 :
+ n<12 ? vbig : n<13 ? -vbig : n<20 ? vcal : n<27 ? -vcal : vover}
.func vnow(t) {
+ (t - floor(t/tcycle)*tcycle) < tslot ? 0 : vcyc(floor(t/tcycle))}
bvsig vsig 0 v={vnow(time)}
rsig vsig vsigf 1k
csig vsigf 0 100f
bvp vps 0 v={0.35 + 0.5*v(vsigf)}
bvn vns 0 v={0.35 - 0.5*v(vsigf)}
rvp vps vp 1k
rvn vns vn 1k

xdut vp vn yp yn p1b p2b p3b p4d int_reset int_resetb cal calb vcm ib_int vddint 0 loop_integrator
* The comparator loads y with its strobe held low, as in (a). Strobed, its latch stopped the
* solver with "timestep too small" on the phase 4 edge of a calibration cycle at tt.
xcmp yn yp bit bitb 0 ib_cmp vdd 0 comparator

.control
set num_threads=1

* (a) phase margin in every switch configuration and for three source resistances
* A 1 Tohm shunt on every node gives the floating switch plates an operating point. It is
* lifted again for the transient.
* configurations: phase 1, phases 2 and 3, phase 4, cal phases 2 and 3, and reset in
* phase 1, phase 4 and cal phases 2 and 3
compose cp1b values 0 1 1 1 0 1 1
compose cp2b values 1 0 1 0 1 1 0
compose cp3b values 1 1 1 1 1 1 1
compose cp4d values 0 0 1 0 0 1 0
compose crst values 0 0 0 0 1 1 1
compose ccal values 0 0 0 1 0 0 1
compose rvals values 100 3000 30000
let pmmin = 360
let ugfmin = 1e12
let tailmin = 1
let k = 0
while k < 7
  let j = 0
  while j < 3
    let sel = cp1b[k]
    alterparam s_p1b = $&sel
    let sel = cp2b[k]
    alterparam s_p2b = $&sel
    let sel = cp3b[k]
    alterparam s_p3b = $&sel
    let sel = cp4d[k]
    alterparam s_p4d = $&sel
    let sel = crst[k]
    alterparam s_rst = $&sel
    let sel = ccal[k]
    alterparam s_cal = $&sel
    let rsel = rvals[j]
    alterparam rv = $&rsel
    reset
    option rshunt=1e12
    op
    let margin = @n.xotaac.xmtail.nsg13_lv_nmos[vds] - @n.xotaac.xmtail.nsg13_lv_nmos[vdss]
    if margin < tailmin
      let tailmin = margin
    end
    ac dec 40 1k 1g
    let loopgain = -(v(asump) - v(asumn))/(v(agatep) - v(agaten))
    let gaindb = db(loopgain)
    let lgphase = 180/pi*cph(loopgain)
    meas ac ugf when gaindb=0 fall=1
    meas ac phu find lgphase at=ugf
    let pm = 180 + phu
    echo config $&k rv $&rsel ugf $&ugf pm $&pm
    if pm < pmmin
      let pmmin = pm
    end
    if ugf < ugfmin
      let ugfmin = ugf
    end
    let j = j + 1
  end
  let k = k + 1
end
let pm_deg = pmmin
let tail_margin_mv = 1000*tailmin
let ugf_min_mhz = ugfmin/1e6
echo pm_deg = $&pm_deg
echo tail_margin_mv = $&tail_margin_mv
echo ugf_min_mhz = $&ugf_min_mhz

* (b) transient, with the network of (a) idle in reset
* The run starts from zero with uic, because the switched plates float at the
* first time point and leave no operating point at slow_cold. Cycle 0 is the
* start-up, with Ci held in reset.
alterparam s_p1b = 0
alterparam s_p2b = 1
alterparam s_p3b = 1
alterparam s_p4d = 1
alterparam s_rst = 1
alterparam s_cal = 0
alterparam rv = 100
reset
option rshunt=1e30
save v(yp) v(yn) v(vp) v(vn) i(vintsupply) i(vintbias) @n.xdut.xnet.xmclampp.nsg13_lv_pmos[ids] @n.xdut.xnet.xmclampn.nsg13_lv_pmos[ids]
tran 10n 227u 0 50n uic
let y = v(yp) - v(yn)
let vdiff = v(vp) - v(vn)

* loop integrator supply current, bias pin included, over the normal cycles
meas tran int_avg avg i(vintsupply) from=6.667u to=86.667u
meas tran bias_avg avg i(vintbias) from=6.667u to=86.667u
let int_ua = 1e6*(bias_avg - int_avg)
echo int_ua = $&int_ua

* clamp current in normal operation and the clamped level in overload
let iclamp = abs(@n.xdut.xnet.xmclampp.nsg13_lv_pmos[ids] - @n.xdut.xnet.xmclampn.nsg13_lv_pmos[ids])
meas tran clamp_max max iclamp from=7u to=86u
meas tran yover max y from=187u to=227u
meas tran yunder min y from=187u to=227u
let clamp_pa = 1e12*clamp_max
let y_clamp_mv = 1000*max(abs(yover), abs(yunder))
echo clamp_pa = $&clamp_pa
echo y_clamp_mv = $&y_clamp_mv

* y and v at the end of phase 3 of every cycle
linearize y vdiff
let tc = 6.666667u
let ys = vector(34)
let yhalf = vector(34)
let vv = vector(34)
let n = 0
while n < 34
  let index = floor((n*tc + 0.75*tc - 20n)/10n + 0.5)
  let ys[n] = y[index]
  let vv[n] = vdiff[index]
  let index = floor((n*tc + 0.625*tc)/10n + 0.5)
  let yhalf[n] = y[index]
  let n = n + 1
end

* settling, as the change of y over the second half of phase 3 against the step of that cycle
let settle = 0
let n = 2
while n < 13
  let err = abs(ys[n] - yhalf[n])/abs(ys[n] - ys[n-1])
  if abs(ys[n] - ys[n-1]) > 1m
    if err > settle
      let settle = err
    end
  end
  let n = n + 1
end
let settle_pct = 100*settle
echo settle_pct = $&settle_pct

* y0, the output offset after a reset, and kp, a and ki from
* y(n) = y0 - kp v(n) + kd v(n-1) - ki sum v, with a = kd/kp
let vs = vv[2]
let vb = vv[9]
let vc = vv[19]
let kp = ((ys[4] - ys[2]) + (ys[5] - ys[1]))/(2*vs)
let kd = ((ys[3] - ys[4]) + (ys[1] - ys[6]))/(2*vs)
let a = kd/kp
let ki = (ys[9] - ys[11])/(2*vb)
let y_offset_mv = 1000*ys[1]
echo y_offset_mv = $&y_offset_mv
echo kp = $&kp
echo a = $&a
echo ki = $&ki

* calibration gain over the six cycles after a reset, from opposite inputs
let cal_gain = (ys[26] - ys[19])/(2*vc)
echo cal_gain = $&cal_gain

.endc

.end
