* dtcgate: the enable between a DTC and its three selectors (spice/rotator.spice). Hand-written.
* en high passes the selected edges: in = sin, tsh = ssh, tpre = spre, each through two gates.
* en low idles the DTC: in low (ramp switch off, no ramp current), tsh low and tpre high (pre = tpre & !tsh
* holds the preset transmission gate on, the ramp at vdd, the comparator's output low), so nothing in the
* DTC switches and its plates sit static; the DTC wakes on the first share edge after en rises.
* Every selector output sees one gate input whatever en is, so the selectors and the taps behind them
* carry the same load in both states. The lane's DTC has the same gates with en at vdd, so that the lane
* and its replica (an identical path, design review F3) keep the same delay from the taps.
* Every net of this block carries {cwire} to ground.
.subckt dtcgate sin ssh spre en in tsh tpre vdd vss
* in = sin & en: NAND2 then an inverter that drives the ramp switch (16 fins) and the share NOR's input
N1 nin sin na vss nmos_lvt l=21n nfin=3 nf=1 m=1
* NAND2 series pair 3 fins: its fall sets the ramp's start edge, as fast as the pull-up
N2 na en vss vss nmos_lvt l=21n nfin=3 nf=1 m=1
N3 nin sin vdd vdd pmos_lvt l=21n nfin=2 nf=1 m=1
* NAND2 pull-ups 2 fins
N4 nin en vdd vdd pmos_lvt l=21n nfin=2 nf=1 m=1
N5 in nin vss vss nmos_lvt l=21n nfin=4 nf=1 m=1
* in driver 4 / 6 fins: about 17 fins of gate on in, a 10 ps edge
N6 in nin vdd vdd pmos_lvt l=21n nfin=6 nf=1 m=1
* tsh = ssh & en: NAND2 and an inverter (tsh drives the preset NOR's 12 + 4 fins and the share delay's 2)
N7 nsh ssh nb vss nmos_lvt l=21n nfin=3 nf=1 m=1
* NAND2 series pair 3 fins: it drives the 14-fin inverter below
N8 nb en vss vss nmos_lvt l=21n nfin=3 nf=1 m=1
N9 nsh ssh vdd vdd pmos_lvt l=21n nfin=2 nf=1 m=1
* NAND2 pull-ups 2 fins
N10 nsh en vdd vdd pmos_lvt l=21n nfin=2 nf=1 m=1
N11 tsh nsh vss vss nmos_lvt l=21n nfin=6 nf=1 m=1
* tsh driver 6 / 8 fins: about 18 fins of gate; its rise closes the preset and starts the share
N12 tsh nsh vdd vdd pmos_lvt l=21n nfin=8 nf=1 m=1
* tpre = spre | !en = NAND2(!spre, en): an inverter then a NAND2 (tpre drives the DTC's 2-fin inverter)
N13 npre spre vss vss nmos_lvt l=21n nfin=1 nf=1 m=1
* spre inverter, minimum
N14 npre spre vdd vdd pmos_lvt l=21n nfin=1 nf=1 m=1
N15 tpre npre nc vss nmos_lvt l=21n nfin=2 nf=1 m=1
* NAND2 series pair 2 fins
N16 nc en vss vss nmos_lvt l=21n nfin=2 nf=1 m=1
N17 tpre npre vdd vdd pmos_lvt l=21n nfin=2 nf=1 m=1
* NAND2 pull-ups 2 fins: tpre's rise opens the preset window, as tsh's rise closes it
N18 tpre en vdd vdd pmos_lvt l=21n nfin=2 nf=1 m=1
Cw_sin sin 0 {cwire}
Cw_ssh ssh 0 {cwire}
Cw_spre spre 0 {cwire}
Cw_en en 0 {cwire}
Cw_in in 0 {cwire}
Cw_tsh tsh 0 {cwire}
Cw_tpre tpre 0 {cwire}
Cw_nin nin 0 {cwire}
Cw_na na 0 {cwire}
Cw_nsh nsh 0 {cwire}
Cw_nb nb 0 {cwire}
Cw_npre npre 0 {cwire}
Cw_nc nc 0 {cwire}
.ends dtcgate
