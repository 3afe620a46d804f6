`timescale 1ps/1ps
// Step log of rtl/trim.sv for tests/test_rotator.py (Icarus, iverilog -g2012): the calibration run with
// calq from a table the test writes (calq.hex, read with $readmemh: entry chop*512 + trial*8 + k is calq
// for that chop state, trial code and phase pair), pos_done held high. Prints one line a calq sample,
// "S chop trial k code calq" (code: the lane's DTC code in the position asked, pos_req[4:0]), and at the
// end "D code0 code1 trim cal_fail"; ends with an error after MAXCYC cycles without done.
module tb_trim_steps;
  localparam int unsigned MAXCYC = 20000;

  logic       clk = 1'b0, rst_n = 1'b0;
  logic       calq;
  logic [7:0] pos_req;
  logic       cal_en, dcal, chop, done, cal_fail;
  logic [5:0] trim, code0, code1;
  logic       table_q [0:1023];

  trim dut (.clk(clk), .rst_n(rst_n), .run(1'b1), .man_trim_en(1'b0), .man_trim(6'd0), .calq(calq),
            .pos_done(1'b1), .pos_req(pos_req), .cal_en(cal_en), .dcal(dcal), .chop(chop), .trim(trim),
            .done(done), .cal_fail(cal_fail), .code0(code0), .code1(code1));

  // calq for the trial the DUT holds: the trim output follows the trial a cycle later, so the table is
  // indexed by the trial itself (the value trim.sv samples against)
  assign calq = table_q[{chop, dut.trial, pos_req[7:5]}];

  always #1600 clk = ~clk;

  initial begin
    $readmemh("calq.hex", table_q);
    repeat (3) @(posedge clk);
    #100 rst_n = 1'b1;
    for (int n = 0; n < MAXCYC; n++) begin
      @(posedge clk);
      if (dut.tst == 3'd3) $display("S %0d %0d %0d %0d %0d", chop, dut.trial, pos_req[7:5], pos_req[4:0], calq);
      if (done) begin
        $display("D %0d %0d %0d %0d", code0, code1, dut.trim_q, cal_fail);
        $finish(0);
      end
    end
    $display("ERROR: no done after %0d cycles", MAXCYC);
    $fatal(1);
  end
endmodule
