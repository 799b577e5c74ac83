// Checks of the axis model's physics against answers worked by hand.
`timescale 1ns / 1ps

module axis_model_check;

  logic phi1 = 0, phi2 = 0, phi3 = 0, phi4 = 0, pgood = 0;
  logic bitstream, cal_done;
  int passed = 0, failed = 0;

  axis_model dut (
      .phi1(phi1),
      .phi2(phi2),
      .phi3(phi3),
      .phi4(phi4),
      .pgood(pgood),
      .bitstream(bitstream),
      .cal_done(cal_done)
  );

  task automatic expect_near(input string name, input real value, input real expected,
                             input real tolerance);
    if ($abs(value - expected) <= tolerance) begin
      passed++;
      $display("PASS %s: %g (expected %g)", name, value, expected);
    end else begin
      failed++;
      $display("FAIL %s: %g, expected %g within %g", name, value, expected, tolerance);
    end
  endtask

  initial begin
    real f0, zero_crossing, previous, period, omega_d, alpha, mean_force;
    int crossings;

    // tt figures of the development set, enough for the sensor and the trim
    dut.pulse_us = 1.617;
    dut.vfb_v = 0.899;
    dut.vn_sense_uv = 0.63;
    dut.vn_reset_uv = 0.0;
    dut.vn_summing_uv = 0.0;
    dut.vn_integral_uv = 0.0;
    for (int i = 0; i < 7; i++) begin
      dut.trim_p_ff[i] = -0.82 * (1 << i);
      dut.trim_n_ff[i] = 0.82 * (1 << i);
    end
    dut.trim_p_zero_ff = -0.02;
    dut.trim_n_zero_ff = 0.01;
    dut.prepare();

    // static displacement under 1 g toward stator_bottom is m g / k
    dut.restart();
    dut.accel_g = 1.0;
    repeat (2000) dut.move(dut.RESET, 0.0, 0.0);
    expect_near("static displacement at 1 g, nm", dut.x * 1.0e9, -62.07, 0.01);

    // ring-down from 10 nm with no force: f0 = 2.0 kHz from the damped period
    dut.restart();
    dut.accel_g = 0.0;
    dut.x = 10.0e-9;
    dut.set_segment(dut.RESET, 0.1e-6, 1);
    crossings = 0;
    previous = dut.x;
    zero_crossing = 0.0;
    period = 0.0;
    for (int step = 1; step <= 20000 && crossings < 3; step++) begin
      dut.move(dut.RESET, 0.0, 0.0);
      if (previous > 0.0 && dut.x <= 0.0) begin
        if (crossings > 0) period = step * 0.1e-6 - zero_crossing;
        zero_crossing = step * 0.1e-6;
        crossings++;
      end
      previous = dut.x;
    end
    omega_d = 2.0 * 3.14159265358979 / period;
    alpha = dut.DAMPING / (2.0 * dut.MASS);
    f0 = $sqrt(omega_d * omega_d + alpha * alpha) / (2.0 * 3.14159265358979);
    expect_near("resonance from the ring-down, kHz", f0 / 1000.0, 2.0, 0.01);
    dut.prepare();

    // 1 fF/nm a side, 2 fF/nm differential
    expect_near("sense capacitance at 1 nm, fF", dut.sense_ff(1.0e-9), 2.0, 0.001);

    // 0.5 C0 vfb^2 / d0 for pulse/T of the cycle is m x 2 g = 98.07 nN at full scale
    mean_force = 0.5 * dut.C0 * dut.vfb_v * dut.vfb_v / dut.GAP * dut.pulse_us * 1.0e-6 / dut.TCYCLE;
    expect_near("mean full-scale pulse force, nN", mean_force * 1.0e9, 98.07, 0.5);

    // one sample of 0.63 uV/rtHz is 0.86 fF
    expect_near("noise sample at 0.63 uV/rtHz, fF", dut.noise_sigma_ff(0.63) * 1.0e6, 0.863, 0.002);

    // trim codes: sign bit set puts the array on sp
    expect_near("trim code +127, fF", dut.trim_ff(8'hff), 0.01 + 0.82 * 127, 1.0e-9);
    expect_near("trim code -127, fF", dut.trim_ff(8'h7f), -0.02 - 0.82 * 127, 1.0e-9);
    expect_near("trim code +5, fF", dut.trim_ff(8'h85), 0.01 + 0.82 * 5, 1.0e-9);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
