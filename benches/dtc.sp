* dtc bench: the constant-slope C-DAC DTC at fin with the line's bias at lock; nineteen instances side by side
* Thirteen at the lock band and trim 32 (codes 0 1 2 3 7 8 15 16 23 24 30 31, and 31 with dcal); four for the
* trim ends (trim 0 and trim 63, codes 0 and 31 with dcal); two at band 111 (codes 0 and 15), the band ratio.
* Phases of an ideal fin clock, each through two inverters: tpre = P(s+5), tsh = P(s+6), in = P(s); P(s+5) and
* P(s+6) rise 5T/8 and 6T/8 after the preceding edge of in (F1: the DTC is timed by rising edges only).
* vbn comes from the bias cell with its vctrl at the line's lock point for this corner and fin: the band that
* holds T with T nearest its centre, and the vctrl where the line's D = T within 0.1 ps, both found by the
* search of benches/vcdl.sp (band table at the working range's ends, 0.45 and 0.25 V, then regula falsi on vctrl
* with D read at edge 10). The table in .control holds them at 2.0, 2.5 and 3.0 GHz at each corner, from that
* deck run on the bias cell (as redrawn) and vcdl_stage of 2026-12-20; `signoff sim signoff/pohtap.toml vcdl
* --corner C --at fin=F` prints the same lock_band and lock_vctrl_v (tt 2.0 GHz: band 3, 0.313739 V; ss 2.5 GHz:
* band 1, 0.374195 V). When the line or the bias changes, the table is read again from that bench. A corner or
* fin not in the table prints no figure.
* Prints each delay (in rising to out rising at vdd/2, second ramp), the lock point used, LSB (endpoint line
* through codes 0 and 31), INL and DNL in LSB (endpoint fit over the codes run), the dcal step, full scale
* (code 0 to code 31 + dcal) at trims 32, 0 and 63 against the gap T/8 and their ratios to it, the residue
* at trim 32 and the trim's margin (how far inside [FS(63), FS(0)] the gap lies, in % of the gap), the LSB at
* band 111 (codes 0 to 15) against the lock band's, and the power of one DTC (code 16) over one period.
.option method=trap rshunt=1e9
* rshunt: 1 GOhm from each node to ground only lets the operating point converge at ff, -40 C (the ramp node
* and the trim sources float between share and ramp); 0.5 nA against a 50 uA ramp.
.csparam vh='vdd/2'
.csparam tper='1/fin'
.csparam vddv='vdd'
.param tper='1/fin'
Vdd vdd 0 {vdd}
Vdut vddu 0 {vdd}
Vhi hi 0 {vdd}
* time origin at P(s+5) rising, so the operating point sits in a preset (TG on, ramp at vdd): P(s+5) rises at 0, T;
* P(s+6) at T/8, 9T/8; the selected phase P(s) at 3T/8 and 11T/8 (the second ramp, at 11T/8, is the one measured)
Vp5 p5 0 PULSE({vdd} 0 {tper/2} 10p 10p {tper/2-10p} {tper})
Vp6 p6 0 PULSE(0 {vdd} {tper/8} 10p 10p {tper/2-10p} {tper})
Vp0 p0 0 PULSE(0 {vdd} {3*tper/8} 10p 10p {tper/2-10p} {tper})
.subckt bdrv a y vdd vss
* bench driver for in: two inverters, the second about a selector's output stage
N1 m a vss vss nmos_lvt l=21n nfin=2 nf=1
N2 m a vdd vdd pmos_lvt l=21n nfin=2 nf=1
N3 y m vss vss nmos_lvt l=21n nfin=4 nf=1
N4 y m vdd vdd pmos_lvt l=21n nfin=4 nf=1
.ends
.subckt bdrvx a y vdd vss
* shared driver for tpre and tsh of all nineteen instances
N1 m a vss vss nmos_lvt l=21n nfin=6 nf=1
N2 m a vdd vdd pmos_lvt l=21n nfin=6 nf=1
N3 y m vss vss nmos_lvt l=21n nfin=24 nf=1
N4 y m vdd vdd pmos_lvt l=21n nfin=24 nf=1
.ends
Xdp5 p5 tpre vdd 0 bdrvx
Xdp6 p6 tsh vdd 0 bdrvx
Cw_tpre tpre 0 {cwire}
Cw_tsh tsh 0 {cwire}
* the line's bias: the bias cell at the lock point (vctrl and band set in .control from the table), its ibn
* loaded by the pump's reference mirror as in the vcdl bench; vbn feeds every DTC's bias copy
Vctl vctrl 0 0.35
Vbb0 bb0 0 0
Vbb1 bb1 0 0
Vbb2 bb2 0 0
Xb vctrl ibn vbn vbp vdd 0 bias
Nib dib ibn 0 0 nmos_lvt l=42n nfin=4 nf=1
Vib dib 0 {vdd/2}
Cw_vctrl vctrl 0 {cwire}
Cw_vbn vbn 0 {cwire}
* the run's temperature as a node voltage (the lock table is by corner)
Btk tk 0 V=temper
Rtk tk 0 1k

