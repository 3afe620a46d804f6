`timescale 1ps/1ps
// d_cosim wrapper of pohtap_ctrl for ngspice 45: pohtap_ctrl_cosim with dout split at bit 32.
// Both of ngspice's shims (Icarus: ivlng; Verilator: vlnggen) hold a port's value in one 32-bit
// word and shift by the bit index, so a port wider than 32 bits fails (Icarus: the run hangs once
// a bit above 31 changes; Verilator: bit k >= 32 reads bit k - 32). Port order is kept by both
// (Verilator groups ports by width, 10-bit dout_hi before 32-bit din and dout_lo), so the
// instance's node lists are those of pohtap_ctrl_cosim, most significant bit first:
//   [din26 ... din0]  [dout41 ... dout32 dout31 ... dout0]
// Built with Icarus:  iverilog -g2012 -s pohtap_ctrl_cosim32 -o ctrl rtl/*.sv
//                     .model ctrl d_cosim simulation="ivlng" sim_args=["ctrl"]
// Built with the Verilator script of ngspice (it names the library after the first source
// ending in .v, so this file goes first under that name):
//                     ngspice vlnggen -- --top-module pohtap_ctrl_cosim32 pohtap_ctrl_cosim32.v <the other rtl/*.sv>
//                     .model ctrl d_cosim simulation="./pohtap_ctrl_cosim32.so"
module pohtap_ctrl_cosim32 (
  input  wire [26:0] din,
  output wire [9:0]  dout_hi,   // dout[41:32]: fislow, fifast, state, rdata[7:4]
  output wire [31:0] dout_lo    // dout[31:0]
);
  pohtap_ctrl_cosim u_cosim (.din(din), .dout({dout_hi, dout_lo}));
endmodule
