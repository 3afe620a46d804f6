* pohtap: the DLL (spice/dll.spice) and one lane's rotator (spice/rotator.spice) with its lane load.
* Hand-written level above; every net of this level carries {cwire} to ground.
* Supplies: vdd feeds the DLL, vddr the rotator, so that a deck can split the power (tie both to one
* source where the split is not wanted).
* pos<7:0>: pos<4:0> the DTC code, pos<7:5> the phase in Gray code (see spice/rotator.spice).
* cal_en (the logic's, high while it calibrates) idles the rotator's replica DTC, its buffer and the arbiter
* outside calibration (spice/rotator.spice, spice/dtcgate.spice).
.include dll.spice
.include rotator.spice

.subckt pohtap ckp ckn arm cp_en ffast fslow fifast fislow b0 b1 b2 rstb pos0 pos1 pos2 pos3 pos4 pos5 pos6
+ pos7 ld t0 t1 t2 t3 t4 t5 dcal cal_en chop p0 p8 vctrl vlo vhi lane calq ckl tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 pq
+ vdd vddr vss
xdll ckp ckn arm cp_en ffast fslow fifast fislow b0 b1 b2 rstb p0 p1 p2 p3 p4 p5 p6 p7 p8
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 pq ckl vctrl vlo vhi vbn vbp vdd vss dll
xrot p0 p1 p2 p3 p4 p5 p6 p7 pos0 pos1 pos2 pos3 pos4 pos5 pos6 pos7 ld t0 t1 t2 t3 t4 t5 dcal
+ cal_en chop vbn b0 b1 b2 lane calq vddr vss rotator
* P8's share of the rotator's load (design review G2): every tap P0..P7 drives six selector inputs, P8 none;
* P0 and P8 are the detector's two inputs, so P8 carries the same six inputs as a dummy selector on the
* rotator's supply: inputs p0..p5 on P8, p6 and p7 held low; enables held so that its input 0 is passed
* and 1..7 are off. Of the six inputs that P0 drives, one is passed at 4 of the 8 phases (two at one, none
* at three): one passed and five off is the state P0 is most often in. Its output drives only its wire.
xdum8 p8 p8 p8 p8 p8 p8 vss vss vddr vss vss vss vss vss vss vss vss vddr vddr vddr vddr vddr vddr vddr
+ dum8 vddr vss sel8
cw_dum8 dum8 0 {cwire}
* and P8's share of the rest of the rotator's load on each tap: the dummy of the registers' clock buffer that
* P0..P3, P5..P7 carry (P4 the buffer itself), on the rotator's supply, and the rotator level's wire on a tap
* (P0..P7 each carry one cw_p<k> there, P8 so far none: 0.15 fF, about 0.15 ps of its buffer's delay)
xrb8 p8 rb8 vddr vss tapbuf
cw_rb8 rb8 0 {cwire}
cw_p8rot p8 0 {cwire}
* the observables tq<7:0>, pq, vlo and vhi go to the logic (ports; the loop deck feeds tq to the lock detector
* through d_cosim): their nets carry their wire load in spice/dll.spice
.ends pohtap
