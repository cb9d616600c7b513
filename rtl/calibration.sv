// Radix calibration: pair sums, divider, weights and CAL_DONE
//
// We keep d2 to d15 and b of frame A of each pair (d1 forced to 0), and while
// frame B (d1 forced to +1) is read each ek = dA_k - dB_k adds ek * 2^(17-k)
// to the S0 sum and ek * (k-1) * 2^(17-k) to the S1 sum over all pairs. After
// the last pair a restoring divider finds E = (N * 2^16 - sum S0) * 2^20 /
// sum S1, epsilon in units of 2^-20, two bits a clock during the first
// conversion frame. The weights Wk = 2^(20-k) + (k-1) * E / 2^k, rounded half
// up, are written with CAL_DONE at the fall in clock 10 of that frame, before
// its code is formed.
//
// Widths hold for CAL_PAIRS up to 16. With ek in -2..2 one pair's S0 stays
// within 2 * (2^16 - 4) + 2 < 2^17 and its S1 within 262,016 < 2^18, so the
// sums of 16 pairs need 22 and 23 bits signed, and the numerator, which
// spans -2^20 to 3 * 2^20, needs 23.
`timescale 1ns / 1ps

module calibration #(
    parameter int CAL_PAIRS = 16
) (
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

  localparam logic [3:0] LOAD_STEP  = 4'd1;
  localparam logic [3:0] WRITE_STEP = 4'd10;

  // frame A store and pair sums
  logic signed [1:0]  frame_decisions [2:15];
  logic               frame_strobe;
  logic               frame_b;
  logic signed [21:0] sum0;
  logic signed [22:0] sum1;

  logic signed [2:0]  difference;
  logic signed [21:0] term0;
  logic signed [22:0] term1;
  logic signed [21:0] strobe_term;

  // 2^(17-k) and (k-1) * 2^(17-k) of the decision being read
  logic [15:0] step_unit;
  logic [15:0] slope_unit;

  always_comb begin
    step_unit = '0;
    slope_unit = '0;
    for (int k = 2; k <= 15; k++)
      if (decision_index == 4'(k)) begin
        step_unit = 16'(1 << (17 - k));
        slope_unit = 16'((k - 1) << (17 - k));
      end
  end

  // ek * 2^(17-k), ek * (k-1) * 2^(17-k) and 2 * (bA - bB)
  always_comb begin
    difference = 3'sd0;
    if (decision_index >= 4'd2) difference = 3'(frame_decisions[decision_index]) - 3'(decision);
    case (difference)
      3'sd1:   begin term0 = 22'(step_unit);            term1 = 23'(slope_unit);            end
      3'sd2:   begin term0 = 22'({step_unit, 1'b0});    term1 = 23'({slope_unit, 1'b0});    end
      -3'sd1:  begin term0 = -22'(step_unit);           term1 = -23'(slope_unit);           end
      -3'sd2:  begin term0 = -22'({step_unit, 1'b0});   term1 = -23'({slope_unit, 1'b0});   end
      default: begin term0 = '0;                        term1 = '0;                         end
    endcase
    case ({frame_strobe, strobe})
      2'b10:   strobe_term = 22'sd2;
      2'b01:   strobe_term = -22'sd2;
      default: strobe_term = '0;
    endcase
  end

  // The forced d1 tells frame A from frame B, and b of a frame is read at the
  // fall after its last clock, before the next frame's d1.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      for (int k = 2; k <= 15; k++) frame_decisions[k] <= 2'sd0;
      frame_strobe <= 1'b0;
      frame_b      <= 1'b0;
      sum0         <= '0;
      sum1         <= '0;
    end else if (decision_read && calibration_frame) begin
      if (decision_index == 4'd1) frame_b <= decision == 2'sd1;
      else if (!frame_b) frame_decisions[decision_index] <= decision;
      else begin
        sum0 <= sum0 + term0;
        sum1 <= sum1 + term1;
      end
    end else if (strobe_read && strobe_calibration) begin
      if (!frame_b) frame_strobe <= strobe;
      else sum0 <= sum0 + strobe_term;
    end
  end

  // divider operands
  logic signed [22:0] numerator;
  logic        [21:0] numerator_size;
  logic        [21:0] denominator_size;
  logic               overflow;

  assign numerator = 23'sd65536 * 23'(CAL_PAIRS) - 23'(sum0);
  assign numerator_size = 22'(numerator < 0 ? -numerator : numerator);
  assign denominator_size = 22'(sum1 < 0 ? -sum1 : sum1);
  assign overflow = {numerator_size, 4'd0} >= {4'd0, denominator_size};

  // divider state
  logic [3:0]  step;
  logic [21:0] divisor;
  logic [21:0] remainder;
  logic [15:0] quotient;
  logic        negative;
  logic        saturated;

  // two restoring steps a clock
  logic [22:0] trial_high, trial_low;
  logic [21:0] remainder_high, remainder_next;
  logic        bit_high, bit_low;

  always_comb begin
    trial_high = {remainder, 1'b0};
    bit_high = trial_high >= {1'b0, divisor};
    remainder_high = 22'(bit_high ? trial_high - {1'b0, divisor} : trial_high);
    trial_low = {remainder_high, 1'b0};
    bit_low = trial_low >= {1'b0, divisor};
    remainder_next = 22'(bit_low ? trial_low - {1'b0, divisor} : trial_low);
  end

  // Overflow is checked once at the load, since the quotient |num| * 2^20 /
  // |den| stays under 2^16 exactly when |num| * 16 < |den|. A zero S1 sum
  // divides a zero remainder by all ones, which leaves E = 0.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      step      <= '0;
      divisor   <= '0;
      remainder <= '0;
      quotient  <= '0;
      negative  <= 1'b0;
      saturated <= 1'b0;
    end else if (strobe_read && calibration_end) begin
      step <= LOAD_STEP;
    end else if (step == LOAD_STEP) begin
      step     <= step + 4'd1;
      quotient <= '0;
      negative <= (numerator < 0) != (sum1 < 0);
      if (sum1 == 0) begin
        divisor   <= '1;
        remainder <= '0;
        saturated <= 1'b0;
      end else begin
        divisor   <= denominator_size;
        remainder <= overflow ? '0 : {numerator_size[17:0], 4'd0};
        saturated <= overflow;
      end
    end else if (step > LOAD_STEP && step < WRITE_STEP) begin
      step      <= step + 4'd1;
      remainder <= remainder_next;
      quotient  <= {quotient[13:0], bit_high, bit_low};
    end else if (step == WRITE_STEP) begin
      step <= '0;
    end
  end

  // E, truncated toward zero and clamped to [-2^15, 2^15 - 1]
  logic        [16:0] limit;
  logic        [16:0] magnitude;
  logic signed [15:0] radix_error;

  assign limit = negative ? 17'd32768 : 17'd32767;
  assign magnitude = (saturated || {1'b0, quotient} > limit) ? limit : {1'b0, quotient};
  assign radix_error = negative ? 16'(-magnitude) : 16'(magnitude);

  // weights
  function automatic logic [10:2][19:0] nominal_weights();
    for (int k = 2; k <= 10; k++) nominal_weights[k] = 20'(1 << (20 - k));
  endfunction

  function automatic logic [10:2][19:0] calibrated_weights(input logic signed [15:0] e);
    logic signed [21:0] scaled;
    for (int k = 2; k <= 10; k++) begin
      scaled = e * 22'(k - 1);
      scaled = (scaled + (22'sd1 <<< (k - 1))) >>> k;
      calibrated_weights[k] = 20'((1 << (20 - k)) + scaled);
    end
  endfunction

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      weights  <= nominal_weights();
      cal_done <= 1'b0;
    end else if (step == WRITE_STEP) begin
      weights  <= calibrated_weights(radix_error);
      cal_done <= 1'b1;
    end
  end

endmodule