* c0: code 0, trim 32, lock band
Xdic0 p0 inc0 vdd 0 bdrv
Cw_inc0 inc0 0 {cwire}
Xc0 inc0 tpre tsh 0 0 0 0 0 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc0 vdd 0 dtc
Cw_outc0 outc0 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc0 ldc0 outc0 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc0 ldc0 outc0 0 0 nmos_lvt l=21n nfin=2 nf=1
* c1: code 1, trim 32, lock band
Xdic1 p0 inc1 vdd 0 bdrv
Cw_inc1 inc1 0 {cwire}
Xc1 inc1 tpre tsh hi 0 0 0 0 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc1 vdd 0 dtc
Cw_outc1 outc1 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc1 ldc1 outc1 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc1 ldc1 outc1 0 0 nmos_lvt l=21n nfin=2 nf=1
* c2: code 2, trim 32, lock band
Xdic2 p0 inc2 vdd 0 bdrv
Cw_inc2 inc2 0 {cwire}
Xc2 inc2 tpre tsh 0 hi 0 0 0 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc2 vdd 0 dtc
Cw_outc2 outc2 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc2 ldc2 outc2 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc2 ldc2 outc2 0 0 nmos_lvt l=21n nfin=2 nf=1
* c3: code 3, trim 32, lock band
Xdic3 p0 inc3 vdd 0 bdrv
Cw_inc3 inc3 0 {cwire}
Xc3 inc3 tpre tsh hi hi 0 0 0 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc3 vdd 0 dtc
Cw_outc3 outc3 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc3 ldc3 outc3 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc3 ldc3 outc3 0 0 nmos_lvt l=21n nfin=2 nf=1
* c7: code 7, trim 32, lock band
Xdic7 p0 inc7 vdd 0 bdrv
Cw_inc7 inc7 0 {cwire}
Xc7 inc7 tpre tsh hi hi hi 0 0 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc7 vdd 0 dtc
Cw_outc7 outc7 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc7 ldc7 outc7 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc7 ldc7 outc7 0 0 nmos_lvt l=21n nfin=2 nf=1
* c8: code 8, trim 32, lock band
Xdic8 p0 inc8 vdd 0 bdrv
Cw_inc8 inc8 0 {cwire}
Xc8 inc8 tpre tsh 0 0 0 hi 0 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc8 vdd 0 dtc
Cw_outc8 outc8 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc8 ldc8 outc8 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc8 ldc8 outc8 0 0 nmos_lvt l=21n nfin=2 nf=1
* c15: code 15, trim 32, lock band
Xdic15 p0 inc15 vdd 0 bdrv
Cw_inc15 inc15 0 {cwire}
Xc15 inc15 tpre tsh hi hi hi hi 0 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc15 vdd 0 dtc
Cw_outc15 outc15 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc15 ldc15 outc15 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc15 ldc15 outc15 0 0 nmos_lvt l=21n nfin=2 nf=1
* c16: code 16, trim 32, lock band
Xdic16 p0 inc16 vdd 0 bdrv
Cw_inc16 inc16 0 {cwire}
Xc16 inc16 tpre tsh 0 0 0 0 hi 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc16 vddu 0 dtc
Cw_outc16 outc16 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc16 ldc16 outc16 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc16 ldc16 outc16 0 0 nmos_lvt l=21n nfin=2 nf=1
* c23: code 23, trim 32, lock band
Xdic23 p0 inc23 vdd 0 bdrv
Cw_inc23 inc23 0 {cwire}
Xc23 inc23 tpre tsh hi hi hi 0 hi 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc23 vdd 0 dtc
Cw_outc23 outc23 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc23 ldc23 outc23 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc23 ldc23 outc23 0 0 nmos_lvt l=21n nfin=2 nf=1
* c24: code 24, trim 32, lock band
Xdic24 p0 inc24 vdd 0 bdrv
Cw_inc24 inc24 0 {cwire}
Xc24 inc24 tpre tsh 0 0 0 hi hi 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc24 vdd 0 dtc
Cw_outc24 outc24 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc24 ldc24 outc24 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc24 ldc24 outc24 0 0 nmos_lvt l=21n nfin=2 nf=1
* c30: code 30, trim 32, lock band
Xdic30 p0 inc30 vdd 0 bdrv
Cw_inc30 inc30 0 {cwire}
Xc30 inc30 tpre tsh 0 hi hi hi hi 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc30 vdd 0 dtc
Cw_outc30 outc30 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc30 ldc30 outc30 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc30 ldc30 outc30 0 0 nmos_lvt l=21n nfin=2 nf=1
* c31: code 31, trim 32, lock band
Xdic31 p0 inc31 vdd 0 bdrv
Cw_inc31 inc31 0 {cwire}
Xc31 inc31 tpre tsh hi hi hi hi hi 0 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc31 vdd 0 dtc
Cw_outc31 outc31 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc31 ldc31 outc31 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc31 ldc31 outc31 0 0 nmos_lvt l=21n nfin=2 nf=1
* c32: code 31 with dcal, trim 32, lock band
Xdic32 p0 inc32 vdd 0 bdrv
Cw_inc32 inc32 0 {cwire}
Xc32 inc32 tpre tsh hi hi hi hi hi hi 0 0 0 0 0 hi vbn bb0 bb1 bb2 outc32 vdd 0 dtc
Cw_outc32 outc32 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc32 ldc32 outc32 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc32 ldc32 outc32 0 0 nmos_lvt l=21n nfin=2 nf=1
* t0c0: code 0, trim 0, lock band
Xdit0c0 p0 int0c0 vdd 0 bdrv
Cw_int0c0 int0c0 0 {cwire}
Xt0c0 int0c0 tpre tsh 0 0 0 0 0 0 0 0 0 0 0 0 vbn bb0 bb1 bb2 outt0c0 vdd 0 dtc
Cw_outt0c0 outt0c0 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpt0c0 ldt0c0 outt0c0 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnt0c0 ldt0c0 outt0c0 0 0 nmos_lvt l=21n nfin=2 nf=1
* t0cal: code 31 with dcal, trim 0, lock band
Xdit0cal p0 int0cal vdd 0 bdrv
Cw_int0cal int0cal 0 {cwire}
Xt0cal int0cal tpre tsh hi hi hi hi hi hi 0 0 0 0 0 0 vbn bb0 bb1 bb2 outt0cal vdd 0 dtc
Cw_outt0cal outt0cal 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpt0cal ldt0cal outt0cal vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnt0cal ldt0cal outt0cal 0 0 nmos_lvt l=21n nfin=2 nf=1
* t63c0: code 0, trim 63, lock band
Xdit63c0 p0 int63c0 vdd 0 bdrv
Cw_int63c0 int63c0 0 {cwire}
Xt63c0 int63c0 tpre tsh 0 0 0 0 0 0 hi hi hi hi hi hi vbn bb0 bb1 bb2 outt63c0 vdd 0 dtc
Cw_outt63c0 outt63c0 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpt63c0 ldt63c0 outt63c0 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnt63c0 ldt63c0 outt63c0 0 0 nmos_lvt l=21n nfin=2 nf=1
* t63cal: code 31 with dcal, trim 63, lock band
Xdit63cal p0 int63cal vdd 0 bdrv
Cw_int63cal int63cal 0 {cwire}
Xt63cal int63cal tpre tsh hi hi hi hi hi hi hi hi hi hi hi hi vbn bb0 bb1 bb2 outt63cal vdd 0 dtc
Cw_outt63cal outt63cal 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpt63cal ldt63cal outt63cal vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnt63cal ldt63cal outt63cal 0 0 nmos_lvt l=21n nfin=2 nf=1
* b7c0: code 0, trim 32, band 111
Xdib7c0 p0 inb7c0 vdd 0 bdrv
Cw_inb7c0 inb7c0 0 {cwire}
Xb7c0 inb7c0 tpre tsh 0 0 0 0 0 0 0 0 0 0 0 hi vbn hi hi hi outb7c0 vdd 0 dtc
Cw_outb7c0 outb7c0 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpb7c0 ldb7c0 outb7c0 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnb7c0 ldb7c0 outb7c0 0 0 nmos_lvt l=21n nfin=2 nf=1
* b7c15: code 15, trim 32, band 111
Xdib7c15 p0 inb7c15 vdd 0 bdrv
Cw_inb7c15 inb7c15 0 {cwire}
Xb7c15 inb7c15 tpre tsh hi hi hi hi 0 0 0 0 0 0 0 hi vbn hi hi hi outb7c15 vdd 0 dtc
Cw_outb7c15 outb7c15 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpb7c15 ldb7c15 outb7c15 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnb7c15 ldb7c15 outb7c15 0 0 nmos_lvt l=21n nfin=2 nf=1

