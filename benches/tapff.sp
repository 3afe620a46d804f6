* tapff bench: clock-to-q (q rising and falling) at 50 ps setup, setup time (clk-to-q +10%),
* d and clk input capacitance (estimate: charge over a ramp), and power as a tap sampler at fin.
* Sources are ideal with 20 ps edges (a tap buffer's edge); q carries a logic input (1 fF) and wire.
.option method=trap
.param ts=50p
.csparam vh='vdd/2'
.csparam tper='1/fin'
vdd vdd 0 {vdd}
* clk: rising 50% crossings at 110 ps + n/fin
vclk clk 0 pulse(0 {vdd} 100p 20p 20p '0.5/fin-20p' '1/fin')
* d: up ts before clk edge 3 (q rises), down ts before clk edge 5 (q falls); 50% at the named time
vd d 0 pwl(0 0 '110p+2/fin-ts-10p' 0 '110p+2/fin-ts+10p' {vdd} '110p+4/fin-ts-10p' {vdd} '110p+4/fin-ts+10p' 0)
X1 d clk q vdd 0 tapff
Cq q 0 {1f*cscale}
* power: a second flop on its own supply, used as a tap sampler in lock: d a clock at fin,
* clk the same clock T/16 later (P4 sampled by P4 + T/16), so q holds 1 while d and clk run
vddp vddp 0 {vdd}
vclkp clkp 0 pulse(0 {vdd} '0.0625/fin' 20p 20p '0.5/fin-20p' '1/fin')
vdp dp 0 pulse(0 {vdd} 0 20p 20p '0.5/fin-20p' '1/fin')
X2 dp clkp qp vddp 0 tapff
Cqp qp 0 {1f*cscale}
* hold: a third flop at the slowest input period (2.0 GHz, 500 ps), sampling d while it is low
* (clk T/2 + T/16 after d's rise: P0 sampled by P4 + T/16), so q holds 0 through every cycle
vclkh clkh 0 pulse(0 {vdd} 281p 20p 20p 230p 500p)
vdh dh 0 pulse(0 {vdd} 0 20p 20p 230p 500p)
X3 dh clkh qh vdd 0 tapff
Cqh qh 0 {1f*cscale}
* power-up state: with clk low, qb (y high, clk low) and s3 (y high, clk low) are held by nothing but leakage,
* which at ss, -40 C no longer defines them (the operating point fails); each flop starts as after capturing
* d = 0 (q low), so the first clk edge (cin_clk_ff) meets a real state, not a leakage balance near mid-rail
.ic v(x1.qb)={vdd} v(x1.s3)=0
.ic v(x2.qb)={vdd} v(x2.s3)=0
.ic v(x3.qb)={vdd} v(x3.s3)=0
.tran 0.5p '110p+6/fin+0.4n' 0 0.5p
.control
let vhh = $&vh
let tp = $&tper
run
let cqr = -1
let cqf = -1
let qd = 0
let qc = 0
let ip = 0
* q's power-up state is arbitrary: read q's edges only after the edge that precedes each test
let td3 = 110e-12 + 1.5*tp
let td5 = 110e-12 + 3.5*tp
meas tran cqr trig v(clk) val=$&vhh rise=3 targ v(q) val=$&vhh rise=1 td=$&td3
meas tran cqf trig v(clk) val=$&vhh rise=5 targ v(q) val=$&vhh fall=1 td=$&td5
* charge drawn by d's and clk's rising ramps (d rises ts before edge 3; clk's first edge)
let t3 = 110e-12 + 2*tp
let q1 = t3 - 80e-12
let q2 = t3 - 20e-12
meas tran qd integ i(vd) from=$&q1 to=$&q2
meas tran qc integ i(vclk) from=90e-12 to=150e-12
* power over the last 4 periods (after start-up)
let pfrom = 110e-12 + 2*tp
let pto = 110e-12 + 6*tp
meas tran ip avg i(vddp) from=$&pfrom to=$&pto
let hmin = 0
let hmax = 1
meas tran hmin min v(qp) from=$&pfrom to=$&pto
meas tran hmax max v(qh) from=1e-9 to=3e-9
if (hmin gt 1.8*vhh) and (hmax lt 0.2*vhh)
  echo "hold_ok = 1"
else
  echo "hold_ok = 0"
end
let ref_ok = 0
if (cqr > 0) & (cqf > 0)
  let ref_ok = 1
  let x = cqr*1e12
  echo "cq_rise_ps = $&x"
  let x = cqf*1e12
  echo "cq_fall_ps = $&x"
end
if qd < 0
  let x = -qd/(2*vhh)*1e15
  echo "cin_d_ff = $&x"
end
if qc < 0
  let x = -qc/(2*vhh)*1e15
  echo "cin_clk_ff = $&x"
end
if ip < 0
  let x = -ip*2*vhh*1e6
  echo "power_uw = $&x"
end
* setup: bisection on ts for each data edge, between 50 ps (reference) and -30 ps, to the ts at
* which clk-to-q reaches 1.1 x its 50 ps value: q read at (clk edge + 1.1 x clk-to-q) must have
* crossed vdd/2 (a find at a fixed time cannot fail, so no run is voided by a missing edge)
if ref_ok = 1
  let tr = 110e-12 + 2*tp + 1.1*cqr
  let tf = 110e-12 + 4*tp + 1.1*cqf
  set tr = "$&tr"
  set tf = "$&tf"
  set vhs = "$&vhh"
  set e = 0
  repeat 2
    set good = 50e-12
    set bad = -30e-12
    repeat 7
      let mid = ($good + $bad)/2
      set mid = "$&mid"
      alterparam ts = $mid
      reset
      run
      let ok = 0
      if $e = 0
        meas tran vq find v(q) at=$tr
        let ok = vq gt $vhs
      else
        meas tran vq find v(q) at=$tf
        let ok = vq lt $vhs
      end
      if ok
        set good = "$mid"
      else
        set bad = "$mid"
      end
    end
    let x = $good*1e12
    if $e = 0
      echo "setup_rise_ps = $&x"
    else
      echo "setup_fall_ps = $&x"
    end
    set e = 1
  end
end
.endc
.end
