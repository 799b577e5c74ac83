ashcap comparator offset and hysteresis, short ramp for the block parameters

.include benches/clock.spice
.include benches/references.spice

.options method=trap
.param tcycle=6.666667u tslot={tcycle/4}
.param ystep=0.05m ytop=0.375m

vsupply vdd 0 {vdd}
xref vrl vrh vfb vcmc vcm bench_references

* bias, with copies of the charge integrator's and the loop integrator's input diodes
xbias ib_cint ib_int ib_cmp vdd 0 beta_bias
xcint_diode ib_cint ib_cint vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xint_diode ib_int ib_int 0 0 sg13_lv_nmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

xclock phi1 phi2 phi3 phi4 bench_clock vhigh={vdd}
vcal cal_in 0 0
vchop chop_in 0 0
vreset int_reset_in 0 0
xlogic phi1 phi2 phi3 phi4 bit cal_in chop_in int_reset_in
+ p1 p1b p2 p2b p3 p3b p4 p4b p4d p4db p23 p23b
+ cal calb chop chopb int_reset int_resetb
+ rotor_vss fb_top fb_topb fb_bottom fb_bottomb stator_link electrode_reset vdd 0 phase_logic

* y = yp - yn, one value a cycle, changed in phase 1
* Cycles 1 to 16 step y down from +0.375 mV to -0.375 mV and cycles 17 to 32
* back up. The levels sit half a step off zero, so a flip is read between two
* levels on either side of each multiple of the step.
.func ycyc(n) {
+ n<1 ? ytop : n<17 ? ytop - (n - 1)*ystep : -ytop + (n - 17)*ystep}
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
xdut yn yp bit bitb p4 p4d ib_cmp vdd 0 comparator

.control
set num_threads=1
save v(yp) v(yn) v(bit) v(vdd)
tran 20n 220u 0 200n

* y at every strobe, and the bit at the end of its phase 4
let y = v(yp) - v(yn)
linearize y v(bit) v(vdd)
let tc = 6.666667e-6
let vhalf = v(vdd)[0]/2
let ys = vector(33)
let bits = vector(33)
let n = 0
while n < 33
  let index = floor((n*tc + 0.75*tc)/20n + 0.5)
  let ys[n] = y[index]
  let index = floor((n*tc + tc - 0.1u)/20n + 0.5)
  let bits[n] = v(bit)[index]
  let n = n + 1
end

* y at which the bit flips on the way down and on the way up
* A ramp that never flips leaves its level at 1 V, so no figure passes unseen.
let ydown = 1
let flips = 0
let n = 2
while n < 17
  if bits[n] > vhalf
    if bits[n-1] < vhalf
      let ydown = (ys[n] + ys[n-1])/2
      let flips = flips + 1
    end
  end
  let n = n + 1
end
let yup = 1
let n = 18
while n < 33
  if bits[n] < vhalf
    if bits[n-1] > vhalf
      let yup = (ys[n] + ys[n-1])/2
      let flips = flips + 1
    end
  end
  let n = n + 1
end

* offset as inp - inn at the flip, hysteresis as the gap between the two flips
let comp_offset_mv = -1000*(ydown + yup)/2
let comp_hyst_mv = 1000*(yup - ydown)
echo "flips = $&flips"
if flips = 2
  echo "comp_offset_mv = $&comp_offset_mv"
  echo "comp_hyst_mv = $&comp_hyst_mv"
end
.endc

.end
