* ashcap_axis: one accelerometer axis, the whole IP

.include charge_integrator.spice
.include loop_integrator.spice

.subckt ashcap_axis vdd vss phi1 phi2 phi3 phi4 pgood vrl vrh vfb vcmc vcm
+ rotor stator_top stator_bottom bitstream cal_done

* bias
xbias ib_cint ib_int ib_cmp vdd vss beta_bias

* phases and switch drives
xphase phi1 phi2 phi3 phi4 bit cal_logic chop_logic int_reset_logic
+ p1 p1b p2 p2b p3 p3b p4 p4b p4d p4db p23 p23b
+ cal calb chop chopb int_reset int_resetb
+ rotor_vss fb_top fb_topb fb_bottom fb_bottomb stator_link electrode_reset vdd vss phase_logic

* charge integrator and trim
xcint rotor stator_top stator_bottom sp sn vp vn vrl vrh vfb vcmc ib_cint
+ p1 p1b p2 p2b p3 p3b p23 p23b rotor_vss fb_top fb_topb fb_bottom fb_bottomb
+ stator_link electrode_reset cal calb chop chopb vdd vss charge_integrator
xtrim sp sn t7 t6 t5 t4 t3 t2 t1 t0 p1 p2 vrl vrh vdd vss trim_array

* loop filter and quantiser
* The comparator takes yn on its positive input, so bit = 1 when v > 0, which
* is the mass pushed toward stator_bottom, and phase 4 then pulls on stator_top.
xloop vp vn yp yn p1b p2b p3b p4d int_reset int_resetb cal calb vcm ib_int vdd vss loop_integrator
xcmp yn yp bit bitb p4 p4d ib_cmp vdd vss comparator
xcw_yp yp vss cparasitic c=10f
xcw_yn yn vss cparasitic c=10f
xcw_bit bit vss cparasitic c=10f

* calibration search, run in Icarus by d_cosim
* The input bridge has one threshold, because a band between in_low and
* in_high makes an X on every edge and the logic would count 0-X-1 as two edges.
abridge_in [phi1 pgood bit] [logic_phi1 logic_pgood logic_decision] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
asearch [logic_phi1 logic_pgood logic_decision]
+ [logic_t7 logic_t6 logic_t5 logic_t4 logic_t3 logic_t2 logic_t1 logic_t0
+ logic_cal logic_chop logic_int_reset logic_cal_done] null sar_calibration
.model sar_calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_calibration.vvp"]
abridge_out [logic_t7 logic_t6 logic_t5 logic_t4 logic_t3 logic_t2 logic_t1 logic_t0
+ logic_cal logic_chop logic_int_reset logic_cal_done]
+ [t7 t6 t5 t4 t3 t2 t1 t0 cal_logic chop_logic int_reset_logic cal_done_logic] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* outputs
xbitstream bitstream bit vdd vss sg13g2_buf_2
xcal_done cal_done cal_done_logic vdd vss sg13g2_buf_2
.ends ashcap_axis
