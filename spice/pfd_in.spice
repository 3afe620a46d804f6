* pfd_in: a dummy of one input of the phase detector (cells/pfd.sch), hung on the taps P1..P7 so that they
* carry the load P0 and P8 carry in the detector's ref and fb (design review G2). Hand-written; every device
* copies the pfd device of the same name, sizes unchanged (tests/test_taps.py checks them against the pfd's
* netlist), with the leaf's wire load on each net.
*
* What a tap sees of a detector input in lock (armed): its gate on six devices, ref's Nu2, Nu5, Nka2, Nka4,
* Nka6, Nka8 (fb's Nd2, Nd5, Nkd2, Nkd4, Nkd6, Nkd8 are the same sizes), and the Miller charge of Nu5, whose
* drain net3 falls as the tap rises (the up flop firing). A dummy of the six gates alone with their channels
* on the rails read 0.05 ps slow against the real input, and without the input's wire 0.15 ps fast; this one
* keeps the up flop's first two stages, so net3 falls on every rising edge as in the detector, and resets
* itself: net5 (one inverter after net3, the pfd's Nu7/Nu8) stands for the detector's reset net8. The reset's
* own timing is not seen at the tap: taken three inverters later it read the same to 0.001 ps. The arm guard's
* four devices on the input sit as they do once armed (arm high): Nka2 between net21 (floating near vss) and
* net22 (low), Nka4 from vdd to net23 (high), Nka6 and Nka8 with both sides low.
* Scratch runs (one edge from an ideal 30 ps ramp through tap buffers, each carrying six idle selector inputs
* and a sampler's data pin; 2.5 GHz, the sixth edge): this dummy against the real detector's ref in lock
* +0.006 ps (tt), +0.005 ps (ss_cold), +0.005 ps (ff); no detector input at all -0.73 / -0.80 / -0.57 ps.
* The dummy is always armed: before the loop arms the detector (its first cycles) the real input is lighter.
.subckt pfd_in in vdd vss
* up flop's first stage (pfd Nu1..Nu3): net2 precharged high while the tap is low, pulled low by the reset
Nu1 net1 net5 vdd vdd pmos_lvt l=21n nfin=2 nf=1 m=1
Nu2 net2 in net1 vdd pmos_lvt l=21n nfin=2 nf=1 m=1
Nu3 net2 net5 vss vss nmos_lvt l=21n nfin=3 nf=1 m=1
* second stage (pfd Nu4..Nu6): net3 falls as the tap rises, through Nu5 (the input device with the Miller)
Nu4 net3 net2 vdd vdd pmos_lvt l=21n nfin=3 nf=1 m=1
Nu5 net3 in net4 vss nmos_lvt l=21n nfin=4 nf=1 m=1
Nu6 net4 net2 vss vss nmos_lvt l=21n nfin=4 nf=1 m=1
* net3's load and the self-reset (pfd Nu7, Nu8: net3's inverter, as in the detector)
Nu7 net5 net3 vdd vdd pmos_lvt l=21n nfin=3 nf=1 m=1
Nu8 net5 net3 vss vss nmos_lvt l=21n nfin=3 nf=1 m=1
* arm guard's devices on the input, as armed (pfd Nka2, Nka4, Nka6, Nka8)
Nka2 vss in vss vdd pmos_lvt l=21n nfin=1 nf=1 m=1
Nka4 vdd in vdd vdd pmos_lvt l=21n nfin=1 nf=1 m=1
Nka6 vss in vss vss nmos_lvt l=21n nfin=1 nf=1 m=1
Nka8 vss in vss vss nmos_lvt l=21n nfin=1 nf=1 m=1
* wire load as the leaf's netlist carries it (tools/wireload.py): the input and the inner nets
Cw_in in 0 {cwire}
Cw_net1 net1 0 {cwire}
Cw_net2 net2 0 {cwire}
Cw_net3 net3 0 {cwire}
Cw_net4 net4 0 {cwire}
Cw_net5 net5 0 {cwire}
.ends pfd_in
