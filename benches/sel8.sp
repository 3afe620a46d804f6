* sel8 bench: eight ideal-edge phases k*T/8 apart (50 ps at 2.5 GHz), each through two inverters (real edges,
* a tap buffer stand-in), shared by eight copies of the selector, copy k held at select k (s = 4*s2 + 2*s1 + s0).
* Each phase net so carries eight selector inputs, the same load on every phase. Each copy has its own supply and
* drives 1 fF x cscale + cwire (the DTC's input). Prints the delay p<k> to out of copy k (rising and falling),
* sel8_skew_ps (max - min of the eight rising delays), sel8_skew_fall_ps, and the mean power of a copy.

.param per='1/fin'
.csparam vh='vdd/2'
.csparam vddc='vdd'
.csparam per='1/fin'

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

* two inverters per phase, 2/3 then 4/5 fins (a tap buffer stand-in)
Nda0 m0 src0 0 0 nmos_lvt l=21n nfin=2 nf=1
Ndb0 m0 src0 vdrv vdrv pmos_lvt l=21n nfin=3 nf=1
Ndc0 p0 m0 0 0 nmos_lvt l=21n nfin=4 nf=1
Ndd0 p0 m0 vdrv vdrv pmos_lvt l=21n nfin=5 nf=1
Cm0 m0 0 {cwire}
Cp0 p0 0 {cwire}
Nda1 m1 src1 0 0 nmos_lvt l=21n nfin=2 nf=1
Ndb1 m1 src1 vdrv vdrv pmos_lvt l=21n nfin=3 nf=1
Ndc1 p1 m1 0 0 nmos_lvt l=21n nfin=4 nf=1
Ndd1 p1 m1 vdrv vdrv pmos_lvt l=21n nfin=5 nf=1
Cm1 m1 0 {cwire}
Cp1 p1 0 {cwire}
Nda2 m2 src2 0 0 nmos_lvt l=21n nfin=2 nf=1
Ndb2 m2 src2 vdrv vdrv pmos_lvt l=21n nfin=3 nf=1
Ndc2 p2 m2 0 0 nmos_lvt l=21n nfin=4 nf=1
Ndd2 p2 m2 vdrv vdrv pmos_lvt l=21n nfin=5 nf=1
Cm2 m2 0 {cwire}
Cp2 p2 0 {cwire}
Nda3 m3 src3 0 0 nmos_lvt l=21n nfin=2 nf=1
Ndb3 m3 src3 vdrv vdrv pmos_lvt l=21n nfin=3 nf=1
Ndc3 p3 m3 0 0 nmos_lvt l=21n nfin=4 nf=1
Ndd3 p3 m3 vdrv vdrv pmos_lvt l=21n nfin=5 nf=1
Cm3 m3 0 {cwire}
Cp3 p3 0 {cwire}
Nda4 m4 src4 0 0 nmos_lvt l=21n nfin=2 nf=1
Ndb4 m4 src4 vdrv vdrv pmos_lvt l=21n nfin=3 nf=1
Ndc4 p4 m4 0 0 nmos_lvt l=21n nfin=4 nf=1
Ndd4 p4 m4 vdrv vdrv pmos_lvt l=21n nfin=5 nf=1
Cm4 m4 0 {cwire}
Cp4 p4 0 {cwire}
Nda5 m5 src5 0 0 nmos_lvt l=21n nfin=2 nf=1
Ndb5 m5 src5 vdrv vdrv pmos_lvt l=21n nfin=3 nf=1
Ndc5 p5 m5 0 0 nmos_lvt l=21n nfin=4 nf=1
Ndd5 p5 m5 vdrv vdrv pmos_lvt l=21n nfin=5 nf=1
Cm5 m5 0 {cwire}
Cp5 p5 0 {cwire}
Nda6 m6 src6 0 0 nmos_lvt l=21n nfin=2 nf=1
Ndb6 m6 src6 vdrv vdrv pmos_lvt l=21n nfin=3 nf=1
Ndc6 p6 m6 0 0 nmos_lvt l=21n nfin=4 nf=1
Ndd6 p6 m6 vdrv vdrv pmos_lvt l=21n nfin=5 nf=1
Cm6 m6 0 {cwire}
Cp6 p6 0 {cwire}
Nda7 m7 src7 0 0 nmos_lvt l=21n nfin=2 nf=1
Ndb7 m7 src7 vdrv vdrv pmos_lvt l=21n nfin=3 nf=1
Ndc7 p7 m7 0 0 nmos_lvt l=21n nfin=4 nf=1
Ndd7 p7 m7 vdrv vdrv pmos_lvt l=21n nfin=5 nf=1
Cm7 m7 0 {cwire}
Cp7 p7 0 {cwire}

* copy k selects p<k>
Vdd0 vdd0 0 {vdd}
X0 p0 p1 p2 p3 p4 p5 p6 p7 0 0 0 out0 vdd0 0 sel8
Cl0 out0 0 '1f*cscale'
Cw0 out0 0 {cwire}
Vdd1 vdd1 0 {vdd}
X1 p0 p1 p2 p3 p4 p5 p6 p7 vsel 0 0 out1 vdd1 0 sel8
Cl1 out1 0 '1f*cscale'
Cw1 out1 0 {cwire}
Vdd2 vdd2 0 {vdd}
X2 p0 p1 p2 p3 p4 p5 p6 p7 0 vsel 0 out2 vdd2 0 sel8
Cl2 out2 0 '1f*cscale'
Cw2 out2 0 {cwire}
Vdd3 vdd3 0 {vdd}
X3 p0 p1 p2 p3 p4 p5 p6 p7 vsel vsel 0 out3 vdd3 0 sel8
Cl3 out3 0 '1f*cscale'
Cw3 out3 0 {cwire}
Vdd4 vdd4 0 {vdd}
X4 p0 p1 p2 p3 p4 p5 p6 p7 0 0 vsel out4 vdd4 0 sel8
Cl4 out4 0 '1f*cscale'
Cw4 out4 0 {cwire}
Vdd5 vdd5 0 {vdd}
X5 p0 p1 p2 p3 p4 p5 p6 p7 vsel 0 vsel out5 vdd5 0 sel8
Cl5 out5 0 '1f*cscale'
Cw5 out5 0 {cwire}
Vdd6 vdd6 0 {vdd}
X6 p0 p1 p2 p3 p4 p5 p6 p7 0 vsel vsel out6 vdd6 0 sel8
Cl6 out6 0 '1f*cscale'
Cw6 out6 0 {cwire}
Vdd7 vdd7 0 {vdd}
X7 p0 p1 p2 p3 p4 p5 p6 p7 vsel vsel vsel out7 vdd7 0 sel8
Cl7 out7 0 '1f*cscale'
Cw7 out7 0 {cwire}

* at ff (-40 C) the floating nodes of off stacks (tristate data nodes, NOR3 stacks) leave the operating point
* singular (gmin does not reach the OSDI devices): 10 Gohm to ground on every node, 1.5 us with cwire, no effect at 2.5 GHz
.option rshunt=1e10
.option method=trap
.tran 1p '100p+2.75*per'

.control
set num_threads=1
run
* second rising and falling edge of each phase (one cycle of settling); power over cycle 2
let t0 = 100p + $&per
let t1 = t0 + $&per
meas tran dr0 TRIG v(p0) VAL=$&vh RISE=2 TARG v(out0) VAL=$&vh RISE=2
meas tran df0 TRIG v(p0) VAL=$&vh FALL=2 TARG v(out0) VAL=$&vh FALL=2
meas tran ia0 AVG i(Vdd0) FROM=$&t0 TO=$&t1
meas tran dr1 TRIG v(p1) VAL=$&vh RISE=2 TARG v(out1) VAL=$&vh RISE=2
meas tran df1 TRIG v(p1) VAL=$&vh FALL=2 TARG v(out1) VAL=$&vh FALL=2
meas tran ia1 AVG i(Vdd1) FROM=$&t0 TO=$&t1
meas tran dr2 TRIG v(p2) VAL=$&vh RISE=2 TARG v(out2) VAL=$&vh RISE=2
meas tran df2 TRIG v(p2) VAL=$&vh FALL=2 TARG v(out2) VAL=$&vh FALL=2
meas tran ia2 AVG i(Vdd2) FROM=$&t0 TO=$&t1
meas tran dr3 TRIG v(p3) VAL=$&vh RISE=2 TARG v(out3) VAL=$&vh RISE=2
meas tran df3 TRIG v(p3) VAL=$&vh FALL=2 TARG v(out3) VAL=$&vh FALL=2
meas tran ia3 AVG i(Vdd3) FROM=$&t0 TO=$&t1
meas tran dr4 TRIG v(p4) VAL=$&vh RISE=2 TARG v(out4) VAL=$&vh RISE=2
meas tran df4 TRIG v(p4) VAL=$&vh FALL=2 TARG v(out4) VAL=$&vh FALL=2
meas tran ia4 AVG i(Vdd4) FROM=$&t0 TO=$&t1
meas tran dr5 TRIG v(p5) VAL=$&vh RISE=2 TARG v(out5) VAL=$&vh RISE=2
meas tran df5 TRIG v(p5) VAL=$&vh FALL=2 TARG v(out5) VAL=$&vh FALL=2
meas tran ia5 AVG i(Vdd5) FROM=$&t0 TO=$&t1
meas tran dr6 TRIG v(p6) VAL=$&vh RISE=2 TARG v(out6) VAL=$&vh RISE=2
meas tran df6 TRIG v(p6) VAL=$&vh FALL=2 TARG v(out6) VAL=$&vh FALL=2
meas tran ia6 AVG i(Vdd6) FROM=$&t0 TO=$&t1
meas tran dr7 TRIG v(p7) VAL=$&vh RISE=2 TARG v(out7) VAL=$&vh RISE=2
meas tran df7 TRIG v(p7) VAL=$&vh FALL=2 TARG v(out7) VAL=$&vh FALL=2
meas tran ia7 AVG i(Vdd7) FROM=$&t0 TO=$&t1

* figures only from measures that succeeded; the skew only when all eight were measured
let nr = 0
let nf = 0
let np = 0
let rmax = -1
let rmin = 1
let fmax = -1
let fmin = 1
let psum = 0
if length(dr0) > 0
  let f = 1e12*dr0
  echo sel8_delay_p0_ps = $&f
  let nr = nr + 1
  let rmax = max(rmax, dr0)
  let rmin = min(rmin, dr0)
end
if length(df0) > 0
  let f = 1e12*df0
  echo sel8_delay_fall_p0_ps = $&f
  let nf = nf + 1
  let fmax = max(fmax, df0)
  let fmin = min(fmin, df0)
end
if length(ia0) > 0
  let np = np + 1
  let psum = psum - ia0*$&vddc
end
if length(dr1) > 0
  let f = 1e12*dr1
  echo sel8_delay_p1_ps = $&f
  let nr = nr + 1
  let rmax = max(rmax, dr1)
  let rmin = min(rmin, dr1)
end
if length(df1) > 0
  let f = 1e12*df1
  echo sel8_delay_fall_p1_ps = $&f
  let nf = nf + 1
  let fmax = max(fmax, df1)
  let fmin = min(fmin, df1)
end
if length(ia1) > 0
  let np = np + 1
  let psum = psum - ia1*$&vddc
end
if length(dr2) > 0
  let f = 1e12*dr2
  echo sel8_delay_p2_ps = $&f
  let nr = nr + 1
  let rmax = max(rmax, dr2)
  let rmin = min(rmin, dr2)
end
if length(df2) > 0
  let f = 1e12*df2
  echo sel8_delay_fall_p2_ps = $&f
  let nf = nf + 1
  let fmax = max(fmax, df2)
  let fmin = min(fmin, df2)
end
if length(ia2) > 0
  let np = np + 1
  let psum = psum - ia2*$&vddc
end
if length(dr3) > 0
  let f = 1e12*dr3
  echo sel8_delay_p3_ps = $&f
  let nr = nr + 1
  let rmax = max(rmax, dr3)
  let rmin = min(rmin, dr3)
end
if length(df3) > 0
  let f = 1e12*df3
  echo sel8_delay_fall_p3_ps = $&f
  let nf = nf + 1
  let fmax = max(fmax, df3)
  let fmin = min(fmin, df3)
end
if length(ia3) > 0
  let np = np + 1
  let psum = psum - ia3*$&vddc
end
if length(dr4) > 0
  let f = 1e12*dr4
  echo sel8_delay_p4_ps = $&f
  let nr = nr + 1
  let rmax = max(rmax, dr4)
  let rmin = min(rmin, dr4)
end
if length(df4) > 0
  let f = 1e12*df4
  echo sel8_delay_fall_p4_ps = $&f
  let nf = nf + 1
  let fmax = max(fmax, df4)
  let fmin = min(fmin, df4)
end
if length(ia4) > 0
  let np = np + 1
  let psum = psum - ia4*$&vddc
end
if length(dr5) > 0
  let f = 1e12*dr5
  echo sel8_delay_p5_ps = $&f
  let nr = nr + 1
  let rmax = max(rmax, dr5)
  let rmin = min(rmin, dr5)
end
if length(df5) > 0
  let f = 1e12*df5
  echo sel8_delay_fall_p5_ps = $&f
  let nf = nf + 1
  let fmax = max(fmax, df5)
  let fmin = min(fmin, df5)
end
if length(ia5) > 0
  let np = np + 1
  let psum = psum - ia5*$&vddc
end
if length(dr6) > 0
  let f = 1e12*dr6
  echo sel8_delay_p6_ps = $&f
  let nr = nr + 1
  let rmax = max(rmax, dr6)
  let rmin = min(rmin, dr6)
end
if length(df6) > 0
  let f = 1e12*df6
  echo sel8_delay_fall_p6_ps = $&f
  let nf = nf + 1
  let fmax = max(fmax, df6)
  let fmin = min(fmin, df6)
end
if length(ia6) > 0
  let np = np + 1
  let psum = psum - ia6*$&vddc
end
if length(dr7) > 0
  let f = 1e12*dr7
  echo sel8_delay_p7_ps = $&f
  let nr = nr + 1
  let rmax = max(rmax, dr7)
  let rmin = min(rmin, dr7)
end
if length(df7) > 0
  let f = 1e12*df7
  echo sel8_delay_fall_p7_ps = $&f
  let nf = nf + 1
  let fmax = max(fmax, df7)
  let fmin = min(fmin, df7)
end
if length(ia7) > 0
  let np = np + 1
  let psum = psum - ia7*$&vddc
end
if nr = 8
  let f = 1e12*(rmax - rmin)
  echo sel8_skew_ps = $&f
end
if nf = 8
  let f = 1e12*(fmax - fmin)
  echo sel8_skew_fall_ps = $&f
end
if np = 8
  let f = 1e6*psum/8
  echo sel8_power_uw = $&f
end
.endc
.end
