`timescale 1ps/1ps
// Reset synchroniser: rstb asserts asynchronously, its release reaches the logic on the
// second ckl edge (architecture, section Logic: asynchronous assert, synchronous release).
module rstsync (
  input  logic clk,
  input  logic rstb,   // asynchronous, active low
  output logic rst_n   // asserted with rstb, released on a clk edge
);
  logic [1:0] r;
  always_ff @(posedge clk or negedge rstb)
    if (!rstb) r <= 2'b00;
    else       r <= {r[0], 1'b1};
  assign rst_n = r[1];
endmodule
