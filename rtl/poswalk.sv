`timescale 1ps/1ps
// Rotator position walk (design review F2; second review of the plan, cases 2 and 3).
// The logic holds the position p = 32 * phase + code (0..255) and walks to the requested one in
// steps of at most 32 (one phase), the shorter way round modulo 256 (255 -> 0 is a step of 1),
// one ld toggle per step, and waits POS_WAIT ckl after each step. pos and ld change on the same
// ckl edge (bundled data, synchronised in the tap domain by the circuit); pos carries the phase
// index in Gray code, so a one-phase step changes one select bit.
module poswalk #(
  parameter int unsigned POS_WAIT = 4  // ckl between steps: ld's two tap-domain flops and the
                                       // selector load window (architecture, section Rotator timing)
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] target,  // requested position (binary)
  output logic [7:0] p,       // position held (binary)
  output logic [7:0] pos,     // as sent: {gray(p[7:5]), p[4:0]}
  output logic       ld,      // toggles once per step
  output logic       done     // p = target and the last step has waited POS_WAIT
);
  localparam int unsigned WW = $clog2(POS_WAIT + 1);
  localparam logic [WW-1:0] WSTART = WW'(POS_WAIT - 1);

  logic [7:0]    diff, mag, step, pn;
  logic          fwd;
  logic [WW-1:0] wcnt;

  assign diff = target - p;                            // forward distance modulo 256
  assign fwd  = !diff[7] || diff == 8'd128;            // 0..128 forward, 129..255 back
  assign mag  = fwd ? diff : 8'd0 - diff;
  assign step = (mag > 8'd32) ? 8'd32 : mag;
  assign pn   = fwd ? p + step : p - step;
  assign done = (diff == 8'd0) && (wcnt == '0);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      p    <= 8'd0;
      pos  <= 8'd0;
      ld   <= 1'b0;
      wcnt <= '0;
    end else if (wcnt != '0) begin
      wcnt <= wcnt - 1'b1;
    end else if (diff != 8'd0) begin
      p    <= pn;
      pos  <= {pn[7], pn[7] ^ pn[6], pn[6] ^ pn[5], pn[4:0]};   // gray(x) = x ^ (x >> 1)
      ld   <= ~ld;
      wcnt <= WSTART;
    end
endmodule
