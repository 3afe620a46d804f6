* pohtap DLL: receiver, delay line (spice/vcdl.spice), bias, detector, pump with loop capacitor,
* divide-by-8 and the nine tap samplers. Hand-written level above the leaves; every net of this level
* carries {cwire} to ground (the leaves carry their own).
*
* Logic settings (arm, cp_en, the forced points ffast, fslow, fifast, fislow, band, rstb) come from the control
* logic, or from ideal sources in the loop deck. Observables to the logic: tq<7:0> (P0..P7 sampled on the sampler
* clock), pq (P8 sampled on P0), ckl (ck/8), vlo and vhi (vctrl outside the pump's compliance range).
.include vcdl.spice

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
* P4 + T/16; the word's window is set when the logic is built)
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
Cw_tq0 tq0 0 {cwire}
Cw_tq1 tq1 0 {cwire}
Cw_tq2 tq2 0 {cwire}
Cw_tq3 tq3 0 {cwire}
Cw_tq4 tq4 0 {cwire}
Cw_tq5 tq5 0 {cwire}
Cw_tq6 tq6 0 {cwire}
Cw_tq7 tq7 0 {cwire}
.ends dll
