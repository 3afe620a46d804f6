// pohtap DTC gain and the calibration decision (the architecture's section Logic, gain trim; F3, F4).
//
//   trim = t0 + 2 t1 + 4 t2 + 8 t3 + 16 t4 + 32 t5
//   FS(trim) = 32 LSB(trim) = lsb_scale / (c0 + c1 trim + c2 trim^2)   ps, fitted at the lock point
//   gap = D/8
//   calq = 1  iff  FS(trim) + o_arb (chop ? -1 : 1) < gap
// calq is 1 when the path that runs dcal (code 32) is first. lsb_scale is 1 as fitted; a value that
// moves FS out of the trim's reach makes the calibration fail (the logic's cal_fail).
`include "disciplines.vams"

module pohtap_dtc(t0, t1, t2, t3, t4, t5, chop, d, calq, fs);
    input t0, t1, t2, t3, t4, t5, chop, d;
    output calq, fs;
    electrical t0, t1, t2, t3, t4, t5, chop, d, calq, fs;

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

    real trim, full, sgn;

    analog begin
        trim = logic(V(t0), vdd) + 2 * logic(V(t1), vdd) + 4 * logic(V(t2), vdd)
             + 8 * logic(V(t3), vdd) + 16 * logic(V(t4), vdd) + 32 * logic(V(t5), vdd);
        full = lsb_scale / (c0 + c1 * trim + c2 * trim * trim);
        sgn = 1 - 2 * logic(V(chop), vdd);
        V(fs) <+ full;
        V(calq) <+ 0.5 * vdd * (1 + tanh((V(d) / 8 - full - oarb * sgn) / tw));
    end
endmodule
