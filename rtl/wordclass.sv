`timescale 1ps/1ps
// Classifier of the sampled tap word tq[0..7] (architecture, section Loop; tq[k] = sample of Pk, taken t_clk
// after P4 rises, the taps at duty d):
//   in window   0 1 1 1 1 0 0 0      2dT - 2t_clk < D < (8/3)(dT - t_clk)
//   too fast    tq[0] = 1            D < 2dT - 2t_clk                         (P0 not yet fallen)
//   too slow    tq[1] = 0            (8/3)(dT - t_clk) < D < (8/3)(T - t_clk) (P1 fallen)
//   harmonic    two runs of ones, counted round the ring (1 0 0 1 1 0 0 1 at D = 2T)
// At d = 50% and t_clk = T/16 the window is 0.875 T to 1.167 T and the slow range ends at 2.5 T. The samplers
// as built take t_clk under T/16 at 2.5 GHz, so at lock (D = T) they read P0 just after its fall: the
// forwarded clock is specified at 50% duty (doc/failures.md, lock detection at an input duty above 50%).
// The harmonic word has tq[0] = 1 and may have tq[1] = 0, so fast and slow exclude it.
module wordclass (
  input  logic [7:0] tq,
  output logic       inwin,
  output logic       fast,
  output logic       slow,
  output logic       harm
);
  logic [7:0] rise;   // rise[k]: a run of ones starts at k (tq[k] = 1, tq[k-1 mod 8] = 0)
  assign rise  = tq & ~{tq[6:0], tq[7]};
  assign harm  = (rise & (rise - 8'd1)) != 8'd0;   // more than one run
  assign inwin = tq == 8'b0001_1110;               // tq[7:0]; tq[0] is bit 0
  assign fast  = tq[0] & ~harm;
  assign slow  = ~tq[1] & ~harm;
endmodule
