`timescale 1ps/1ps
// Two-flop synchroniser for inputs asynchronous to ckl (tq, pq, calq, vlo, vhi: architecture,
// section Logic). The second flop gives a metastable first flop one ckl period to resolve.
module sync2 #(
  parameter int unsigned W = 1
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [W-1:0] d,
  output logic [W-1:0] q
);
  logic [W-1:0] m;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      m <= '0;
      q <= '0;
    end else begin
      m <= d;
      q <= m;
    end
endmodule
