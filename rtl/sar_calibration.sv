// Power-up offset search for the ashcap charge integrator.
// After pgood rises we wait three phase-1 edges for the bias, then run eight
// trials of seven cycles (one loop-integrator reset, six integrating cycles),
// sign first and then magnitude bits 6 down to 0, keeping each bit by the
// comparator decision at the end of its trial. One more reset cycle follows
// before cal_done, and pgood falling puts everything back in reset.
`timescale 1ns / 1ps

module sar_calibration (
    input  logic       phi1,
    input  logic       pgood,
    input  logic       decision,
    output logic [7:0] trim,
    output logic       cal,
    output logic       chop,
    output logic       int_reset,
    output logic       cal_done
);

  localparam int TRIALS = 8;
  localparam int TRIAL_CYCLES = 7;

  logic [1:0] wake;
  logic [2:0] trial;
  logic [2:0] cycle;
  logic       finishing;

  // decision at the end of a trial: 1 means the residual still has the sign
  // that trim[7] corrects, so the bit under test stays
  wire last_cycle = cal && (cycle == TRIAL_CYCLES - 1);
  wire [2:0] bit_under_test = 3'd7 - trial;

  always_ff @(posedge phi1 or negedge pgood) begin
    if (!pgood) begin
      wake      <= '0;
      trial     <= '0;
      cycle     <= '0;
      finishing <= 1'b0;
      trim      <= '0;
      cal       <= 1'b0;
      chop      <= 1'b0;
      int_reset <= 1'b0;
      cal_done  <= 1'b0;
    end else begin
      wake <= {wake[0], 1'b1};

      // start after the third phase-1 edge
      if (wake[1] && !cal && !finishing && !cal_done) begin
        cal       <= 1'b1;
        int_reset <= 1'b1;
        trial     <= '0;
        cycle     <= '0;
        trim      <= '0;
      end

      if (cal) begin
        chop <= !chop;

        if (!last_cycle) begin
          cycle     <= cycle + 3'd1;
          int_reset <= 1'b0;
        end else begin
          cycle     <= '0;
          int_reset <= 1'b1;

          // keep or drop the bit under test
          if (trial == 3'd0)
            trim[7] <= decision;
          else if (decision != trim[7])
            trim[bit_under_test] <= 1'b0;

          if (trial == TRIALS - 1) begin
            cal       <= 1'b0;
            chop      <= 1'b0;
            finishing <= 1'b1;
          end else begin
            trial <= trial + 3'd1;
            trim[bit_under_test - 3'd1] <= 1'b1;
          end
        end
      end

      // one more reset cycle, then done
      if (finishing) begin
        finishing <= 1'b0;
        int_reset <= 1'b0;
        cal_done  <= 1'b1;
      end
    end
  end

endmodule
