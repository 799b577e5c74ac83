// Testbench of the axis model: block figures from a params file, then one
// calibration and closed-loop run for each line of a run list.
`timescale 1ns / 1ps

module axis_model_tb #(
    parameter int STEPS = 1
);

  localparam real TCYCLE_NS = 6666.667;
  localparam real TSLOT_NS = TCYCLE_NS / 4.0;
  localparam real GAP_NS = 10.0;
  localparam real HIGH_NS = 1647.0;

  // pgood rises 1.323 us after a phase-1 edge, as in the loop testbench
  localparam real PGOOD_NS = 1323.0;
  localparam int CAL_TIMEOUT = 200;

  logic phi1 = 0, phi2 = 0, phi3 = 0, phi4 = 0;
  logic pgood = 0;
  logic bitstream, cal_done;

  axis_model #(.STEPS(STEPS)) dut (
      .phi1(phi1),
      .phi2(phi2),
      .phi3(phi3),
      .phi4(phi4),
      .pgood(pgood),
      .bitstream(bitstream),
      .cal_done(cal_done)
  );

  // four non-overlapping phases in slots of 1666.667 ns
  always begin
    #(GAP_NS) phi1 = 1;
    #(HIGH_NS) phi1 = 0;
    #(TSLOT_NS - HIGH_NS) phi2 = 1;
    #(HIGH_NS) phi2 = 0;
    #(TSLOT_NS - HIGH_NS) phi3 = 1;
    #(HIGH_NS) phi3 = 0;
    #(TSLOT_NS - HIGH_NS) phi4 = 1;
    #(HIGH_NS) phi4 = 0;
    #(TSLOT_NS - HIGH_NS - GAP_NS);
  end

  // params file
  string figure_names[$];
  real figure_values[$];

  task automatic load_figures(input string path);
    int fd, count;
    string line, name, rest;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "params file %s cannot be opened", path);
    while ($fgets(line, fd)) begin
      rest = "";
      name = "";
      count = $sscanf(line, "%s = %f %s", name, value, rest);
      if (count <= 0 || name.substr(0, 0) == "#") continue;
      if (count != 2) $fatal(1, "params file %s: line not of the form name = number: %s", path, line);
      if (value != value) $fatal(1, "params file %s: %s is not a number", path, name);
      figure_names.push_back(name);
      figure_values.push_back(value);
    end
    $fclose(fd);
  endtask

  function automatic real figure(input string name);
    foreach (figure_names[i]) if (figure_names[i] == name) return figure_values[i];
    $fatal(1, "params file lacks %s", name);
    return 0.0;
  endfunction

  // figures kept here for the run settings
  real dummy_sigma_ff, int_q_normal_fc, int_q_cal_fc, int_q_sigma_fc;
  real leak_sp_ff, leak_sum_pa, leak_imbalance_pct, cs_ff, cs_cal_ff;
  real y_offset_mv, comp_offset_mv, comp_hyst_mv;
  real lsb_ff;

  task automatic set_figures();
    real sum_p, sum_n;

    dut.cv_gain_mv_per_ff = figure("cv_gain_mv_per_ff");
    dut.vn_sense_uv = figure("vn_sense_uv");
    dut.vn_reset_uv = figure("vn_reset_uv");
    dut.vn_summing_uv = figure("vn_summing_uv");
    dut.vn_integral_uv = figure("vn_integral_uv");
    dut.kp = figure("kp");
    dut.a = figure("a");
    dut.ki = figure("ki");
    dut.cal_gain = figure("cal_gain");
    dut.clamp_mv = figure("clamp_mv");
    dut.pulse_us = figure("pulse_us");
    dut.vfb_v = figure("vfb_v");
    dut.ci_ff = figure("ci_ff");
    y_offset_mv = figure("y_offset_mv");
    comp_offset_mv = figure("comp_offset_mv");
    comp_hyst_mv = figure("comp_hyst_mv");
    dummy_sigma_ff = figure("dummy_sigma_ff");
    int_q_normal_fc = figure("int_q_normal_fc");
    int_q_cal_fc = figure("int_q_cal_fc");
    int_q_sigma_fc = figure("int_q_sigma_fc");
    leak_sp_ff = figure("leak_sp_ff");
    leak_sum_pa = figure("leak_sum_pa");
    leak_imbalance_pct = figure("leak_imbalance_pct");

    cs_ff = figure("cs_ff");
    cs_cal_ff = figure("cs_cal_ff");

    dut.trim_p_zero_ff = figure("trim_p_zero_ff");
    dut.trim_n_zero_ff = figure("trim_n_zero_ff");
    sum_p = 0.0;
    sum_n = 0.0;
    for (int i = 0; i < 7; i++) begin
      dut.trim_p_ff[i] = figure($sformatf("trim_p_bit%0d_ff", i));
      dut.trim_n_ff[i] = figure($sformatf("trim_n_bit%0d_ff", i));
      sum_p += dut.trim_p_ff[i];
      sum_n += dut.trim_n_ff[i];
    end

    // The array adds top capacitance only when t7 joins it to sp, which is
    // how the search uses the sign bit, so the two sets must have these signs.
    if (sum_p >= 0.0 || sum_n <= 0.0)
      $fatal(1, "trim_p_* (t7 = 0, array on sn) must be negative and trim_n_* (t7 = 1, on sp) positive");
    lsb_ff = (sum_n - sum_p) / 254.0;

    if (dut.cv_gain_mv_per_ff <= 0.0) $fatal(1, "cv_gain_mv_per_ff must be the positive gain magnitude");
    if (dut.pulse_us <= 0.0 || dut.pulse_us * 1.0e-6 > 2.0 * dut.TSLOT - dut.PULSE_START)
      $fatal(1, "pulse_us %g does not fit in phases 4 and 1", dut.pulse_us);
    if (dut.ci_ff <= 0.0) $fatal(1, "ci_ff must be positive");
    dut.prepare();
  endtask

  // one run
  string label;
  real offset_ff, accel_g, shock_g;
  int dummy_sign, intq, intq_sign, leak_sign, electrode, downstream, noise, trim;
  int shock_start, shock_cycles, settle, mean_cycles, seed, trace;
  string origin;

  string trace_prefix;
  int trace_fd;
  int cycle, done_cycle, ones, counted, window_start;
  bit counting;

  // the bit of each cycle, read in phase 4 as the loop testbench does
  always @(posedge phi4) begin
    #5;
    if (pgood) begin
      if (counting && cycle >= window_start && counted < mean_cycles) begin
        ones += bitstream;
        counted++;
      end
      if (trace && trace_fd != 0)
        $fdisplay(trace_fd, "%0d %0d %.6f %.6f %.6f %0d %0d %0d %.4f", cycle, bitstream,
                  dut.v_mv, dut.y_mv, dut.x * 1.0e9, dut.cal_mode, cal_done, dut.code,
                  dut.accel_g);
    end
  end

  // Charge a cycle into Ci in normal operation, with the mismatch terms at
  // the given signs. The summing-node leakage also flows in calibration,
  // where the search nulls q/(Cs + Cs_cal) of it, so normal operation is
  // left with q (1 - Cs/(Cs + Cs_cal)), the same referral as int_q_sigma_fc.
  function automatic real normal_charge_fc(input int q_sign, input int l_sign);
    real leak_fc;
    leak_fc = leak_sum_pa * 1.0e-12 * leak_imbalance_pct / 100.0 * TCYCLE_NS * 1.0e-9 * 1.0e15;
    return (intq ? int_q_normal_fc + q_sign * 3.0 * int_q_sigma_fc : 0.0)
        + l_sign * leak_fc * cs_cal_ff / (cs_ff + cs_cal_ff);
  endfunction

  task automatic run_case();
    real residual_ff, mean;
    int cal_cycles, worst_sign;

    // power-good low resets the search; the model starts from rest
    pgood = 0;
    counting = 0;
    @(posedge phi1);
    #2;
    dut.restart();
    dut.accel_g = accel_g;
    dut.offset_ff = offset_ff;
    dut.dummy_ff = dummy_sign * 3.0 * dummy_sigma_ff;
    dut.q_normal_fc = normal_charge_fc(0, 0);
    dut.q_cal_fc = intq ? int_q_cal_fc : 0.0;
    dut.leak_electrode_ff = electrode ? leak_sp_ff : 0.0;
    dut.y_offset_mv = downstream ? y_offset_mv : 0.0;
    dut.comp_offset_mv = downstream ? comp_offset_mv : 0.0;
    dut.comp_hyst_mv = downstream ? comp_hyst_mv : 0.0;
    dut.noise_on = noise;
    dut.trim_on = trim;
    dut.seed_sense = 4 * seed + 1;
    dut.seed_reset = 4 * seed + 2;
    dut.seed_summing = 4 * seed + 3;
    dut.seed_integral = 4 * seed + 4;
    if (trace) begin
      trace_fd = $fopen({trace_prefix, label, ".txt"}, "w");
      if (trace_fd == 0) $fatal(1, "trace file %s%s.txt cannot be written", trace_prefix, label);
    end
    ones = 0;
    counted = 0;
    cycle = 0;
    #(PGOOD_NS - 2.0);
    pgood = 1;

    // calibration
    cal_cycles = 0;
    while (!cal_done) begin
      @(posedge phi1);
      cycle++;
      cal_cycles++;
      if (cal_cycles > CAL_TIMEOUT) $fatal(1, "run %s: calibration did not finish", label);
      #1;
    end
    done_cycle = cycle;
    residual_ff = offset_ff + dut.trim_ff(trim ? dut.trim : 8'd0) + (electrode ? leak_sp_ff : 0.0);

    // A sign of 2 is the worst one. The integral path settles where ki v
    // cancels q/Ci, so a charge q acts as q/Cs at v, which is -q/(Cs x gain)
    // of sense capacitance: the worst charge has the opposite sign of the
    // residual that the search left.
    worst_sign = residual_ff < 0.0 ? 1 : -1;
    dut.q_normal_fc = normal_charge_fc(intq_sign == 2 ? worst_sign : intq_sign,
                                       leak_sign == 2 ? worst_sign : leak_sign);

    // closed loop, with the shock counted from cal_done
    window_start = origin == "pgood" ? settle : done_cycle + settle;
    if (mean_cycles > 0 && window_start <= done_cycle)
      $fatal(1, "run %s: the window starts before cal_done", label);
    counting = 1;
    while (counted < mean_cycles) begin
      @(posedge phi1);
      cycle++;
      dut.accel_g = (cycle - done_cycle >= shock_start && cycle - done_cycle < shock_start + shock_cycles)
          ? shock_g : accel_g;
    end
    counting = 0;
    mean = mean_cycles > 0 ? 2.0 * ones / mean_cycles - 1.0 : 0.0;
    if (trace) begin
      $fclose(trace_fd);
      trace_fd = 0;
    end
    $display("run %s offset_ff %.3f cal_cycles %0d code %0d trim_ff %.6f residual_ff %.6f residual_lsb %.6f q_normal_fc %.6f mean %.8f bits %0d first %0d",
             label, offset_ff, cal_cycles, dut.trim, dut.trim_ff(trim ? dut.trim : 8'd0), residual_ff,
             residual_ff / lsb_ff, dut.q_normal_fc, mean, counted, window_start);
  endtask

  initial begin
    string params_path, runs_path, line;
    int fd, count;

    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("runs=%s", runs_path)) $fatal(1, "no +runs=FILE");

    // a traced run writes PREFIX followed by its label and .txt
    trace_fd = 0;
    trace_prefix = "";
    void'($value$plusargs("trace=%s", trace_prefix));

    load_figures(params_path);
    set_figures();
    $display("lsb_ff %.6f", lsb_ff);

    // run list: one run a line, fields as in the header of the list
    fd = $fopen(runs_path, "r");
    if (fd == 0) $fatal(1, "run list %s cannot be opened", runs_path);
    while ($fgets(line, fd)) begin
      label = "";
      count = $sscanf(line, "%s %f %d %d %d %d %d %d %d %d %f %f %d %d %s %d %d %d %d",
                      label, offset_ff, dummy_sign, intq, intq_sign, leak_sign, electrode,
                      downstream, noise, trim, accel_g, shock_g, shock_start, shock_cycles,
                      origin, settle, mean_cycles, seed, trace);
      if (count <= 0 || label.substr(0, 0) == "#") continue;
      if (count != 19) $fatal(1, "run list %s: bad line: %s", runs_path, line);
      if (origin != "pgood" && origin != "done") $fatal(1, "run %s: origin must be pgood or done", label);
      if (trace && trace_prefix == "") $fatal(1, "run %s is traced, but no +trace=PREFIX is given", label);
      run_case();
    end
    $fclose(fd);
    $display("model runs complete");
    $finish;
  end

endmodule