.control
let tp = $&tper
let tps = tp*1e12
let vdv = $&vddv
let fq = 1e-9/tp
* --- the lock point of this corner and fin: lk[0] = vctrl (V), lk[1] = band (the line's tuning, see the header)
* lk is made before any analysis, as it is read after the transient (each analysis starts a new plot)
let lk = vector(2)*0 - 1
op
let tc = v(tk)
let ctt = (abs(vdv - 0.7) lt 1e-3) & (abs(tc - 25) lt 1)
let css = (abs(vdv - 0.665) lt 1e-3) & (abs(tc - 125) lt 1)
let csc = (abs(vdv - 0.665) lt 1e-3) & (abs(tc + 40) lt 1)
let cff = (abs(vdv - 0.735) lt 1e-3) & (abs(tc + 40) lt 1)
let f20 = abs(fq - 2.0) lt 1e-3
let f25 = abs(fq - 2.5) lt 1e-3
let f30 = abs(fq - 3.0) lt 1e-3
* lock points (band, vctrl at D = T): tt 0.7 V 25 C; ss 0.665 V 125 C; ss_cold 0.665 V -40 C; ff 0.735 V -40 C.
* ss_cold at 3.0 GHz locks at 0.458 V, above the working range's fast end (0.45 V, where D = 337.3 ps at edge
* 10), so the vcdl bench prints no lock there: the same regula falsi bracketed at 0.45 and 0.50 V found it,
* inside the pump's compliance (0.175..0.535 V at ss_cold); design review G3.
if ctt & f20
  let lk[0] = 0.3137
  let lk[1] = 3
