// Frame sequencer of the converter
//
// After the internal reset is released the sequencer idles for WAIT_CLOCKS
// clocks, runs CAL_PAIRS calibration pairs of 16-clock frames (d1 forced to 0,
// then to +1) and then 11-clock conversion frames for as long as it runs.
// Its state describes the clock in progress, so at each CLK fall it tells the
// rest of the logic which decision or strobe is being read, and it registers
// the mode levels of the clock that follows.
`timescale 1ns / 1ps

module sequencer #(
    parameter int WAIT_CLOCKS = 32,
    parameter int CAL_PAIRS   = 16
) (
    input  logic       clk,
    input  logic       reset_n,

    // mode levels of the next clock
    output logic       samp,
    output logic       cal,
    output logic       amp,
    output logic       last,
    output logic       frc,
    output logic       fp,

    // reads at this CLK fall
    output logic       decision_read,
    output logic [3:0] decision_index,
    output logic       calibration_frame,
    output logic       strobe_read,
    output logic       strobe_calibration,
    output logic       calibration_end
);

  localparam int WAIT_BITS = $clog2(WAIT_CLOCKS + 1);
  localparam int PAIR_BITS = $clog2(CAL_PAIRS + 1);
  localparam logic [3:0] CAL_LAST = 4'd15;
  localparam logic [3:0] CONVERT_LAST = 4'd10;

  typedef enum logic [1:0] {
    WAIT      = 2'd0,
    CALIBRATE = 2'd1,
    CONVERT   = 2'd2
  } stage_t;

  stage_t               stage, stage_next;
  logic [3:0]           index, index_next;
  logic                 second, second_next;
  logic [PAIR_BITS-1:0] pairs, pairs_next;
  logic [WAIT_BITS-1:0] waited, waited_next;
  logic                 last_n;
  logic                 strobe_due, strobe_due_calibration, strobe_due_end;

  // clock in progress
  logic [3:0] last_index;
  logic       in_frame;
  logic       last_clock;

  assign in_frame   = stage != WAIT;
  assign last_index = (stage == CALIBRATE) ? CAL_LAST : CONVERT_LAST;
  assign last_clock = in_frame && index == last_index;

  assign decision_read      = in_frame && index != 4'd0;
  assign decision_index     = index;
  assign calibration_frame  = stage == CALIBRATE;
  assign strobe_read        = strobe_due;
  assign strobe_calibration = strobe_due_calibration;
  assign calibration_end    = strobe_due_end;

  // next clock
  always_comb begin
    stage_next  = stage;
    index_next  = index + 4'd1;
    second_next = second;
    pairs_next  = pairs;
    waited_next = waited;

    case (stage)
      WAIT: begin
        index_next = 4'd0;
        if (waited == WAIT_BITS'(WAIT_CLOCKS - 1)) begin
          stage_next  = CALIBRATE;
          second_next = 1'b0;
          pairs_next  = '0;
        end else begin
          waited_next = waited + 1'b1;
        end
      end

      CALIBRATE: begin
        if (index == CAL_LAST) begin
          index_next  = 4'd0;
          second_next = !second;
          if (second) begin
            if (pairs == PAIR_BITS'(CAL_PAIRS - 1)) stage_next = CONVERT;
            else pairs_next = pairs + 1'b1;
          end
        end
      end

      CONVERT: begin
        if (index == CONVERT_LAST) index_next = 4'd0;
      end

      default: begin
        stage_next = WAIT;
        index_next = 4'd0;
      end
    endcase
  end

  // Every flop clears to zero (last is kept inverted), so the Verilator model,
  // which starts from zero and sees no reset edge at time zero, begins idle.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      stage                  <= WAIT;
      index                  <= 4'd0;
      second                 <= 1'b0;
      pairs                  <= '0;
      waited                 <= '0;
      samp                   <= 1'b0;
      cal                    <= 1'b0;
      amp                    <= 1'b0;
      last_n                 <= 1'b0;
      frc                    <= 1'b0;
      fp                     <= 1'b0;
      strobe_due             <= 1'b0;
      strobe_due_calibration <= 1'b0;
      strobe_due_end         <= 1'b0;
    end else begin
      stage  <= stage_next;
      index  <= index_next;
      second <= second_next;
      pairs  <= pairs_next;
      waited <= waited_next;

      samp   <= stage_next != WAIT && index_next == 4'd0;
      cal    <= stage_next == CALIBRATE && index_next == 4'd0;
      amp    <= stage_next != WAIT && index_next != 4'd0
                && index_next != ((stage_next == CALIBRATE) ? CAL_LAST : CONVERT_LAST);
      last_n <= stage_next != WAIT
                && index_next != ((stage_next == CALIBRATE) ? CAL_LAST : CONVERT_LAST);
      frc    <= stage_next == CALIBRATE && index_next == 4'd1;
      fp     <= stage_next == CALIBRATE && index_next == 4'd1 && second_next;

      // b of a frame is read at the fall after its last clock
      strobe_due             <= last_clock;
      strobe_due_calibration <= last_clock && stage == CALIBRATE;
      strobe_due_end         <= last_clock && stage == CALIBRATE && stage_next == CONVERT;
    end
  end

  assign last = !last_n;

endmodule
