`timescale 1ps/1ps
// DTC gain trim by chopped calibration (architecture, section Loop, gain trim; design review F3,
// F4, H3; second review of the plan, case 4).
// For each of the eight phase pairs k the lane runs phase k at code 31 with dcal and the replica runs
// phase k+1 at code 0: the position is 32k + 31. The DTC's dcal is one unit capacitor (cells/dtc.sch),
// so code 31 plus dcal is K = 32 units, one phase gap: the lane's edge then lands 32 LSB after phase k,
// against the replica's phase k+1 one gap after it. calq = 1 when the dcal path is first: 32 LSB are
// shorter than the gap, the LSB is too small, so the trim must go lower (higher trim = more ramp
// current = smaller LSB). A decision is the majority of the eight pairs (each pair the majority of
// CALQ_N samples), ties toward the lower code.
// A full binary search of the 6-bit trim runs in chop state 0 and another in chop state 1 (roles
// and arbiter inputs swapped in the circuit; calq keeps its meaning). Each ends on its flip code,
// the highest code that reads "raise" (the next code up reads "lower"); the trim is the mean of
// the two flip codes, rounded half up. A search that ends at 0 or 63 without a flip sets cal_fail
// and claims no trim: the previous trim stays.
module trim #(
  parameter int unsigned CAL_SETTLE = 4,      // after the step's wait: the arbiter decides under the new
                                              // position and trial code (about 1 ckl, eight reference
                                              // cycles) and calq crosses its two synchroniser flops
  parameter int unsigned CALQ_N     = 4,      // calq samples a pair (equal samples rule: a torn one is outvoted)
  parameter logic [5:0]  TRIM_RESET = 6'd32   // mid-range until a calibration claims a code
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,          // calibrate (sequencer in CAL); low aborts
  input  logic       man_trim_en,  // manual trim: calibration skipped, trim = man_trim
  input  logic [5:0] man_trim,
  input  logic       calq,         // synchronised arbiter decision
  input  logic       pos_done,     // the rotator position reached pos_req and settled
  output logic [7:0] pos_req,      // 32k + CAL_CODE while calibrating
  output logic       cal_en,
  output logic       dcal,
  output logic       chop,
  output logic [5:0] trim,         // to the DTCs (the trial code while calibrating)
  output logic       done,         // calibration over (either way); held while run stays high
  output logic       cal_fail,
  output logic [5:0] code0,        // flip code of the search in chop state 0 (status)
  output logic [5:0] code1         // flip code of the search in chop state 1 (status)
);
  // the lane's code in calibration: with dcal's one unit, 31 + 1 = 32 units span one phase gap
  localparam logic [4:0] CAL_CODE = 5'd31;
  localparam logic [2:0] T_IDLE = 3'd0, T_MOVE = 3'd1, T_SETTLE = 3'd2, T_SAMPLE = 3'd3,
                         T_DECIDE = 3'd4, T_DONE = 3'd5;
  localparam int unsigned QW = $clog2(CALQ_N + 1);
  localparam logic [QW-1:0] Q_LAST = QW'(CALQ_N - 1);
  localparam logic [QW:0]   Q_NUM  = (QW + 1)'(CALQ_N);
  localparam int unsigned SW = $clog2(CAL_SETTLE + 1);
  localparam logic [SW-1:0] S_LAST = SW'(CAL_SETTLE - 1);

  logic [2:0]    tst;
  logic [2:0]    k;        // phase pair
  logic [2:0]    bitn;     // bit under trial, 5 .. 0
  logic          zt;       // the extra trial of code 0 (the search ended there)
  logic [5:0]    code;     // bits decided so far
  logic [5:0]    trial;    // code under trial
  logic [5:0]    trim_q;   // claimed trim
  logic [QW-1:0] scnt, qcnt;
  logic [3:0]    pcnt;     // pairs that read "lower"
  logic [SW-1:0] wcnt;

  logic [QW-1:0] qsum;
  logic          qvote, lower;
  logic [5:0]    codev;
  /* verilator lint_off UNUSEDSIGNAL */      // bit 0 is the remainder halved away
  logic [6:0]    csum;
  /* verilator lint_on UNUSEDSIGNAL */
  assign qsum  = qcnt + {{(QW-1){1'b0}}, calq};
  assign qvote = {qsum, 1'b0} >= Q_NUM;           // 2 * ones >= samples: ties toward the lower code
  assign lower = pcnt >= 4'd4;                    // 4 of 8 pairs: ties toward the lower code
  assign codev = lower ? code : trial;            // the trial bit stays where it reads "raise"
  assign csum  = {1'b0, code0} + {1'b0, codev} + 7'd1;
  assign pos_req = {k, CAL_CODE};
  assign done  = tst == T_DONE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tst      <= T_IDLE;
      k        <= 3'd0;
      bitn     <= 3'd5;
      zt       <= 1'b0;
      code     <= 6'd0;
      trial    <= 6'd32;
      trim_q   <= TRIM_RESET;
      scnt     <= '0;
      qcnt     <= '0;
      pcnt     <= 4'd0;
      wcnt     <= '0;
      cal_en   <= 1'b0;
      dcal     <= 1'b0;
      chop     <= 1'b0;
      cal_fail <= 1'b0;
      code0    <= 6'd0;
      code1    <= 6'd0;
      trim     <= TRIM_RESET;
    end else begin
      trim <= man_trim_en ? man_trim : (cal_en ? trial : trim_q);
      if (!run || man_trim_en) begin
        tst    <= T_IDLE;       // not calibrating, or aborted: the claimed trim stays
        cal_en <= 1'b0;
        dcal   <= 1'b0;
        chop   <= 1'b0;
      end else begin
        case (tst)
          T_IDLE: begin                          // start: chop state 0, trial 32
            tst      <= T_MOVE;
            cal_en   <= 1'b1;
            dcal     <= 1'b1;
            chop     <= 1'b0;
            cal_fail <= 1'b0;
            code     <= 6'd0;
            bitn     <= 3'd5;
            trial    <= 6'd32;
            zt       <= 1'b0;
            k        <= 3'd0;
            pcnt     <= 4'd0;
          end
          T_MOVE: if (pos_done) begin
            tst  <= T_SETTLE;
            wcnt <= '0;
          end
          T_SETTLE: if (wcnt == S_LAST) begin
            tst  <= T_SAMPLE;
            scnt <= '0;
            qcnt <= '0;
          end else wcnt <= wcnt + 1'b1;
          T_SAMPLE: if (scnt == Q_LAST) begin
            pcnt <= pcnt + {3'd0, qvote};
            if (k == 3'd7) tst <= T_DECIDE;
            else begin
              k   <= k + 3'd1;
              tst <= T_MOVE;
            end
          end else begin
            scnt <= scnt + 1'b1;
            qcnt <= qsum;
          end
          T_DECIDE: begin
            k    <= 3'd0;
            pcnt <= 4'd0;
            tst  <= T_MOVE;
            if (zt ? lower : (bitn == 3'd0 && codev == 6'd63)) begin
              // the search ran to a code limit without a flip: no trim is claimed
              cal_fail <= 1'b1;
              if (chop) code1 <= codev;
              else      code0 <= codev;
              tst      <= T_DONE;
              cal_en   <= 1'b0;
              dcal     <= 1'b0;
              chop     <= 1'b0;
            end else if (!zt && bitn == 3'd0 && codev == 6'd0) begin
              zt    <= 1'b1;                     // code 1 reads "lower": is there a flip at 0?
              trial <= 6'd0;
            end else if (!zt && bitn != 3'd0) begin
              code  <= codev;
              bitn  <= bitn - 3'd1;
              trial <= codev | (6'd1 << (bitn - 3'd1));
            end else if (!chop) begin            // search in chop state 0 ends on codev
              code0 <= codev;
              chop  <= 1'b1;
              code  <= 6'd0;
              bitn  <= 3'd5;
              trial <= 6'd32;
              zt    <= 1'b0;
            end else begin                       // chop state 1 ends: claim the mean
              code1  <= codev;
              trim_q <= csum[6:1];
              tst    <= T_DONE;
              cal_en <= 1'b0;
              dcal   <= 1'b0;
              chop   <= 1'b0;
            end
          end
          T_DONE: ;                              // held until run falls
          default: tst <= T_IDLE;
        endcase
      end
    end
endmodule
