// Internal reset from RST_N and EN
`timescale 1ns / 1ps

module reset_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic reset_n
);

  // Either pin clears both flops at once; release waits for two CLK falls.
  logic request_n;
  logic stage;

  assign request_n = rst_n & en;

  always_ff @(negedge clk or negedge request_n) begin
    if (!request_n) begin
      stage   <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      stage   <= 1'b1;
      reset_n <= stage;
    end
  end

endmodule
