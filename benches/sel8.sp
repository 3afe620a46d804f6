* sel8 bench: the selectors as the rotator uses them, one shared select decode (seldec) driving six sel8 whose
* inputs carry the taps in the rotator's cyclic Gray order (spice/rotator.spice). Eight copies of that group,
* copy c held at select code c (c = 4*s2 + 2*s1 + s0), so every code is measured in its own group, each group
* loaded as in the product: every enable line carries six selectors' enable gates and the level's wire, every
* phase net six selector inputs. Eight ideal-edge phases k*T/8 apart (50 ps at 2.5 GHz) feed every group, each
* through its own two inverters (real edges, a tap buffer stand-in), so a group's phase nets carry its six
* selectors and no more. The select bits come through two inverters (1/1 then 2/2 fins: the output stage of the
* position register, tapff) and each selector drives 1 fF x cscale + cwire (the DTC's input).
* Each copy starts at the code one phase step earlier and steps to its own code in the middle of the window in
* which the main selector's old and new inputs are both low (6T/8 after the old tap rises; pohtap architecture,
* section "Rotator timing"): the eight steps move every select bit both up and down.
* Prints, from cycle 4 (at least 1.5 T after every step): the delay p<k> to out of the main selector (lin, input
* p<k>) at code k, rising and falling; sel8_skew_ps and sel8_skew_fall_ps (max - min over the eight codes);
* sel8_skew_all_ps and sel8_skew_all_fall_ps (over all 48 selectors); sel8_power_uw (one selector, the mux
* alone). And for the decode: seldec_delay_ps and seldec_delay_min_ps (select bit at vdd/2 to an enable line at
* vdd/2, slowest and fastest of the 32 line transitions), seldec_settle_ps (slowest to within 10% of its rail),
* seldec_power_uw (one decode, select held), seldec_step_energy_fj (supply energy of one select change).

.param per='1/fin'
.csparam vh='vdd/2'
.csparam v10='0.1*vdd'
.csparam v90='0.9*vdd'
.csparam vddc='vdd'
.csparam per='1/fin'
* measured edges: cycle 4, from 0.1 T before tap k's rising (tr<k>) or falling (tf<k>) edge
.csparam tr0='100p+(2.9+0/8)*per'
.csparam tr1='100p+(2.9+1/8)*per'
.csparam tr2='100p+(2.9+2/8)*per'
.csparam tr3='100p+(2.9+3/8)*per'
.csparam tr4='100p+(2.9+4/8)*per'
.csparam tr5='100p+(2.9+5/8)*per'
.csparam tr6='100p+(2.9+6/8)*per'
.csparam tr7='100p+(2.9+7/8)*per'
.csparam tf0='100p+(3.4+0/8)*per'
.csparam tf1='100p+(3.4+1/8)*per'
.csparam tf2='100p+(3.4+2/8)*per'
.csparam tf3='100p+(3.4+3/8)*per'
.csparam tf4='100p+(3.4+4/8)*per'
.csparam tf5='100p+(3.4+5/8)*per'
.csparam tf6='100p+(3.4+6/8)*per'
.csparam tf7='100p+(3.4+7/8)*per'
* power: cycle 4, select held
.csparam tp0='100p+3*per'
.csparam tp1='100p+4*per'
* select steps: copy c steps at ts<c> = 100p + (ginv(c) + 5)*T/8, its tap's window; energy over T/4 from there
.param ts0='100p+5*per/8'
.param ts1='100p+6*per/8'
.param ts2='100p+8*per/8'
.param ts3='100p+7*per/8'
.param ts4='100p+12*per/8'
.param ts5='100p+11*per/8'
.param ts6='100p+9*per/8'
.param ts7='100p+10*per/8'
.csparam ts0='100p+5*per/8'
.csparam ts1='100p+6*per/8'
.csparam ts2='100p+8*per/8'
.csparam ts3='100p+7*per/8'
.csparam ts4='100p+12*per/8'
.csparam ts5='100p+11*per/8'
.csparam ts6='100p+9*per/8'
.csparam ts7='100p+10*per/8'
.csparam te0='100p+7*per/8'
.csparam te1='100p+8*per/8'
.csparam te2='100p+10*per/8'
.csparam te3='100p+9*per/8'
.csparam te4='100p+14*per/8'
.csparam te5='100p+13*per/8'
.csparam te6='100p+11*per/8'
.csparam te7='100p+12*per/8'

