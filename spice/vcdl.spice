* vcdl: the delay line, the level above vcdl_stage and tapbuf (hand-written SPICE; the leaves come from signoff)
* A dummy stage drives n0 from `in`, so stage 1 sees the same edge as stages 2..8; stages 1..8 take n0..n7 to
* n1..n8; a dummy stage loads n8 as stage 9 would. Each of n0..n8 carries one tap buffer as a side branch, so
* every node has the same load and P0 has no buffer in the signal path (F8). Every net of this level carries
* {cwire} to ground. Taps p0..p8 are rising-edge copies of `in` (non-inverting stages).
.subckt vcdl in vbn vbp b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 vdd vss
Xd0 in n0 vbn vbp b0 b1 b2 vdd vss vcdl_stage
X1 n0 n1 vbn vbp b0 b1 b2 vdd vss vcdl_stage
X2 n1 n2 vbn vbp b0 b1 b2 vdd vss vcdl_stage
X3 n2 n3 vbn vbp b0 b1 b2 vdd vss vcdl_stage
X4 n3 n4 vbn vbp b0 b1 b2 vdd vss vcdl_stage
X5 n4 n5 vbn vbp b0 b1 b2 vdd vss vcdl_stage
X6 n5 n6 vbn vbp b0 b1 b2 vdd vss vcdl_stage
X7 n6 n7 vbn vbp b0 b1 b2 vdd vss vcdl_stage
X8 n7 n8 vbn vbp b0 b1 b2 vdd vss vcdl_stage
Xd9 n8 n9 vbn vbp b0 b1 b2 vdd vss vcdl_stage
Xt0 n0 p0 vdd vss tapbuf
Xt1 n1 p1 vdd vss tapbuf
Xt2 n2 p2 vdd vss tapbuf
Xt3 n3 p3 vdd vss tapbuf
Xt4 n4 p4 vdd vss tapbuf
Xt5 n5 p5 vdd vss tapbuf
Xt6 n6 p6 vdd vss tapbuf
Xt7 n7 p7 vdd vss tapbuf
Xt8 n8 p8 vdd vss tapbuf
Cw_in in 0 {cwire}
Cw_vbn vbn 0 {cwire}
Cw_vbp vbp 0 {cwire}
Cw_b0 b0 0 {cwire}
Cw_b1 b1 0 {cwire}
Cw_b2 b2 0 {cwire}
Cw_n0 n0 0 {cwire}
Cw_n1 n1 0 {cwire}
Cw_n2 n2 0 {cwire}
Cw_n3 n3 0 {cwire}
Cw_n4 n4 0 {cwire}
Cw_n5 n5 0 {cwire}
Cw_n6 n6 0 {cwire}
Cw_n7 n7 0 {cwire}
Cw_n8 n8 0 {cwire}
Cw_n9 n9 0 {cwire}
Cw_p0 p0 0 {cwire}
Cw_p1 p1 0 {cwire}
Cw_p2 p2 0 {cwire}
Cw_p3 p3 0 {cwire}
Cw_p4 p4 0 {cwire}
Cw_p5 p5 0 {cwire}
Cw_p6 p6 0 {cwire}
Cw_p7 p7 0 {cwire}
Cw_p8 p8 0 {cwire}
.ends vcdl
