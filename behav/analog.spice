* Behavioural stand-ins of pohtap's analog leaves, with the leaves' names and ports.
* Used to close the loop before the transistor cells were swapped in, one at a time; kept for the loop's
* bring-up and for isolating a block: a deck includes this file in place of build/netlist/<cell>.spice.
* A logic edge: a smooth comparator (tanh) into an RC of 5 ps.

* receiver: full-swing ck from the differential crossing
.subckt rx ckp ckn ck vdd vss
B1 x vss V = 'v(vdd)*0.5*(1 + tanh(40*(v(ckp) - v(ckn))))'
R1 x ck 5k
C1 ck vss 1f
.ends

* bias: vbn follows vctrl, vbp mirrors it from vdd; ibn a fixed reference
.subckt bias vctrl ibn vbn vbp vdd vss
E1 vbn vss vctrl vss 1
E2 vbp vss vol='v(vdd) - v(vctrl)'
V3 ibn vss 0.3
.ends

* one delay stage: two starved inverters, each a slew-limited current I into C (half delay about
* C*vdd/2/I); I = 20u*(1 + 3*(vbn - 0.35)) / (1 + 0.12*band): bands slow it, vbn speeds it
.subckt vcdl_stage in out vbn vbp b0 b1 b2 vdd vss
.param c0 = 1.3f
Bi ieff vss V = '20u*(1 + 3*(v(vbn) - 0.35))/(1 + 0.12*((v(b0)>v(vdd)/2) + 2*(v(b1)>v(vdd)/2) + 4*(v(b2)>v(vdd)/2)))'
B1 vss x I = 'v(ieff)*tanh((v(vdd)*(v(in) < v(vdd)/2) - v(x))/0.02)'
Cx x vss 'c0'
B2 vss y I = 'v(ieff)*tanh((v(vdd)*(v(x) < v(vdd)/2) - v(y))/0.02)'
Cy y vss 'c0'
B3 o vss V = 'v(vdd)*0.5*(1 + tanh(40*(v(y) - v(vdd)/2)))'
R3 o out 1k
C3 out vss 1f
.ends

* tap buffer: 10 ps, non-inverting
.subckt tapbuf in out vdd vss
B1 x vss V = 'v(vdd)*0.5*(1 + tanh(40*(v(in) - v(vdd)/2)))'
R1 x out 5k
C1 out vss 1f
.ends

* charge pump: Icp = 80 uA steered into the 0.4 pF loop capacitor; force switches to fixed points
.subckt cp up upb dn dnb en ffast fslow ibn vctrl vdd vss
.param icp = 80u
B1 vss vctrl I = 'icp*(v(en) > v(vdd)/2)*((v(up) > v(vdd)/2) - (v(dn) > v(vdd)/2))'
C1 vctrl vss '0.4p*cscale'
Sf vctrl vfast ffast vss swf
Ss vctrl vslow fslow vss swf
Vf vfast vss 0.44
Vs vslow vss 0.26
.model swf sw(vt=0.35 vh=0.05 ron=2k roff=1e12)
.ends

* 8:1 selector (the mux alone): the input whose enable e<k> is high to out
.subckt sel8 p0 p1 p2 p3 p4 p5 p6 p7 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 out vdd vss
B1 x vss V = 'v(e0)>v(vdd)/2 ? v(p0) : v(e1)>v(vdd)/2 ? v(p1) : v(e2)>v(vdd)/2 ? v(p2) : v(e3)>v(vdd)/2 ? v(p3) : v(e4)>v(vdd)/2 ? v(p4) : v(e5)>v(vdd)/2 ? v(p5) : v(e6)>v(vdd)/2 ? v(p6) : v(p7)'
R1 x out 5k
C1 out vss 1f
.ends

* select decode, shared by a lane's selectors: e<k> high, eb<k> low for k = 4*s2 + 2*s1 + s0
.subckt seldec s0 s1 s2 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 vdd vss
Bs k vss V = '(v(s0)>v(vdd)/2) + 2*(v(s1)>v(vdd)/2) + 4*(v(s2)>v(vdd)/2)'
B0 x0 vss V = 'v(vdd)*(abs(v(k) - 0) < 0.5)'
B1 x1 vss V = 'v(vdd)*(abs(v(k) - 1) < 0.5)'
B2 x2 vss V = 'v(vdd)*(abs(v(k) - 2) < 0.5)'
B3 x3 vss V = 'v(vdd)*(abs(v(k) - 3) < 0.5)'
B4 x4 vss V = 'v(vdd)*(abs(v(k) - 4) < 0.5)'
B5 x5 vss V = 'v(vdd)*(abs(v(k) - 5) < 0.5)'
B6 x6 vss V = 'v(vdd)*(abs(v(k) - 6) < 0.5)'
B7 x7 vss V = 'v(vdd)*(abs(v(k) - 7) < 0.5)'
Bb0 y0 vss V = 'v(vdd) - v(x0)'
Bb1 y1 vss V = 'v(vdd) - v(x1)'
Bb2 y2 vss V = 'v(vdd) - v(x2)'
Bb3 y3 vss V = 'v(vdd) - v(x3)'
Bb4 y4 vss V = 'v(vdd) - v(x4)'
Bb5 y5 vss V = 'v(vdd) - v(x5)'
Bb6 y6 vss V = 'v(vdd) - v(x6)'
Bb7 y7 vss V = 'v(vdd) - v(x7)'
R0 x0 e0 5k
R1 x1 e1 5k
R2 x2 e2 5k
R3 x3 e3 5k
R4 x4 e4 5k
R5 x5 e5 5k
R6 x6 e6 5k
R7 x7 e7 5k
Rb0 y0 eb0 5k
Rb1 y1 eb1 5k
Rb2 y2 eb2 5k
Rb3 y3 eb3 5k
Rb4 y4 eb4 5k
Rb5 y5 eb5 5k
Rb6 y6 eb6 5k
Rb7 y7 eb7 5k
C0 e0 vss 1f
C1 e1 vss 1f
C2 e2 vss 1f
C3 e3 vss 1f
C4 e4 vss 1f
C5 e5 vss 1f
C6 e6 vss 1f
C7 e7 vss 1f
Cb0 eb0 vss 1f
Cb1 eb1 vss 1f
Cb2 eb2 vss 1f
Cb3 eb3 vss 1f
Cb4 eb4 vss 1f
Cb5 eb5 vss 1f
Cb6 eb6 vss 1f
Cb7 eb7 vss 1f
.ends

* DTC: a fixed 40 ps plus code x 1.5625 ps would need a delay element; the stand-in passes the
* selected edge through a comparator (no code dependence): the loop does not see the rotator.
.subckt dtc in tpre tsh d0 d1 d2 d3 d4 dcal t0 t1 t2 t3 t4 t5 vbn b0 b1 b2 out vdd vss
B1 x vss V = 'v(vdd)*0.5*(1 + tanh(40*(v(in) - v(vdd)/2)))'
R1 x out 5k
C1 out vss 1f
.ends

* lane buffer
.subckt obuf in out vdd vss
B1 x vss V = 'v(vdd)*0.5*(1 + tanh(40*(v(in) - v(vdd)/2)))'
R1 x out 500
C1 out vss 1f
.ends

* arbiter: the stand-in holds q low (calibration does not run in the loop deck)
.subckt arb a b q vdd vss
R1 q vss 1k
.ends
