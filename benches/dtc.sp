* dtc bench: the constant-slope C-DAC DTC at fin with the line's bias at its lock point; nineteen instances
* side by side, and a twentieth for the comparator's trip
* Thirteen at the lock band and trim 32 (codes 0 1 2 3 7 8 15 16 23 24 30 31, and 31 with dcal); four for the
* trim ends (trim 0 and trim 63, codes 0 and 31 with dcal); two at band 111 (codes 0 and 15), the band ratio.
* Phases of an ideal fin clock, each through two inverters for each instance: tpre = P(s+5), tsh = P(s+6),
* in = P(s); P(s+5) and P(s+6) rise 5T/8 and 6T/8 after the preceding edge of in (F1: the DTC is timed by
* rising edges only). Each second inverter is as strong as the stage that drives that input in the product
* (spice/dtcgate.spice: in 4 / 6 fins, tsh 6 / 8, tpre a 2-fin NAND).
* The deck is two circuits (.if on srch; .control runs the first, then alterparam srch = 0 and reset):
* 1. srch = 1: the line's lock point at this corner and fin, found here on every run (no table): the bias cell
*    and the whole line (spice/vcdl.spice, each tap on 4 fF x cscale, `in` through two inverters), as
*    benches/vcdl.sp searches it: D = t(P8) - t(P0) of each band at the working range's ends, 0.45 and 0.25 V
*    (first rising edge; an end near 2T, whose fin pulses die in the line, on a single edge), the band that
*    holds T with T nearest its centre, then regula falsi on vctrl until D = T within 0.1 ps at edge 10.
*    Prints lock_band, lock_vctrl_v, lock_delay_ps; without a lock point, no other figure.
* 2. srch = 0: the DTCs on the bias cell at that band and vctrl (vbn feeds every DTC's bias copy).
* Prints each delay (in rising to out rising at vdd/2, second ramp; an instance whose output has not risen
* by the end of the run, just before the next preset, is named and no figure that needs it is printed),
* LSB (endpoint line through codes 0 and 31), INL and DNL in LSB (endpoint fit over the codes run), the
* dcal step, full scale (code 0 to code 31 + dcal) at trims 32, 0 and 63 against the gap T/8 and their
* ratios to it, the residue at trim 32 and the trim's margin (how far inside [FS(63), FS(0)] the gap lies,
* in % of the gap), the LSB at band 111 (codes 0 to 15) against the lock band's, the power of one DTC
* (code 16) over one period, and the comparator's margin: its trip (the inverter's own switching point,
* v(cmp) = v(ramp), from a DC sweep of the twentieth instance's ramp node), each code-0 instance's ramp
* start (v(ramp) as the second ramp's edge rises, after the share) and the lowest of them less the trip
* (comparator_margin_mv).
.option method=trap rshunt=1e9
* rshunt: 1 GOhm from each node to ground only lets the operating point converge at ff, -40 C (the ramp node
* and the trim sources float between share and ramp); 0.5 nA against a 50 uA ramp.
.csparam vh='vdd/2'
.csparam tper='1/fin'
.csparam vddv='vdd'
.param tper='1/fin'
* srch = 1: the lock search's circuit; .control sets 0 (and resets) for the DTCs'
.param srch=1
.include spice/vcdl.spice
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
.subckt bdrv a y vdd vss
* bench driver for in: two inverters, the second as dtcgate's in driver
N1 m a vss vss nmos_lvt l=21n nfin=2 nf=1
N2 m a vdd vdd pmos_lvt l=21n nfin=2 nf=1
N3 y m vss vss nmos_lvt l=21n nfin=4 nf=1
N4 y m vdd vdd pmos_lvt l=21n nfin=6 nf=1
.ends
.subckt bdrvs a y vdd vss
* bench driver for tsh: two inverters, the second as dtcgate's tsh driver
N1 m a vss vss nmos_lvt l=21n nfin=2 nf=1
N2 m a vdd vdd pmos_lvt l=21n nfin=2 nf=1
N3 y m vss vss nmos_lvt l=21n nfin=6 nf=1
N4 y m vdd vdd pmos_lvt l=21n nfin=8 nf=1
.ends
.subckt bdrvp a y vdd vss
* bench driver for tpre: two inverters, the second about dtcgate's 2-fin NAND
N1 m a vss vss nmos_lvt l=21n nfin=2 nf=1
N2 m a vdd vdd pmos_lvt l=21n nfin=2 nf=1
N3 y m vss vss nmos_lvt l=21n nfin=2 nf=1
N4 y m vdd vdd pmos_lvt l=21n nfin=2 nf=1
.ends
* the line's bias (both circuits): the bias cell, its ibn loaded by the pump's reference mirror as in the vcdl
* bench; band and vctrl from .control
Vctl vctrl 0 0.45
Vbb0 bb0 0 0
Vbb1 bb1 0 0
Vbb2 bb2 0 0
Xb vctrl ibn vbn vbp vdd 0 bias
Nib dib ibn 0 0 nmos_lvt l=42n nfin=4 nf=1
Vib dib 0 {vdd/2}
Cw_vctrl vctrl 0 {cwire}
Cw_vbn vbn 0 {cwire}
Cw_ibn ibn 0 {cwire}
.if (srch == 1)
* ---- 1. the line, as benches/vcdl.sp: `in` from two inverters (receiver-like edges); the input starts high, so
* band capacitors that are off start at their steady charge
Vddl vddl 0 {vdd}
Vck ck 0 pulse({vdd} 0 20p 15p 15p '0.5/fin-15p' '1/fin')
Nd1n ckb ck 0 0 nmos_lvt l=21n nfin=4 nf=1
Nd1p ckb ck vdd vdd pmos_lvt l=21n nfin=4 nf=1
Nd2n lin ckb 0 0 nmos_lvt l=21n nfin=4 nf=1
Nd2p lin ckb vdd vdd pmos_lvt l=21n nfin=4 nf=1
Xl lin vbn vbp bb0 bb1 bb2 p0 p1 p2 p3 p4 p5 p6 p7 p8 vddl 0 vcdl
Cl0 p0 0 {4f*cscale}
Cl1 p1 0 {4f*cscale}
Cl2 p2 0 {4f*cscale}
Cl3 p3 0 {4f*cscale}
Cl4 p4 0 {4f*cscale}
Cl5 p5 0 {4f*cscale}
Cl6 p6 0 {4f*cscale}
Cl7 p7 0 {4f*cscale}
Cl8 p8 0 {4f*cscale}
Cw_ck ck 0 {cwire}
Cw_ckb ckb 0 {cwire}
.else
* ---- 2. the DTCs
Vdut vddu 0 {vdd}
* time origin at P(s+5) rising, so the operating point sits in a preset (TG on, ramp at vdd): P(s+5) rises at 0, T;
* P(s+6) at T/8, 9T/8; the selected phase P(s) at 3T/8 and 11T/8 (the second ramp, at 11T/8, is the one measured)
Vp5 p5 0 PULSE({vdd} 0 {tper/2} 10p 10p {tper/2-10p} {tper})
Vp6 p6 0 PULSE(0 {vdd} {tper/8} 10p 10p {tper/2-10p} {tper})
Vp0 p0 0 PULSE(0 {vdd} {3*tper/8} 10p 10p {tper/2-10p} {tper})
* c0: code 0, trim 32, lock band
Xdic0 p0 inc0 vdd 0 bdrv
Xdpc0 p5 tpc0 vdd 0 bdrvp
Xdsc0 p6 tsc0 vdd 0 bdrvs
Cw_tpc0 tpc0 0 {cwire}
Cw_tsc0 tsc0 0 {cwire}
Cw_inc0 inc0 0 {cwire}
Xc0 inc0 tpc0 tsc0 0 0 0 0 0 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc0 vdd 0 dtc
Cw_outc0 outc0 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc0 ldc0 outc0 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc0 ldc0 outc0 0 0 nmos_lvt l=21n nfin=2 nf=1
* c1: code 1, trim 32, lock band
Xdic1 p0 inc1 vdd 0 bdrv
Xdpc1 p5 tpc1 vdd 0 bdrvp
Xdsc1 p6 tsc1 vdd 0 bdrvs
Cw_tpc1 tpc1 0 {cwire}
Cw_tsc1 tsc1 0 {cwire}
Cw_inc1 inc1 0 {cwire}
Xc1 inc1 tpc1 tsc1 hi 0 0 0 0 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc1 vdd 0 dtc
Cw_outc1 outc1 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc1 ldc1 outc1 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc1 ldc1 outc1 0 0 nmos_lvt l=21n nfin=2 nf=1
* c2: code 2, trim 32, lock band
Xdic2 p0 inc2 vdd 0 bdrv
Xdpc2 p5 tpc2 vdd 0 bdrvp
Xdsc2 p6 tsc2 vdd 0 bdrvs
Cw_tpc2 tpc2 0 {cwire}
Cw_tsc2 tsc2 0 {cwire}
Cw_inc2 inc2 0 {cwire}
Xc2 inc2 tpc2 tsc2 0 hi 0 0 0 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc2 vdd 0 dtc
Cw_outc2 outc2 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc2 ldc2 outc2 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc2 ldc2 outc2 0 0 nmos_lvt l=21n nfin=2 nf=1
* c3: code 3, trim 32, lock band
Xdic3 p0 inc3 vdd 0 bdrv
Xdpc3 p5 tpc3 vdd 0 bdrvp
Xdsc3 p6 tsc3 vdd 0 bdrvs
Cw_tpc3 tpc3 0 {cwire}
Cw_tsc3 tsc3 0 {cwire}
Cw_inc3 inc3 0 {cwire}
Xc3 inc3 tpc3 tsc3 hi hi 0 0 0 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc3 vdd 0 dtc
Cw_outc3 outc3 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc3 ldc3 outc3 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc3 ldc3 outc3 0 0 nmos_lvt l=21n nfin=2 nf=1
* c7: code 7, trim 32, lock band
Xdic7 p0 inc7 vdd 0 bdrv
Xdpc7 p5 tpc7 vdd 0 bdrvp
Xdsc7 p6 tsc7 vdd 0 bdrvs
Cw_tpc7 tpc7 0 {cwire}
Cw_tsc7 tsc7 0 {cwire}
Cw_inc7 inc7 0 {cwire}
Xc7 inc7 tpc7 tsc7 hi hi hi 0 0 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc7 vdd 0 dtc
Cw_outc7 outc7 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc7 ldc7 outc7 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc7 ldc7 outc7 0 0 nmos_lvt l=21n nfin=2 nf=1
* c8: code 8, trim 32, lock band
Xdic8 p0 inc8 vdd 0 bdrv
Xdpc8 p5 tpc8 vdd 0 bdrvp
Xdsc8 p6 tsc8 vdd 0 bdrvs
Cw_tpc8 tpc8 0 {cwire}
Cw_tsc8 tsc8 0 {cwire}
Cw_inc8 inc8 0 {cwire}
Xc8 inc8 tpc8 tsc8 0 0 0 hi 0 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc8 vdd 0 dtc
Cw_outc8 outc8 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc8 ldc8 outc8 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc8 ldc8 outc8 0 0 nmos_lvt l=21n nfin=2 nf=1
* c15: code 15, trim 32, lock band
Xdic15 p0 inc15 vdd 0 bdrv
Xdpc15 p5 tpc15 vdd 0 bdrvp
Xdsc15 p6 tsc15 vdd 0 bdrvs
Cw_tpc15 tpc15 0 {cwire}
Cw_tsc15 tsc15 0 {cwire}
Cw_inc15 inc15 0 {cwire}
Xc15 inc15 tpc15 tsc15 hi hi hi hi 0 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc15 vdd 0 dtc
Cw_outc15 outc15 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc15 ldc15 outc15 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc15 ldc15 outc15 0 0 nmos_lvt l=21n nfin=2 nf=1
* c16: code 16, trim 32, lock band
Xdic16 p0 inc16 vdd 0 bdrv
Xdpc16 p5 tpc16 vdd 0 bdrvp
Xdsc16 p6 tsc16 vdd 0 bdrvs
Cw_tpc16 tpc16 0 {cwire}
Cw_tsc16 tsc16 0 {cwire}
Cw_inc16 inc16 0 {cwire}
Xc16 inc16 tpc16 tsc16 0 0 0 0 hi 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc16 vddu 0 dtc
Cw_outc16 outc16 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc16 ldc16 outc16 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc16 ldc16 outc16 0 0 nmos_lvt l=21n nfin=2 nf=1
* c23: code 23, trim 32, lock band
Xdic23 p0 inc23 vdd 0 bdrv
Xdpc23 p5 tpc23 vdd 0 bdrvp
Xdsc23 p6 tsc23 vdd 0 bdrvs
Cw_tpc23 tpc23 0 {cwire}
Cw_tsc23 tsc23 0 {cwire}
Cw_inc23 inc23 0 {cwire}
Xc23 inc23 tpc23 tsc23 hi hi hi 0 hi 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc23 vdd 0 dtc
Cw_outc23 outc23 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc23 ldc23 outc23 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc23 ldc23 outc23 0 0 nmos_lvt l=21n nfin=2 nf=1
* c24: code 24, trim 32, lock band
Xdic24 p0 inc24 vdd 0 bdrv
Xdpc24 p5 tpc24 vdd 0 bdrvp
Xdsc24 p6 tsc24 vdd 0 bdrvs
Cw_tpc24 tpc24 0 {cwire}
Cw_tsc24 tsc24 0 {cwire}
Cw_inc24 inc24 0 {cwire}
Xc24 inc24 tpc24 tsc24 0 0 0 hi hi 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc24 vdd 0 dtc
Cw_outc24 outc24 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc24 ldc24 outc24 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc24 ldc24 outc24 0 0 nmos_lvt l=21n nfin=2 nf=1
* c30: code 30, trim 32, lock band
Xdic30 p0 inc30 vdd 0 bdrv
Xdpc30 p5 tpc30 vdd 0 bdrvp
Xdsc30 p6 tsc30 vdd 0 bdrvs
Cw_tpc30 tpc30 0 {cwire}
Cw_tsc30 tsc30 0 {cwire}
Cw_inc30 inc30 0 {cwire}
Xc30 inc30 tpc30 tsc30 0 hi hi hi hi 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc30 vdd 0 dtc
Cw_outc30 outc30 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc30 ldc30 outc30 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc30 ldc30 outc30 0 0 nmos_lvt l=21n nfin=2 nf=1
* c31: code 31, trim 32, lock band
Xdic31 p0 inc31 vdd 0 bdrv
Xdpc31 p5 tpc31 vdd 0 bdrvp
Xdsc31 p6 tsc31 vdd 0 bdrvs
Cw_tpc31 tpc31 0 {cwire}
Cw_tsc31 tsc31 0 {cwire}
Cw_inc31 inc31 0 {cwire}
Xc31 inc31 tpc31 tsc31 hi hi hi hi hi 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc31 vdd 0 dtc
Cw_outc31 outc31 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc31 ldc31 outc31 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc31 ldc31 outc31 0 0 nmos_lvt l=21n nfin=2 nf=1
* c32: code 31 with dcal, trim 32, lock band
Xdic32 p0 inc32 vdd 0 bdrv
Xdpc32 p5 tpc32 vdd 0 bdrvp
Xdsc32 p6 tsc32 vdd 0 bdrvs
Cw_tpc32 tpc32 0 {cwire}
Cw_tsc32 tsc32 0 {cwire}
Cw_inc32 inc32 0 {cwire}
Xc32 inc32 tpc32 tsc32 hi hi hi hi hi hi 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc32 vdd 0 dtc
Cw_outc32 outc32 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc32 ldc32 outc32 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc32 ldc32 outc32 0 0 nmos_lvt l=21n nfin=2 nf=1
* t0c0: code 0, trim 0, lock band
Xdit0c0 p0 int0c0 vdd 0 bdrv
Xdpt0c0 p5 tpt0c0 vdd 0 bdrvp
Xdst0c0 p6 tst0c0 vdd 0 bdrvs
Cw_tpt0c0 tpt0c0 0 {cwire}
Cw_tst0c0 tst0c0 0 {cwire}
Cw_int0c0 int0c0 0 {cwire}
Xt0c0 int0c0 tpt0c0 tst0c0 0 0 0 0 0 0 0 0 0 0 0 0 vbn bb0 bb1 bb2 outt0c0 vdd 0 dtc
Cw_outt0c0 outt0c0 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpt0c0 ldt0c0 outt0c0 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnt0c0 ldt0c0 outt0c0 0 0 nmos_lvt l=21n nfin=2 nf=1
* t0cal: code 31 with dcal, trim 0, lock band
Xdit0cal p0 int0cal vdd 0 bdrv
Xdpt0cal p5 tpt0cal vdd 0 bdrvp
Xdst0cal p6 tst0cal vdd 0 bdrvs
Cw_tpt0cal tpt0cal 0 {cwire}
Cw_tst0cal tst0cal 0 {cwire}
Cw_int0cal int0cal 0 {cwire}
Xt0cal int0cal tpt0cal tst0cal hi hi hi hi hi hi 0 0 0 0 0 0 vbn bb0 bb1 bb2 outt0cal vdd 0 dtc
Cw_outt0cal outt0cal 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpt0cal ldt0cal outt0cal vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnt0cal ldt0cal outt0cal 0 0 nmos_lvt l=21n nfin=2 nf=1
* t63c0: code 0, trim 63, lock band
Xdit63c0 p0 int63c0 vdd 0 bdrv
Xdpt63c0 p5 tpt63c0 vdd 0 bdrvp
Xdst63c0 p6 tst63c0 vdd 0 bdrvs
Cw_tpt63c0 tpt63c0 0 {cwire}
Cw_tst63c0 tst63c0 0 {cwire}
Cw_int63c0 int63c0 0 {cwire}
Xt63c0 int63c0 tpt63c0 tst63c0 0 0 0 0 0 0 hi hi hi hi hi hi vbn bb0 bb1 bb2 outt63c0 vdd 0 dtc
Cw_outt63c0 outt63c0 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpt63c0 ldt63c0 outt63c0 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnt63c0 ldt63c0 outt63c0 0 0 nmos_lvt l=21n nfin=2 nf=1
* t63cal: code 31 with dcal, trim 63, lock band
Xdit63cal p0 int63cal vdd 0 bdrv
Xdpt63cal p5 tpt63cal vdd 0 bdrvp
Xdst63cal p6 tst63cal vdd 0 bdrvs
Cw_tpt63cal tpt63cal 0 {cwire}
Cw_tst63cal tst63cal 0 {cwire}
Cw_int63cal int63cal 0 {cwire}
Xt63cal int63cal tpt63cal tst63cal hi hi hi hi hi hi hi hi hi hi hi hi vbn bb0 bb1 bb2 outt63cal vdd 0 dtc
Cw_outt63cal outt63cal 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpt63cal ldt63cal outt63cal vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnt63cal ldt63cal outt63cal 0 0 nmos_lvt l=21n nfin=2 nf=1
* b7c0: code 0, trim 32, band 111
Xdib7c0 p0 inb7c0 vdd 0 bdrv
Xdpb7c0 p5 tpb7c0 vdd 0 bdrvp
Xdsb7c0 p6 tsb7c0 vdd 0 bdrvs
Cw_tpb7c0 tpb7c0 0 {cwire}
Cw_tsb7c0 tsb7c0 0 {cwire}
Cw_inb7c0 inb7c0 0 {cwire}
Xb7c0 inb7c0 tpb7c0 tsb7c0 0 0 0 0 0 0 0 0 0 0 0 hi vbn hi hi hi outb7c0 vdd 0 dtc
Cw_outb7c0 outb7c0 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpb7c0 ldb7c0 outb7c0 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnb7c0 ldb7c0 outb7c0 0 0 nmos_lvt l=21n nfin=2 nf=1
* b7c15: code 15, trim 32, band 111
Xdib7c15 p0 inb7c15 vdd 0 bdrv
Xdpb7c15 p5 tpb7c15 vdd 0 bdrvp
Xdsb7c15 p6 tsb7c15 vdd 0 bdrvs
Cw_tpb7c15 tpb7c15 0 {cwire}
Cw_tsb7c15 tsb7c15 0 {cwire}
Cw_inb7c15 inb7c15 0 {cwire}
Xb7c15 inb7c15 tpb7c15 tsb7c15 hi hi hi hi 0 0 0 0 0 0 0 hi vbn hi hi hi outb7c15 vdd 0 dtc
Cw_outb7c15 outb7c15 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpb7c15 ldb7c15 outb7c15 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnb7c15 ldb7c15 outb7c15 0 0 nmos_lvt l=21n nfin=2 nf=1
* trip: the comparator's switching point. Held with in, tpre and tsh low (TG off, no ramp current, plates
* static), its ramp node is driven by Vtrip (a source on the instance's inner net): at vdd in the transient,
* swept in the DC analysis that reads v(xtrip.cmp) = v(xtrip.ramp)
Xtrip 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outtrip vdd 0 dtc
Vtrip xtrip.ramp 0 {vdd}
Cw_outtrip outtrip 0 {cwire}
Nlptrip ldtrip outtrip vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlntrip ldtrip outtrip 0 0 nmos_lvt l=21n nfin=2 nf=1
.endif
.control
let tp = $&tper
let tps = tp*1e12
let vdv = $&vddv
let vhh = $&vh
let pwn = tp/2 - 15e-12
* vectors made before any analysis live in the constants plot, which every later plot and the reset keep:
* lk = the lock point (vctrl, band, D in ps)
let lk = vector(3)*0 - 1
* vtrip = the comparator's trip (V), from the DC analysis, read after the transient
let vtrip = vector(2)*0 - 1
let lbv = vector(2)*0 - 1
let dfast = vector(8)*0
let dslow = vector(8)*0
let nend = vector(8)*0
let dprev = vector(2)*0 + 300e-12
let st = vector(8)*0
let sg = vector(2)*0
* --- 1. the line's lock point (benches/vcdl.sp's search): D at the working range's ends, band by band; each
* run stops shortly after P8's second edge (stop time from the previous figure)
foreach band 0 1 2 3 4 5 6 7
  let bb = $band
  let v0 = vdv*(bb%2)
  let v1 = vdv*(floor(bb/2)%2)
  let v2 = vdv*(floor(bb/4)%2)
  alter vbb0 dc = $&v0
  alter vbb1 dc = $&v1
  alter vbb2 dc = $&v2
  foreach vc 45 25
    let vcv = $vc/100
    alter vctl dc = $&vcv
    let tstop = tp/2 + 150e-12 + 1.7*dprev[0]
    * a slow end expected beyond 1.85 T (fast end x the previous band's slow/fast ratio) would swallow the
    * fin pulses (the low pulse dies in the line): there the slow end is read on a single rising edge 0.8 ns
    * after the falling one
    let sg[0] = 0
    if ($vc = 25) & ($band > 0)
      let bp = $band - 1
      if dfast[bp] > 0
        if dfast[$band]*dslow[bp]/dfast[bp] > 1.85*tps
          let sg[0] = 1
        end
      end
    end
    * an end whose P8 never rises on fin pulses is run again on the single edge (the test reads P8's vector,
    * so no measure fails)
    let sg[1] = 1
    while sg[1] > 0
      let sg[1] = 0
      if sg[0] = 1
        alter @vck[pulse] = [ $&vdv 0 20p 15p 15p 800p 3n ]
        let tstop = 0.85e-9 + 150e-12 + 1.7*dprev[0]
      end
      tran 0.5p $&tstop 0 1p
      if sg[0] = 1
        alter @vck[pulse] = [ $&vdv 0 20p 15p 15p $&pwn $&tp ]
      else
        let hi8 = v(p8) gt vhh
        let nt = length(hi8)
        let up8 = hi8[1,nt-1] - hi8[0,nt-2]
        if vecmax(up8) < 0.5
          let sg[0] = 1
          let sg[1] = 1
        end
      end
    end
    let ta = -1
    let tb = -1
    meas tran ta when v(p0)=$&vhh rise=1
    meas tran tb when v(p8)=$&vhh rise=1
    if (ta > 0) & (tb > ta)
      let d = (tb - ta)*1e12
      let dprev[0] = d*1e-12
      if $vc = 45
        let dfast[$band] = d
      else
        let dslow[$band] = d
      end
      let nend[$band] = nend[$band] + 1
    end
  end
end
* the band whose range holds T with T nearest its centre, then regula falsi on vctrl; each run reads edge 10,
* after the bias has settled from the line's switching
let best = 1e9
foreach band 0 1 2 3 4 5 6 7
  if nend[$band] = 2
    if (dfast[$band] <= tps) & (dslow[$band] >= tps)
      let dist = abs(tps - (dfast[$band] + dslow[$band])/2)
      if dist < best
        let best = dist
        let lbv[0] = $band
      end
    end
  end
end
let lb = lbv[0]
if lb >= 0
  let v0 = vdv*(lb%2)
  let v1 = vdv*(floor(lb/2)%2)
  let v2 = vdv*(floor(lb/4)%2)
  alter vbb0 dc = $&v0
  alter vbb1 dc = $&v1
  alter vbb2 dc = $&v2
  let st[0] = 0.45
  let st[1] = dfast[lb]
  let st[2] = 0.25
  let st[3] = dslow[lb]
  let st[4] = 1e9
  let st[5] = 0
  while (abs(st[4]) > 0.1) & (st[5] < 8)
    let st[6] = st[0] + (tps - st[1])*(st[2] - st[0])/(st[3] - st[1])
    let vx = st[6]
    alter vctl dc = $&vx
    let tstop = 9.5*tp + 1.35*tps*1e-12 + 100e-12
    tran 0.5p $&tstop 0 1p
    let ta = -1
    let tb = -1
    meas tran ta when v(p0)=$&vhh rise=10
    meas tran tb when v(p8)=$&vhh rise=10
    if (ta > 0) & (tb > ta)
      let st[7] = (tb - ta)*1e12
      let st[4] = st[7] - tps
      if st[4] < 0
        let st[0] = st[6]
        let st[1] = st[7]
      else
        let st[2] = st[6]
        let st[3] = st[7]
      end
    else
      let st[5] = 99
    end
    let st[5] = st[5] + 1
  end
  if abs(st[4]) <= 0.1
    let lk[0] = st[6]
    let lk[1] = lbv[0]
    let lk[2] = st[7]
  end
end
if lk[1] lt 0
  echo "the line holds T in no band, or its search did not reach 0.1 ps: no lock point, no figure"
else
  let vlk = lk[0]
  let lb = lk[1]
  let dlk = lk[2]
  echo "lock_band = $&lb"
  echo "lock_vctrl_v = $&vlk"
  echo "lock_delay_ps = $&dlk"
  * --- 2. the DTCs at that lock point
  alterparam srch = 0
  reset
  let v0 = vdv*(lb%2)
  let v1 = vdv*(floor(lb/2)%2)
  let v2 = vdv*(floor(lb/4)%2)
  alter vctl dc = $&vlk
  alter vbb0 dc = $&v0
  alter vbb1 dc = $&v1
  alter vbb2 dc = $&v2
  * the comparator's trip: its own switching point, v(cmp) = v(ramp), swept from 0.1 to 0.6 V
  dc vtrip 0.1 0.6 1m
  let vtr = -1
  meas dc vtr when v(xtrip.cmp)=v(xtrip.ramp)
  let vtrip[0] = vtr
  * to just before the next preset (P(s+5) at 2T): an output that has not risen by then never does
  let tstop = 2*tp - 10e-12
  tran 0.5p $&tstop
  let vbnl = v(vbn)[length(time) - 1]
  echo "vbn_v = $&vbnl"
  * a failed meas keeps the old value: every figure starts from a sentinel and is printed only when measured
  let iavg = 1
  meas tran iavg avg i(vdut) from='3*$&tper/8' to='11*$&tper/8'
  let ok = 1
  let dc0 = -1
  let vend = v(outc0)[length(time) - 1]
  if vend > vh
    meas tran dc0 trig v(inc0) val=$&vh rise=1 td=$&tper targ v(outc0) val=$&vh rise=1 td=$&tper
  else
    echo "no output edge from c0 in the second cycle: its ramp did not reach the trip while in was high"
  end
  if dc0 > 0
    let dps = dc0*1e12
    echo delay_c0_ps = $&dps
  else
    let ok = 0
  end
  let dc1 = -1
  let vend = v(outc1)[length(time) - 1]
  if vend > vh
    meas tran dc1 trig v(inc1) val=$&vh rise=1 td=$&tper targ v(outc1) val=$&vh rise=1 td=$&tper
  else
    echo "no output edge from c1 in the second cycle: its ramp did not reach the trip while in was high"
  end
  if dc1 > 0
    let dps = dc1*1e12
    echo delay_c1_ps = $&dps
  else
    let ok = 0
  end
  let dc2 = -1
  let vend = v(outc2)[length(time) - 1]
  if vend > vh
    meas tran dc2 trig v(inc2) val=$&vh rise=1 td=$&tper targ v(outc2) val=$&vh rise=1 td=$&tper
  else
    echo "no output edge from c2 in the second cycle: its ramp did not reach the trip while in was high"
  end
  if dc2 > 0
    let dps = dc2*1e12
    echo delay_c2_ps = $&dps
  else
    let ok = 0
  end
  let dc3 = -1
  let vend = v(outc3)[length(time) - 1]
  if vend > vh
    meas tran dc3 trig v(inc3) val=$&vh rise=1 td=$&tper targ v(outc3) val=$&vh rise=1 td=$&tper
  else
    echo "no output edge from c3 in the second cycle: its ramp did not reach the trip while in was high"
  end
  if dc3 > 0
    let dps = dc3*1e12
    echo delay_c3_ps = $&dps
  else
    let ok = 0
  end
  let dc7 = -1
  let vend = v(outc7)[length(time) - 1]
  if vend > vh
    meas tran dc7 trig v(inc7) val=$&vh rise=1 td=$&tper targ v(outc7) val=$&vh rise=1 td=$&tper
  else
    echo "no output edge from c7 in the second cycle: its ramp did not reach the trip while in was high"
  end
  if dc7 > 0
    let dps = dc7*1e12
    echo delay_c7_ps = $&dps
  else
    let ok = 0
  end
  let dc8 = -1
  let vend = v(outc8)[length(time) - 1]
  if vend > vh
    meas tran dc8 trig v(inc8) val=$&vh rise=1 td=$&tper targ v(outc8) val=$&vh rise=1 td=$&tper
  else
    echo "no output edge from c8 in the second cycle: its ramp did not reach the trip while in was high"
  end
  if dc8 > 0
    let dps = dc8*1e12
    echo delay_c8_ps = $&dps
  else
    let ok = 0
  end
  let dc15 = -1
  let vend = v(outc15)[length(time) - 1]
  if vend > vh
    meas tran dc15 trig v(inc15) val=$&vh rise=1 td=$&tper targ v(outc15) val=$&vh rise=1 td=$&tper
  else
    echo "no output edge from c15 in the second cycle: its ramp did not reach the trip while in was high"
  end
  if dc15 > 0
    let dps = dc15*1e12
    echo delay_c15_ps = $&dps
  else
    let ok = 0
  end
  let dc16 = -1
  let vend = v(outc16)[length(time) - 1]
  if vend > vh
    meas tran dc16 trig v(inc16) val=$&vh rise=1 td=$&tper targ v(outc16) val=$&vh rise=1 td=$&tper
  else
    echo "no output edge from c16 in the second cycle: its ramp did not reach the trip while in was high"
  end
  if dc16 > 0
    let dps = dc16*1e12
    echo delay_c16_ps = $&dps
  else
    let ok = 0
  end
  let dc23 = -1
  let vend = v(outc23)[length(time) - 1]
  if vend > vh
    meas tran dc23 trig v(inc23) val=$&vh rise=1 td=$&tper targ v(outc23) val=$&vh rise=1 td=$&tper
  else
    echo "no output edge from c23 in the second cycle: its ramp did not reach the trip while in was high"
  end
  if dc23 > 0
    let dps = dc23*1e12
    echo delay_c23_ps = $&dps
  else
    let ok = 0
  end
  let dc24 = -1
  let vend = v(outc24)[length(time) - 1]
  if vend > vh
    meas tran dc24 trig v(inc24) val=$&vh rise=1 td=$&tper targ v(outc24) val=$&vh rise=1 td=$&tper
  else
    echo "no output edge from c24 in the second cycle: its ramp did not reach the trip while in was high"
  end
  if dc24 > 0
    let dps = dc24*1e12
    echo delay_c24_ps = $&dps
  else
    let ok = 0
  end
  let dc30 = -1
  let vend = v(outc30)[length(time) - 1]
  if vend > vh
    meas tran dc30 trig v(inc30) val=$&vh rise=1 td=$&tper targ v(outc30) val=$&vh rise=1 td=$&tper
  else
    echo "no output edge from c30 in the second cycle: its ramp did not reach the trip while in was high"
  end
  if dc30 > 0
    let dps = dc30*1e12
    echo delay_c30_ps = $&dps
  else
    let ok = 0
  end
  let dc31 = -1
  let vend = v(outc31)[length(time) - 1]
  if vend > vh
    meas tran dc31 trig v(inc31) val=$&vh rise=1 td=$&tper targ v(outc31) val=$&vh rise=1 td=$&tper
  else
    echo "no output edge from c31 in the second cycle: its ramp did not reach the trip while in was high"
  end
  if dc31 > 0
    let dps = dc31*1e12
    echo delay_c31_ps = $&dps
  else
    let ok = 0
  end
  let dc32 = -1
  let vend = v(outc32)[length(time) - 1]
  if vend > vh
    meas tran dc32 trig v(inc32) val=$&vh rise=1 td=$&tper targ v(outc32) val=$&vh rise=1 td=$&tper
  else
    echo "no output edge from c32 in the second cycle: its ramp did not reach the trip while in was high"
  end
  if dc32 > 0
    let dps = dc32*1e12
    echo delay_c32_ps = $&dps
  else
    let ok = 0
  end
  let dt0c0 = -1
  let vend = v(outt0c0)[length(time) - 1]
  if vend > vh
    meas tran dt0c0 trig v(int0c0) val=$&vh rise=1 td=$&tper targ v(outt0c0) val=$&vh rise=1 td=$&tper
  else
    echo "no output edge from t0c0 in the second cycle: its ramp did not reach the trip while in was high"
  end
  if dt0c0 > 0
    let dps = dt0c0*1e12
    echo delay_t0c0_ps = $&dps
  else
    let ok = 0
  end
  let dt0cal = -1
  let vend = v(outt0cal)[length(time) - 1]
  if vend > vh
    meas tran dt0cal trig v(int0cal) val=$&vh rise=1 td=$&tper targ v(outt0cal) val=$&vh rise=1 td=$&tper
  else
    echo "no output edge from t0cal in the second cycle: its ramp did not reach the trip while in was high"
  end
  if dt0cal > 0
    let dps = dt0cal*1e12
    echo delay_t0cal_ps = $&dps
  else
    let ok = 0
  end
  let dt63c0 = -1
  let vend = v(outt63c0)[length(time) - 1]
  if vend > vh
    meas tran dt63c0 trig v(int63c0) val=$&vh rise=1 td=$&tper targ v(outt63c0) val=$&vh rise=1 td=$&tper
  else
    echo "no output edge from t63c0 in the second cycle: its ramp did not reach the trip while in was high"
  end
  if dt63c0 > 0
    let dps = dt63c0*1e12
    echo delay_t63c0_ps = $&dps
  else
    let ok = 0
  end
  let dt63cal = -1
  let vend = v(outt63cal)[length(time) - 1]
  if vend > vh
    meas tran dt63cal trig v(int63cal) val=$&vh rise=1 td=$&tper targ v(outt63cal) val=$&vh rise=1 td=$&tper
  else
    echo "no output edge from t63cal in the second cycle: its ramp did not reach the trip while in was high"
  end
  if dt63cal > 0
    let dps = dt63cal*1e12
    echo delay_t63cal_ps = $&dps
  else
    let ok = 0
  end
  let db7c0 = -1
  let vend = v(outb7c0)[length(time) - 1]
  if vend > vh
    meas tran db7c0 trig v(inb7c0) val=$&vh rise=1 td=$&tper targ v(outb7c0) val=$&vh rise=1 td=$&tper
  else
    echo "no output edge from b7c0 in the second cycle: its ramp did not reach the trip while in was high"
  end
  if db7c0 > 0
    let dps = db7c0*1e12
    echo delay_b7c0_ps = $&dps
  else
    let ok = 0
  end
  let db7c15 = -1
  let vend = v(outb7c15)[length(time) - 1]
  if vend > vh
    meas tran db7c15 trig v(inb7c15) val=$&vh rise=1 td=$&tper targ v(outb7c15) val=$&vh rise=1 td=$&tper
  else
    echo "no output edge from b7c15 in the second cycle: its ramp did not reach the trip while in was high"
  end
  if db7c15 > 0
    let dps = db7c15*1e12
    echo delay_b7c15_ps = $&dps
  else
    let ok = 0
  end
  if ok > 0
    let lsb = (dc31 - dc0)/31
    let lsbps = lsb*1e12
    echo lsb_ps = $&lsbps
    let lsbt = tp/256*1e12
    echo lsb_target_ps = $&lsbt
    let dcs = (dc32 - dc31)/lsb
    echo dcal_step_lsb = $&dcs
    let gap = tp/8*1e12
    echo gap_ps = $&gap
    let fs = (dc32 - dc0)*1e12
    echo full_scale_ps = $&fs
    let fs0 = (dt0cal - dt0c0)*1e12
    echo full_scale_trim0_ps = $&fs0
    let fs63 = (dt63cal - dt63c0)*1e12
    echo full_scale_trim63_ps = $&fs63
    let r = fs/gap
    echo full_scale_over_gap = $&r
    let r = fs0/gap
    echo full_scale_trim0_over_gap = $&r
    let r = fs63/gap
    echo full_scale_trim63_over_gap = $&r
    let res = 100*(fs/gap - 1)
    echo residue_pct = $&res
    let thi = 100*(fs0/fs - 1)
    echo trim_range_hi_pct = $&thi
    let tlo = 100*(fs63/fs - 1)
    echo trim_range_lo_pct = $&tlo
    * the gap must lie inside [FS(63), FS(0)]: the margin is the nearer end's distance, in % of the gap
    let mhi = 100*(fs0 - gap)/gap
    let mlo = 100*(gap - fs63)/gap
    let tm = mhi
    if mlo < mhi
      let tm = mlo
    end
    echo trim_margin_pct = $&tm
    let inl = 0
    let e = abs((dc0 - dc0)/lsb - 0)
    if e > inl
      let inl = e
    end
    let e = abs((dc1 - dc0)/lsb - 1)
    if e > inl
      let inl = e
    end
    let e = abs((dc2 - dc0)/lsb - 2)
    if e > inl
      let inl = e
    end
    let e = abs((dc3 - dc0)/lsb - 3)
    if e > inl
      let inl = e
    end
    let e = abs((dc7 - dc0)/lsb - 7)
    if e > inl
      let inl = e
    end
    let e = abs((dc8 - dc0)/lsb - 8)
    if e > inl
      let inl = e
    end
    let e = abs((dc15 - dc0)/lsb - 15)
    if e > inl
      let inl = e
    end
    let e = abs((dc16 - dc0)/lsb - 16)
    if e > inl
      let inl = e
    end
    let e = abs((dc23 - dc0)/lsb - 23)
    if e > inl
      let inl = e
    end
    let e = abs((dc24 - dc0)/lsb - 24)
    if e > inl
      let inl = e
    end
    let e = abs((dc30 - dc0)/lsb - 30)
    if e > inl
      let inl = e
    end
    let e = abs((dc31 - dc0)/lsb - 31)
    if e > inl
      let inl = e
    end
    echo inl_lsb = $&inl
    let dnl = 0
    let e = abs((dc1 - dc0)/lsb - 1)
    if e > dnl
      let dnl = e
    end
    let e = abs((dc2 - dc1)/lsb - 1)
    if e > dnl
      let dnl = e
    end
    let e = abs((dc3 - dc2)/lsb - 1)
    if e > dnl
      let dnl = e
    end
    let e = abs((dc8 - dc7)/lsb - 1)
    if e > dnl
      let dnl = e
    end
    let e = abs((dc16 - dc15)/lsb - 1)
    if e > dnl
      let dnl = e
    end
    let e = abs((dc24 - dc23)/lsb - 1)
    if e > dnl
      let dnl = e
    end
    let e = abs((dc31 - dc30)/lsb - 1)
    if e > dnl
      let dnl = e
    end
    echo dnl_lsb = $&dnl
    * band 111 against the lock band b: the line's stage delay (and the DTC's band law) scales as
    * 1.935/(1 + 0.098 b0 + 0.231 b1 + 0.606 b2) at tt
    let lb7 = (db7c15 - db7c0)/15*1e12
    echo lsb_band7_ps = $&lb7
    let br = lb7/lsbps
    echo band7_lsb_ratio = $&br
    let kb2 = floor(lk[1]/4)
    let kb1 = floor((lk[1] - 4*kb2)/2)
    let kb0 = lk[1] - 4*kb2 - 2*kb1
    let bre = 1.935/(1 + 0.098*kb0 + 0.231*kb1 + 0.606*kb2)
    echo band7_lsb_ratio_nominal = $&bre
  end
  if iavg < 0
    let pw = -iavg*vdv*1e6
    echo power_uw = $&pw
  end
  * the ramp's start at code 0 (the lowest: every other code starts higher) in each instance at code 0, as its
  * second ramp's edge rises (11T/8, 100 ps after the share), and the comparator's margin below the lowest
  let tst = 11*tp/8
  let vs = vector(4)*0 - 1
  let vsc0 = -1
  let vst0 = -1
  let vst63 = -1
  let vsb7 = -1
  meas tran vsc0 find v(xc0.ramp) at=$&tst
  let vs[0] = vsc0
  meas tran vst0 find v(xt0c0.ramp) at=$&tst
  let vs[1] = vst0
  meas tran vst63 find v(xt63c0.ramp) at=$&tst
  let vs[2] = vst63
  meas tran vsb7 find v(xb7c0.ramp) at=$&tst
  let vs[3] = vsb7
  echo "ramp_start_c0_v = $&vsc0"
  echo "ramp_start_t0c0_v = $&vst0"
  echo "ramp_start_t63c0_v = $&vst63"
  echo "ramp_start_b7c0_v = $&vsb7"
  let vsmin = vecmin(vs)
  echo "ramp_start_min_v = $&vsmin"
  let vtr = vtrip[0]
  if vtr > 0
    echo "comparator_trip_v = $&vtr"
    let mgn = (vsmin - vtr)*1e3
    echo "comparator_margin_mv = $&mgn"
  end
end
.endc
.end
