`timescale 1ps/1ps
// Loop bench fixture: the logic where it acts while the transistor loop runs (architecture, section Logic:
// the word's synchronisers and the lock detector, rtl/lockdet.sv), for ngspice's d_cosim with one input
// vector and one output vector. The rest of the logic is held: the deck's ideal sources set arm, cp_en,
// ffast, fslow and band as the sequencer would after its band search.
//   din  [0] ckl (the divider's output)   [1] rstb   [2] en (the detector armed: acquire and run)
//        [10:3] tq[7:0] (the samplers)     [11] vlo  [12] vhi (the pump cell's comparators: vctrl below or
//        above its compliance range; each synchronised, the detector's vout their OR, as in rtl/pohtap_ctrl.sv)
//   dout [0] inwin  [1] lock_ok (the detector's lock: the word in its window for its dwell)
//        [2] lost   [3] harm   [8:4] the dwell count so far
module lockdet_cosim (
  input  wire [12:0] din,
  output wire [8:0]  dout
);
  wire ckl = din[0];
  wire rst_n;
  rstsync u_rst (.clk(ckl), .rstb(din[1]), .rst_n(rst_n));
  wire [7:0] tq_s;
  wire       vlo_s, vhi_s;
  sync2 #(.W(10)) u_sync (.clk(ckl), .rst_n(rst_n), .d({din[12], din[11], din[10:3]}), .q({vhi_s, vlo_s, tq_s}));
  wire inwin, lock_ok, lost, harm;
  lockdet u_ld (.clk(ckl), .rst_n(rst_n), .en(din[2]), .tq(tq_s), .vout(vlo_s | vhi_s),
                .inwin(inwin), .lock_ok(lock_ok), .lost(lost), .harm(harm));
  assign dout = {u_ld.dcnt, harm, lost, lock_ok, inwin};
endmodule
