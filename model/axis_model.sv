// Real-number model of one ashcap axis around the real calibration search.
// Each of the four phases has its own process: it moves the proof mass through
// its 1.667 us slot with the electrode voltages of that phase, then does what
// the circuit does at the end of the phase. The block figures come from the
// block runs of one corner and are set by the testbench before pgood rises.
`timescale 1ns / 1ps

module axis_model #(
    // steps of a phase with voltage on the electrodes, and of the pulse
    parameter int STEPS = 1
) (
    input  logic phi1,
    input  logic phi2,
    input  logic phi3,
    input  logic phi4,
    input  logic pgood,
    output logic bitstream,
    output logic cal_done
);

  // sensor, as the bench model has it
  localparam real MASS = 5.0e-9;
  localparam real SPRING = 0.79;
  localparam real DAMPING = 63.0e-6;
  localparam real C0 = 2.0e-12;
  localparam real GAP = 2.0e-6;
  localparam real G0 = 9.80665;
  localparam real STOP = 1.8e-6;

  // clock and references
  localparam real TCYCLE = 6.666667e-6;
  localparam real TSLOT = TCYCLE / 4.0;
  localparam real VS = 0.40;

  // The pulsed stator reaches vfb about 40 ns into the phase-4 slot (10 ns of
  // gap, p4d and its own rise). pulse_us is the force-equivalent width, which
  // takes in the float at vfb after phase 4 until the next phase-1 reset, so
  // the pulse may run on into the next slot.
  localparam real PULSE_START = 40.0e-9;

  localparam int RESET = 0, SENSE = 1, BEFORE_PULSE = 2, PULSE = 3;

  // charge integrator linear range, differential
  localparam real RANGE_FF = 300.0;

  // block figures
  real cv_gain_mv_per_ff;
  real vn_sense_uv, vn_reset_uv, vn_summing_uv, vn_integral_uv;
  real sense_sigma_ff, reset_sigma_ff, summing_sigma_ff, integral_sigma_ff;
  real kp, a, ki, cal_gain;
  real y_offset_mv, clamp_mv;
  real comp_offset_mv, comp_hyst_mv;
  real trim_p_ff[0:6], trim_n_ff[0:6];
  real trim_p_zero_ff, trim_n_zero_ff;
  real leak_sp_ff;
  real pulse_us, vfb_v;
  real ci_ff;

  // run settings
  real accel_g;
  real offset_ff;
  real dummy_ff;
  real q_normal_fc, q_cal_fc;
  real leak_electrode_ff;
  bit  noise_on;
  bit  trim_on;
  int  seed_sense, seed_reset, seed_summing, seed_integral;

  // state
  real x, xdot;
  real v_mv, v_last_mv, integral_mv, y_mv;
  real input_ff;
  logic decision;

  // search outputs as the cycle uses them
  logic [7:0] trim, code, trim_code;
  real trim_now_ff;
  logic cal, chop, int_reset;
  logic cal_mode, chop_now, reset_now;

  sar_calibration search (
      .phi1     (phi1),
      .pgood    (pgood),
      .decision (decision),
      .trim     (trim),
      .cal      (cal),
      .chop     (chop),
      .int_reset(int_reset),
      .cal_done (cal_done)
  );

  assign bitstream = decision;

  // mass-spring-damper over one step with the force held, solved exactly
  // The electrostatic force is taken again at the start of every step. With
  // the linear part exact, one step a phase gives the same bit means as eight.
  real p11[0:3], p12[0:3], p21[0:3], p22[0:3], g1[0:3], g2[0:3];
  int segment_steps[0:3];

  task set_segment(input int segment, input real duration, input int steps);
    real h, alpha, omega, decay, c, s;
    h = duration / steps;
    alpha = DAMPING / (2.0 * MASS);
    omega = $sqrt(SPRING / MASS - alpha * alpha);
    decay = $exp(-alpha * h);
    c = $cos(omega * h);
    s = $sin(omega * h);
    p11[segment] = decay * (c + alpha / omega * s);
    p12[segment] = decay * s / omega;
    p21[segment] = -decay * SPRING / MASS * s / omega;
    p22[segment] = decay * (c - alpha / omega * s);
    g1[segment] = (1.0 - p11[segment]) / SPRING;
    g2[segment] = p12[segment] / MASS;
    segment_steps[segment] = steps;
  endtask

  // Called once the figures are set, because the pulse width and the noise
  // are among them.
  task prepare();
    sense_sigma_ff = noise_sigma_ff(vn_sense_uv);
    reset_sigma_ff = noise_sigma_ff(vn_reset_uv);
    summing_sigma_ff = noise_sigma_ff(vn_summing_uv);
    integral_sigma_ff = noise_sigma_ff(vn_integral_uv);
    set_segment(RESET, 2.0 * TSLOT - PULSE_START - pulse_us * 1.0e-6, 1);
    set_segment(SENSE, TSLOT, STEPS);
    set_segment(BEFORE_PULSE, PULSE_START, 1);
    set_segment(PULSE, pulse_us * 1.0e-6, STEPS);
  endtask

  task move(input int segment, input real v_top, input real v_bottom);
    real pull_top, pull_bottom, f, x_next;
    pull_top = 0.5 * C0 * GAP * v_top * v_top;
    pull_bottom = 0.5 * C0 * GAP * v_bottom * v_bottom;
    repeat (segment_steps[segment]) begin
      f = pull_top / ((GAP - x) * (GAP - x)) - pull_bottom / ((GAP + x) * (GAP + x))
          - MASS * G0 * accel_g;
      x_next = p11[segment] * x + p12[segment] * xdot + g1[segment] * f;
      xdot = p21[segment] * x + p22[segment] * xdot + g2[segment] * f;
      x = x_next;

      // end stops, no bounce
      if (x > STOP) begin
        x = STOP;
        if (xdot > 0.0) xdot = 0.0;
      end else if (x < -STOP) begin
        x = -STOP;
        if (xdot < 0.0) xdot = 0.0;
      end
    end
  endtask

  // sense capacitance difference, top less bottom
  function real sense_ff(input real position);
    return 1.0e15 * (C0 * GAP / (GAP - position) - C0 * GAP / (GAP + position));
  endfunction

  // trim array from its measured bit weights
  // trim_p_* are the weights with t7 = 0, which joins the array to sn, and
  // trim_n_* those with t7 = 1, the array on sp, each as sp less sn.
  function real trim_ff(input logic [7:0] value);
    real sum;
    sum = value[7] ? trim_n_zero_ff : trim_p_zero_ff;
    for (int i = 0; i < 7; i++)
      if (value[i]) sum += value[7] ? trim_n_ff[i] : trim_p_ff[i];
    return sum;
  endfunction

  // one white sample a cycle of a cint_noise term, as sense capacitance
  // The term is referred to a voltage in series with one 2 pF sense
  // capacitor, so a sample carries 2 pF x vn x sqrt(fs/2) of charge.
  // $dist_normal gives integers, so the sigma is kept per millionth.
  function real noise_sigma_ff(input real vn_uv);
    return 1.0e15 * C0 * vn_uv * 1.0e-6 * $sqrt(0.5 / TCYCLE) / VS * 1.0e-6;
  endfunction

  task restart();
    x = 0.0;
    xdot = 0.0;
    v_mv = 0.0;
    v_last_mv = 0.0;
    integral_mv = 0.0;
    y_mv = 0.0;
    input_ff = 0.0;
    decision = 1'b0;
    code = 8'd0;
    trim_code = 8'd0;
    trim_now_ff = trim_ff(8'd0);
    cal_mode = 1'b0;
    chop_now = 1'b0;
    reset_now = 1'b0;
  endtask

  initial restart();

  // phase 1: charge integrator reset, the search's new outputs
  always @(posedge phi1) begin
    #1;
    cal_mode = cal;
    chop_now = chop;
    reset_now = int_reset;
    code = trim_on ? trim : 8'd0;
    if (code != trim_code) begin
      trim_code = code;
      trim_now_ff = trim_ff(code);
    end
    v_mv = 0.0;

    // from the end of the pulse to the end of phase 1, with no voltage on the electrodes
    move(RESET, 0.0, 0.0);
  end

  // phase 2: rotor to vrh, stators on the summing nodes
  always @(posedge phi2) begin
    if (cal_mode) move(SENSE, 0.0, 0.0);
    else move(SENSE, VS, VS);
  end

  // phase 3: the same voltages, then v, y and the decision at the strobe
  always @(posedge phi3) begin
    real ktc_mv, q_fc;

    if (cal_mode) move(SENSE, 0.0, 0.0);
    else move(SENSE, VS, VS);
    @(negedge phi3);

    // charge integrator
    if (cal_mode) input_ff = chop_now ? -dummy_ff : dummy_ff;
    else input_ff = sense_ff(x) + leak_electrode_ff;
    input_ff += offset_ff + trim_now_ff;
    ktc_mv = 0.0;
    if (noise_on) begin
      input_ff += sense_sigma_ff * $dist_normal(seed_sense, 0, 1000000)
          + reset_sigma_ff * $dist_normal(seed_reset, 0, 1000000)
          + summing_sigma_ff * $dist_normal(seed_summing, 0, 1000000);
      ktc_mv = cv_gain_mv_per_ff * integral_sigma_ff * $dist_normal(seed_integral, 0, 1000000);
    end
    if (input_ff > RANGE_FF) input_ff = RANGE_FF;
    if (input_ff < -RANGE_FF) input_ff = -RANGE_FF;

    // The charge integrator inverts: charge into sp lowers vp.
    v_mv = -cv_gain_mv_per_ff * input_ff;

    // loop integrator, y(n) = -[kp (v(n) - a v(n-1)) + ki sum v]
    // The calibration branch gives cal_gain over a reset and six cycles of
    // constant v, of which kp is the lead path's share.
    if (reset_now) y_mv = y_offset_mv;
    else begin
      q_fc = cal_mode ? q_cal_fc : q_normal_fc;
      integral_mv += -(cal_mode ? (cal_gain - kp) / 6.0 : ki) * v_mv - ki * ktc_mv
          - 1000.0 * q_fc / ci_ff;
      y_mv = y_offset_mv + integral_mv - kp * (v_mv - a * v_last_mv);
      if (y_mv > clamp_mv) begin
        integral_mv -= y_mv - clamp_mv;
        y_mv = clamp_mv;
      end else if (y_mv < -clamp_mv) begin
        integral_mv -= y_mv + clamp_mv;
        y_mv = -clamp_mv;
      end
    end

    // comparator, yn on its positive input
    decision = y_mv < comp_offset_mv + (decision ? 0.5 : -0.5) * comp_hyst_mv;
  end

  // phase 4: Cd takes v, the bit pulls on one stator
  always @(posedge phi4) begin
    real v_top, v_bottom;

    v_last_mv = v_mv;

    // A reset leaves y at its offset as it opens in the next phase 1, with v
    // back at zero and Cd holding -v of this cycle.
    if (reset_now) integral_mv = -kp * a * v_last_mv;

    v_top = (!cal_mode && decision) ? vfb_v : 0.0;
    v_bottom = (!cal_mode && !decision) ? vfb_v : 0.0;
    move(BEFORE_PULSE, 0.0, 0.0);
    move(PULSE, v_top, v_bottom);
  end

endmodule
