* arb bench: the decision for dt = t(a) - t(b) = -2, -1, -0.5, +0.5, +1, +2 ps (q = 1 when a is first,
* dt < 0), the a-to-q and b-to-q delays, and the offset: the dt at which q flips, by bisection.
* a is a clock at fin with 20 ps edges (the lane and replica buffers' edges); b carries one edge a cycle,
* dt by cycle k = 0..6: +20 (b first, sets q = 0), -2, +2, -1, +1, -0.5, +0.5; q is read at t_k + 0.9 T.
* Both inputs return low each cycle. The supply ramps in 50 ps and the run starts from zero (uic).
.option method=trap
.param dt0=0
.csparam vh='vdd/2'
.csparam tper='1/fin'
vdd vdd 0 pwl(0 0 50p {vdd})
va a 0 pulse(0 {vdd} 190p 20p 20p '0.5/fin-20p' '1/fin')
vb b 0 pwl(
+ 0 0 '200p+0/fin-(20p)-10p' 0 '200p+0/fin-(20p)+10p' {vdd} '200p+0/fin-(20p)+0.5/fin-10p' {vdd}
+ '200p+0/fin-(20p)+0.5/fin+10p' 0 '200p+1/fin-(-2p)-10p' 0 '200p+1/fin-(-2p)+10p' {vdd} '200p+1/fin-(-2p)+0.5/fin-10p' {vdd}
+ '200p+1/fin-(-2p)+0.5/fin+10p' 0 '200p+2/fin-(2p)-10p' 0 '200p+2/fin-(2p)+10p' {vdd} '200p+2/fin-(2p)+0.5/fin-10p' {vdd}
+ '200p+2/fin-(2p)+0.5/fin+10p' 0 '200p+3/fin-(-1p)-10p' 0 '200p+3/fin-(-1p)+10p' {vdd} '200p+3/fin-(-1p)+0.5/fin-10p' {vdd}
+ '200p+3/fin-(-1p)+0.5/fin+10p' 0 '200p+4/fin-(1p)-10p' 0 '200p+4/fin-(1p)+10p' {vdd} '200p+4/fin-(1p)+0.5/fin-10p' {vdd}
+ '200p+4/fin-(1p)+0.5/fin+10p' 0 '200p+5/fin-(-0.5p)-10p' 0 '200p+5/fin-(-0.5p)+10p' {vdd} '200p+5/fin-(-0.5p)+0.5/fin-10p' {vdd}
+ '200p+5/fin-(-0.5p)+0.5/fin+10p' 0 '200p+6/fin-(0.5p)-10p' 0 '200p+6/fin-(0.5p)+10p' {vdd} '200p+6/fin-(0.5p)+0.5/fin-10p' {vdd}
+ '200p+6/fin-(0.5p)+0.5/fin+10p' 0)
X1 a b q vdd 0 arb
Cq q 0 {1f*cscale}
* offset search: a second arbiter on its own inputs: cycle 0 sets q2 = 0 (b first by 20 ps),
* cycle 1 races a2 and b2 with t(a2) - t(b2) = dt0
va2 a2 0 pulse(0 {vdd} 190p 20p 20p '0.5/fin-20p' '1/fin')
vb2 b2 0 pwl(0 0 '200p-20p-10p' 0 '200p-20p+10p' {vdd} '200p-20p+0.5/fin-10p' {vdd} '200p-20p+0.5/fin+10p' 0
+ '200p+1/fin-dt0-10p' 0 '200p+1/fin-dt0+10p' {vdd} '200p+1/fin-dt0+0.5/fin-10p' {vdd} '200p+1/fin-dt0+0.5/fin+10p' 0)
X2 a2 b2 q2 vdd 0 arb
Cq2 q2 0 {1f*cscale}
.tran 0.1p '200p+7/fin' 0 0.1p uic
.control
run
let vhh = $&vh
let tp = $&tper
set vhs = "$&vhh"
* decisions: q at t_k + 0.9 T must be 1 for dt < 0 and 0 for dt > 0
let want = 0*vector(7)
let want[1] = 1
let want[3] = 1
let want[5] = 1
let got = 0*vector(7)
let k = 0
while k lt 7
  let tr = 200e-12 + (k + 0.9)*tp
  meas tran vq find v(q) at=$&tr
  let got[k] = vq gt vhh
  let k = k + 1
end
let x = got[1]
echo "q_dt_m2 = $&x"
let x = got[3]
echo "q_dt_m1 = $&x"
let x = got[5]
echo "q_dt_m0p5 = $&x"
let x = got[6]
echo "q_dt_p0p5 = $&x"
let x = got[4]
echo "q_dt_p1 = $&x"
let x = got[2]
echo "q_dt_p2 = $&x"
let ok = 1
let k = 1
while k lt 7
  if got[k] ne want[k]
    let ok = 0
  end
  let k = k + 1
end
echo "arb_decisions_ok = $&ok"
* delays: cycle 1 (a first by 2 ps): a to q rising; cycle 2 (b first by 2 ps): b to q falling
if (got[0] eq 0) and (got[1] eq 1) and (got[2] eq 0)
  let t1 = 200e-12 + tp - 60e-12
  let t2 = 200e-12 + 2*tp - 60e-12
  meas tran da trig v(a) val=$&vhh rise=1 td=$&t1 targ v(q) val=$&vhh rise=1 td=$&t1
  meas tran db trig v(b) val=$&vhh rise=1 td=$&t2 targ v(q) val=$&vhh fall=1 td=$&t2
  let x = da*1e12
  echo "delay_aq_ps = $&x"
  let x = db*1e12
  echo "delay_bq_ps = $&x"
end
* offset: q2 after cycle 1 (read at 200 ps + 1.9 T) against dt0, bisection from -2 to +2 ps in 8 steps (16 fs); max step 0.1 ps
* (a 0.2 ps max step aborted on a breakpoint at some dt0: timestep too small at a source edge)
* (q2 = 1 at dt0 = -2 ps, 0 at +2 ps); the midpoint of the last bracket is the offset
let t2r = 200e-12 + 1.9*tp
set t2r = "$&t2r"
set lo = -2e-12
set hi = 2e-12
let a2 = 0
alterparam dt0 = 2e-12
reset
tran 0.2p 1n 0 0.1p uic
meas tran a2 find v(q2) at=$t2r
alterparam dt0 = -2e-12
reset
tran 0.2p 1n 0 0.1p uic
let a3 = 0
meas tran a3 find v(q2) at=$t2r
if (a3 gt $vhs) and (a2 lt $vhs)
  repeat 8
    let m = ($lo + $hi)/2
    set m = "$&m"
    alterparam dt0 = $m
    reset
    tran 0.2p 1n 0 0.1p uic
    let v2 = 0
    meas tran v2 find v(q2) at=$t2r
    if v2 gt $vhs
      set lo = "$m"
    else
      set hi = "$m"
    end
  end
  let x = ($lo + $hi)/2*1e12
  echo "offset_ps = $&x"
end
.endc
.end
