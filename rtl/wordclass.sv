`timescale 1ps/1ps
// Classifier of the sampled tap word tq[0..7] (architecture, section Loop; tq[k] = sample of Pk):
//   in window   0 1 1 1 1 0 0 0      0.875 T < D < 1.167 T
//   too fast    tq[0] = 1            D < 0.875 T
//   too slow    tq[1] = 0            1.167 T < D < 2.5 T
//   harmonic    two runs of ones, counted round the ring (1 0 0 1 1 0 0 1 at D = 2T)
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
