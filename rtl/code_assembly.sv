// Output code of a conversion frame
//
// Each decision adds dk * Wk to a sum kept in 1/256 of an eighth LSB. When b
// is read at the fall after the last clock the code becomes
// clamp(floor((Q + 4096) / 8), 0, 1023) with Q = sum + (2b - 1).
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
    output logic [9:0]         dout
);

  localparam logic signed [23:0] W1 = 24'sd2048 <<< 8;
  localparam logic signed [23:0] HALF_STEP = 24'sd256;

  logic signed [23:0] sum, weight, term, total;
  logic signed [12:0] level;
  logic signed [9:0]  code;

  always_comb begin
    weight = W1;
    if (decision_index >= 4'd2 && decision_index <= 4'd10)
      weight = {4'd0, weights[decision_index]};
    case (decision)
      2'sd1:   term = weight;
      -2'sd1:  term = -weight;
      default: term = '0;
    endcase
  end

  // floor division by 2048 gives the code around mid-scale, then clamp
  assign total = sum + (strobe ? HALF_STEP : -HALF_STEP);
  assign level = 13'(total >>> 11);

  // The code is kept in two's complement so that its reset value of zero
  // reads 512 at DOUT.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sum  <= '0;
      code <= '0;
    end else begin
      if (decision_read && !calibration_frame)
        sum <= (decision_index == 4'd1) ? term : sum + term;
      if (strobe_read && !strobe_calibration) begin
        if (level > 13'sd511) code <= 10'sd511;
        else if (level < -13'sd512) code <= -10'sd512;
        else code <= 10'(level);
      end
    end
  end

  assign dout = {!code[9], code[8:0]};

endmodule