end
if ctt & f25
  let lk[0] = 0.3933
  let lk[1] = 2
end
if ctt & f30
  let lk[0] = 0.3198
  let lk[1] = 0
end
if css & f20
  let lk[0] = 0.3324
  let lk[1] = 2
end
if css & f25
  let lk[0] = 0.3742
  let lk[1] = 1
end
if css & f30
  let lk[0] = 0.3910
  let lk[1] = 0
end
if csc & f20
  let lk[0] = 0.3118
  let lk[1] = 1
end
if csc & f25
  let lk[0] = 0.3397
  let lk[1] = 0
end
if csc & f30
  let lk[0] = 0.4582
  let lk[1] = 0
end
if cff & f20
  let lk[0] = 0.3788
  let lk[1] = 6
end
if cff & f25
  let lk[0] = 0.3418
  let lk[1] = 3
end
if cff & f30
  let lk[0] = 0.3213
  let lk[1] = 1
end
if lk[1] lt 0
  echo "no lock point for this corner and fin in the table: no figure"
else
  let vlk = lk[0]
  let lb = lk[1]
  let v0 = vdv*(lb%2)
  let v1 = vdv*(floor(lb/2)%2)
  let v2 = vdv*(floor(lb/4)%2)
  alter vctl dc = $&vlk
  alter vbb0 dc = $&v0
  alter vbb1 dc = $&v1
  alter vbb2 dc = $&v2
  echo "lock_band = $&lb"
  echo "lock_vctrl_v = $&vlk"
  let tstop = 11*tp/8 + tp/2
  tran 0.5p $&tstop
  let vbnl = v(vbn)[length(time) - 1]
  echo "vbn_v = $&vbnl"
  * a failed meas keeps the old value: every figure starts from a sentinel and is printed only when measured
  let iavg = 1
  meas tran iavg avg i(vdut) from='3*$&tper/8' to='11*$&tper/8'
  let ok = 1
  let dc0 = -1
  meas tran dc0 trig v(inc0) val=$&vh rise=1 td=$&tper targ v(outc0) val=$&vh rise=1 td=$&tper
  if dc0 > 0
    let dps = dc0*1e12
    echo delay_c0_ps = $&dps
  else
    let ok = 0
  end
  let dc1 = -1
  meas tran dc1 trig v(inc1) val=$&vh rise=1 td=$&tper targ v(outc1) val=$&vh rise=1 td=$&tper
  if dc1 > 0
    let dps = dc1*1e12
    echo delay_c1_ps = $&dps
  else
    let ok = 0
  end
  let dc2 = -1
  meas tran dc2 trig v(inc2) val=$&vh rise=1 td=$&tper targ v(outc2) val=$&vh rise=1 td=$&tper
  if dc2 > 0
    let dps = dc2*1e12
    echo delay_c2_ps = $&dps
  else
    let ok = 0
  end
  let dc3 = -1
  meas tran dc3 trig v(inc3) val=$&vh rise=1 td=$&tper targ v(outc3) val=$&vh rise=1 td=$&tper
  if dc3 > 0
    let dps = dc3*1e12
    echo delay_c3_ps = $&dps
  else
    let ok = 0
  end
  let dc7 = -1
  meas tran dc7 trig v(inc7) val=$&vh rise=1 td=$&tper targ v(outc7) val=$&vh rise=1 td=$&tper
  if dc7 > 0
    let dps = dc7*1e12
    echo delay_c7_ps = $&dps
  else
    let ok = 0
  end
  let dc8 = -1
  meas tran dc8 trig v(inc8) val=$&vh rise=1 td=$&tper targ v(outc8) val=$&vh rise=1 td=$&tper
  if dc8 > 0
    let dps = dc8*1e12
    echo delay_c8_ps = $&dps
  else
    let ok = 0
  end
  let dc15 = -1
  meas tran dc15 trig v(inc15) val=$&vh rise=1 td=$&tper targ v(outc15) val=$&vh rise=1 td=$&tper
  if dc15 > 0
    let dps = dc15*1e12
    echo delay_c15_ps = $&dps
  else
    let ok = 0
  end
  let dc16 = -1
  meas tran dc16 trig v(inc16) val=$&vh rise=1 td=$&tper targ v(outc16) val=$&vh rise=1 td=$&tper
  if dc16 > 0
    let dps = dc16*1e12
    echo delay_c16_ps = $&dps
  else
    let ok = 0
  end
  let dc23 = -1
  meas tran dc23 trig v(inc23) val=$&vh rise=1 td=$&tper targ v(outc23) val=$&vh rise=1 td=$&tper
  if dc23 > 0
    let dps = dc23*1e12
    echo delay_c23_ps = $&dps
  else
    let ok = 0
  end
  let dc24 = -1
  meas tran dc24 trig v(inc24) val=$&vh rise=1 td=$&tper targ v(outc24) val=$&vh rise=1 td=$&tper
  if dc24 > 0
    let dps = dc24*1e12
    echo delay_c24_ps = $&dps
  else
    let ok = 0
  end
  let dc30 = -1
  meas tran dc30 trig v(inc30) val=$&vh rise=1 td=$&tper targ v(outc30) val=$&vh rise=1 td=$&tper
  if dc30 > 0
    let dps = dc30*1e12
    echo delay_c30_ps = $&dps
  else
    let ok = 0
  end
  let dc31 = -1
  meas tran dc31 trig v(inc31) val=$&vh rise=1 td=$&tper targ v(outc31) val=$&vh rise=1 td=$&tper
  if dc31 > 0
    let dps = dc31*1e12
    echo delay_c31_ps = $&dps
  else
    let ok = 0
  end
  let dc32 = -1
  meas tran dc32 trig v(inc32) val=$&vh rise=1 td=$&tper targ v(outc32) val=$&vh rise=1 td=$&tper
  if dc32 > 0
    let dps = dc32*1e12
    echo delay_c32_ps = $&dps
  else
    let ok = 0
  end
  let dt0c0 = -1
  meas tran dt0c0 trig v(int0c0) val=$&vh rise=1 td=$&tper targ v(outt0c0) val=$&vh rise=1 td=$&tper
  if dt0c0 > 0
    let dps = dt0c0*1e12
    echo delay_t0c0_ps = $&dps
  else
    let ok = 0
  end
  let dt0cal = -1
  meas tran dt0cal trig v(int0cal) val=$&vh rise=1 td=$&tper targ v(outt0cal) val=$&vh rise=1 td=$&tper
  if dt0cal > 0
    let dps = dt0cal*1e12
    echo delay_t0cal_ps = $&dps
  else
    let ok = 0
  end
  let dt63c0 = -1
  meas tran dt63c0 trig v(int63c0) val=$&vh rise=1 td=$&tper targ v(outt63c0) val=$&vh rise=1 td=$&tper
  if dt63c0 > 0
    let dps = dt63c0*1e12
    echo delay_t63c0_ps = $&dps
  else
    let ok = 0
  end
  let dt63cal = -1
  meas tran dt63cal trig v(int63cal) val=$&vh rise=1 td=$&tper targ v(outt63cal) val=$&vh rise=1 td=$&tper
  if dt63cal > 0
    let dps = dt63cal*1e12
    echo delay_t63cal_ps = $&dps
  else
    let ok = 0
  end
  let db7c0 = -1
  meas tran db7c0 trig v(inb7c0) val=$&vh rise=1 td=$&tper targ v(outb7c0) val=$&vh rise=1 td=$&tper
  if db7c0 > 0
    let dps = db7c0*1e12
    echo delay_b7c0_ps = $&dps
  else
    let ok = 0
  end
  let db7c15 = -1
  meas tran db7c15 trig v(inb7c15) val=$&vh rise=1 td=$&tper targ v(outb7c15) val=$&vh rise=1 td=$&tper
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
    * band 111 against the lock band b: the line's stage delay scales as (1 + 7a)/(1 + a b), a = 0.18
    let lb7 = (db7c15 - db7c0)/15*1e12
    echo lsb_band7_ps = $&lb7
    let br = lb7/lsbps
    echo band7_lsb_ratio = $&br
    let bre = (1 + 7*0.18)/(1 + 0.18*lk[1])
    echo band7_lsb_ratio_nominal = $&bre
  end
  if iavg < 0
    let pw = -iavg*vdv*1e6
    echo power_uw = $&pw
  end
end
.endc
.end
