* rotator: one lane's phase rotator, the level above the leaf cells (hand-written SPICE)
* Position p = 32*sel + code. pos<4:0> is the DTC code (binary); pos<7:5> is the phase index sel in Gray code,
* gray(sel) = sel ^ (sel >> 1), which the logic sends, so a one-phase step changes a single select bit (second
* review of the plan, case 3: doc/design_review.rst). Every selector gets the taps in the same cyclic Gray order:
* selector input p<g> carries tap P(ginv(g) + m), where m is the selector's phase offset and ginv is the inverse Gray map
*     g       : 0  1  2  3  4  5  6  7
*     ginv(g) : 0  1  3  2  7  6  4  5
* so select code g = gray(k) passes tap P(k + m). Six sel8 (the mux alone, equal depth from every input), all
* enabled by one seldec: every selector gets the same select word and the taps in the same cyclic Gray order, so
* the one-hot enables e<g>/eb<g> of one decode serve all six (one decode, six selectors: 70 devices, not 6 x 70):
*     xsl   m = 0  lane phase P(s)              -> lane dtc in
*     xslp  m = 5  lane preset edge P(s+5)      -> lane dtc tpre
*     xsls  m = 6  lane share edge P(s+6)       -> lane dtc tsh
*     xsr   m = 1  replica phase P(s+1)         -> replica dtc in
*     xsrp  m = 6  replica preset edge P(s+6)   -> replica dtc tpre   (second review, case 5: the replica has its
*     xsrs  m = 7  replica share edge P(s+7)    -> replica dtc tsh     own timing, the same as the lane's)
* Lane: dtc -> obuf -> lane, with the lane load 20 fF x cscale on it here (a deck adds no more).
* Replica: an identical path (same trim, band, vbn), dtc -> obuf -> 20 fF x cscale dummy; its code is 0 and its
* dcal low. arb (a = lane, b = replica) gives calq = 1 when the lane's edge comes first.
* Position registers: eight tapff load pos<7:0> every cycle (the loop bench holds the position constant by ideal
* sources), clocked from the fixed tap P4 through a tap buffer of their own (xrck), so that P4 carries one
* tap-buffer input, not eight clock pins, and every other tap P0..P7 a dummy of that buffer (xrb*): each tap
* then carries the same load from this level, six selector inputs and one tap-buffer input (design review G1;
* spice/pohtap.spice gives P8 the same). Their clock, and with it the select's change, comes one tap buffer
* later than P4 itself (timing: below, at the registers).
* cal_en (the logic's, high while it calibrates) idles the replica outside calibration: its three selected
* edges reach its DTC through a dtcgate (spice/dtcgate.spice) enabled by cal_en, so with cal_en low the
* replica's DTC holds its preset, draws no ramp current and switches nothing, and its buffer and the arbiter
* see no edge. The gates sit after the selectors: every selector and its inputs run as before, so every tap
* carries the same load whatever cal_en is (the replica's selectors can't be idled: their enables are the
* shared decode's, and an input whose enable is off loads its tap less than one that passes it). The lane's
* DTC has the same gates with en at vdd, so both paths keep the same delay from the taps.
* Not yet built: the ld handshake of F2 (ld is a port and unused: select loaded only while the old and new
* inputs are at the same level, position as bundled data synchronised in the tap domain); the chop swap (chop is
* a port and unused: roles and arbiter inputs swapped, dcal on the replica).
* Every net of this level carries {cwire} to ground.
.include dtcgate.spice
.subckt rotator p0 p1 p2 p3 p4 p5 p6 p7 pos0 pos1 pos2 pos3 pos4 pos5 pos6 pos7 ld t0 t1 t2 t3 t4 t5 dcal
+ cal_en chop vbn b0 b1 b2 lane calq vdd vss
* the registers' clock: the fixed tap P4 through a tap buffer (rck), a side branch of P4 as the samplers' clock
* buffer is in spice/dll.spice; rck rises one buffer delay after P4 (RCKTIMING)
xrck p4 rck vdd vss tapbuf
* every other tap: a dummy of that buffer (output on its wire), so P0..P7 carry the same load from this level
xrb0 p0 rb0 vdd vss tapbuf
xrb1 p1 rb1 vdd vss tapbuf
xrb2 p2 rb2 vdd vss tapbuf
xrb3 p3 rb3 vdd vss tapbuf
xrb5 p5 rb5 vdd vss tapbuf
xrb6 p6 rb6 vdd vss tapbuf
xrb7 p7 rb7 vdd vss tapbuf
* position registers (tapff: d clk q vdd vss), clocked by rck
xr0 pos0 rck d0 vdd vss tapff
xr1 pos1 rck d1 vdd vss tapff
xr2 pos2 rck d2 vdd vss tapff
xr3 pos3 rck d3 vdd vss tapff
xr4 pos4 rck d4 vdd vss tapff
xr5 pos5 rck s0 vdd vss tapff
xr6 pos6 rck s1 vdd vss tapff
xr7 pos7 rck s2 vdd vss tapff
* select decode (seldec: s0 s1 s2 e0..e7 eb0..eb7 vdd vss), shared: one decode, six selectors, the taps in the
* Gray order above, so the same enable line serves the same select code in every selector
xsd s0 s1 s2 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 vdd vss seldec
* selectors (sel8: p0..p7 e0..e7 eb0..eb7 out vdd vss), taps in the Gray order above
xsl  p0 p1 p3 p2 p7 p6 p4 p5 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 lin   vdd vss sel8
xslp p5 p6 p0 p7 p4 p3 p1 p2 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 lpre  vdd vss sel8
xsls p6 p7 p1 p0 p5 p4 p2 p3 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 lsh   vdd vss sel8
xsr  p1 p2 p4 p3 p0 p7 p5 p6 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 rin   vdd vss sel8
xsrp p6 p7 p1 p0 p5 p4 p2 p3 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 rpre  vdd vss sel8
xsrs p7 p0 p2 p1 p6 p5 p3 p4 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 rsh   vdd vss sel8
* enables between the selectors and the DTCs (dtcgate: sin ssh spre en in tsh tpre vdd vss): the lane's always
* on, the replica's on cal_en
xgl lin lsh lpre vdd lgin lgsh lgpre vdd vss dtcgate
xgr rin rsh rpre cal_en rgin rgsh rgpre vdd vss dtcgate
* DTCs (dtc: in tpre tsh d0 d1 d2 d3 d4 dcal t0..t5 vbn b0 b1 b2 out vdd vss)
xdl lgin lgpre lgsh d0 d1 d2 d3 d4 dcal t0 t1 t2 t3 t4 t5 vbn b0 b1 b2 lout vdd vss dtc
xdr rgin rgpre rgsh vss vss vss vss vss vss t0 t1 t2 t3 t4 t5 vbn b0 b1 b2 rout vdd vss dtc
* lane buffers (obuf: in out vdd vss) and their 20 fF loads
xbl lout lane vdd vss obuf
xbr rout rdum vdd vss obuf
cll lane vss {20f*cscale}
clr rdum vss {20f*cscale}
* calibration decision (arb: a b q vdd vss)
xarb lane rdum calq vdd vss arb
* wire load on every net of this level
cw_p0 p0 0 {cwire}
cw_p1 p1 0 {cwire}
cw_p2 p2 0 {cwire}
cw_p3 p3 0 {cwire}
cw_p4 p4 0 {cwire}
cw_p5 p5 0 {cwire}
cw_p6 p6 0 {cwire}
cw_p7 p7 0 {cwire}
cw_pos0 pos0 0 {cwire}
cw_pos1 pos1 0 {cwire}
cw_pos2 pos2 0 {cwire}
cw_pos3 pos3 0 {cwire}
cw_pos4 pos4 0 {cwire}
cw_pos5 pos5 0 {cwire}
cw_pos6 pos6 0 {cwire}
cw_pos7 pos7 0 {cwire}
cw_ld ld 0 {cwire}
cw_t0 t0 0 {cwire}
cw_t1 t1 0 {cwire}
cw_t2 t2 0 {cwire}
cw_t3 t3 0 {cwire}
cw_t4 t4 0 {cwire}
cw_t5 t5 0 {cwire}
cw_dcal dcal 0 {cwire}
cw_cal_en cal_en 0 {cwire}
cw_chop chop 0 {cwire}
cw_vbn vbn 0 {cwire}
cw_b0 b0 0 {cwire}
cw_b1 b1 0 {cwire}
cw_b2 b2 0 {cwire}
cw_lane lane 0 {cwire}
cw_calq calq 0 {cwire}
cw_d0 d0 0 {cwire}
cw_d1 d1 0 {cwire}
cw_d2 d2 0 {cwire}
cw_d3 d3 0 {cwire}
cw_d4 d4 0 {cwire}
cw_s0 s0 0 {cwire}
cw_s1 s1 0 {cwire}
cw_s2 s2 0 {cwire}
cw_e0 e0 0 {cwire}
cw_e1 e1 0 {cwire}
cw_e2 e2 0 {cwire}
cw_e3 e3 0 {cwire}
cw_e4 e4 0 {cwire}
cw_e5 e5 0 {cwire}
cw_e6 e6 0 {cwire}
cw_e7 e7 0 {cwire}
cw_eb0 eb0 0 {cwire}
cw_eb1 eb1 0 {cwire}
cw_eb2 eb2 0 {cwire}
cw_eb3 eb3 0 {cwire}
cw_eb4 eb4 0 {cwire}
cw_eb5 eb5 0 {cwire}
cw_eb6 eb6 0 {cwire}
cw_eb7 eb7 0 {cwire}
cw_lin lin 0 {cwire}
cw_lpre lpre 0 {cwire}
cw_lsh lsh 0 {cwire}
cw_rin rin 0 {cwire}
cw_rpre rpre 0 {cwire}
cw_rsh rsh 0 {cwire}
cw_lgin lgin 0 {cwire}
cw_lgpre lgpre 0 {cwire}
cw_lgsh lgsh 0 {cwire}
cw_rgin rgin 0 {cwire}
cw_rgpre rgpre 0 {cwire}
cw_rgsh rgsh 0 {cwire}
cw_lout lout 0 {cwire}
cw_rout rout 0 {cwire}
cw_rdum rdum 0 {cwire}
cw_rck rck 0 {cwire}
cw_rb0 rb0 0 {cwire}
cw_rb1 rb1 0 {cwire}
cw_rb2 rb2 0 {cwire}
cw_rb3 rb3 0 {cwire}
cw_rb5 rb5 0 {cwire}
cw_rb6 rb6 0 {cwire}
cw_rb7 rb7 0 {cwire}
.ends rotator
