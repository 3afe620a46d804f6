// pohtap delay line in the phase domain (the architecture's section Model).
//
//   vb + tau_b dvb/dt = vctrl                        the bias's pole: vbn, vbp follow vctrl late
//   D_j(vb) = a0_j + a1_j x + a2_j x^2 + a3_j x^3     x = vb - vm, band j = 0..7, fitted on [vlo, vhi]
//             (beyond the fitted range: the tangent at its end)
//   D = (1 + ks) sum_j w_j(band) D_j(vb),   w_j = max(0, 1 - |band - j|),   band = b0 + 2 b1 + 4 b2
//                                                    ks: the line slowed by a fraction (a warm die,
//                                                    second review of the plan, case 1); 0 as fitted
//
// D is the delay from P0 to P8, given as a voltage in ps (1 V = 1 ps) on node d. The band bits are
// logic voltages (0 or vdd); a bit in transit gives a band between two integers, and D passes
// between their curves. Higher vctrl is a faster line (smaller D).
`include "disciplines.vams"

module pohtap_line(vctrl, b0, b1, b2, ks, d);
    input vctrl, b0, b1, b2, ks;
    output d;
    electrical vctrl, b0, b1, b2, ks, d;
    electrical vb;                          // the control as the stages see it, after the bias

    parameter real vdd = 0.7 from (0:inf);  // V, supply: logic level of the band bits
    parameter real tau_b = 1n from (0:inf); // s, the bias's pole (vctrl to vbn, vbp)
    parameter real vm = 0.35;               // V, centre of the polynomials
    parameter real vlo = 0.2;               // V, low end of the fitted range (slow end)
    parameter real vhi = 0.5;               // V, high end of the fitted range (fast end)
    parameter real dmin = 10 from (0:inf);  // ps, floor of D far beyond the fitted range
    // D_j coefficients: ps, ps/V, ps/V^2, ps/V^3
    parameter real a0_0 = 300, a1_0 = -500, a2_0 = 0, a3_0 = 0;
    parameter real a0_1 = 330, a1_1 = -550, a2_1 = 0, a3_1 = 0;
    parameter real a0_2 = 360, a1_2 = -600, a2_2 = 0, a3_2 = 0;
    parameter real a0_3 = 390, a1_3 = -650, a2_3 = 0, a3_3 = 0;
    parameter real a0_4 = 420, a1_4 = -700, a2_4 = 0, a3_4 = 0;
    parameter real a0_5 = 450, a1_5 = -750, a2_5 = 0, a3_5 = 0;
    parameter real a0_6 = 480, a1_6 = -800, a2_6 = 0, a3_6 = 0;
    parameter real a0_7 = 510, a1_7 = -850, a2_7 = 0, a3_7 = 0;

    // D of one band at control v: the cubic inside [vlo, vhi], its tangent outside, never below dmin
    analog function real dband;
        input a0, a1, a2, a3, v, vm, vlo, vhi, dmin;
        real a0, a1, a2, a3, v, vm, vlo, vhi, dmin;
        real ve, x, y, s;
        begin
            ve = min(max(v, vlo), vhi);
            x = ve - vm;
            y = a0 + x * (a1 + x * (a2 + x * a3));
            s = a1 + x * (2 * a2 + 3 * x * a3);
            dband = max(y + s * (v - ve), dmin);
        end
    endfunction

    real band, bit0, bit1, bit2, dsum;

    analog begin
        // the bias's pole: a unit conductance and tau_b of capacitance on the internal node vb
        I(vb) <+ V(vb) - V(vctrl) + tau_b * ddt(V(vb));

        bit0 = min(max(V(b0) / vdd, 0), 1);
        bit1 = min(max(V(b1) / vdd, 0), 1);
        bit2 = min(max(V(b2) / vdd, 0), 1);
        band = bit0 + 2 * bit1 + 4 * bit2;

        dsum = max(0, 1 - abs(band - 0)) * dband(a0_0, a1_0, a2_0, a3_0, V(vb), vm, vlo, vhi, dmin)
             + max(0, 1 - abs(band - 1)) * dband(a0_1, a1_1, a2_1, a3_1, V(vb), vm, vlo, vhi, dmin)
             + max(0, 1 - abs(band - 2)) * dband(a0_2, a1_2, a2_2, a3_2, V(vb), vm, vlo, vhi, dmin)
             + max(0, 1 - abs(band - 3)) * dband(a0_3, a1_3, a2_3, a3_3, V(vb), vm, vlo, vhi, dmin)
             + max(0, 1 - abs(band - 4)) * dband(a0_4, a1_4, a2_4, a3_4, V(vb), vm, vlo, vhi, dmin)
             + max(0, 1 - abs(band - 5)) * dband(a0_5, a1_5, a2_5, a3_5, V(vb), vm, vlo, vhi, dmin)
             + max(0, 1 - abs(band - 6)) * dband(a0_6, a1_6, a2_6, a3_6, V(vb), vm, vlo, vhi, dmin)
             + max(0, 1 - abs(band - 7)) * dband(a0_7, a1_7, a2_7, a3_7, V(vb), vm, vlo, vhi, dmin);
        V(d) <+ (1 + V(ks)) * dsum;
    end
endmodule