* one group: tap drivers, select drivers, the shared decode and six selectors wired as in spice/rotator.spice
.subckt selgrp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ss0 ss1 ss2 vdec vmux vdrv
* two inverters per phase, 2/3 then 4/5 fins (a tap buffer stand-in)
Nda0 m0 ph0 0 0 nmos_lvt l=21n nfin=2 nf=1
Ndb0 m0 ph0 vdrv vdrv pmos_lvt l=21n nfin=3 nf=1
Ndc0 p0 m0 0 0 nmos_lvt l=21n nfin=4 nf=1
Ndd0 p0 m0 vdrv vdrv pmos_lvt l=21n nfin=5 nf=1
Nda1 m1 ph1 0 0 nmos_lvt l=21n nfin=2 nf=1
Ndb1 m1 ph1 vdrv vdrv pmos_lvt l=21n nfin=3 nf=1
Ndc1 p1 m1 0 0 nmos_lvt l=21n nfin=4 nf=1
Ndd1 p1 m1 vdrv vdrv pmos_lvt l=21n nfin=5 nf=1
Nda2 m2 ph2 0 0 nmos_lvt l=21n nfin=2 nf=1
Ndb2 m2 ph2 vdrv vdrv pmos_lvt l=21n nfin=3 nf=1
Ndc2 p2 m2 0 0 nmos_lvt l=21n nfin=4 nf=1
Ndd2 p2 m2 vdrv vdrv pmos_lvt l=21n nfin=5 nf=1
Nda3 m3 ph3 0 0 nmos_lvt l=21n nfin=2 nf=1
Ndb3 m3 ph3 vdrv vdrv pmos_lvt l=21n nfin=3 nf=1
Ndc3 p3 m3 0 0 nmos_lvt l=21n nfin=4 nf=1
Ndd3 p3 m3 vdrv vdrv pmos_lvt l=21n nfin=5 nf=1
Nda4 m4 ph4 0 0 nmos_lvt l=21n nfin=2 nf=1
Ndb4 m4 ph4 vdrv vdrv pmos_lvt l=21n nfin=3 nf=1
Ndc4 p4 m4 0 0 nmos_lvt l=21n nfin=4 nf=1
Ndd4 p4 m4 vdrv vdrv pmos_lvt l=21n nfin=5 nf=1
Nda5 m5 ph5 0 0 nmos_lvt l=21n nfin=2 nf=1
Ndb5 m5 ph5 vdrv vdrv pmos_lvt l=21n nfin=3 nf=1
Ndc5 p5 m5 0 0 nmos_lvt l=21n nfin=4 nf=1
Ndd5 p5 m5 vdrv vdrv pmos_lvt l=21n nfin=5 nf=1
Nda6 m6 ph6 0 0 nmos_lvt l=21n nfin=2 nf=1
Ndb6 m6 ph6 vdrv vdrv pmos_lvt l=21n nfin=3 nf=1
Ndc6 p6 m6 0 0 nmos_lvt l=21n nfin=4 nf=1
Ndd6 p6 m6 vdrv vdrv pmos_lvt l=21n nfin=5 nf=1
Nda7 m7 ph7 0 0 nmos_lvt l=21n nfin=2 nf=1
Ndb7 m7 ph7 vdrv vdrv pmos_lvt l=21n nfin=3 nf=1
Ndc7 p7 m7 0 0 nmos_lvt l=21n nfin=4 nf=1
Ndd7 p7 m7 vdrv vdrv pmos_lvt l=21n nfin=5 nf=1
Cm0 m0 0 {cwire}
Cm1 m1 0 {cwire}
Cm2 m2 0 {cwire}
Cm3 m3 0 {cwire}
Cm4 m4 0 {cwire}
Cm5 m5 0 {cwire}
Cm6 m6 0 {cwire}
Cm7 m7 0 {cwire}
Cp0 p0 0 {cwire}
Cp1 p1 0 {cwire}
Cp2 p2 0 {cwire}
Cp3 p3 0 {cwire}
Cp4 p4 0 {cwire}
Cp5 p5 0 {cwire}
Cp6 p6 0 {cwire}
Cp7 p7 0 {cwire}
* select bits: two inverters, 1/1 then 2/2 fins (the position register's output stage)
Nsa0 sm0 ss0 0 0 nmos_lvt l=21n nfin=1 nf=1
Nsb0 sm0 ss0 vdrv vdrv pmos_lvt l=21n nfin=1 nf=1
Nsc0 s0 sm0 0 0 nmos_lvt l=21n nfin=2 nf=1
Nsd0 s0 sm0 vdrv vdrv pmos_lvt l=21n nfin=2 nf=1
Nsa1 sm1 ss1 0 0 nmos_lvt l=21n nfin=1 nf=1
Nsb1 sm1 ss1 vdrv vdrv pmos_lvt l=21n nfin=1 nf=1
Nsc1 s1 sm1 0 0 nmos_lvt l=21n nfin=2 nf=1
Nsd1 s1 sm1 vdrv vdrv pmos_lvt l=21n nfin=2 nf=1
Nsa2 sm2 ss2 0 0 nmos_lvt l=21n nfin=1 nf=1
Nsb2 sm2 ss2 vdrv vdrv pmos_lvt l=21n nfin=1 nf=1
Nsc2 s2 sm2 0 0 nmos_lvt l=21n nfin=2 nf=1
Nsd2 s2 sm2 vdrv vdrv pmos_lvt l=21n nfin=2 nf=1
Csm0 sm0 0 {cwire}
Csm1 sm1 0 {cwire}
Csm2 sm2 0 {cwire}
* the decode and the six selectors, taps in the rotator's Gray order
Xd s0 s1 s2 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 vdec 0 seldec
Xsl  p0 p1 p3 p2 p7 p6 p4 p5 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 lin  vmux 0 sel8
Xslp p5 p6 p0 p7 p4 p3 p1 p2 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 lpre vmux 0 sel8
Xsls p6 p7 p1 p0 p5 p4 p2 p3 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 lsh  vmux 0 sel8
Xsr  p1 p2 p4 p3 p0 p7 p5 p6 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 rin  vmux 0 sel8
Xsrp p6 p7 p1 p0 p5 p4 p2 p3 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 rpre vmux 0 sel8
Xsrs p7 p0 p2 p1 p6 p5 p3 p4 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 rsh  vmux 0 sel8
* the rotator level's wire on the select and enable nets (spice/rotator.spice)
Cws0 s0 0 {cwire}
Cws1 s1 0 {cwire}
Cws2 s2 0 {cwire}
Cwe0 e0 0 {cwire}
Cwe1 e1 0 {cwire}
Cwe2 e2 0 {cwire}
Cwe3 e3 0 {cwire}
Cwe4 e4 0 {cwire}
Cwe5 e5 0 {cwire}
Cwe6 e6 0 {cwire}
Cwe7 e7 0 {cwire}
Cweb0 eb0 0 {cwire}
Cweb1 eb1 0 {cwire}
Cweb2 eb2 0 {cwire}
Cweb3 eb3 0 {cwire}
Cweb4 eb4 0 {cwire}
Cweb5 eb5 0 {cwire}
Cweb6 eb6 0 {cwire}
Cweb7 eb7 0 {cwire}
* each output: the DTC's input, 1 fF x cscale, and its wire
Cllin lin 0 '1f*cscale'
Cllpre lpre 0 '1f*cscale'
Cllsh lsh 0 '1f*cscale'
Clrin rin 0 '1f*cscale'
Clrpre rpre 0 '1f*cscale'
Clrsh rsh 0 '1f*cscale'
Cwlin lin 0 {cwire}
Cwlpre lpre 0 {cwire}
Cwlsh lsh 0 {cwire}
Cwrin rin 0 {cwire}
Cwrpre rpre 0 {cwire}
Cwrsh rsh 0 {cwire}
.ends selgrp

Vdrv vdrv 0 {vdd}
Vsel vsel 0 {vdd}

Vph0 src0 0 PULSE(0 {vdd} '100p+0*per/8' 10p 10p 'per/2-10p' {per})
Vph1 src1 0 PULSE(0 {vdd} '100p+1*per/8' 10p 10p 'per/2-10p' {per})
Vph2 src2 0 PULSE(0 {vdd} '100p+2*per/8' 10p 10p 'per/2-10p' {per})
Vph3 src3 0 PULSE(0 {vdd} '100p+3*per/8' 10p 10p 'per/2-10p' {per})
Vph4 src4 0 PULSE(0 {vdd} '100p+4*per/8' 10p 10p 'per/2-10p' {per})
Vph5 src5 0 PULSE(0 {vdd} '100p+5*per/8' 10p 10p 'per/2-10p' {per})
Vph6 src6 0 PULSE(0 {vdd} '100p+6*per/8' 10p 10p 'per/2-10p' {per})
Vph7 src7 0 PULSE(0 {vdd} '100p+7*per/8' 10p 10p 'per/2-10p' {per})

* copy c: select code c, from the code one phase step earlier (Gray order: a single bit changes, 10 ps edge)
* code 0 from 4: s2 falls at ts0
Vdec0 vdec0 0 {vdd}
Vmux0 vmux0 0 {vdd}
Vs2c0 ss2c0 0 PWL(0 {vdd} {ts0} {vdd} 'ts0+10p' 0)
Xg0 src0 src1 src2 src3 src4 src5 src6 src7 0 0 ss2c0 vdec0 vmux0 vdrv selgrp
* code 1 from 0: s0 rises at ts1
Vdec1 vdec1 0 {vdd}
Vmux1 vmux1 0 {vdd}
Vs0c1 ss0c1 0 PWL(0 0 {ts1} 0 'ts1+10p' {vdd})
Xg1 src0 src1 src2 src3 src4 src5 src6 src7 ss0c1 0 0 vdec1 vmux1 vdrv selgrp
* code 2 from 3: s0 falls at ts2
Vdec2 vdec2 0 {vdd}
Vmux2 vmux2 0 {vdd}
Vs0c2 ss0c2 0 PWL(0 {vdd} {ts2} {vdd} 'ts2+10p' 0)
Xg2 src0 src1 src2 src3 src4 src5 src6 src7 ss0c2 vsel 0 vdec2 vmux2 vdrv selgrp
* code 3 from 1: s1 rises at ts3
Vdec3 vdec3 0 {vdd}
Vmux3 vmux3 0 {vdd}
Vs1c3 ss1c3 0 PWL(0 0 {ts3} 0 'ts3+10p' {vdd})
Xg3 src0 src1 src2 src3 src4 src5 src6 src7 vsel ss1c3 0 vdec3 vmux3 vdrv selgrp
* code 4 from 5: s0 falls at ts4
Vdec4 vdec4 0 {vdd}
Vmux4 vmux4 0 {vdd}
Vs0c4 ss0c4 0 PWL(0 {vdd} {ts4} {vdd} 'ts4+10p' 0)
Xg4 src0 src1 src2 src3 src4 src5 src6 src7 ss0c4 0 vsel vdec4 vmux4 vdrv selgrp
* code 5 from 7: s1 falls at ts5
Vdec5 vdec5 0 {vdd}
Vmux5 vmux5 0 {vdd}
Vs1c5 ss1c5 0 PWL(0 {vdd} {ts5} {vdd} 'ts5+10p' 0)
Xg5 src0 src1 src2 src3 src4 src5 src6 src7 vsel ss1c5 vsel vdec5 vmux5 vdrv selgrp
* code 6 from 2: s2 rises at ts6
Vdec6 vdec6 0 {vdd}
Vmux6 vmux6 0 {vdd}
Vs2c6 ss2c6 0 PWL(0 0 {ts6} 0 'ts6+10p' {vdd})
Xg6 src0 src1 src2 src3 src4 src5 src6 src7 0 vsel ss2c6 vdec6 vmux6 vdrv selgrp
* code 7 from 6: s0 rises at ts7
Vdec7 vdec7 0 {vdd}
Vmux7 vmux7 0 {vdd}
Vs0c7 ss0c7 0 PWL(0 0 {ts7} 0 'ts7+10p' {vdd})
Xg7 src0 src1 src2 src3 src4 src5 src6 src7 ss0c7 vsel vsel vdec7 vmux7 vdrv selgrp

* at ff (-40 C) the floating nodes of off stacks (tristate data nodes, NAND3 stacks) leave the operating point
* singular (gmin does not reach the OSDI devices): 10 Gohm to ground on every node, 1.5 us with cwire, no effect at 2.5 GHz
.option rshunt=1e10
.option method=trap
.tran 1p '100p+4.6*per'

.control
set num_threads=1
run
* selectors: cycle 4's rising and falling edge of the selected tap to each selector's output
* code 0: lin, lpre, lsh, rin, rpre, rsh pass P0, P5, P6, P1, P6, P7
meas tran drl0 TRIG v(xg0.p0) VAL=$&vh TD=$&tr0 RISE=1 TARG v(xg0.lin) VAL=$&vh TD=$&tr0 RISE=1
meas tran dfl0 TRIG v(xg0.p0) VAL=$&vh TD=$&tf0 FALL=1 TARG v(xg0.lin) VAL=$&vh TD=$&tf0 FALL=1
meas tran drlp0 TRIG v(xg0.p5) VAL=$&vh TD=$&tr5 RISE=1 TARG v(xg0.lpre) VAL=$&vh TD=$&tr5 RISE=1
meas tran dflp0 TRIG v(xg0.p5) VAL=$&vh TD=$&tf5 FALL=1 TARG v(xg0.lpre) VAL=$&vh TD=$&tf5 FALL=1
meas tran drls0 TRIG v(xg0.p6) VAL=$&vh TD=$&tr6 RISE=1 TARG v(xg0.lsh) VAL=$&vh TD=$&tr6 RISE=1
meas tran dfls0 TRIG v(xg0.p6) VAL=$&vh TD=$&tf6 FALL=1 TARG v(xg0.lsh) VAL=$&vh TD=$&tf6 FALL=1
meas tran drr0 TRIG v(xg0.p1) VAL=$&vh TD=$&tr1 RISE=1 TARG v(xg0.rin) VAL=$&vh TD=$&tr1 RISE=1
meas tran dfr0 TRIG v(xg0.p1) VAL=$&vh TD=$&tf1 FALL=1 TARG v(xg0.rin) VAL=$&vh TD=$&tf1 FALL=1
meas tran drrp0 TRIG v(xg0.p6) VAL=$&vh TD=$&tr6 RISE=1 TARG v(xg0.rpre) VAL=$&vh TD=$&tr6 RISE=1
meas tran dfrp0 TRIG v(xg0.p6) VAL=$&vh TD=$&tf6 FALL=1 TARG v(xg0.rpre) VAL=$&vh TD=$&tf6 FALL=1
meas tran drrs0 TRIG v(xg0.p7) VAL=$&vh TD=$&tr7 RISE=1 TARG v(xg0.rsh) VAL=$&vh TD=$&tr7 RISE=1
meas tran dfrs0 TRIG v(xg0.p7) VAL=$&vh TD=$&tf7 FALL=1 TARG v(xg0.rsh) VAL=$&vh TD=$&tf7 FALL=1
* code 1: lin, lpre, lsh, rin, rpre, rsh pass P1, P6, P7, P2, P7, P0
meas tran drl1 TRIG v(xg1.p1) VAL=$&vh TD=$&tr1 RISE=1 TARG v(xg1.lin) VAL=$&vh TD=$&tr1 RISE=1
meas tran dfl1 TRIG v(xg1.p1) VAL=$&vh TD=$&tf1 FALL=1 TARG v(xg1.lin) VAL=$&vh TD=$&tf1 FALL=1
meas tran drlp1 TRIG v(xg1.p6) VAL=$&vh TD=$&tr6 RISE=1 TARG v(xg1.lpre) VAL=$&vh TD=$&tr6 RISE=1
meas tran dflp1 TRIG v(xg1.p6) VAL=$&vh TD=$&tf6 FALL=1 TARG v(xg1.lpre) VAL=$&vh TD=$&tf6 FALL=1
meas tran drls1 TRIG v(xg1.p7) VAL=$&vh TD=$&tr7 RISE=1 TARG v(xg1.lsh) VAL=$&vh TD=$&tr7 RISE=1
meas tran dfls1 TRIG v(xg1.p7) VAL=$&vh TD=$&tf7 FALL=1 TARG v(xg1.lsh) VAL=$&vh TD=$&tf7 FALL=1
meas tran drr1 TRIG v(xg1.p2) VAL=$&vh TD=$&tr2 RISE=1 TARG v(xg1.rin) VAL=$&vh TD=$&tr2 RISE=1
meas tran dfr1 TRIG v(xg1.p2) VAL=$&vh TD=$&tf2 FALL=1 TARG v(xg1.rin) VAL=$&vh TD=$&tf2 FALL=1
meas tran drrp1 TRIG v(xg1.p7) VAL=$&vh TD=$&tr7 RISE=1 TARG v(xg1.rpre) VAL=$&vh TD=$&tr7 RISE=1
meas tran dfrp1 TRIG v(xg1.p7) VAL=$&vh TD=$&tf7 FALL=1 TARG v(xg1.rpre) VAL=$&vh TD=$&tf7 FALL=1
meas tran drrs1 TRIG v(xg1.p0) VAL=$&vh TD=$&tr0 RISE=1 TARG v(xg1.rsh) VAL=$&vh TD=$&tr0 RISE=1
meas tran dfrs1 TRIG v(xg1.p0) VAL=$&vh TD=$&tf0 FALL=1 TARG v(xg1.rsh) VAL=$&vh TD=$&tf0 FALL=1
* code 2: lin, lpre, lsh, rin, rpre, rsh pass P3, P0, P1, P4, P1, P2
meas tran drl2 TRIG v(xg2.p3) VAL=$&vh TD=$&tr3 RISE=1 TARG v(xg2.lin) VAL=$&vh TD=$&tr3 RISE=1
meas tran dfl2 TRIG v(xg2.p3) VAL=$&vh TD=$&tf3 FALL=1 TARG v(xg2.lin) VAL=$&vh TD=$&tf3 FALL=1
meas tran drlp2 TRIG v(xg2.p0) VAL=$&vh TD=$&tr0 RISE=1 TARG v(xg2.lpre) VAL=$&vh TD=$&tr0 RISE=1
meas tran dflp2 TRIG v(xg2.p0) VAL=$&vh TD=$&tf0 FALL=1 TARG v(xg2.lpre) VAL=$&vh TD=$&tf0 FALL=1
meas tran drls2 TRIG v(xg2.p1) VAL=$&vh TD=$&tr1 RISE=1 TARG v(xg2.lsh) VAL=$&vh TD=$&tr1 RISE=1
meas tran dfls2 TRIG v(xg2.p1) VAL=$&vh TD=$&tf1 FALL=1 TARG v(xg2.lsh) VAL=$&vh TD=$&tf1 FALL=1
meas tran drr2 TRIG v(xg2.p4) VAL=$&vh TD=$&tr4 RISE=1 TARG v(xg2.rin) VAL=$&vh TD=$&tr4 RISE=1
meas tran dfr2 TRIG v(xg2.p4) VAL=$&vh TD=$&tf4 FALL=1 TARG v(xg2.rin) VAL=$&vh TD=$&tf4 FALL=1
meas tran drrp2 TRIG v(xg2.p1) VAL=$&vh TD=$&tr1 RISE=1 TARG v(xg2.rpre) VAL=$&vh TD=$&tr1 RISE=1
meas tran dfrp2 TRIG v(xg2.p1) VAL=$&vh TD=$&tf1 FALL=1 TARG v(xg2.rpre) VAL=$&vh TD=$&tf1 FALL=1
meas tran drrs2 TRIG v(xg2.p2) VAL=$&vh TD=$&tr2 RISE=1 TARG v(xg2.rsh) VAL=$&vh TD=$&tr2 RISE=1
meas tran dfrs2 TRIG v(xg2.p2) VAL=$&vh TD=$&tf2 FALL=1 TARG v(xg2.rsh) VAL=$&vh TD=$&tf2 FALL=1
* code 3: lin, lpre, lsh, rin, rpre, rsh pass P2, P7, P0, P3, P0, P1
meas tran drl3 TRIG v(xg3.p2) VAL=$&vh TD=$&tr2 RISE=1 TARG v(xg3.lin) VAL=$&vh TD=$&tr2 RISE=1
meas tran dfl3 TRIG v(xg3.p2) VAL=$&vh TD=$&tf2 FALL=1 TARG v(xg3.lin) VAL=$&vh TD=$&tf2 FALL=1
meas tran drlp3 TRIG v(xg3.p7) VAL=$&vh TD=$&tr7 RISE=1 TARG v(xg3.lpre) VAL=$&vh TD=$&tr7 RISE=1
meas tran dflp3 TRIG v(xg3.p7) VAL=$&vh TD=$&tf7 FALL=1 TARG v(xg3.lpre) VAL=$&vh TD=$&tf7 FALL=1
meas tran drls3 TRIG v(xg3.p0) VAL=$&vh TD=$&tr0 RISE=1 TARG v(xg3.lsh) VAL=$&vh TD=$&tr0 RISE=1
meas tran dfls3 TRIG v(xg3.p0) VAL=$&vh TD=$&tf0 FALL=1 TARG v(xg3.lsh) VAL=$&vh TD=$&tf0 FALL=1
meas tran drr3 TRIG v(xg3.p3) VAL=$&vh TD=$&tr3 RISE=1 TARG v(xg3.rin) VAL=$&vh TD=$&tr3 RISE=1
meas tran dfr3 TRIG v(xg3.p3) VAL=$&vh TD=$&tf3 FALL=1 TARG v(xg3.rin) VAL=$&vh TD=$&tf3 FALL=1
meas tran drrp3 TRIG v(xg3.p0) VAL=$&vh TD=$&tr0 RISE=1 TARG v(xg3.rpre) VAL=$&vh TD=$&tr0 RISE=1
meas tran dfrp3 TRIG v(xg3.p0) VAL=$&vh TD=$&tf0 FALL=1 TARG v(xg3.rpre) VAL=$&vh TD=$&tf0 FALL=1
meas tran drrs3 TRIG v(xg3.p1) VAL=$&vh TD=$&tr1 RISE=1 TARG v(xg3.rsh) VAL=$&vh TD=$&tr1 RISE=1
meas tran dfrs3 TRIG v(xg3.p1) VAL=$&vh TD=$&tf1 FALL=1 TARG v(xg3.rsh) VAL=$&vh TD=$&tf1 FALL=1
* code 4: lin, lpre, lsh, rin, rpre, rsh pass P7, P4, P5, P0, P5, P6
meas tran drl4 TRIG v(xg4.p7) VAL=$&vh TD=$&tr7 RISE=1 TARG v(xg4.lin) VAL=$&vh TD=$&tr7 RISE=1
meas tran dfl4 TRIG v(xg4.p7) VAL=$&vh TD=$&tf7 FALL=1 TARG v(xg4.lin) VAL=$&vh TD=$&tf7 FALL=1
meas tran drlp4 TRIG v(xg4.p4) VAL=$&vh TD=$&tr4 RISE=1 TARG v(xg4.lpre) VAL=$&vh TD=$&tr4 RISE=1
meas tran dflp4 TRIG v(xg4.p4) VAL=$&vh TD=$&tf4 FALL=1 TARG v(xg4.lpre) VAL=$&vh TD=$&tf4 FALL=1
meas tran drls4 TRIG v(xg4.p5) VAL=$&vh TD=$&tr5 RISE=1 TARG v(xg4.lsh) VAL=$&vh TD=$&tr5 RISE=1
meas tran dfls4 TRIG v(xg4.p5) VAL=$&vh TD=$&tf5 FALL=1 TARG v(xg4.lsh) VAL=$&vh TD=$&tf5 FALL=1
meas tran drr4 TRIG v(xg4.p0) VAL=$&vh TD=$&tr0 RISE=1 TARG v(xg4.rin) VAL=$&vh TD=$&tr0 RISE=1
meas tran dfr4 TRIG v(xg4.p0) VAL=$&vh TD=$&tf0 FALL=1 TARG v(xg4.rin) VAL=$&vh TD=$&tf0 FALL=1
meas tran drrp4 TRIG v(xg4.p5) VAL=$&vh TD=$&tr5 RISE=1 TARG v(xg4.rpre) VAL=$&vh TD=$&tr5 RISE=1
meas tran dfrp4 TRIG v(xg4.p5) VAL=$&vh TD=$&tf5 FALL=1 TARG v(xg4.rpre) VAL=$&vh TD=$&tf5 FALL=1
meas tran drrs4 TRIG v(xg4.p6) VAL=$&vh TD=$&tr6 RISE=1 TARG v(xg4.rsh) VAL=$&vh TD=$&tr6 RISE=1
meas tran dfrs4 TRIG v(xg4.p6) VAL=$&vh TD=$&tf6 FALL=1 TARG v(xg4.rsh) VAL=$&vh TD=$&tf6 FALL=1
* code 5: lin, lpre, lsh, rin, rpre, rsh pass P6, P3, P4, P7, P4, P5
meas tran drl5 TRIG v(xg5.p6) VAL=$&vh TD=$&tr6 RISE=1 TARG v(xg5.lin) VAL=$&vh TD=$&tr6 RISE=1
meas tran dfl5 TRIG v(xg5.p6) VAL=$&vh TD=$&tf6 FALL=1 TARG v(xg5.lin) VAL=$&vh TD=$&tf6 FALL=1
meas tran drlp5 TRIG v(xg5.p3) VAL=$&vh TD=$&tr3 RISE=1 TARG v(xg5.lpre) VAL=$&vh TD=$&tr3 RISE=1
meas tran dflp5 TRIG v(xg5.p3) VAL=$&vh TD=$&tf3 FALL=1 TARG v(xg5.lpre) VAL=$&vh TD=$&tf3 FALL=1
meas tran drls5 TRIG v(xg5.p4) VAL=$&vh TD=$&tr4 RISE=1 TARG v(xg5.lsh) VAL=$&vh TD=$&tr4 RISE=1
meas tran dfls5 TRIG v(xg5.p4) VAL=$&vh TD=$&tf4 FALL=1 TARG v(xg5.lsh) VAL=$&vh TD=$&tf4 FALL=1
meas tran drr5 TRIG v(xg5.p7) VAL=$&vh TD=$&tr7 RISE=1 TARG v(xg5.rin) VAL=$&vh TD=$&tr7 RISE=1
meas tran dfr5 TRIG v(xg5.p7) VAL=$&vh TD=$&tf7 FALL=1 TARG v(xg5.rin) VAL=$&vh TD=$&tf7 FALL=1
meas tran drrp5 TRIG v(xg5.p4) VAL=$&vh TD=$&tr4 RISE=1 TARG v(xg5.rpre) VAL=$&vh TD=$&tr4 RISE=1
meas tran dfrp5 TRIG v(xg5.p4) VAL=$&vh TD=$&tf4 FALL=1 TARG v(xg5.rpre) VAL=$&vh TD=$&tf4 FALL=1
meas tran drrs5 TRIG v(xg5.p5) VAL=$&vh TD=$&tr5 RISE=1 TARG v(xg5.rsh) VAL=$&vh TD=$&tr5 RISE=1
meas tran dfrs5 TRIG v(xg5.p5) VAL=$&vh TD=$&tf5 FALL=1 TARG v(xg5.rsh) VAL=$&vh TD=$&tf5 FALL=1
* code 6: lin, lpre, lsh, rin, rpre, rsh pass P4, P1, P2, P5, P2, P3
meas tran drl6 TRIG v(xg6.p4) VAL=$&vh TD=$&tr4 RISE=1 TARG v(xg6.lin) VAL=$&vh TD=$&tr4 RISE=1
meas tran dfl6 TRIG v(xg6.p4) VAL=$&vh TD=$&tf4 FALL=1 TARG v(xg6.lin) VAL=$&vh TD=$&tf4 FALL=1
meas tran drlp6 TRIG v(xg6.p1) VAL=$&vh TD=$&tr1 RISE=1 TARG v(xg6.lpre) VAL=$&vh TD=$&tr1 RISE=1
meas tran dflp6 TRIG v(xg6.p1) VAL=$&vh TD=$&tf1 FALL=1 TARG v(xg6.lpre) VAL=$&vh TD=$&tf1 FALL=1
meas tran drls6 TRIG v(xg6.p2) VAL=$&vh TD=$&tr2 RISE=1 TARG v(xg6.lsh) VAL=$&vh TD=$&tr2 RISE=1
meas tran dfls6 TRIG v(xg6.p2) VAL=$&vh TD=$&tf2 FALL=1 TARG v(xg6.lsh) VAL=$&vh TD=$&tf2 FALL=1
meas tran drr6 TRIG v(xg6.p5) VAL=$&vh TD=$&tr5 RISE=1 TARG v(xg6.rin) VAL=$&vh TD=$&tr5 RISE=1
meas tran dfr6 TRIG v(xg6.p5) VAL=$&vh TD=$&tf5 FALL=1 TARG v(xg6.rin) VAL=$&vh TD=$&tf5 FALL=1
meas tran drrp6 TRIG v(xg6.p2) VAL=$&vh TD=$&tr2 RISE=1 TARG v(xg6.rpre) VAL=$&vh TD=$&tr2 RISE=1
meas tran dfrp6 TRIG v(xg6.p2) VAL=$&vh TD=$&tf2 FALL=1 TARG v(xg6.rpre) VAL=$&vh TD=$&tf2 FALL=1
meas tran drrs6 TRIG v(xg6.p3) VAL=$&vh TD=$&tr3 RISE=1 TARG v(xg6.rsh) VAL=$&vh TD=$&tr3 RISE=1
meas tran dfrs6 TRIG v(xg6.p3) VAL=$&vh TD=$&tf3 FALL=1 TARG v(xg6.rsh) VAL=$&vh TD=$&tf3 FALL=1
* code 7: lin, lpre, lsh, rin, rpre, rsh pass P5, P2, P3, P6, P3, P4
meas tran drl7 TRIG v(xg7.p5) VAL=$&vh TD=$&tr5 RISE=1 TARG v(xg7.lin) VAL=$&vh TD=$&tr5 RISE=1
meas tran dfl7 TRIG v(xg7.p5) VAL=$&vh TD=$&tf5 FALL=1 TARG v(xg7.lin) VAL=$&vh TD=$&tf5 FALL=1
meas tran drlp7 TRIG v(xg7.p2) VAL=$&vh TD=$&tr2 RISE=1 TARG v(xg7.lpre) VAL=$&vh TD=$&tr2 RISE=1
meas tran dflp7 TRIG v(xg7.p2) VAL=$&vh TD=$&tf2 FALL=1 TARG v(xg7.lpre) VAL=$&vh TD=$&tf2 FALL=1
meas tran drls7 TRIG v(xg7.p3) VAL=$&vh TD=$&tr3 RISE=1 TARG v(xg7.lsh) VAL=$&vh TD=$&tr3 RISE=1
meas tran dfls7 TRIG v(xg7.p3) VAL=$&vh TD=$&tf3 FALL=1 TARG v(xg7.lsh) VAL=$&vh TD=$&tf3 FALL=1
meas tran drr7 TRIG v(xg7.p6) VAL=$&vh TD=$&tr6 RISE=1 TARG v(xg7.rin) VAL=$&vh TD=$&tr6 RISE=1
meas tran dfr7 TRIG v(xg7.p6) VAL=$&vh TD=$&tf6 FALL=1 TARG v(xg7.rin) VAL=$&vh TD=$&tf6 FALL=1
meas tran drrp7 TRIG v(xg7.p3) VAL=$&vh TD=$&tr3 RISE=1 TARG v(xg7.rpre) VAL=$&vh TD=$&tr3 RISE=1
meas tran dfrp7 TRIG v(xg7.p3) VAL=$&vh TD=$&tf3 FALL=1 TARG v(xg7.rpre) VAL=$&vh TD=$&tf3 FALL=1
meas tran drrs7 TRIG v(xg7.p4) VAL=$&vh TD=$&tr4 RISE=1 TARG v(xg7.rsh) VAL=$&vh TD=$&tr4 RISE=1
meas tran dfrs7 TRIG v(xg7.p4) VAL=$&vh TD=$&tf4 FALL=1 TARG v(xg7.rsh) VAL=$&vh TD=$&tf4 FALL=1

* decode: select bit at vdd/2 to the four enable lines that move, at vdd/2 and within 10% of the rail;
* power of each copy's decode and selectors over cycle 4; decode energy over T/4 from its select step
* code 0: from code 4, s2 changes at ts0
meas tran tsel0 WHEN v(xg0.s2)=$&vh CROSS=1
meas tran ton0 WHEN v(xg0.e0)=$&vh CROSS=1
meas tran tbon0 WHEN v(xg0.eb0)=$&vh CROSS=1
meas tran toff0 WHEN v(xg0.e4)=$&vh CROSS=1
meas tran tboff0 WHEN v(xg0.eb4)=$&vh CROSS=1
meas tran son0 WHEN v(xg0.e0)=$&v90 CROSS=1
meas tran sbon0 WHEN v(xg0.eb0)=$&v10 CROSS=1
meas tran soff0 WHEN v(xg0.e4)=$&v10 CROSS=1
meas tran sboff0 WHEN v(xg0.eb4)=$&v90 CROSS=1
meas tran imux0 AVG i(Vmux0) FROM=$&tp0 TO=$&tp1
meas tran idec0 AVG i(Vdec0) FROM=$&tp0 TO=$&tp1
meas tran qdec0 INTEG i(Vdec0) FROM=$&ts0 TO=$&te0
* code 1: from code 0, s0 changes at ts1
meas tran tsel1 WHEN v(xg1.s0)=$&vh CROSS=1
meas tran ton1 WHEN v(xg1.e1)=$&vh CROSS=1
meas tran tbon1 WHEN v(xg1.eb1)=$&vh CROSS=1
meas tran toff1 WHEN v(xg1.e0)=$&vh CROSS=1
meas tran tboff1 WHEN v(xg1.eb0)=$&vh CROSS=1
meas tran son1 WHEN v(xg1.e1)=$&v90 CROSS=1
meas tran sbon1 WHEN v(xg1.eb1)=$&v10 CROSS=1
meas tran soff1 WHEN v(xg1.e0)=$&v10 CROSS=1
meas tran sboff1 WHEN v(xg1.eb0)=$&v90 CROSS=1
meas tran imux1 AVG i(Vmux1) FROM=$&tp0 TO=$&tp1
meas tran idec1 AVG i(Vdec1) FROM=$&tp0 TO=$&tp1
meas tran qdec1 INTEG i(Vdec1) FROM=$&ts1 TO=$&te1
* code 2: from code 3, s0 changes at ts2
meas tran tsel2 WHEN v(xg2.s0)=$&vh CROSS=1
meas tran ton2 WHEN v(xg2.e2)=$&vh CROSS=1
meas tran tbon2 WHEN v(xg2.eb2)=$&vh CROSS=1
meas tran toff2 WHEN v(xg2.e3)=$&vh CROSS=1
meas tran tboff2 WHEN v(xg2.eb3)=$&vh CROSS=1
meas tran son2 WHEN v(xg2.e2)=$&v90 CROSS=1
meas tran sbon2 WHEN v(xg2.eb2)=$&v10 CROSS=1
meas tran soff2 WHEN v(xg2.e3)=$&v10 CROSS=1
meas tran sboff2 WHEN v(xg2.eb3)=$&v90 CROSS=1
meas tran imux2 AVG i(Vmux2) FROM=$&tp0 TO=$&tp1
meas tran idec2 AVG i(Vdec2) FROM=$&tp0 TO=$&tp1
meas tran qdec2 INTEG i(Vdec2) FROM=$&ts2 TO=$&te2
* code 3: from code 1, s1 changes at ts3
meas tran tsel3 WHEN v(xg3.s1)=$&vh CROSS=1
meas tran ton3 WHEN v(xg3.e3)=$&vh CROSS=1
meas tran tbon3 WHEN v(xg3.eb3)=$&vh CROSS=1
meas tran toff3 WHEN v(xg3.e1)=$&vh CROSS=1
meas tran tboff3 WHEN v(xg3.eb1)=$&vh CROSS=1
meas tran son3 WHEN v(xg3.e3)=$&v90 CROSS=1
meas tran sbon3 WHEN v(xg3.eb3)=$&v10 CROSS=1
meas tran soff3 WHEN v(xg3.e1)=$&v10 CROSS=1
meas tran sboff3 WHEN v(xg3.eb1)=$&v90 CROSS=1
meas tran imux3 AVG i(Vmux3) FROM=$&tp0 TO=$&tp1
meas tran idec3 AVG i(Vdec3) FROM=$&tp0 TO=$&tp1
meas tran qdec3 INTEG i(Vdec3) FROM=$&ts3 TO=$&te3
* code 4: from code 5, s0 changes at ts4
meas tran tsel4 WHEN v(xg4.s0)=$&vh CROSS=1
meas tran ton4 WHEN v(xg4.e4)=$&vh CROSS=1
meas tran tbon4 WHEN v(xg4.eb4)=$&vh CROSS=1
meas tran toff4 WHEN v(xg4.e5)=$&vh CROSS=1
meas tran tboff4 WHEN v(xg4.eb5)=$&vh CROSS=1
meas tran son4 WHEN v(xg4.e4)=$&v90 CROSS=1
meas tran sbon4 WHEN v(xg4.eb4)=$&v10 CROSS=1
meas tran soff4 WHEN v(xg4.e5)=$&v10 CROSS=1
meas tran sboff4 WHEN v(xg4.eb5)=$&v90 CROSS=1
meas tran imux4 AVG i(Vmux4) FROM=$&tp0 TO=$&tp1
meas tran idec4 AVG i(Vdec4) FROM=$&tp0 TO=$&tp1
meas tran qdec4 INTEG i(Vdec4) FROM=$&ts4 TO=$&te4
* code 5: from code 7, s1 changes at ts5
meas tran tsel5 WHEN v(xg5.s1)=$&vh CROSS=1
meas tran ton5 WHEN v(xg5.e5)=$&vh CROSS=1
meas tran tbon5 WHEN v(xg5.eb5)=$&vh CROSS=1
meas tran toff5 WHEN v(xg5.e7)=$&vh CROSS=1
meas tran tboff5 WHEN v(xg5.eb7)=$&vh CROSS=1
meas tran son5 WHEN v(xg5.e5)=$&v90 CROSS=1
meas tran sbon5 WHEN v(xg5.eb5)=$&v10 CROSS=1
meas tran soff5 WHEN v(xg5.e7)=$&v10 CROSS=1
meas tran sboff5 WHEN v(xg5.eb7)=$&v90 CROSS=1
meas tran imux5 AVG i(Vmux5) FROM=$&tp0 TO=$&tp1
meas tran idec5 AVG i(Vdec5) FROM=$&tp0 TO=$&tp1
meas tran qdec5 INTEG i(Vdec5) FROM=$&ts5 TO=$&te5
* code 6: from code 2, s2 changes at ts6
meas tran tsel6 WHEN v(xg6.s2)=$&vh CROSS=1
meas tran ton6 WHEN v(xg6.e6)=$&vh CROSS=1
meas tran tbon6 WHEN v(xg6.eb6)=$&vh CROSS=1
meas tran toff6 WHEN v(xg6.e2)=$&vh CROSS=1
meas tran tboff6 WHEN v(xg6.eb2)=$&vh CROSS=1
meas tran son6 WHEN v(xg6.e6)=$&v90 CROSS=1
meas tran sbon6 WHEN v(xg6.eb6)=$&v10 CROSS=1
meas tran soff6 WHEN v(xg6.e2)=$&v10 CROSS=1
meas tran sboff6 WHEN v(xg6.eb2)=$&v90 CROSS=1
meas tran imux6 AVG i(Vmux6) FROM=$&tp0 TO=$&tp1
meas tran idec6 AVG i(Vdec6) FROM=$&tp0 TO=$&tp1
meas tran qdec6 INTEG i(Vdec6) FROM=$&ts6 TO=$&te6
* code 7: from code 6, s0 changes at ts7
meas tran tsel7 WHEN v(xg7.s0)=$&vh CROSS=1
meas tran ton7 WHEN v(xg7.e7)=$&vh CROSS=1
meas tran tbon7 WHEN v(xg7.eb7)=$&vh CROSS=1
meas tran toff7 WHEN v(xg7.e6)=$&vh CROSS=1
meas tran tboff7 WHEN v(xg7.eb6)=$&vh CROSS=1
meas tran son7 WHEN v(xg7.e7)=$&v90 CROSS=1
meas tran sbon7 WHEN v(xg7.eb7)=$&v10 CROSS=1
meas tran soff7 WHEN v(xg7.e6)=$&v10 CROSS=1
meas tran sboff7 WHEN v(xg7.eb6)=$&v90 CROSS=1
meas tran imux7 AVG i(Vmux7) FROM=$&tp0 TO=$&tp1
meas tran idec7 AVG i(Vdec7) FROM=$&tp0 TO=$&tp1
meas tran qdec7 INTEG i(Vdec7) FROM=$&ts7 TO=$&te7

* figures only from measures that succeeded; a spread only when all its members were measured
let nr = 0
let nf = 0
let rmax = -1
let rmin = 1
let fmax = -1
let fmin = 1
foreach c 0 1 2 3 4 5 6 7
  if length(drl$c) > 0
    let f = 1e12*drl$c
    echo sel8_delay_p{$c}_ps = $&f
    let nr = nr + 1
    let rmax = max(rmax, drl$c)
    let rmin = min(rmin, drl$c)
  end
  if length(dfl$c) > 0
    let f = 1e12*dfl$c
    echo sel8_delay_fall_p{$c}_ps = $&f
    let nf = nf + 1
    let fmax = max(fmax, dfl$c)
    let fmin = min(fmin, dfl$c)
  end
end
if nr = 8
  let f = 1e12*(rmax - rmin)
  echo sel8_skew_ps = $&f
end
if nf = 8
  let f = 1e12*(fmax - fmin)
  echo sel8_skew_fall_ps = $&f
end
let nr = 0
let nf = 0
let rmax = -1
let rmin = 1
let fmax = -1
let fmin = 1
foreach n l lp ls r rp rs
  foreach c 0 1 2 3 4 5 6 7
    if length(dr$n$c) > 0
      let nr = nr + 1
      let rmax = max(rmax, dr$n$c)
      let rmin = min(rmin, dr$n$c)
    end
    if length(df$n$c) > 0
      let nf = nf + 1
      let fmax = max(fmax, df$n$c)
      let fmin = min(fmin, df$n$c)
    end
  end
end
if nr = 48
  let f = 1e12*(rmax - rmin)
  echo sel8_skew_all_ps = $&f
end
if nf = 48
  let f = 1e12*(fmax - fmin)
  echo sel8_skew_all_fall_ps = $&f
end
let np = 0
let psum = 0
let nd = 0
let dmax = -1
let dmin = 1
let smax = -1
let npd = 0
let pdsum = 0
let nq = 0
let qsum = 0
foreach c 0 1 2 3 4 5 6 7
  if length(imux$c) > 0
    let np = np + 1
    let psum = psum - imux$c*$&vddc/6
  end
  if length(idec$c) > 0
    let npd = npd + 1
    let pdsum = pdsum - idec$c*$&vddc
    if length(qdec$c) > 0
      let nq = nq + 1
      let qsum = qsum - (qdec$c - idec$c*(te$c - ts$c))*$&vddc
    end
  end
  if length(tsel$c) > 0
    foreach w ton tbon toff tboff
      if length($w$c) > 0
        let nd = nd + 1
        let dmax = max(dmax, $w$c - tsel$c)
        let dmin = min(dmin, $w$c - tsel$c)
      end
    end
    foreach w son sbon soff sboff
      if length($w$c) > 0
        let nd = nd + 1
        let smax = max(smax, $w$c - tsel$c)
      end
    end
  end
end
if np = 8
  let f = 1e6*psum/8
  echo sel8_power_uw = $&f
end
if nd = 64
  let f = 1e12*dmax
  echo seldec_delay_ps = $&f
  let f = 1e12*dmin
  echo seldec_delay_min_ps = $&f
  let f = 1e12*smax
  echo seldec_settle_ps = $&f
end
if npd = 8
  let f = 1e6*pdsum/8
  echo seldec_power_uw = $&f
end
if nq = 8
  let f = 1e15*qsum/8
  echo seldec_step_energy_fj = $&f
end
.endc
.end
