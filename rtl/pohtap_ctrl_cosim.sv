`timescale 1ps/1ps
// d_cosim wrapper of pohtap_ctrl: one input vector, one output vector (Verilator reorders ports
// otherwise). In the ngspice instance each vector's nodes are listed most significant bit first.
//   din  [0] ckl  [1] rstb  [9:2] tq[7:0]  [10] pq  [11] calq  [12] vlo  [13] vhi
//        [17:14] addr  [25:18] wdata  [26] we
//   dout [0] ffast  [1] fslow  [2] arm  [3] cp_en  [6:4] band  [14:7] pos  [15] ld
//        [21:16] trim  [22] dcal  [23] cal_en  [24] chop  [25] locked  [26] harmonic
//        [27] cal_fail  [35:28] rdata  [39:36] state  [40] fifast  [41] fislow
module pohtap_ctrl_cosim (
  input  wire [26:0] din,
  output wire [41:0] dout
);
  pohtap_ctrl u_ctrl (
    .ckl(din[0]), .rstb(din[1]), .tq(din[9:2]), .pq(din[10]), .calq(din[11]),
    .vlo(din[12]), .vhi(din[13]), .addr(din[17:14]), .wdata(din[25:18]), .we(din[26]),
    .ffast(dout[0]), .fslow(dout[1]), .arm(dout[2]), .cp_en(dout[3]), .band(dout[6:4]),
    .pos(dout[14:7]), .ld(dout[15]), .trim(dout[21:16]), .dcal(dout[22]), .cal_en(dout[23]),
    .chop(dout[24]), .locked(dout[25]), .harmonic(dout[26]), .cal_fail(dout[27]),
    .rdata(dout[35:28]), .state(dout[39:36]), .fifast(dout[40]), .fislow(dout[41]));
endmodule
