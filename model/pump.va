// pohtap detector and charge pump, averaged over a reference cycle (the architecture's section Model).
//
//   k   = kh - kr                      the detector's pairing: 0 normally, -1 after a runt (kr),
//                                      +1 in the harmonic (kh)
//   e   = D - T (1 + k) + e_stim       ps; e_stim: the stimulus's error (a missing pulse: -T for one
//                                      cycle; an input phase step: -20 ps for one cycle)
//   ec  = min(max(e - e_off, -T), T)   a detector pulse never spans more than a period
//   h   = kpd ec + (kpdn - kpd) min(max(ec, -eknee), eknee)
//                                      ps, the pump's on-time a cycle: slope kpdn within the knee
//                                      (near lock, the loop's tail), kpd beyond (a large error's kick)
//   I   = arm cp_en Icp(vctrl, sign ec) h / T                into vctrl (on the loop capacitor outside)
//   Icp = Iup(vctrl) for ec > 0, Idn(vctrl) for ec < 0  as measured, linear between 50 mV points,
//                                      so the currents fall off outside the compliance range
//   force: (V_fast - vctrl)/r_sw while ffast, (V_slow - vctrl)/r_sw while fslow, and the same to the
//          inner points V_ifast, V_islow while fifast, fislow (second review of the plan, case 6)
//
// D, e_stim in ps (1 V = 1 ps); logic inputs 0 or vdd.
`include "disciplines.vams"

module pohtap_pump(vctrl, d, kh, kr, estim, arm, cpen, ffast, fslow, fifast, fislow);
    inout vctrl;
    input d, kh, kr, estim, arm, cpen, ffast, fslow, fifast, fislow;
    electrical vctrl, d, kh, kr, estim, arm, cpen, ffast, fslow, fifast, fislow;

    parameter real vdd = 0.7 from (0:inf);      // V, supply: logic level of the inputs
    parameter real tper = 400p from (0:inf);    // s, the input period T
    parameter real kpd = 1 from (0:inf);        // 1, gain beyond the knee: net charge slope / (Icp x skew)
    parameter real kpdn = 1 from (0:inf);       // 1, detector gain within the knee (near lock)
    parameter real eknee = 0 from [0:inf);      // ps, half-width of the near-lock slope about e_off
    parameter real eoff = 0;                    // ps, skew of zero net charge (detector and pump offset)
    parameter real ew = 0.05 from (0:inf);      // ps, width over which Icp passes from Idn to Iup
    parameter real vfast = 0.44;                // V, forced fast point
    parameter real vslow = 0.26;                // V, forced slow point
    parameter real vifast = 0.48;               // V, inner fast point
    parameter real vislow = 0.31;               // V, inner slow point
    parameter real rsw = 2k from (0:inf);       // ohm, force switch and divider, as seen from vctrl
    parameter real hv = 0.05 from (0:inf);      // V, spacing of the current table (point j at j hv)
    // up current at vctrl = j hv, A
    parameter real iu_0 = 0;
    parameter real iu_1 = 40u;
    parameter real iu_2 = 40u;
    parameter real iu_3 = 40u;
    parameter real iu_4 = 40u;
    parameter real iu_5 = 40u;
    parameter real iu_6 = 40u;
    parameter real iu_7 = 40u;
    parameter real iu_8 = 40u;
    parameter real iu_9 = 40u;
    parameter real iu_10 = 40u;
    parameter real iu_11 = 40u;
    parameter real iu_12 = 40u;
    parameter real iu_13 = 40u;
    parameter real iu_14 = 40u;
    parameter real iu_15 = 0;
    // down current at vctrl = j hv, A
    parameter real id_0 = 0;
    parameter real id_1 = 40u;
    parameter real id_2 = 40u;
    parameter real id_3 = 40u;
    parameter real id_4 = 40u;
    parameter real id_5 = 40u;
    parameter real id_6 = 40u;
    parameter real id_7 = 40u;
    parameter real id_8 = 40u;
    parameter real id_9 = 40u;
    parameter real id_10 = 40u;
    parameter real id_11 = 40u;
    parameter real id_12 = 40u;
    parameter real id_13 = 40u;
    parameter real id_14 = 40u;
    parameter real id_15 = 0;

    // triangle of unit height around 0: linear interpolation weights
    analog function real hat;
        input x;
        real x;
        hat = max(0, 1 - abs(x));
    endfunction

    // a logic input as 0..1
    analog function real logic;
        input v, vdd;
        real v, vdd;
        logic = min(max(v / vdd, 0), 1);
    endfunction

    real tps, k, e, ec, h, iup, idn, icp, gate;

    analog begin
        tps = tper * 1e12;
        k = logic(V(kh), vdd) - logic(V(kr), vdd);
        e = V(d) - tps * (1 + k) + V(estim);
        ec = min(max(e - eoff, -tps), tps);
        h = kpd * ec + (kpdn - kpd) * min(max(ec, -eknee), eknee);
        iup =
               iu_0 * hat(V(vctrl) / hv - 0)
             + iu_1 * hat(V(vctrl) / hv - 1)
             + iu_2 * hat(V(vctrl) / hv - 2)
             + iu_3 * hat(V(vctrl) / hv - 3)
             + iu_4 * hat(V(vctrl) / hv - 4)
             + iu_5 * hat(V(vctrl) / hv - 5)
             + iu_6 * hat(V(vctrl) / hv - 6)
             + iu_7 * hat(V(vctrl) / hv - 7)
             + iu_8 * hat(V(vctrl) / hv - 8)
             + iu_9 * hat(V(vctrl) / hv - 9)
             + iu_10 * hat(V(vctrl) / hv - 10)
             + iu_11 * hat(V(vctrl) / hv - 11)
             + iu_12 * hat(V(vctrl) / hv - 12)
             + iu_13 * hat(V(vctrl) / hv - 13)
             + iu_14 * hat(V(vctrl) / hv - 14)
             + iu_15 * hat(V(vctrl) / hv - 15);
        idn =
               id_0 * hat(V(vctrl) / hv - 0)
             + id_1 * hat(V(vctrl) / hv - 1)
             + id_2 * hat(V(vctrl) / hv - 2)
             + id_3 * hat(V(vctrl) / hv - 3)
             + id_4 * hat(V(vctrl) / hv - 4)
             + id_5 * hat(V(vctrl) / hv - 5)
             + id_6 * hat(V(vctrl) / hv - 6)
             + id_7 * hat(V(vctrl) / hv - 7)
             + id_8 * hat(V(vctrl) / hv - 8)
             + id_9 * hat(V(vctrl) / hv - 9)
             + id_10 * hat(V(vctrl) / hv - 10)
             + id_11 * hat(V(vctrl) / hv - 11)
             + id_12 * hat(V(vctrl) / hv - 12)
             + id_13 * hat(V(vctrl) / hv - 13)
             + id_14 * hat(V(vctrl) / hv - 14)
             + id_15 * hat(V(vctrl) / hv - 15);
        icp = idn + (iup - idn) * 0.5 * (1 + tanh(ec / ew));
        gate = logic(V(arm), vdd) * logic(V(cpen), vdd);
        I(vctrl) <+ -gate * icp * h / tps;
        I(vctrl) <+ logic(V(ffast), vdd) * (V(vctrl) - vfast) / rsw;
        I(vctrl) <+ logic(V(fslow), vdd) * (V(vctrl) - vslow) / rsw;
        I(vctrl) <+ logic(V(fifast), vdd) * (V(vctrl) - vifast) / rsw;
        I(vctrl) <+ logic(V(fislow), vdd) * (V(vctrl) - vislow) / rsw;
    end
endmodule
