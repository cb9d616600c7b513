// Control logic of the Llacyra converter
//
// Everything runs on the falling edge of CLK. At the fall in the middle of a
// clock the logic reads that clock's comparator decisions (up, dn) or second
// strobe (b) and sets the mode levels of the next clock. RST_N or EN low
// resets it at once, and every release starts the wait, the calibration pairs
// and then back-to-back conversions.
`timescale 1ns / 1ps

module llacyra_logic #(
    parameter int WAIT_CLOCKS = 32,
    parameter int CAL_PAIRS   = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       up,
    input  logic       dn,
    input  logic       b,
    output logic       samp,
    output logic       cal,
    output logic       amp,
    output logic       last,
    output logic       frc,
    output logic       fp,
    output logic [9:0] dout,
    output logic       cal_done
);

  logic              reset_n;
  logic signed [1:0] decision;
  logic              decision_read;
  logic [3:0]        decision_index;
  logic              calibration_frame;
  logic              strobe_read;
  logic              strobe_calibration;
  logic              calibration_end;
  wire  [10:2][19:0] weights;

  reset_sync reset_sync (
      .clk    (clk),
      .rst_n  (rst_n),
      .en     (en),
      .reset_n(reset_n)
  );

  sequencer #(
      .WAIT_CLOCKS(WAIT_CLOCKS),
      .CAL_PAIRS  (CAL_PAIRS)
  ) sequencer (
      .clk               (clk),
      .reset_n           (reset_n),
      .samp              (samp),
      .cal               (cal),
      .amp               (amp),
      .last              (last),
      .frc               (frc),
      .fp                (fp),
      .decision_read     (decision_read),
      .decision_index    (decision_index),
      .calibration_frame (calibration_frame),
      .strobe_read       (strobe_read),
      .strobe_calibration(strobe_calibration),
      .calibration_end   (calibration_end)
  );

  // d = up - dn, or the forced d1 of a calibration frame
  always_comb begin
    if (frc) decision = fp ? 2'sd1 : 2'sd0;
    else if (up && !dn) decision = 2'sd1;
    else if (dn && !up) decision = -2'sd1;
    else decision = 2'sd0;
  end

  calibration #(
      .CAL_PAIRS(CAL_PAIRS)
  ) calibration (
      .clk               (clk),
      .reset_n           (reset_n),
      .decision          (decision),
      .decision_read     (decision_read),
      .decision_index    (decision_index),
      .calibration_frame (calibration_frame),
      .strobe            (b),
      .strobe_read       (strobe_read),
      .strobe_calibration(strobe_calibration),
      .calibration_end   (calibration_end),
      .weights           (weights),
      .cal_done          (cal_done)
  );

  code_assembly code_assembly (
      .clk               (clk),
      .reset_n           (reset_n),
      .decision          (decision),
      .decision_read     (decision_read),
      .decision_index    (decision_index),
      .calibration_frame (calibration_frame),
      .strobe            (b),
      .strobe_read       (strobe_read),
      .strobe_calibration(strobe_calibration),
      .weights           (weights),
      .cal_done          (cal_done),
      .dout              (dout)
  );

endmodule
