// Output code of a conversion frame
//
// The decisions d1 to d10 of a conversion frame are kept as they are read.
// At the fall that reads b, after the frame's last clock, the code is formed
// from them and the weight registers as they stand then, so the first frame
// takes the weights that calibration writes during that frame. DOUT is
// clamp(floor(Q / 2048), -512, 511) + 512, with Q = sum of dk * Wk + 256 * (2b - 1)
// in 1/256 of an eighth LSB, and stays at 512 until CAL_DONE.
`timescale 1ns / 1ps

module code_assembly (
    input  logic               clk,
    input  logic               reset_n,
    input  logic signed [1:0]  decision,
    input  logic               decision_read,
    input  logic [3:0]         decision_index,
    input  logic               calibration_frame,
    input  logic               strobe,
    input  logic               strobe_read,
    input  logic               strobe_calibration,
    input  logic [10:2][19:0]  weights,
    input  logic               cal_done,
    output logic [9:0]         dout
);

  localparam logic signed [23:0] W1 = 24'sd2048 <<< 8;
  localparam logic signed [23:0] HALF_STEP = 24'sd256;

  logic signed [1:0]  frame_decisions [1:10];
  logic signed [23:0] total;
  logic signed [12:0] level;
  logic signed [9:0]  code;

  function automatic logic signed [23:0] term(input logic signed [1:0] d,
                                              input logic signed [23:0] weight);
    case (d)
      2'sd1:   return weight;
      -2'sd1:  return -weight;
      default: return '0;
    endcase
  endfunction

  always_comb begin
    total = term(frame_decisions[1], W1) + (strobe ? HALF_STEP : -HALF_STEP);
    for (int k = 2; k <= 10; k++) total += term(frame_decisions[k], {4'd0, weights[k]});
  end

  // floor division by 2048 gives the code around mid-scale, then clamp
  assign level = 13'(total >>> 11);

  // The code is kept in two's complement so that its reset value of zero
  // reads 512 at DOUT.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      for (int k = 1; k <= 10; k++) frame_decisions[k] <= 2'sd0;
      code <= '0;
    end else begin
      if (decision_read && !calibration_frame)
        frame_decisions[decision_index] <= decision;
      if (strobe_read && !strobe_calibration && cal_done) begin
        if (level > 13'sd511) code <= 10'sd511;
        else if (level < -13'sd512) code <= -10'sd512;
        else code <= 10'(level);
      end
    end
  end

  assign dout = {!code[9], code[8:0]};

endmodule
