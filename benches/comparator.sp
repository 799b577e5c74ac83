ashcap comparator: offset, hysteresis and decision time against the phase logic's p4d

.include benches/clock.spice
.include benches/references.spice
.include cells/beta_bias.spice
.include cells/phase_logic.spice
.include cells/comparator.spice

* The loop's own solver settings, so that a decision seen here is one the loop gets.
.options method=trap
.param tcycle=6.666667u tslot={tcycle/4}
.param ystep=0.05m ysmall=0.1m timing=0 probe_td=1

* supplies, the comparator on its own supply for its current
vsupply vdd 0 {vdd}
vcmpsupply vddcmp 0 {vdd}
xref vrl vrh vfb vcmc vcm bench_references

* bias, with copies of the charge integrator's and the loop integrator's input diodes
xbias ib_cint ib_int ib_cmp vdd 0 beta_bias
xcint_diode ib_cint ib_cint vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xint_diode ib_int ib_int 0 0 sg13_lv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* phase logic under the bench clock, the bit fed back as in the axis
xclock phi1 phi2 phi3 phi4 bench_clock vhigh={vdd}
vcal cal_in 0 0
vchop chop_in 0 0
vreset int_reset_in 0 0
xlogic phi1 phi2 phi3 phi4 bit cal_in chop_in int_reset_in
+ p1 p1b p2 p2b p3 p3b p4 p4b p4d p4db p23 p23b
+ cal calb chop chopb int_reset int_resetb
+ rotor_vss fb_top fb_topb fb_bottom fb_bottomb stator_link electrode_reset vdd 0 phase_logic

* y = yp - yn, one value a cycle, changed in phase 1
* Cycles 1 to 41 step y down from +1 mV to -1 mV and cycles 42 to 82 back up,
* in 0.05 mV steps. From cycle 83 on, and in the timing run from the start,
* y alternates between +0.1 and -0.1 mV.
.func ycyc(n) {
+ timing < 0.5 && n<1 ? 20*ystep : timing < 0.5 && n<42 ? 20*ystep - (n - 1)*ystep :
+ timing < 0.5 && n<83 ? -20*ystep + (n - 42)*ystep :
+ (n - 2*floor(n/2)) < 0.5 ? ysmall : -ysmall}
* From 100 ns into phase 4, y swings over 20 ns the other way to ten times its
* value, as it does in the axis once Cd joins, and the bit must hold.
.func kick(t) {min(max((t - floor(t/tcycle)*tcycle - 3*tslot - 100n)/20n, 0), 1)}
.func ynow(t) {(1 - 11*kick(t))*ycyc(floor((t - 0.5*tslot)/tcycle))}
bysig ysig 0 v={ynow(time)}
rysig ysig ysigf 1k
cysig ysigf 0 100f
byp yps 0 v={0.70 + 0.5*v(ysigf)}
byn yns 0 v={0.70 - 0.5*v(ysigf)}

* the loop integrator's output resistance and wire load on each side
ryp yps yp 1k
ryn yns yn 1k
xcwyp yp 0 cparasitic c=20f
xcwyn yn 0 cparasitic c=20f

* bit = 1 when yn > yp, as the loop reads it
xdut yn yp bit bitb p4 p4d ib_cmp vddcmp 0 comparator

* time points for the timing run
* At the default charge tolerance the solver crosses a strobe edge in steps of
* about 1 ns, so p4, p4d and the decision would all fall inside one step. The
* corners of this source, every 50 ps over 3 ns around each rising p4, force
* time points there. It drives only its own resistor, and its delay puts it
* past the end of the first run.
vprobe probe 0 pwl(
+ 0p 0 50p 1m 100p 0 150p 1m 200p 0 250p 1m 300p 0 350p 1m 400p 0 450p 1m 500p 0 550p 1m
+ 600p 0 650p 1m 700p 0 750p 1m 800p 0 850p 1m 900p 0 950p 1m 1000p 0 1050p 1m 1100p 0
+ 1150p 1m 1200p 0 1250p 1m 1300p 0 1350p 1m 1400p 0 1450p 1m 1500p 0 1550p 1m 1600p 0
+ 1650p 1m 1700p 0 1750p 1m 1800p 0 1850p 1m 1900p 0 1950p 1m 2000p 0 2050p 1m 2100p 0
+ 2150p 1m 2200p 0 2250p 1m 2300p 0 2350p 1m 2400p 0 2450p 1m 2500p 0 2550p 1m 2600p 0
+ 2650p 1m 2700p 0 2750p 1m 2800p 0 2850p 1m 2900p 0 2950p 1m 3000p 0 {tcycle} 0)
+ td={probe_td} r=0
rprobe probe 0 1meg

