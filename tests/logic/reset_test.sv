// No unknown output after reset, for the product logic and the d_cosim wrapper
`timescale 1ns / 1ps

module reset_test;

  parameter int SEED = 7;

  localparam real HALF = 181.818;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic en = 1'bx;
  logic up = 1'bx;
  logic dn = 1'bx;
  logic b = 1'bx;

  logic        samp, cal, amp, last, frc, fp, cal_done;
  logic [9:0]  dout;
  logic [31:0] vector_out;

  llacyra_logic product (
      .clk     (clk),
      .rst_n   (rst_n),
      .en      (en),
      .up      (up),
      .dn      (dn),
      .b       (b),
      .samp    (samp),
      .cal     (cal),
      .amp     (amp),
      .last    (last),
      .frc     (frc),
      .fp      (fp),
      .dout    (dout),
      .cal_done(cal_done)
  );

  llacyra_cosim wrapper (
      .din ({b, dn, up, en, rst_n, clk}),
      .dout(vector_out)
  );

  wire [48:0] watched = {vector_out, cal_done, dout, fp, frc, last, amp, cal, samp};

  // every output of both copies, at each CLK edge and on each change
  bit released = 1'b0;
  int unknown_outputs = 0;

  task automatic look(input string when);
    if (released && $isunknown(watched)) begin
      unknown_outputs++;
      if (unknown_outputs <= 20) $display("unknown at %0t ns (%s): %b", $time, when, watched);
    end
  endtask

  always @(watched) look("change");
  always @(posedge clk) look("CLK rise");
  always @(negedge clk) look("CLK fall");

  initial forever #(HALF) clk = !clk;

  // Comparator levels stay unknown through reset and the start-up wait, then
  // change at random just after each CLK rise.
  bit comparators_known = 1'b0;

  always @(posedge clk) begin
    #1;
    if (comparators_known) begin
      up = $urandom % 2;
      dn = $urandom % 2;
      b  = $urandom % 2;
    end
  end

  int seed = SEED;

  initial begin
    void'($urandom(seed));

    // all inputs unknown at first
    #5 rst_n = 1'b0;
    en = 1'b1;
    #(HALF * 6 + HALF / 2) rst_n = 1'b1;
    released = 1'b1;

    // stays unknown past the 4-clock wait of the wrapper
    #(HALF * 2 * 5);
    comparators_known = 1'b1;

    // through calibration into conversions, then an EN pulse and a short
    // RST_N pulse between CLK edges
    #(HALF * 2 * 600);
    en = 1'b0;
    #(HALF * 2 * 3) en = 1'b1;
    #(HALF * 2 * 600);
    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    #(HALF * 2 * 600);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
