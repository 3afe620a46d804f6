// pohtap observables from D/T (the architecture's section Loop; the logic's inputs).
//
// Pk rises k D/8 after P0 (duty 50%, period T); the samplers' clock is P4 + T/16, and a flop takes
// its data at its clock plus tsoff (the fitted skew where its output flips):
//   tq[k] = 1  iff  ((4 - k) D/8 + T/16 + tsoff) mod T < T/2,  i.e.  sin(2 pi (...)/T) > 0
//   pq    = 1  iff  (tsoff - D) mod T < T/2                    (P8 sampled on P0)
//   vlo   = 1  iff  vctrl < vcl;   vhi = 1 iff vctrl > vch     (the pump cell's comparators: vcl, vch
//                                                               their trip points, fitted from the cell)
// Each output is a logic voltage, passing 0 to vdd over about tw (ps) of D (or vw of vctrl).
// pqmode holds pq for the logic bench: 0 as computed, 1 held low, 2 held high.
`include "disciplines.vams"
`include "constants.vams"

module pohtap_observe(d, vctrl, tq0, tq1, tq2, tq3, tq4, tq5, tq6, tq7, pq, vlo, vhi);
    input d, vctrl;
    output tq0, tq1, tq2, tq3, tq4, tq5, tq6, tq7, pq, vlo, vhi;
    electrical d, vctrl, tq0, tq1, tq2, tq3, tq4, tq5, tq6, tq7, pq, vlo, vhi;

    parameter real vdd = 0.7 from (0:inf);      // V, logic high
    parameter real tper = 400p from (0:inf);    // s, the input period T
    parameter real tsoff = 0;                   // ps, the flops' sampling instant after their clock
    parameter real tw = 0.5 from (0:inf);       // ps, width of a sampled bit's transition
    parameter real vcl = 0.2;                   // V, vlo's trip point (near the low end of the pump's compliance)
    parameter real vch = 0.5;                   // V, vhi's trip point (near the high end of the pump's compliance)
    parameter real vw = 0.002 from (0:inf);     // V, width of the comparators' transition
    parameter real pqmode = 0 from [0:2];       // 0 computed, 1 held low, 2 held high

    // logic level of "sin(2 pi t/T) > 0" for a sampling time t (ps) in a period of tps (ps)
    analog function real sampled;
        input t, tps, tw, vdd;
        real t, tps, tw, vdd;
        sampled = 0.5 * vdd * (1 + tanh(sin(2 * `M_PI * t / tps) / (2 * `M_PI * tw / tps)));
    endfunction

    real tps, dd, tc, pqv;

    analog begin
        tps = tper * 1e12;
        dd = V(d);
        tc = 4 * dd / 8 + tps / 16 + tsoff;         // sampling instant after P0
        V(tq0) <+ sampled(tc - 0 * dd / 8, tps, tw, vdd);
        V(tq1) <+ sampled(tc - 1 * dd / 8, tps, tw, vdd);
        V(tq2) <+ sampled(tc - 2 * dd / 8, tps, tw, vdd);
        V(tq3) <+ sampled(tc - 3 * dd / 8, tps, tw, vdd);
        V(tq4) <+ sampled(tc - 4 * dd / 8, tps, tw, vdd);
        V(tq5) <+ sampled(tc - 5 * dd / 8, tps, tw, vdd);
        V(tq6) <+ sampled(tc - 6 * dd / 8, tps, tw, vdd);
        V(tq7) <+ sampled(tc - 7 * dd / 8, tps, tw, vdd);
        // one contribution from a variable: a literal V(pq) <+ 0 would make OpenVAF collapse pq to ground
        if (pqmode > 0.5 && pqmode < 1.5)
            pqv = 0;
        else if (pqmode > 1.5)
            pqv = vdd;
        else
            pqv = sampled(tsoff - dd, tps, tw, vdd);
        V(pq) <+ pqv;
        V(vlo) <+ 0.5 * vdd * (1 + tanh((vcl - V(vctrl)) / vw));
        V(vhi) <+ 0.5 * vdd * (1 + tanh((V(vctrl) - vch) / vw));
    end
endmodule
