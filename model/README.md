# pohtap behavioural model

The phase-domain model of the DLL (the architecture's section Model), fitted at each corner and fin
to block simulations of the transistor cells by `pohtap/fit.py`, and closed around the logic
(`rtl/*.sv`) through d_cosim. Valid while the loop gain g is well below 1 a cycle.

| File | Block | Equations |
|---|---|---|
| `line.va` | delay line and bias | vb + tau_b dvb/dt = vctrl; D = (1 + ks) sum_j w_j(band) D_j(vb) (ks: the line slowed by a fraction, 0 unless a deck drives it: the logic bench's warm die), D_j a polynomial in vb per band (tangent beyond the fitted range): a cubic through four even points over the forced range (V_slow to V_fast) in a band that can hold T at this fin, the straight line through the forced ends in the others (all the band search reads of them) |
| `pump.va` | detector and pump, averaged over a cycle | e = D - T(1 + k) + e_stim; x = e - e_off, clipped at one period; I = arm cp_en Icp(vctrl, sign x) h(x)/T, h = kpd x + (kpdn - kpd) min(max(x, -e_knee), e_knee): the near-lock gain kpdn within the knee (the loop's tail), kpd beyond (a large error's kick), both fitted to the detector and pump's charge a cycle at twelve skews from -20 to 20 ps; Iup, Idn as measured (50 mV table); force switches to V_fast, V_slow and the inner points V_ifast, V_islow (fitted from the pump cell) through r_sw |
| `observe.va` | samplers and comparators | tq[k] = [((4 - k) D/8 + T/16 + tsoff) mod T < T/2], pq = [(tsoff - D) mod T < T/2], vlo = [vctrl < vtrip_lo], vhi = [vctrl > vtrip_hi] at the pump cell's comparators' trip points, read from its DC sweep |
| `dtc.va` | DTC gain and calibration decision | FS(trim) = 32 LSB = lsb_scale / (c0 + c1 trim + c2 trim^2), fitted in the band the logic keeps (rtl/seq.sv's bisection on the fitted forced ends) at its lock point; calq = [K FS/32 + o_arb (chop ? -1 : 1) < D/8], K = code + dcal the lane's units (the logic's calibration position, code 31 with dcal, gives K = 32) |
| `analog.cir` | the four joined, with the loop capacitor (the cp cell's Cloop x cscale) | |
| `loop.cir` | the loop with the logic (d_cosim, Icarus Verilog, outputs 10 ps after their ckl edge), the logic clock (ckl = fin/8), bridges, the pairing k (XSPICE flip-flops) | |
| `open.cir` | the analog part with the logic's settings held by sources (step response) | |

D and every error are voltages in ps (1 V = 1 ps). The Verilog-A is continuous: no cross, timer,
transition, idtmod or absdelay. The pairing k is digital: a runt (k = -1, design review F7) or the
harmonic (k = +1) is set by a stimulus pulse and cleared while arm is low; arm rising with D > T sets
k = +1 by itself (the first fb edge then pairs with the second ref edge). A missing input pulse is one
cycle of error -T on the pump; the input phase step of the model_agreement row is one cycle of -20 ps.

Hooks for the logic bench's deck variants (`pohtap.model.Stimulus`): missing pulses, input steps,
runts, harmonic slips at given times; pq held low or high (`pqmode`); the DTC's LSB scaled
(`dtc_lsb_scale`, which moves full scale out of the trim's reach: cal_fail); register writes
(`regs.txt`, d_source states of we, wdata, addr); the line's slowing ks (a source on node ks, held at 0
by 1 Mohm otherwise); fifast and fislow, likewise held at 0 where a deck (model/open.cir) leaves them
undriven.

Parameters (`params.inc`, written by `pohtap/model.py` in the run's folder) and how each is fitted:
see the docstring of `pohtap/fit.py`; the bench prints each as a `fit:` line. o_arb (0.5 ps) is not
fitted.
