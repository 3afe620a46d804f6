// pohtap DTC gain and the calibration decision (the architecture's section Logic, gain trim; design
// review F3, F4, H3).
//
//   trim = t0 + 2 t1 + 4 t2 + 8 t3 + 16 t4 + 32 t5
//   FS(trim) = 32 LSB(trim) = lsb_scale / (c0 + c1 trim + c2 trim^2)   ps, fitted at the lock point
//   K = code + dcal,  code = d0 + 2 d1 + 4 d2 + 8 d3 + 16 d4           units of the array (cells/dtc.sch)
//   gap = D/8
//   calq = 1  iff  K LSB + o_arb (chop ? -1 : 1) < gap
// The lane runs phase k at code d<4:0> with dcal, the replica phase k + 1 at code 0; calq is 1 when the
// lane is first. dcal is one unit capacitor, as in the circuit: the logic's calibration position (code 31
// with dcal, rtl/trim.sv) gives K = 32, where K LSB = FS; at code 0 with dcal (K = 1) every decision
// reads "lower". lsb_scale is 1 as fitted; a value that moves FS out of the trim's reach makes the
// calibration fail (the logic's cal_fail). fs is FS(trim), 32 LSB.
`include "disciplines.vams"

module pohtap_dtc(t0, t1, t2, t3, t4, t5, d0, d1, d2, d3, d4, dcal, chop, d, calq, fs);
    input t0, t1, t2, t3, t4, t5, d0, d1, d2, d3, d4, dcal, chop, d;
    output calq, fs;
    electrical t0, t1, t2, t3, t4, t5, d0, d1, d2, d3, d4, dcal, chop, d, calq, fs;

    parameter real vdd = 0.7 from (0:inf);      // V, logic level
    parameter real c0 = 0.02;                   // 1/ps, 1/FS at trim 0
    parameter real c1 = 0;                      // 1/ps per trim code
    parameter real c2 = 0;                      // 1/ps per trim code squared
    parameter real lsb_scale = 1 from (0:inf);  // 1, scale of the LSB (1 as fitted)
    parameter real oarb = 0;                    // ps, the arbiter's and paths' offset (chop swaps its sign)
    parameter real tw = 0.05 from (0:inf);      // ps, width of the decision's transition

    analog function real logic;
        input v, vdd;
        real v, vdd;
        logic = min(max(v / vdd, 0), 1);
    endfunction

    real trim, full, kunit, sgn;

    analog begin
        trim = logic(V(t0), vdd) + 2 * logic(V(t1), vdd) + 4 * logic(V(t2), vdd)
             + 8 * logic(V(t3), vdd) + 16 * logic(V(t4), vdd) + 32 * logic(V(t5), vdd);
        kunit = logic(V(d0), vdd) + 2 * logic(V(d1), vdd) + 4 * logic(V(d2), vdd)
              + 8 * logic(V(d3), vdd) + 16 * logic(V(d4), vdd) + logic(V(dcal), vdd);
        full = lsb_scale / (c0 + c1 * trim + c2 * trim * trim);
        sgn = 1 - 2 * logic(V(chop), vdd);
        V(fs) <+ full;
        V(calq) <+ 0.5 * vdd * (1 + tanh((V(d) / 8 - kunit * full / 32 - oarb * sgn) / tw));
    end
endmodule
