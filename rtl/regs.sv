`timescale 1ps/1ps
// Register port, synchronous to ckl (architecture, section Logic). A write takes effect on the ckl
// edge where we = 1. rdata is registered: it shows the register addressed on the previous edge.
//
// addr  name    access  bits
// 0x0   CTRL    rw      [0] manual band  [1] manual trim
//                       [2] restart      (write 1: start again from the force; reads 0)
//                       [3] recalibrate  (write 1: trim again when locked; reads 0)
// 0x1   POS     rw      [7:0] requested rotator position, 32 * phase + code (reset 0)
// 0x2   MBAND   rw      [2:0] manual band (reset 0)
// 0x3   MTRIM   rw      [5:0] manual trim (reset 32)
// 0x4   STAT    ro      [3:0] state  [4] locked  [5] harmonic  [6] cal_fail  [7] cal_en
// 0x5   BAND    ro      [2:0] band   [7:4] band searches that found no band (saturating)
// 0x6   TRIM    ro      [5:0] trim driven to the DTCs
// 0x7   WORD    ro      [7:0] tq[7:0] as synchronised (tq[k] = sample of Pk)
// 0x8   INPUTS  ro      [0] pq  [1] calq  [2] vlo  [3] vhi  (synchronised)  [4] word in its window
// 0x9   POSCUR  ro      [7:0] current rotator position (binary)
// 0xA   REACQ   ro      [3:0] re-acquisitions after lost lock (saturating)
// 0xB   CAL0    ro      [5:0] flip code of the last trim search, chop state 0
// 0xC   CAL1    ro      [5:0] flip code of the last trim search, chop state 1
// other         ro      0
module regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  // control
  output logic       man_band_en,
  output logic       man_trim_en,
  output logic       restart,     // one-ckl pulse
  output logic       recal,       // one-ckl pulse
  output logic [7:0] pos_req,
  output logic [2:0] man_band,
  output logic [5:0] man_trim,
  // status
  input  logic [3:0] state,
  input  logic       locked,
  input  logic       harmonic,
  input  logic       cal_fail,
  input  logic       cal_en,
  input  logic [2:0] band,
  input  logic [3:0] retries,
  input  logic [5:0] trim,
  input  logic [7:0] word,
  input  logic [4:0] inputs,
  input  logic [7:0] pos_cur,
  input  logic [3:0] reacq,
  input  logic [5:0] code0,
  input  logic [5:0] code1
);
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      man_band_en <= 1'b0;
      man_trim_en <= 1'b0;
      restart     <= 1'b0;
      recal       <= 1'b0;
      pos_req     <= 8'd0;
      man_band    <= 3'd0;
      man_trim    <= 6'd32;
    end else begin
      restart <= we && addr == 4'h0 && wdata[2];
      recal   <= we && addr == 4'h0 && wdata[3];
      if (we) begin
        case (addr)
          4'h0: begin
            man_band_en <= wdata[0];
            man_trim_en <= wdata[1];
          end
          4'h1: pos_req  <= wdata;
          4'h2: man_band <= wdata[2:0];
          4'h3: man_trim <= wdata[5:0];
          default: ;
        endcase
      end
    end

  logic [7:0] rd;
  always_comb
    case (addr)
      4'h0:    rd = {6'd0, man_trim_en, man_band_en};
      4'h1:    rd = pos_req;
      4'h2:    rd = {5'd0, man_band};
      4'h3:    rd = {2'd0, man_trim};
      4'h4:    rd = {cal_en, cal_fail, harmonic, locked, state};
      4'h5:    rd = {retries, 1'b0, band};
      4'h6:    rd = {2'd0, trim};
      4'h7:    rd = word;
      4'h8:    rd = {3'd0, inputs};
      4'h9:    rd = pos_cur;
      4'hA:    rd = {4'd0, reacq};
      4'hB:    rd = {2'd0, code0};
      4'hC:    rd = {2'd0, code1};
      default: rd = 8'd0;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rdata <= 8'd0;
    else        rdata <= rd;
endmodule
