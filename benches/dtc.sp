* dtc bench: the constant-slope C-DAC DTC at fin; nineteen instances side by side, one setting each
* Thirteen at band 000, trim 32 (codes 0 1 2 3 7 8 15 16 23 24 30 31, and 31 with dcal); six more for the
* trim ends (trim 0, trim 63) at codes 0 and 31, and band 111 at codes 0 and 15 (its code 31 would cross after T/2
* at 2.5 GHz, where band 111 is not used).
* Phases of an ideal fin clock, each through two inverters: tpre = P(s+5), tsh = P(s+6), in = P(s); P(s+5) and
* P(s+6) rise 5T/8 and 6T/8 after the preceding edge of in (F1: the DTC is timed by rising edges only).
* vbn from a stand-in for the bias cell: 20 uA into a diode-connected nmos_lvt nfin=4 l=42n (0.37 V at tt).
* Prints each delay (in rising to out rising at vdd/2, second ramp), LSB (endpoint line through codes 0 and 31),
* INL and DNL in LSB (endpoint fit over the codes run), the dcal step, full scale (code 0 to code 32), the LSB
* at the trim ends and at band 111 (codes 0 to 15), and the power of one DTC (code 16) over one period.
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
* vbn stand-in (the bias cell is not yet in cells/)
Ibn vdd vbn 20u
Nbn vbn vbn 0 0 nmos_lvt l=42n nfin=4 nf=1
Cw_vbn vbn 0 {cwire}