.control
set num_threads=1

* first run, at the loop's solver settings
save v(yp) v(yn) v(bit) v(vdd) i(vcmpsupply)
tran 20n 600u 0 200n
rusage totiter accept rejected time
let y = v(yp) - v(yn)
let tc = 6.666667e-6

* comparator supply current with its bias pin, averaged over whole cycles
meas tran cmp_avg avg i(vcmpsupply) from=6.667u to=593.3u
let cmp_ua = -1e6*cmp_avg
echo "cmp_ua = $&cmp_ua"

* y at every strobe, and the bit at the end of its phase 4
linearize y v(bit) v(vdd)
let tc = 6.666667e-6
let vhalf = v(vdd)[0]/2
let ys = vector(89)
let bits = vector(89)
let midrail = 0
let unheld = 0
let n = 0
while n < 89
  let index = floor((n*tc + 0.75*tc)/20n + 0.5)
  let ys[n] = y[index]
  let index = floor((n*tc + tc - 0.1u)/20n + 0.5)
  let bits[n] = v(bit)[index]
  if abs(bits[n] - vhalf) < 0.8*vhalf
    let midrail = midrail + 1
  end
  let index = floor((n*tc + 1.125*tc)/20n + 0.5)
  if (v(bit)[index] > vhalf) ne (bits[n] > vhalf)
    let unheld = unheld + 1
  end
  let n = n + 1
end
echo "midrail_bits = $&midrail"

* The search reads the bit at the next rising phase 1, so the bit must hold
* from the end of phase 4 to the middle of the next phase 1.
echo "unheld_bits = $&unheld"

* y at which the bit flips on the way down and on the way up
let ydown = 1
let n = 2
while n < 42
  if bits[n] > vhalf
    if bits[n-1] < vhalf
      let ydown = (ys[n] + ys[n-1])/2
    end
  end
  let n = n + 1
end
let yup = 1
let n = 43
while n < 83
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
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* wrong bits for y = +-0.1 mV in cycles 83 to 88
let wrong = 0
let n = 83
while n < 89
  if (bits[n] > vhalf) eq (ys[n] > 0)
    let wrong = wrong + 1
  end
  let n = n + 1
end
echo "wrong_bits = $&wrong"

* timing run, four cycles of y = +-0.1 mV with time points forced at each strobe
alterparam timing = 1
alterparam probe_td = 5.0115e-6
reset
save v(p4) v(p4d) v(vdd) v(xdut.set) v(xdut.reset) v(xdut.pre_p) v(xdut.pre_n)
tran 20n 26.7u 0 200n
let latch = abs(v(xdut.set) - v(xdut.reset))
let preamp = abs(v(xdut.pre_p) - v(xdut.pre_n))
let vhalf = v(vdd)[0]/2
let tc = 6.666667e-6

* decision time from p4 at mid-rail to the latch outputs split by vdd/2, and the
* time left before p4d rises
let delay_max = -1
let margin_min = 1
let input_min = 1
let n = 1
while n < 4
  let t0 = n*tc + 0.75*tc
  let t1 = n*tc + 0.75*tc + 40n
  meas tran tstrobe when v(p4)=$&vhalf rise=1 from=$&t0 to=$&t1
  meas tran tdecide when latch=$&vhalf rise=1 from=$&t0 to=$&t1
  meas tran tp4d when v(p4d)=$&vhalf rise=1 from=$&t0 to=$&t1
  meas tran dpre find preamp at=$&tstrobe
  let d = tdecide - tstrobe
  let m = tp4d - tdecide
  if d > delay_max
    let delay_max = d
  end
  if m < margin_min
    let margin_min = m
  end
  if dpre < input_min
    let input_min = dpre
  end
  let n = n + 1
end
let delay_ns = 1e9*delay_max
let p4d_margin_ns = 1e9*margin_min
echo "delay_ns = $&delay_ns"
echo "p4d_margin_ns = $&p4d_margin_ns"

* latch input for y = +-0.1 mV, the preamplifier's output at the strobe
let latch_input_mv = 1000*input_min
echo "latch_input_mv = $&latch_input_mv"
.endc

.end
