`timescale 1ps/1ps
// Start-up sequencer, band search and run-time watch (architecture, section Logic; design
// review F5, F7; second review of the plan, cases 1 and 6). All waits are counts of ckl (fin/8).
//
// state  name     forced     cp_en arm  what it does
//   0    FORCE    ffast        0    0   band 0, vctrl forced to the fast end (minimum delay)
//   1    SRCH_F   ffast        0    0   trial band at V_fast: is D < T shown?
//   2    SRCH_S   fslow        0    0   trial band at V_slow: is D > T shown?
//   8    SRCH_IF  fifast       0    0   a band that brackets T: is D < T shown at the inner fast point?
//   9    SRCH_IS  fislow       0    0   and is D > T shown at the inner slow point?
//   3    FAST     ffast        0    0   kept band, vctrl back to its fast end
//   4    CPON     ffast        1    0   pump on into its dummy branch, detector held reset
//   5    ACQ      -            1    1   armed: the loop walks D up to T; wait for lock
//   6    CAL      -            1    1   locked, gain trim running (trim.sv)
//   7    RUN      -            1    1   locked, window watched
//
// Band search: bisection at the forced ends (V_fast, V_slow) to a band that brackets T there. That
// band is then tried at the inner points (V_ifast, V_islow, further inside the control range): if it
// brackets T there too, it is kept; if not, its lock point lies near one end, and the neighbour on
// that side (the faster band when D >= T at V_ifast, the slower when D <= T at V_islow) is tried at
// all four points. Of the two qualifying bands the search keeps the one that still brackets T at the
// inner points: the neighbour if it does, else the first (second review of the plan, case 6).
module seq #(
  parameter int unsigned FORCE_WAIT   = 5,  // force minimum delay: 20 ns (architecture, section Budgets) at 4 ns ckl
  parameter int unsigned SRCH_WAIT    = 4,  // each forced end settles (force switches, bias: about 6 ns) and crosses
                                            // the two synchroniser flops before its words count (20 ns an end,
                                            // architecture, section Budgets, with the two-word check)
  parameter int unsigned SRCH_TMO     = 8,  // ckl after the settle for two equal words; none: that end is not shown
  parameter int unsigned FAST_WAIT    = 4,  // vctrl from the slow end back to the fast end of the kept band
  parameter int unsigned CP_WAIT      = 3,  // pump enabled about 20 reference cycles (3 ckl) before arm: its
                                            // switch kicks the bias (doc/failures.md, pump enable)
  parameter int unsigned ACQ_TMO      = 64, // no lock (so no window held) within this after arm: rerun the band
                                            // search (F7); acquisition plus dwell take about 30 ckl at g = 0.04
  parameter int unsigned VOUT_PERSIST = 32  // vctrl outside compliance this long (beyond a whole acquisition and
                                            // dwell): the band cannot hold the lock, rerun the search (second review, case 1)
) (
  input  logic       clk,
  input  logic       rst_n,
  // search word {pq, tq} accepted after equal samples (stable.sv), cleared while an end settles
  input  logic [7:0] sw_tq,
  input  logic       sw_pq,
  input  logic       sw_valid,
  output logic       sw_clr,
  // lock detector
  output logic       det_en,
  input  logic       lock_ok,
  input  logic       lost,
  input  logic       harm,
  input  logic       vout,       // vlo | vhi after equal samples
  // registers
  input  logic       man_band_en,
  input  logic [2:0] man_band,
  input  logic       man_trim_en,
  input  logic       restart,    // one-ckl pulse
  input  logic       recal,      // one-ckl pulse
  // gain trim
  output logic       cal_run,
  input  logic       cal_done,
  // to the analog
  output logic       ffast,
  output logic       fslow,
  output logic       fifast,
  output logic       fislow,
  output logic       arm,
  output logic       cp_en,
  output logic [2:0] band,
  // status
  output logic       locked,
  output logic       harmonic,
  output logic [3:0] state,
  output logic [3:0] retries,    // band searches that found no band (saturating)
  output logic [3:0] reacq       // re-acquisitions after lost lock (saturating)
);
  localparam logic [3:0] S_FORCE = 4'd0, S_SRCH_F = 4'd1, S_SRCH_S = 4'd2, S_FAST = 4'd3,
                         S_CPON  = 4'd4, S_ACQ    = 4'd5, S_CAL    = 4'd6, S_RUN  = 4'd7,
                         S_SRCH_IF = 4'd8, S_SRCH_IS = 4'd9;
  localparam int unsigned WW = 7;
  localparam logic [WW-1:0] W_FORCE = WW'(FORCE_WAIT - 1);
  localparam logic [WW-1:0] W_SRCH  = WW'(SRCH_WAIT);
  localparam logic [WW-1:0] W_STMO  = WW'(SRCH_WAIT + SRCH_TMO);
  localparam logic [WW-1:0] W_FAST  = WW'(FAST_WAIT - 1);
  localparam logic [WW-1:0] W_CP    = WW'(CP_WAIT - 1);
  localparam logic [WW-1:0] W_ACQ   = WW'(ACQ_TMO - 1);
  localparam logic [WW-1:0] W_VOUT  = WW'(VOUT_PERSIST - 1);

  logic [WW-1:0] wcnt;        // ckl since the state (or search step) began, saturating
  logic [WW-1:0] vcnt;        // ckl with vctrl outside compliance in a row, saturating
  logic [2:0]    lo, hi;      // band search range; band is the trial
  logic [2:0]    kept;        // the first band found to bracket T at the forced ends
  logic          alt;         // the trial is kept's neighbour (second review, case 6)
  logic          cal_need;    // no trim yet for this band (reset, new band, recalibrate)
  logic          armed;

  // search decisions (architecture, section Loop: observables)
  logic c_inwin, c_fast;
  /* verilator lint_off UNUSEDSIGNAL */
  logic c_harm;         // fast already excludes harmonic words
  logic c_slow;         // the slow end reads P1 alone (below)
  /* verilator lint_on UNUSEDSIGNAL */
  wordclass u_wc (.tq(sw_tq), .inwin(c_inwin), .fast(c_fast), .slow(c_slow), .harm(c_harm));
  logic sdone, shown_fast, shown_slow;
  assign sdone      = wcnt >= W_SRCH && (sw_valid || wcnt == W_STMO);
  assign shown_fast = sw_valid && (c_fast || (sw_pq && c_inwin));    // D < T at V_fast (or V_ifast)
  // D > T at V_slow (or V_islow): P1 low at the sample holds for 1.167 T < D < 2.5 T whatever the other taps read.
  // Near D = 1.5 T P7's falling edge meets the sample and the word can carry a second run of ones
  // (P7 still high there), which the harmonic class, and so c_slow, would hide: the model's band
  // search at ff, 3.0 GHz then passed over band 4, whose slow end sits there (doc/failures.md).
  assign shown_slow = sw_valid && (!sw_tq[1] || (!sw_pq && c_inwin));
  assign sw_clr     = wcnt < W_SRCH;

  // bisection over bands 0 (fastest) .. 7: too slow -> lo .. band-1, too fast -> band+1 .. hi
  /* verilator lint_off UNUSEDSIGNAL */   // bit 0 of each sum is the remainder halved away
  logic [3:0] sum_faster, sum_slower;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [2:0] m_faster, m_slower;
  assign sum_faster = {1'b0, lo} + {1'b0, band};               // (lo + (band-1) + 1) / 2
  assign sum_slower = {1'b0, band} + {1'b0, hi} + 4'd2;        // ((band+1) + hi + 1) / 2
  assign m_faster   = sum_faster[3:1];
  assign m_slower   = sum_slower[3:1];

  assign armed   = state == S_ACQ || state == S_CAL || state == S_RUN;
  assign det_en  = armed;
  assign cal_run = state == S_CAL;

  logic vpersist;
  assign vpersist = vcnt == W_VOUT;

  // next state
  logic [3:0] state_n;
  logic       step;     // a new search step in the same state: restart the wait
  always_comb begin
    state_n = state;
    step    = 1'b0;
    case (state)
      S_FORCE:  if (wcnt == W_FORCE) state_n = man_band_en ? S_FAST : S_SRCH_F;
      S_SRCH_F: if (sdone) begin
                  if (shown_fast)       state_n = S_SRCH_S;
                  else if (alt)         state_n = S_FAST;      // the neighbour does not qualify: keep the first
                  else if (band == lo)  state_n = S_FORCE;     // no band qualifies: retry
                  else                  step    = 1'b1;        // too slow: a faster band
                end
      S_SRCH_S: if (sdone) begin
                  if (shown_slow)       state_n = S_SRCH_IF;   // band qualifies: try it at the inner points
                  else if (alt)         state_n = S_FAST;      // the neighbour does not qualify: keep the first
                  else if (band == hi)  state_n = S_FORCE;     // no band qualifies: retry
                  else                  state_n = S_SRCH_F;    // too fast: a slower band
                end
      S_SRCH_IF: if (sdone) begin
                  if (shown_fast)                 state_n = S_SRCH_IS;
                  else if (alt || band == 3'd0)   state_n = S_FAST;  // keep the first (kept) / this band
                  else                            state_n = S_SRCH_F; // lock near the fast end: the faster neighbour
                end
      S_SRCH_IS: if (sdone) begin
                  if (shown_slow)                 state_n = S_FAST;  // brackets T at the inner points: keep it
                  else if (alt || band == 3'd7)   state_n = S_FAST;  // keep the first (kept) / this band
                  else                            state_n = S_SRCH_F; // lock near the slow end: the slower neighbour
                end
      S_FAST:   if (wcnt == W_FAST) state_n = S_CPON;
      S_CPON:   if (wcnt == W_CP)   state_n = S_ACQ;
      S_ACQ:    if (harm || vpersist || wcnt == W_ACQ) state_n = S_FORCE;
                else if (lock_ok && !vout) state_n = (cal_need && !man_trim_en) ? S_CAL : S_RUN;
      S_CAL:    if (harm || vpersist) state_n = S_FORCE;
                else if (lost)        state_n = S_FAST;        // re-acquire from the fast end (F7)
                else if (cal_done || man_trim_en) state_n = S_RUN;
      S_RUN:    if (harm || vpersist) state_n = S_FORCE;
                else if (lost)        state_n = S_FAST;        // re-acquire from the fast end (F7)
                else if (cal_need && !man_trim_en && locked) state_n = S_CAL;
      default:  state_n = S_FORCE;
    endcase
    if (restart) state_n = S_FORCE;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= S_FORCE;
      wcnt     <= '0;
      vcnt     <= '0;
      lo       <= 3'd0;
      hi       <= 3'd7;
      band     <= 3'd0;
      kept     <= 3'd0;
      alt      <= 1'b0;
      cal_need <= 1'b1;
      locked   <= 1'b0;
      harmonic <= 1'b0;
      retries  <= 4'd0;
      reacq    <= 4'd0;
      ffast    <= 1'b1;     // after reset: fast end forced, pump off, arm low, band 0
      fslow    <= 1'b0;
      fifast   <= 1'b0;
      fislow   <= 1'b0;
      cp_en    <= 1'b0;
      arm      <= 1'b0;
    end else begin
      state <= state_n;
      if (state_n != state || step) wcnt <= '0;
      else if (wcnt != '1)          wcnt <= wcnt + 1'b1;

      if (!armed || !vout)  vcnt <= '0;
      else if (!vpersist)   vcnt <= vcnt + 1'b1;

      // band and search range
      if (state_n == S_FORCE && state != S_FORCE) begin
        band <= 3'd0;
        alt  <= 1'b0;
        if (!restart && (state == S_SRCH_F || state == S_SRCH_S)) retries <= retries + {3'd0, retries != 4'hf};
      end else if (state == S_FORCE && state_n != S_FORCE) begin
        band <= man_band_en ? man_band : 3'd4;     // first trial: the middle of 0..7
        lo   <= 3'd0;
        hi   <= 3'd7;
        alt  <= 1'b0;
      end else if (step) begin                     // too slow at V_fast
        hi   <= band - 3'd1;
        band <= m_faster;
      end else if (state == S_SRCH_S && state_n == S_SRCH_F) begin   // too fast at V_slow
        lo   <= band + 3'd1;
        band <= m_slower;
      end else if ((state == S_SRCH_IF || state == S_SRCH_IS) && state_n == S_SRCH_F) begin
        kept <= band;                              // qualifies, but locks near one end: its neighbour
        alt  <= 1'b1;
        band <= state == S_SRCH_IF ? band - 3'd1 : band + 3'd1;
      end else if (alt && state_n == S_FAST && !(state == S_SRCH_IS && shown_slow)) begin
        band <= kept;                              // the neighbour does not bracket T at all four points
        alt  <= 1'b0;
      end else if (state_n == S_FAST) begin
        alt  <= 1'b0;
      end

      if (restart || recal || (state_n == S_FAST && (state == S_SRCH_F || state == S_SRCH_S ||
          state == S_SRCH_IF || state == S_SRCH_IS))) cal_need <= 1'b1;   // a band kept by the search
      else if (state == S_CAL && cal_done)                              cal_need <= 1'b0;

      if ((state == S_RUN || state == S_CAL) && state_n == S_FAST) reacq <= reacq + {3'd0, reacq != 4'hf};

      // locked: declared from the dwell, never while vlo or vhi is set, cleared when it is
      // (second review, case 1), and cleared on leaving the armed states (F7)
      if (state_n != S_ACQ && state_n != S_CAL && state_n != S_RUN) locked <= 1'b0;
      else if (vout)                                              locked <= 1'b0;
      else if (lock_ok && (state_n == S_CAL || state_n == S_RUN)) locked <= 1'b1;

      // harmonic: set by harmonic words, cleared by the next lock
      if (harm && armed)                                         harmonic <= 1'b1;
      else if (lock_ok && !vout && (state_n == S_CAL || state_n == S_RUN)) harmonic <= 1'b0;

      // outputs to the analog, registered from the next state (arm rises on a ckl edge)
      ffast  <= state_n == S_FORCE || state_n == S_SRCH_F || state_n == S_FAST || state_n == S_CPON;
      fslow  <= state_n == S_SRCH_S;
      fifast <= state_n == S_SRCH_IF;
      fislow <= state_n == S_SRCH_IS;
      cp_en <= state_n == S_CPON || state_n == S_ACQ || state_n == S_CAL || state_n == S_RUN;
      arm   <= state_n == S_ACQ || state_n == S_CAL || state_n == S_RUN;
    end
endmodule
