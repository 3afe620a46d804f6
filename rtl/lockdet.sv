`timescale 1ps/1ps
// Lock detector: word classifier, dwell, run-time window watch and harmonic flag
// (architecture, sections Loop and Logic; design review F5 and F7; second review of the plan, case 1).
// It works on the synchronised word as sampled on each ckl edge; its counters of successive
// words are its several-equal-samples rule, so one torn sample never declares or loses lock.
module lockdet #(
  // DWELL: what the word can show of a loop still settling. The word is in its window for D from
  // 0.875 T to 1.167 T at 50% duty with the samplers' instant T/16 after P4 (rtl/wordclass.sv), the case
  // this sizing takes; the samplers as built sample nearer P4 at 2.5 GHz, which narrows its fast side and
  // widens its slow side, and DWELL was not sized again for that. On those edges, at its first word in the
  // window the error may still be 0.125 T (approach from the fast end, the only way the sequencer arms)
  // or 0.167 T (from the slow side: a drift or a slip in run), and the samplers' offsets move those
  // edges by their fitted skew, a few ps. The first-order loop takes that error down by exp(-g) a
  // reference cycle, exp(-8 g) a word, so
  // DWELL words in the window guarantee |D - T| <= 4 ps (the lock limit of the specification) once
  // 8 g DWELL >= ln(e_edge / 4 ps). Slowest loop g = 0.04 (architecture, section Loop), 2.0 GHz:
  // e_edge = 0.167 x 500 + 5 = 88 ps, ln(22) / 0.32 = 9.7: 10 words (40 ns at 2.0 GHz, 26.7 ns at
  // 3.0 GHz). pq need not toggle (F5). The word comes to the detector after two synchroniser flops.
  parameter int unsigned DWELL  = 10,
  parameter int unsigned MISS_N = 4,  // out-of-window words in a row that mean lock is lost (F7)
  parameter int unsigned HARM_N = 3   // harmonic words in a row that mean harmonic lock
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,       // detector armed (acquire, calibration, run); counters held clear otherwise
  input  logic [7:0] tq,       // synchronised word, tq[k] = sample of Pk
  input  logic       vout,     // synchronised vlo | vhi: vctrl outside the pump's compliance
  output logic       inwin,    // this word is in its window
  output logic       lock_ok,  // in window for DWELL words in a row with vctrl inside compliance
  output logic       lost,     // MISS_N out-of-window words in a row
  output logic       harm      // HARM_N harmonic words in a row
);
  localparam int unsigned DW = $clog2(DWELL + 1);
  localparam int unsigned MW = $clog2(MISS_N + 1);
  localparam int unsigned HW = $clog2(HARM_N + 1);
  localparam logic [DW-1:0] DMAX = DW'(DWELL);
  localparam logic [MW-1:0] MMAX = MW'(MISS_N);
  localparam logic [HW-1:0] HMAX = HW'(HARM_N);

  logic hword;
  /* verilator lint_off UNUSEDSIGNAL */
  logic wfast, wslow;   // serve the band search only
  /* verilator lint_on UNUSEDSIGNAL */
  wordclass u_wc (.tq(tq), .inwin(inwin), .fast(wfast), .slow(wslow), .harm(hword));

  logic [DW-1:0] dcnt;
  logic [MW-1:0] mcnt;
  logic [HW-1:0] hcnt;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dcnt <= '0;
      mcnt <= '0;
      hcnt <= '0;
    end else begin
      // dwell: cleared by any word out of its window and by vlo or vhi (second review, case 1)
      if (!en || !inwin || vout) dcnt <= '0;
      else if (dcnt != DMAX)     dcnt <= dcnt + 1'b1;
      if (!en || inwin)          mcnt <= '0;
      else if (mcnt != MMAX)     mcnt <= mcnt + 1'b1;
      if (!en || !hword)         hcnt <= '0;
      else if (hcnt != HMAX)     hcnt <= hcnt + 1'b1;
    end

  assign lock_ok = dcnt == DMAX;
  assign lost    = mcnt == MMAX;
  assign harm    = hcnt == HMAX;
endmodule
