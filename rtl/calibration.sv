// Calibration frame store, weights and CAL_DONE
//
// Every calibration frame leaves its decisions d1 to d15 (d1 as forced) and
// its second strobe b in the frame registers. The weight registers hold
// Wk * 256 for k = 2 to 10 and are written, with CAL_DONE, at the fall that
// reads b of the last calibration frame. This version writes the radix-2
// values there.
`timescale 1ns / 1ps

module calibration (
    input  logic                    clk,
    input  logic                    reset_n,
    input  logic signed [1:0]       decision,
    input  logic                    decision_read,
    input  logic [3:0]              decision_index,
    input  logic                    calibration_frame,
    input  logic                    strobe,
    input  logic                    strobe_read,
    input  logic                    strobe_calibration,
    input  logic                    calibration_end,
    output logic [10:2][19:0]       weights,
    output logic                    cal_done
);

  logic signed [1:0] frame_decisions [1:15];
  logic              frame_strobe;

  // frame registers
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      for (int k = 1; k <= 15; k++) frame_decisions[k] <= 2'sd0;
      frame_strobe <= 1'b0;
    end else begin
      if (decision_read && calibration_frame) frame_decisions[decision_index] <= decision;
      if (strobe_read && strobe_calibration) frame_strobe <= strobe;
    end
  end

  // Written when the last calibration frame is complete. The frame registers
  // are not used yet, so the written weights are the radix-2 ones.
  function automatic logic [10:2][19:0] nominal_weights();
    for (int k = 2; k <= 10; k++) nominal_weights[k] = 20'(1 << (20 - k));
  endfunction

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      weights  <= nominal_weights();
      cal_done <= 1'b0;
    end else if (strobe_read && calibration_end) begin
      weights  <= nominal_weights();
      cal_done <= 1'b1;
    end
  end

endmodule
