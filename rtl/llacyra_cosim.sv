// One-vector wrapper of the logic for ngspice d_cosim
`timescale 1ns / 1ps

// The transistor testbench runs a 4-clock wait and one calibration pair.
// E comes out of the calibration by a hierarchical read, so the product's
// ports and its synthesized logic stay as they are. ngspice's Verilator shim
// tests output bits with an int mask, which misreads bits 31 and up of a
// vector wider than 32 bits, so the vector stops at 32 bits and E goes out
// without its lowest bit.
module llacyra_cosim #(
    parameter int WAIT_CLOCKS = 4,
    parameter int CAL_PAIRS   = 1
) (
    input  logic [5:0]  din,
    output logic [31:0] dout
);

  logic [9:0] code;

  llacyra_logic #(
      .WAIT_CLOCKS(WAIT_CLOCKS),
      .CAL_PAIRS  (CAL_PAIRS)
  ) logic_core (
      .clk     (din[0]),
      .rst_n   (din[1]),
      .en      (din[2]),
      .up      (din[3]),
      .dn      (din[4]),
      .b       (din[5]),
      .samp    (dout[0]),
      .cal     (dout[1]),
      .amp     (dout[2]),
      .last    (dout[3]),
      .frc     (dout[4]),
      .fp      (dout[5]),
      .dout    (code),
      .cal_done(dout[16])
  );

  assign dout[15:6] = code;
  assign dout[31:17] = logic_core.calibration.radix_error[15:1];

endmodule
