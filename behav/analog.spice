* Behavioural stand-ins of pohtap's analog leaves, with the leaves' names and ports.
* Used to close the loop before the transistor cells (issue 2, step 4); kept for the loop's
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

* 8:1 selector: p<4*s2+2*s1+s0> to out
.subckt sel8 p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 out vdd vss
Bs k vss V = '(v(s0)>v(vdd)/2) + 2*(v(s1)>v(vdd)/2) + 4*(v(s2)>v(vdd)/2)'
B1 x vss V = 'v(k)<0.5 ? v(p0) : v(k)<1.5 ? v(p1) : v(k)<2.5 ? v(p2) : v(k)<3.5 ? v(p3) : v(k)<4.5 ? v(p4) : v(k)<5.5 ? v(p5) : v(k)<6.5 ? v(p6) : v(p7)'
R1 x out 5k
C1 out vss 1f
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
