* pohtap DLL: receiver, delay line (spice/vcdl.spice), bias, detector, pump with loop capacitor,
* divide-by-8 and the nine tap samplers. Hand-written level above the leaves; every net of this level
* carries {cwire} to ground (the leaves carry their own).
*
* Logic settings (arm, cp_en, the forced points ffast, fslow, fifast, fislow, band, rstb) come from the control
* logic, or from ideal sources in the loop deck. Observables to the logic: tq<7:0> (P0..P7 sampled on the sampler
* clock), pq (P8 sampled on P0), ckl (ck/8), vlo and vhi (vctrl outside the pump's compliance range).
*
* Every tap P0..P8 carries the same load from this level (design review G1, G2): one sampler's data pin,
* one sampler clock pin, one detector input and one tap buffer's input, each the real one or a dummy of it:
*   tap   data pin      clock pin             detector input       tap-buffer input
*   P0    xs0           xsp (pq sampler)      pfd ref              xdb0 (dummy)
*   P1-3  xs1..xs3      xdc1..xdc3 (dummy)    xdd1..xdd3 (dummy)   xdb1..xdb3 (dummy)
*   P4    xs4           xdc4 (dummy)          xdd4 (dummy)         xsck (the samplers' clock buffer)
*   P5-7  xs5..xs7      xdc5..xdc7 (dummy)    xdd5..xdd7 (dummy)   xdb5..xdb7 (dummy)
*   P8    xsp (pq)      xspd (dummy)          pfd fb               xdb8 (dummy)
* The rotator level loads P0..P7 alike, and spice/pohtap.spice gives P8 the same (six selector inputs, one
* tap-buffer input, the rotator level's wire). The line's nodes n0..n8 keep their load (one stage and one tap
* buffer each, spice/vcdl.spice): all of this hangs on the tap buffers' outputs.
.include vcdl.spice
.include pfd_in.spice

.subckt dll ckp ckn arm cp_en ffast fslow fifast fislow b0 b1 b2 rstb
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 pq ckl vctrl vlo vhi vbn vbp vdd vss
xrx   ckp ckn ck vdd vss rx
xline ck vbn vbp b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 vdd vss vcdl
xbias vctrl ibn vbn vbp vdd vss bias
* detector: ref = P0, fb = P8 (the last tap); its pairing (fb m with ref m+1) is set by arm
xpfd  p0 p8 arm up upb dn dnb vdd vss pfd
xcp   up upb dn dnb cp_en ffast fslow fifast fislow ibn vctrl vlo vhi vdd vss cp
xdiv  ck rstb ckl vdd vss div8
* sampler clock: P4 through a tap buffer (first cut: P4 plus one buffer delay, short of the plan's
* P4 + T/16; the word's window is set when the logic is built). P4 carries this buffer's input only,
* and every other tap a dummy of it (xdb*); the position registers' clock is the rotator's own
* buffer on P4 (spice/rotator.spice)
xsck  p4 cks vdd vss tapbuf
xs0 p0 cks tq0 vdd vss tapff
xs1 p1 cks tq1 vdd vss tapff
xs2 p2 cks tq2 vdd vss tapff
xs3 p3 cks tq3 vdd vss tapff
xs4 p4 cks tq4 vdd vss tapff
xs5 p5 cks tq5 vdd vss tapff
xs6 p6 cks tq6 vdd vss tapff
xs7 p7 cks tq7 vdd vss tapff
* fine sign of T - D for band search: P8 sampled on P0
xsp p8 p0 pq vdd vss tapff
* the detector's two inputs carry the same load (design review G2): P0 drives the detector's ref, its
* sampler's data pin (xs0) and the pq sampler's clock pin (xsp), P8 the detector's fb and the pq sampler's
* data pin; so P8 also drives the clock pin of a dummy sampler (xspd, data held low, output unused). The six
* selector inputs that P0 drives in the rotator are mirrored on P8 one level up (spice/pohtap.spice).
xspd vss p8 pqd vdd vss tapff
* P1..P7: the clock pin of a dummy sampler each (data held low, output on its wire), as P0's pq sampler and
* P8's xspd. A scratch run read such a dummy within 0.001 ps of the pq sampler's clock pin with P8 on its data
xdc1 vss p1 dcq1 vdd vss tapff
xdc2 vss p2 dcq2 vdd vss tapff
xdc3 vss p3 dcq3 vdd vss tapff
xdc4 vss p4 dcq4 vdd vss tapff
xdc5 vss p5 dcq5 vdd vss tapff
xdc6 vss p6 dcq6 vdd vss tapff
xdc7 vss p7 dcq7 vdd vss tapff
* P1..P7: a dummy of one detector input each (spice/pfd_in.spice: the up flop's input stages, self-reset),
* as P0 drives ref and P8 fb
xdd1 p1 vdd vss pfd_in
xdd2 p2 vdd vss pfd_in
xdd3 p3 vdd vss pfd_in
xdd4 p4 vdd vss pfd_in
xdd5 p5 vdd vss pfd_in
xdd6 p6 vdd vss pfd_in
xdd7 p7 vdd vss pfd_in
* every tap but P4: a dummy of the samplers' clock buffer (a tap buffer, output on its wire). A scratch run
* read it within 0.001 ps of the buffer driving the eight samplers' clock pins
xdb0 p0 db0 vdd vss tapbuf
xdb1 p1 db1 vdd vss tapbuf
xdb2 p2 db2 vdd vss tapbuf
xdb3 p3 db3 vdd vss tapbuf
xdb5 p5 db5 vdd vss tapbuf
xdb6 p6 db6 vdd vss tapbuf
xdb7 p7 db7 vdd vss tapbuf
xdb8 p8 db8 vdd vss tapbuf
* wire load of this level's nets
Cw_ck ck 0 {cwire}
Cw_ibn ibn 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_cks cks 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_vlo vlo 0 {cwire}
Cw_vhi vhi 0 {cwire}
Cw_vbn vbn 0 {cwire}
Cw_vbp vbp 0 {cwire}
Cw_ckl ckl 0 {cwire}
Cw_pq pq 0 {cwire}
Cw_pqd pqd 0 {cwire}
Cw_dcq1 dcq1 0 {cwire}
Cw_dcq2 dcq2 0 {cwire}
Cw_dcq3 dcq3 0 {cwire}
Cw_dcq4 dcq4 0 {cwire}
Cw_dcq5 dcq5 0 {cwire}
Cw_dcq6 dcq6 0 {cwire}
Cw_dcq7 dcq7 0 {cwire}
Cw_db0 db0 0 {cwire}
Cw_db1 db1 0 {cwire}
Cw_db2 db2 0 {cwire}
Cw_db3 db3 0 {cwire}
Cw_db5 db5 0 {cwire}
Cw_db6 db6 0 {cwire}
Cw_db7 db7 0 {cwire}
Cw_db8 db8 0 {cwire}
Cw_tq0 tq0 0 {cwire}
Cw_tq1 tq1 0 {cwire}
Cw_tq2 tq2 0 {cwire}
Cw_tq3 tq3 0 {cwire}
Cw_tq4 tq4 0 {cwire}
Cw_tq5 tq5 0 {cwire}
Cw_tq6 tq6 0 {cwire}
Cw_tq7 tq7 0 {cwire}
.ends dll