* c0: code 0, trim 32, band 000
Xdic0 p0 inc0 vdd 0 bdrv
Cw_inc0 inc0 0 {cwire}
Xc0 inc0 tpre tsh 0 0 0 0 0 0 0 0 0 0 0 hi vbn 0 0 0 outc0 vdd 0 dtc
Cw_outc0 outc0 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc0 ldc0 outc0 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc0 ldc0 outc0 0 0 nmos_lvt l=21n nfin=2 nf=1
* c1: code 1, trim 32, band 000
Xdic1 p0 inc1 vdd 0 bdrv
Cw_inc1 inc1 0 {cwire}
Xc1 inc1 tpre tsh hi 0 0 0 0 0 0 0 0 0 0 hi vbn 0 0 0 outc1 vdd 0 dtc
Cw_outc1 outc1 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc1 ldc1 outc1 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc1 ldc1 outc1 0 0 nmos_lvt l=21n nfin=2 nf=1
* c2: code 2, trim 32, band 000
Xdic2 p0 inc2 vdd 0 bdrv
Cw_inc2 inc2 0 {cwire}
Xc2 inc2 tpre tsh 0 hi 0 0 0 0 0 0 0 0 0 hi vbn 0 0 0 outc2 vdd 0 dtc
Cw_outc2 outc2 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc2 ldc2 outc2 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc2 ldc2 outc2 0 0 nmos_lvt l=21n nfin=2 nf=1
* c3: code 3, trim 32, band 000
Xdic3 p0 inc3 vdd 0 bdrv
Cw_inc3 inc3 0 {cwire}
Xc3 inc3 tpre tsh hi hi 0 0 0 0 0 0 0 0 0 hi vbn 0 0 0 outc3 vdd 0 dtc
Cw_outc3 outc3 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc3 ldc3 outc3 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc3 ldc3 outc3 0 0 nmos_lvt l=21n nfin=2 nf=1
* c7: code 7, trim 32, band 000
Xdic7 p0 inc7 vdd 0 bdrv
Cw_inc7 inc7 0 {cwire}
Xc7 inc7 tpre tsh hi hi hi 0 0 0 0 0 0 0 0 hi vbn 0 0 0 outc7 vdd 0 dtc
Cw_outc7 outc7 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc7 ldc7 outc7 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc7 ldc7 outc7 0 0 nmos_lvt l=21n nfin=2 nf=1
* c8: code 8, trim 32, band 000
Xdic8 p0 inc8 vdd 0 bdrv
Cw_inc8 inc8 0 {cwire}
Xc8 inc8 tpre tsh 0 0 0 hi 0 0 0 0 0 0 0 hi vbn 0 0 0 outc8 vdd 0 dtc
Cw_outc8 outc8 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc8 ldc8 outc8 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc8 ldc8 outc8 0 0 nmos_lvt l=21n nfin=2 nf=1
* c15: code 15, trim 32, band 000
Xdic15 p0 inc15 vdd 0 bdrv
Cw_inc15 inc15 0 {cwire}
Xc15 inc15 tpre tsh hi hi hi hi 0 0 0 0 0 0 0 hi vbn 0 0 0 outc15 vdd 0 dtc
Cw_outc15 outc15 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc15 ldc15 outc15 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc15 ldc15 outc15 0 0 nmos_lvt l=21n nfin=2 nf=1
* c16: code 16, trim 32, band 000
Xdic16 p0 inc16 vdd 0 bdrv
Cw_inc16 inc16 0 {cwire}
Xc16 inc16 tpre tsh 0 0 0 0 hi 0 0 0 0 0 0 hi vbn 0 0 0 outc16 vddu 0 dtc
Cw_outc16 outc16 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc16 ldc16 outc16 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc16 ldc16 outc16 0 0 nmos_lvt l=21n nfin=2 nf=1
* c23: code 23, trim 32, band 000
Xdic23 p0 inc23 vdd 0 bdrv
Cw_inc23 inc23 0 {cwire}
Xc23 inc23 tpre tsh hi hi hi 0 hi 0 0 0 0 0 0 hi vbn 0 0 0 outc23 vdd 0 dtc
Cw_outc23 outc23 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc23 ldc23 outc23 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc23 ldc23 outc23 0 0 nmos_lvt l=21n nfin=2 nf=1
* c24: code 24, trim 32, band 000
Xdic24 p0 inc24 vdd 0 bdrv
Cw_inc24 inc24 0 {cwire}
Xc24 inc24 tpre tsh 0 0 0 hi hi 0 0 0 0 0 0 hi vbn 0 0 0 outc24 vdd 0 dtc
Cw_outc24 outc24 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc24 ldc24 outc24 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc24 ldc24 outc24 0 0 nmos_lvt l=21n nfin=2 nf=1
* c30: code 30, trim 32, band 000
Xdic30 p0 inc30 vdd 0 bdrv
Cw_inc30 inc30 0 {cwire}
Xc30 inc30 tpre tsh 0 hi hi hi hi 0 0 0 0 0 0 hi vbn 0 0 0 outc30 vdd 0 dtc
Cw_outc30 outc30 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc30 ldc30 outc30 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc30 ldc30 outc30 0 0 nmos_lvt l=21n nfin=2 nf=1
* c31: code 31, trim 32, band 000
Xdic31 p0 inc31 vdd 0 bdrv
Cw_inc31 inc31 0 {cwire}
Xc31 inc31 tpre tsh hi hi hi hi hi 0 0 0 0 0 0 hi vbn 0 0 0 outc31 vdd 0 dtc
Cw_outc31 outc31 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc31 ldc31 outc31 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc31 ldc31 outc31 0 0 nmos_lvt l=21n nfin=2 nf=1
* c32: code 31 with dcal, trim 32, band 000
Xdic32 p0 inc32 vdd 0 bdrv
Cw_inc32 inc32 0 {cwire}
Xc32 inc32 tpre tsh hi hi hi hi hi hi 0 0 0 0 0 hi vbn 0 0 0 outc32 vdd 0 dtc
Cw_outc32 outc32 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpc32 ldc32 outc32 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnc32 ldc32 outc32 0 0 nmos_lvt l=21n nfin=2 nf=1
* t0c0: code 0, trim 0, band 000
Xdit0c0 p0 int0c0 vdd 0 bdrv
Cw_int0c0 int0c0 0 {cwire}
Xt0c0 int0c0 tpre tsh 0 0 0 0 0 0 0 0 0 0 0 0 vbn 0 0 0 outt0c0 vdd 0 dtc
Cw_outt0c0 outt0c0 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpt0c0 ldt0c0 outt0c0 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnt0c0 ldt0c0 outt0c0 0 0 nmos_lvt l=21n nfin=2 nf=1
* t0c31: code 31, trim 0, band 000
Xdit0c31 p0 int0c31 vdd 0 bdrv
Cw_int0c31 int0c31 0 {cwire}
Xt0c31 int0c31 tpre tsh hi hi hi hi hi 0 0 0 0 0 0 0 vbn 0 0 0 outt0c31 vdd 0 dtc
Cw_outt0c31 outt0c31 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpt0c31 ldt0c31 outt0c31 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnt0c31 ldt0c31 outt0c31 0 0 nmos_lvt l=21n nfin=2 nf=1
* t63c0: code 0, trim 63, band 000
Xdit63c0 p0 int63c0 vdd 0 bdrv
Cw_int63c0 int63c0 0 {cwire}
Xt63c0 int63c0 tpre tsh 0 0 0 0 0 0 hi hi hi hi hi hi vbn 0 0 0 outt63c0 vdd 0 dtc
Cw_outt63c0 outt63c0 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpt63c0 ldt63c0 outt63c0 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnt63c0 ldt63c0 outt63c0 0 0 nmos_lvt l=21n nfin=2 nf=1
* t63c31: code 31, trim 63, band 000
Xdit63c31 p0 int63c31 vdd 0 bdrv
Cw_int63c31 int63c31 0 {cwire}
Xt63c31 int63c31 tpre tsh hi hi hi hi hi 0 hi hi hi hi hi hi vbn 0 0 0 outt63c31 vdd 0 dtc
Cw_outt63c31 outt63c31 0 {cwire}
* load: the obuf input (a 2-fin inverter)
Nlpt63c31 ldt63c31 outt63c31 vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nlnt63c31 ldt63c31 outt63c31 0 0 nmos_lvt l=21n nfin=2 nf=1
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
tran 0.5p 720p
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
let dt0c31 = -1
meas tran dt0c31 trig v(int0c31) val=$&vh rise=1 td=$&tper targ v(outt0c31) val=$&vh rise=1 td=$&tper
if dt0c31 > 0
  let dps = dt0c31*1e12
  echo delay_t0c31_ps = $&dps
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
let dt63c31 = -1
meas tran dt63c31 trig v(int63c31) val=$&vh rise=1 td=$&tper targ v(outt63c31) val=$&vh rise=1 td=$&tper
if dt63c31 > 0
  let dps = dt63c31*1e12
  echo delay_t63c31_ps = $&dps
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
  let fs = (dc32 - dc0)*1e12
  echo full_scale_ps = $&fs
  let dcs = (dc32 - dc31)/lsb
  echo dcal_step_lsb = $&dcs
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
  let l0 = (dt0c31 - dt0c0)/31*1e12
  echo lsb_trim0_ps = $&l0
  let l63 = (dt63c31 - dt63c0)/31*1e12
  echo lsb_trim63_ps = $&l63
  let tlo = 100*(l63/lsbps - 1)
  echo trim_range_lo_pct = $&tlo
  let thi = 100*(l0/lsbps - 1)
  echo trim_range_hi_pct = $&thi
  let lb7 = (db7c15 - db7c0)/15*1e12
  echo lsb_band7_ps = $&lb7
  let br = lb7/lsbps
  echo band7_lsb_ratio = $&br
end
if iavg < 0
  let pw = -iavg*vddv*1e6
  echo power_uw = $&pw
end
.endc
.end
