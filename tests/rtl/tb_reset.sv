`timescale 1ps/1ps
// Reset test of pohtap_ctrl (Icarus, iverilog -g2012): rstb asserted with every input driven and
// no clock (asynchronous assert: the reset values must appear at once), held over some ckl edges,
// released between edges, then NCYC ckl cycles with changing inputs, a second asynchronous reset
// in mid-run, and NCYC more. Every output bit is checked for X or Z on every ckl edge after each
// release; any X or Z, or a wrong reset value, ends the run with a non-zero exit.
module tb_reset;
  localparam int unsigned TCKL = 3200;   // ps: ckl at 2.5 GHz / 8
  localparam int unsigned NCYC = 400;    // ckl cycles after each release: force, search, acquire

  logic       ckl = 1'b0, rstb = 1'b1;
  logic [7:0] tq = 8'b0001_1110;
  logic       pq = 1'b0, calq = 1'b0, vlo = 1'b0, vhi = 1'b0;
  logic [3:0] addr = 4'h4;
  logic [7:0] wdata = 8'h00;
  logic       we = 1'b0;

  logic       ffast, fslow, fifast, fislow, arm, cp_en, ld, dcal, cal_en, chop, locked, harmonic, cal_fail;
  logic [2:0] band;
  logic [7:0] pos, rdata;
  logic [5:0] trim;
  logic [3:0] state;

  pohtap_ctrl dut (.ckl(ckl), .rstb(rstb), .tq(tq), .pq(pq), .calq(calq), .vlo(vlo), .vhi(vhi),
                   .addr(addr), .wdata(wdata), .we(we), .ffast(ffast), .fslow(fslow),
                   .fifast(fifast), .fislow(fislow), .arm(arm),
                   .cp_en(cp_en), .band(band), .pos(pos), .ld(ld), .trim(trim), .dcal(dcal),
                   .cal_en(cal_en), .chop(chop), .locked(locked), .harmonic(harmonic),
                   .cal_fail(cal_fail), .rdata(rdata), .state(state));

  // the cosim wrapper's dout layout
  wire [41:0] outs = {fislow, fifast, state, rdata, cal_fail, harmonic, locked, chop, cal_en, dcal, trim,
                      ld, pos, band, cp_en, arm, fslow, ffast};
  // reset values: fast end forced (ffast = 1), trim mid-range (32), everything else 0
  localparam logic [41:0] RESET_OUTS = {1'b0, 1'b0, 4'd0, 8'd0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 6'd32,
                                        1'b0, 8'd0, 3'd0, 1'b0, 1'b0, 1'b0, 1'b1};

  int unsigned checks = 0;
  bit          checking = 1'b0;
  int unsigned seed = 32'd1;

  task automatic fail(input string what);
    $display("tb_reset: FAIL at %0t ps: %s (outputs %b)", $time, what, outs);
    $fatal(1, "tb_reset: FAIL");
  endtask

  task automatic check_known(input string where);
    checks++;
    if ($isunknown(outs)) fail({"X or Z on an output ", where});
  endtask

  task automatic check_reset(input string where);
    check_known(where);
    if (outs !== RESET_OUTS) fail({"outputs not at their reset values ", where});
  endtask

  always #(TCKL / 2) if (checking) ckl = ~ckl;

  // every ckl edge, once released: each output bit known (read just after the edge)
  always @(posedge ckl) if (rstb) begin #1; check_known("after a rising ckl edge"); end
  always @(negedge ckl) if (rstb) begin #1; check_known("after a falling ckl edge"); end

  // inputs change on the falling edge (asynchronous to the logic in the product; here away from
  // the rising edge): words across the classes, pq, calq and the compliance flags
  always @(negedge ckl) begin
    case ($urandom(seed) % 8)
      0, 1, 2: tq <= 8'b0001_1110;   // in window
      3:       tq <= 8'b1111_1100;   // too fast
      4:       tq <= 8'b0011_1000;   // too slow
      5:       tq <= 8'b1001_1001;   // harmonic
      default: tq <= $urandom(seed);
    endcase
    pq   <= $urandom(seed);
    calq <= $urandom(seed);
    vlo  <= ($urandom(seed) % 16) == 0;
    vhi  <= ($urandom(seed) % 16) == 1;
    addr <= $urandom(seed);
    we   <= ($urandom(seed) % 8) == 0;
    wdata <= $urandom(seed);
  end

  initial begin
    seed = 32'd12345;
    #(TCKL / 4);
    rstb = 1'b0;                     // asynchronous assert, no clock yet
    #(TCKL / 4);
    check_reset("after rstb fell with no clock");
    checking = 1'b1;                 // start ckl with rstb held low
    repeat (8) begin
      @(posedge ckl) #1;
      check_reset("while rstb is low");
    end
    #(TCKL / 4);
    rstb = 1'b1;                     // release between edges
    repeat (NCYC) @(posedge ckl);
    #(TCKL / 3);
    rstb = 1'b0;                     // asynchronous assert in mid-run
    #1;
    check_reset("1 ps after rstb fell in mid-run");
    repeat (4) @(posedge ckl);
    #(TCKL / 4);
    rstb = 1'b1;
    repeat (NCYC) @(posedge ckl);
    #2;
    $display("tb_reset: PASS, %0d checks, no X or Z on any of the %0d output bits after reset",
             checks, $bits(outs));
    $finish;
  end
endmodule
