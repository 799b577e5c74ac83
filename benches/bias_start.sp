ashcap bias_start: beta_bias start-up on a supply ramp
.param ramp_us=1

* supply ramp from zero
vsupply supply 0 pwl(0 0 {ramp_us*1u} {vdd})
rsupply supply vdd 10
vbias vdd vdd_bias 0

xbias ib_cint ib_int ib_cmp vdd_bias vss beta_bias
vvss vss 0 0

* bias lines
xcw_cint ib_cint vss cparasitic c=50f
xcw_int ib_int vss cparasitic c=50f
xcw_cmp ib_cmp vss cparasitic c=50f

* loads
* Stand-ins for the bias inputs of cint_ota, miller_ota and comparator, each a
* diode and the gates of the mirror it feeds (10, 8 and 5 times).
vmeas_cint cint_diode ib_cint 0
xload_cint cint_diode cint_diode vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xmirror_cint vss cint_diode vdd vdd sg13_lv_pmos w=80u l=1u ng=20 ad=15.2p as=16.4p pd=87.6u ps=96.2u
vmeas_int ib_int int_diode 0
xload_int int_diode int_diode vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmirror_int vdd int_diode vss vss sg13_lv_nmos w=32u l=1u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u
vmeas_cmp ib_cmp cmp_diode 0
xload_cmp cmp_diode cmp_diode vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmirror_cmp vdd cmp_diode vss vss sg13_lv_nmos w=10u l=1u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u

.tran 20n {ramp_us*1u + 40u} 0 {ramp_us*5n + 50n}
.save vdd vbias#branch vmeas_cint#branch vmeas_int#branch vmeas_cmp#branch

.control
set num_threads=1
run

* final values over the last 5 us
let tend = time[length(time) - 1]
let tfrom = tend - 5u
meas tran icint avg vmeas_cint#branch from=$&tfrom to=$&tend
meas tran iint avg vmeas_int#branch from=$&tfrom to=$&tend
meas tran icmp avg vmeas_cmp#branch from=$&tfrom to=$&tend
meas tran isupply avg vbias#branch from=$&tfrom to=$&tend

* supply at 90%, then the last time each current crosses 90% of its final value
let supply = v(vdd)
let vdd90 = 0.9*supply[length(time) - 1]
meas tran tsupply when v(vdd)=$&vdd90 rise=1
let level_cint = 0.9*icint
let level_int = 0.9*iint
let level_cmp = 0.9*icmp
meas tran tcint when vmeas_cint#branch=$&level_cint cross=last
meas tran tint when vmeas_int#branch=$&level_int cross=last
meas tran tcmp when vmeas_cmp#branch=$&level_cmp cross=last

* A current that was already above 90% when the supply got there counts as
* zero. A bias that never left the zero-current state has no settling time.
let settle = max(max(tcint, tint), tcmp) - tsupply
if settle < 0
  let settle = 0
end
let settle_us = settle*1e6
let ibias_ua = iint*1e6
let icint_ua = icint*1e6
let icmp_ua = icmp*1e6
let supply_ua = isupply*1e6
let smallest = min(min(icint_ua, ibias_ua), icmp_ua)
if smallest > 1
  echo "settle_us = $&settle_us"
else
  echo "bias_start: the bias did not start"
end
echo "ibias_ua = $&ibias_ua"
echo "icint_ua = $&icint_ua"
echo "icmp_ua = $&icmp_ua"
echo "supply_ua = $&supply_ua"
.endc
.end
