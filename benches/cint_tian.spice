* cint_tian: loop-gain injections, operating point and measurement shared by the cint_loop benches

* injections
.param vd=0 id=0 vc=0 ic=0
vzp ota_inn gp dc 0 ac {vd/2}
vzn ota_inp gn dc 0 ac {vd/2} 180
izp 0 gp dc 0 ac {id/2}
izn 0 gn dc 0 ac {id/2} 180
vzc cmfb_gate cmfb_sense dc 0 ac {vc}
izc 0 cmfb_sense dc 0 ac {ic}

* operating point only
* The 1 kH chokes put the floating nodes at their phase-2 levels and are open
* above a few kilohertz, and the 1 GOhm shunts give the nodes that stay
* floating a path. The servo stands in for the sampled CMFB at DC.
ldcp vp ota_inn 1k
ldcn vn ota_inp 1k
ldsp sp vrl 1k
ldsn sn vrl 1k
bservo servo 0 v = v(ib_cint) + 3*((v(vp) + v(vn))/2 - v(vcmc))
lservo servo cmfb_sense 1k
.options rshunt=1e9

.control
set num_threads=1
op
let tail_vds_mv = 1000*(v(vdd) - v(xota.tail))
let out_cm_mv = 1000*(v(vp) + v(vn))/2
echo "tail_vds_mv = $&tail_vds_mv"
echo "out_cm_mv = $&out_cm_mv"

* differential loop
alterparam vd=1
reset
ac dec 40 100k 2g
let tv = -(v(gp) - v(gn))/(v(ota_inn) - v(ota_inp))
let gain = (v(vp) - v(vn))/(v(ota_inp) - v(ota_inn))
let gain_db = db(gain)
meas ac gbw_hz when gain_db=0 fall=1
let gbw_mhz = gbw_hz/1e6
meas ac a_100k_db find gain_db at=100k
echo "gbw_mhz = $&gbw_mhz"
alterparam vd=0
alterparam id=1
reset
ac dec 40 100k 2g
let iin = i(vzn) - i(vzp)
let ti = -(iin - 1)/iin
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac fc_hz when t_db=0 fall=1
meas ac t_phase find t_deg at=fc_hz
let pm_deg = 180 + t_phase
meas ac t_100k_db find t_db at=100k
let fc_mhz = fc_hz/1e6
echo "pm_deg = $&pm_deg"
echo "loop_fc_mhz = $&fc_mhz"

* common-mode loop
alterparam id=0
alterparam vc=1
reset
ac dec 40 100k 2g
let tvc = -v(cmfb_sense)/v(cmfb_gate)
alterparam vc=0
alterparam ic=1
reset
ac dec 40 100k 2g
let iinc = -i(vzc)
let tic = -(iinc - 1)/iinc
let tc = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
let tc_db = db(tc)
let tc_deg = 180/pi*cph(tc)
meas ac fcm_hz when tc_db=0 fall=1
meas ac tc_phase find tc_deg at=fcm_hz
let cm_pm_deg = 180 + tc_phase
echo "cm_pm_deg = $&cm_pm_deg"
.endc
