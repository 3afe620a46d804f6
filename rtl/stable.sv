`timescale 1ps/1ps
// Accepts a synchronised asynchronous value once it reads the same on N successive ckl edges:
// a sample torn by the asynchronous crossing lasts one edge and is never acted on.
// clr (synchronous) forgets the past: valid then means N equal samples taken after clr fell.
module stable #(
  parameter int unsigned W = 1,
  parameter int unsigned N = 2   // equal samples needed, 2 to 4 (architecture, section Logic)
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         clr,
  input  logic [W-1:0] d,
  output logic [W-1:0] q,      // last accepted value
  output logic         valid   // q was accepted since the last clr
);
  localparam int unsigned CW = $clog2(N);
  localparam logic [CW-1:0] CMAX = CW'(N - 1);   // equal comparisons that make N equal samples
  logic [W-1:0]  prev;
  logic [CW-1:0] cnt;     // successive equal comparisons so far
  logic          first;   // the first sample after clr has nothing to compare with
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prev  <= '0;
      cnt   <= '0;
      first <= 1'b1;
      q     <= '0;
      valid <= 1'b0;
    end else begin
      prev <= d;
      if (clr) begin
        cnt   <= '0;
        first <= 1'b1;
        valid <= 1'b0;
      end else if (first || d != prev) begin
        cnt   <= '0;
        first <= 1'b0;
      end else begin
        if (cnt + 1'b1 == CMAX) begin
          q     <= d;
          valid <= 1'b1;
        end
        if (cnt != CMAX) cnt <= cnt + 1'b1;
      end
    end
endmodule
