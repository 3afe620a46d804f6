`timescale 1ps/1ps
// pohtap control logic, clocked by ckl = fin/8 (375 MHz at 3.0 GHz): start-up sequencer and band
// search (seq), lock and harmonic detection (lockdet), chopped gain trim (trim), rotator position
// walk (poswalk) and the register port (regs). Architecture, section Logic.
// Every output is a flop. Reset: asynchronous assert, synchronous release (rstsync).
// tq, pq, calq, vlo and vhi are asynchronous to ckl: two flops each (sync2), then several equal
// samples before the logic acts (stable, lockdet's counters, trim's votes).
module pohtap_ctrl (
  input  logic       ckl,
  input  logic       rstb,
  input  logic [7:0] tq,
  input  logic       pq,
  input  logic       calq,
  input  logic       vlo,
  input  logic       vhi,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic       ffast,
  output logic       fslow,
  output logic       fifast,
  output logic       fislow,
  output logic       arm,
  output logic       cp_en,
  output logic [2:0] band,
  output logic [7:0] pos,
  output logic       ld,
  output logic [5:0] trim,
  output logic       dcal,
  output logic       cal_en,
  output logic       chop,
  output logic       locked,
  output logic       harmonic,
  output logic       cal_fail,
  output logic [7:0] rdata,
  output logic [3:0] state
);
  logic rst_n;
  rstsync u_rst (.clk(ckl), .rstb(rstb), .rst_n(rst_n));

  // synchronisers
  logic [7:0] tq_s;
  logic       pq_s, calq_s, vlo_s, vhi_s;
  sync2 #(.W(12)) u_sync (.clk(ckl), .rst_n(rst_n),
                          .d({vhi, vlo, calq, pq, tq}), .q({vhi_s, vlo_s, calq_s, pq_s, tq_s}));

  // search word: {pq, tq} on two equal successive edges after each forced end settles
  logic [7:0] sw_tq;
  logic       sw_pq, sw_valid, sw_clr;
  stable #(.W(9), .N(2)) u_sw (.clk(ckl), .rst_n(rst_n), .clr(sw_clr), .d({pq_s, tq_s}),
                               .q({sw_pq, sw_tq}), .valid(sw_valid));

  // compliance flags: three equal samples (a comparator at its threshold chatters)
  logic [1:0] vf;
  logic       vf_valid;
  stable #(.W(2), .N(3)) u_vf (.clk(ckl), .rst_n(rst_n), .clr(1'b0), .d({vhi_s, vlo_s}),
                               .q(vf), .valid(vf_valid));
  logic vout;
  assign vout = vf_valid && (vf != 2'b00);

  // lock detector on the word as sampled
  logic det_en, inwin, lock_ok, lost, harm;
  lockdet u_ld (.clk(ckl), .rst_n(rst_n), .en(det_en), .tq(tq_s), .vout(vlo_s | vhi_s),
                .inwin(inwin), .lock_ok(lock_ok), .lost(lost), .harm(harm));

  // registers
  logic       man_band_en, man_trim_en, restart, recal;
  logic [7:0] pos_reg;
  logic [2:0] man_band;
  logic [5:0] man_trim;
  logic [3:0] retries, reacq;
  logic [5:0] code0, code1;
  logic [7:0] pos_cur;

  // sequencer
  logic cal_run, cal_done;
  seq u_seq (.clk(ckl), .rst_n(rst_n),
             .sw_tq(sw_tq), .sw_pq(sw_pq), .sw_valid(sw_valid), .sw_clr(sw_clr),
             .det_en(det_en), .lock_ok(lock_ok), .lost(lost), .harm(harm), .vout(vout),
             .man_band_en(man_band_en), .man_band(man_band), .man_trim_en(man_trim_en),
             .restart(restart), .recal(recal), .cal_run(cal_run), .cal_done(cal_done),
             .ffast(ffast), .fslow(fslow), .fifast(fifast), .fislow(fislow), .arm(arm), .cp_en(cp_en),
             .band(band),
             .locked(locked), .harmonic(harmonic), .state(state), .retries(retries), .reacq(reacq));

  // gain trim; it owns the rotator position while it calibrates
  logic [7:0] cal_pos;
  logic       pos_done;
  trim u_trim (.clk(ckl), .rst_n(rst_n), .run(cal_run), .man_trim_en(man_trim_en),
               .man_trim(man_trim), .calq(calq_s), .pos_done(pos_done), .pos_req(cal_pos),
               .cal_en(cal_en), .dcal(dcal), .chop(chop), .trim(trim), .done(cal_done),
               .cal_fail(cal_fail), .code0(code0), .code1(code1));

  // rotator position walk
  poswalk u_pos (.clk(ckl), .rst_n(rst_n), .target(cal_en ? cal_pos : pos_reg),
                 .p(pos_cur), .pos(pos), .ld(ld), .done(pos_done));

  regs u_regs (.clk(ckl), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
               .man_band_en(man_band_en), .man_trim_en(man_trim_en), .restart(restart),
               .recal(recal), .pos_req(pos_reg), .man_band(man_band), .man_trim(man_trim),
               .state(state), .locked(locked), .harmonic(harmonic), .cal_fail(cal_fail),
               .cal_en(cal_en), .band(band), .retries(retries), .trim(trim), .word(tq_s),
               .inputs({inwin, vhi_s, vlo_s, calq_s, pq_s}), .pos_cur(pos_cur), .reacq(reacq),
               .code0(code0), .code1(code1));
endmodule
