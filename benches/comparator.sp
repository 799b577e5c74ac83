comparator: offset, hysteresis and decision time, driven by the loop integrator

.include benches/clock.spice
.include benches/references.spice

* At the default reltol the solver's steps outgrow the latch's regeneration time, the latch is
* held on its balanced point and the bit comes out near mid-rail, so reltol is tightened.
.options method=gear reltol=1e-4
.param tcycle=6.666667u tslot={tcycle/4}
.param vspan=4m vtoggle=0.5m

* supplies and references, the comparator on its own supply for its current
vsupply vdd 0 {vdd}
vcmpsupply vddcmp 0 {vdd}
xref vrl vrh vfb vcmc vcm bench_references
* decoupling at the vcm reference, without which the 100 ohm line is too stiff for reltol=1e-4
cvcmdecouple vcm 0 2p

* bias pins, ideal sources until beta_bias is in place
iint vdd ib_int 10u
icmp vddcmp ib_cmp 5u

xclock phi1 phi2 phi3 phi4 bench_clock vhigh={vdd}

* phase nets, kit inverters standing in for phase_logic
xinv1 p1b phi1 vdd 0 sg13g2_inv_1
xinv2 p2b phi2 vdd 0 sg13g2_inv_1
xinv3 p3b phi3 vdd 0 sg13g2_inv_1
xinv4 p4b phi4 vdd 0 sg13g2_inv_1
xinv4s p4 p4b vdd 0 sg13g2_inv_2
* p4d trails p4 by about 2 ns through an RC in front of two inverters
rdelay phi4 phi4slow 10k
cdelay phi4slow 0 200f
xinv4d p4db phi4slow vdd 0 sg13g2_inv_1
xinv4ds p4d p4db vdd 0 sg13g2_inv_1

* control nets
* Ci is reset in every phase 1, so y at each strobe follows the input of its own cycle alone,
* y = y0 - (kp + ki) v, whatever offset and integral the loop integrator carries.
.param tsw=100n tedge=5n
vrstsrc rstsrc 0 pulse(0 {vdd} {tsw} {tedge} {tedge} 1.3u {tcycle})
rrstsrc rstsrc rstin 200
xbufrst int_resetb rstin vdd 0 sg13g2_inv_1
xinvrst int_reset int_resetb vdd 0 sg13g2_inv_1
xtiecal calb 0 vdd 0 sg13g2_inv_1
xinvcal cal calb vdd 0 sg13g2_inv_1

* v as the charge integrator gives it, at its reset level in phase 1
* cycles 1 to 50 ramp y down over about 16 mV, 51 to 100 ramp it back up, and from 101 on
* y toggles by about 1 mV
.func vcyc(n) {
+ n<1 ? 0 : n<51 ? -vspan + (n - 1)*2*vspan/49 : n<101 ? vspan - (n - 51)*2*vspan/49 :
+ (n - 2*floor(n/2)) < 0.5 ? vtoggle : -vtoggle}
.func vnow(t) {
+ (t - floor(t/tcycle)*tcycle) < tslot ? 0 : vcyc(floor(t/tcycle))}
bvsig vsig 0 v={vnow(time)}
rsig vsig vsigf 1k
csig vsigf 0 100f
bvp vps 0 v={0.35 + 0.5*v(vsigf)}
bvn vns 0 v={0.35 - 0.5*v(vsigf)}
rvp vps vp 1k
rvn vns vn 1k

xint vp vn yp yn p1b p2b p3b p4d int_reset int_resetb cal calb vcm ib_int vdd 0 loop_integrator
xdut yn yp bit bitb p4 ib_cmp vddcmp 0 comparator

* bit load, a stand-in for the phase_logic gates
xloadbit bitload bit vdd 0 sg13g2_inv_2
xloadbitb bitbload bitb vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(yp) v(yn) v(bit) v(p4) v(vdd) v(xdut.set) v(xdut.reset) i(vcmpsupply)
tran 10n 726.7u
let y = v(yp) - v(yn)
let vlatch = v(xdut.set) + v(xdut.reset)
let vhalf = v(vdd)[0]/2

* comparator supply current with its bias pin, averaged over whole cycles
meas tran cmp_avg avg i(vcmpsupply) from=6.667u to=673.3u
let cmp_ua = -1e6*cmp_avg
echo cmp_ua = $&cmp_ua

* decision time, from the phase 4 edge to the latch output (set or reset) at mid-rail, for
* y of about 1 mV either way; the bit follows one NOR delay later
let tc = 6.666667u
let delay_max = 0
let n = 102
while n < 109
  let t0 = n*tc + 0.75*tc - 50n
  let t1 = n*tc + 0.75*tc + 1u
  meas tran tstrobe when v(p4)=$&vhalf rise=1 from=$&t0 to=$&t1
  meas tran tdecide when vlatch=$&vhalf rise=1 from=$&t0 to=$&t1
  let d = tdecide - tstrobe
  if d > delay_max
    let delay_max = d
  end
  let n = n + 1
end
let delay_ns = 1e9*delay_max
echo delay_ns = $&delay_ns

* y at every strobe and the bit that it gave
linearize y bit vdd
let tc = 6.666667u
let vhalf = v(vdd)[0]/2
let ys = vector(109)
let bits = vector(109)
let n = 0
while n < 109
  let index = floor((n*tc + 0.75*tc)/10n + 0.5)
  let ys[n] = y[index]
  let index = floor((n*tc + 0.75*tc + 1u)/10n + 0.5)
  let bits[n] = v(bit)[index]
  let n = n + 1
end

* y at which the bit flips on the way down and on the way up (bit = 1 when yn > yp)
let ydown = 1
let n = 2
while n < 51
  if bits[n] > vhalf
    if bits[n-1] < vhalf
      let ydown = (ys[n] + ys[n-1])/2
    end
  end
  let n = n + 1
end
let yup = 1
let n = 52
while n < 101
  if bits[n] < vhalf
    if bits[n-1] > vhalf
      let yup = (ys[n] + ys[n-1])/2
    end
  end
  let n = n + 1
end

* offset as inp - inn at the flip, hysteresis as the gap between the two flips
let offset_mv = -1000*(ydown + yup)/2
let hysteresis_mv = 1000*(yup - ydown)
let ytoggle_mv = 1000*(abs(ys[105]) + abs(ys[106]))/2
echo offset_mv = $&offset_mv
echo hysteresis_mv = $&hysteresis_mv
echo ytoggle_mv = $&ytoggle_mv
.endc

.end
