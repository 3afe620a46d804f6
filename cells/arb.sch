v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arb: drafted from its SPICE description by tools/draft_sch.py; this sheet is the cell's source} 0 -260 0 0 0.4 0.4 {}
T {arb: symmetric arbiter (mutual exclusion element) for the rotator's calibration decision; q = 1 when a rises first} 0 -220 0 0 0.25 0.25 {}
T {cross-coupled NAND latch, Seitz metastability filter, then an SR latch that holds the decision while a and b are low} 0 -204 0 0 0.25 0.25 {}
T {a and b see the same circuit and the same load, device for device (each half is the mirror of the other)} 0 -188 0 0 0.25 0.25 {}
T {NAND latch: o1 = not(a and o2), o2 = not(b and o1); both high while a and b are low} 0 -172 0 0 0.25 0.25 {}
T {filter: g1 rises only when o2 - o1 exceeds a threshold, so a metastable latch (o1 = o2) leaves both g low} 0 -156 0 0 0.25 0.25 {}
T {hold latch: s = not((g2 and a) or r), r = not((g1 and b) or s). A grant is recorded only while the other input} 0 -140 0 0 0.25 0.25 {}
T {is also high (the race is over), so the mutex's second grant when the first input falls early cannot overwrite it} 0 -124 0 0 0.25 0.25 {}
T {outputs: q = not r; the same inverter on s drives nothing, so s and r carry equal loads} 0 -108 0 0 0.25 0.25 {}
C {ipin.sym} -200 -52 0 0 {name=p1 lab=a}
C {ipin.sym} -200 -12 0 0 {name=p2 lab=b}
C {opin.sym} -200 28 0 0 {name=p3 lab=q}
C {iopin.sym} -200 68 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 108 0 0 {name=p5 lab=vss}
C {asap7/pfet_lvt.sym} 0 8 0 0 {name=N1 l=21n nfin=4 nf=1}
C {lab_pin.sym} 20 -22 0 0 {name=l_N1_20_-30 lab=o1}
C {lab_pin.sym} -20 8 0 1 {name=l_N1_-20_0 lab=a}
C {lab_pin.sym} 20 38 0 0 {name=l_N1_20_30 lab=vdd}
C {lab_pin.sym} 20 8 0 0 {name=l_N1_20_0 lab=vdd}
T {input pull-up, 4 fins (half the pull-down): restores o1 when a falls} -20 50 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 8 0 0 {name=N2 l=21n nfin=4 nf=1}
C {lab_pin.sym} 380 -22 0 0 {name=l_N2_20_-30 lab=o1}
C {lab_pin.sym} 340 8 0 1 {name=l_N2_-20_0 lab=o2}
C {lab_pin.sym} 380 38 0 0 {name=l_N2_20_30 lab=vdd}
C {lab_pin.sym} 380 8 0 0 {name=l_N2_20_0 lab=vdd}
T {latch pull-up} 340 50 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 8 0 0 {name=N3 l=21n nfin=8 nf=1}
C {lab_pin.sym} 740 -22 0 0 {name=l_N3_20_-30 lab=o1}
C {lab_pin.sym} 700 8 0 1 {name=l_N3_-20_0 lab=o2}
C {lab_pin.sym} 740 38 0 0 {name=l_N3_20_30 lab=m1}
C {lab_pin.sym} 740 8 0 0 {name=l_N3_20_0 lab=vss}
T {latch device on top; 8 fins: offset sigma ~ 1/sqrt(fins), 0.44 ps at 4 fins (10 seeds), ~0.3 ps here} 700 50 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 8 0 0 {name=N4 l=21n nfin=8 nf=1}
C {lab_pin.sym} 1100 -22 0 0 {name=l_N4_20_-30 lab=m1}
C {lab_pin.sym} 1060 8 0 1 {name=l_N4_-20_0 lab=a}
C {lab_pin.sym} 1100 38 0 0 {name=l_N4_20_30 lab=vss}
C {lab_pin.sym} 1100 8 0 0 {name=l_N4_20_0 lab=vss}
T {input at the foot: a's rise starts the race; 8 fins for matching (0.6 fF on a)} 1060 50 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 8 0 0 {name=N5 l=21n nfin=4 nf=1}
C {lab_pin.sym} 1460 -22 0 0 {name=l_N5_20_-30 lab=o2}
C {lab_pin.sym} 1420 8 0 1 {name=l_N5_-20_0 lab=b}
C {lab_pin.sym} 1460 38 0 0 {name=l_N5_20_30 lab=vdd}
C {lab_pin.sym} 1460 8 0 0 {name=l_N5_20_0 lab=vdd}
T {mirror of N1} 1420 50 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 8 0 0 {name=N6 l=21n nfin=4 nf=1}
C {lab_pin.sym} 1820 -22 0 0 {name=l_N6_20_-30 lab=o2}
C {lab_pin.sym} 1780 8 0 1 {name=l_N6_-20_0 lab=o1}
C {lab_pin.sym} 1820 38 0 0 {name=l_N6_20_30 lab=vdd}
C {lab_pin.sym} 1820 8 0 0 {name=l_N6_20_0 lab=vdd}
T {mirror of N2} 1780 50 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 188 0 0 {name=N7 l=21n nfin=8 nf=1}
C {lab_pin.sym} 20 158 0 0 {name=l_N7_20_-30 lab=o2}
C {lab_pin.sym} -20 188 0 1 {name=l_N7_-20_0 lab=o1}
C {lab_pin.sym} 20 218 0 0 {name=l_N7_20_30 lab=m2}
C {lab_pin.sym} 20 188 0 0 {name=l_N7_20_0 lab=vss}
T {mirror of N3} -20 230 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 188 0 0 {name=N8 l=21n nfin=8 nf=1}
C {lab_pin.sym} 380 158 0 0 {name=l_N8_20_-30 lab=m2}
C {lab_pin.sym} 340 188 0 1 {name=l_N8_-20_0 lab=b}
C {lab_pin.sym} 380 218 0 0 {name=l_N8_20_30 lab=vss}
C {lab_pin.sym} 380 188 0 0 {name=l_N8_20_0 lab=vss}
T {mirror of N4} 340 230 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 188 0 0 {name=N9 l=21n nfin=4 nf=1}
C {lab_pin.sym} 740 158 0 0 {name=l_N9_20_-30 lab=g1}
C {lab_pin.sym} 700 188 0 1 {name=l_N9_-20_0 lab=o1}
C {lab_pin.sym} 740 218 0 0 {name=l_N9_20_30 lab=o2}
C {lab_pin.sym} 740 188 0 0 {name=l_N9_20_0 lab=vdd}
T {source on o2: conducts only when o1 is a threshold below o2; 4 fins, it loads o1 and o2 alike} 700 230 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 188 0 0 {name=N10 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1100 158 0 0 {name=l_N10_20_-30 lab=g1}
C {lab_pin.sym} 1060 188 0 1 {name=l_N10_-20_0 lab=o1}
C {lab_pin.sym} 1100 218 0 0 {name=l_N10_20_30 lab=vss}
C {lab_pin.sym} 1100 188 0 0 {name=l_N10_20_0 lab=vss}
T {holds g1 low while o1 is high or metastable; 2 fins} 1060 230 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 188 0 0 {name=N11 l=21n nfin=4 nf=1}
C {lab_pin.sym} 1460 158 0 0 {name=l_N11_20_-30 lab=g2}
C {lab_pin.sym} 1420 188 0 1 {name=l_N11_-20_0 lab=o2}
C {lab_pin.sym} 1460 218 0 0 {name=l_N11_20_30 lab=o1}
C {lab_pin.sym} 1460 188 0 0 {name=l_N11_20_0 lab=vdd}
T {mirror of N9} 1420 230 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 188 0 0 {name=N12 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1820 158 0 0 {name=l_N12_20_-30 lab=g2}
C {lab_pin.sym} 1780 188 0 1 {name=l_N12_-20_0 lab=o2}
C {lab_pin.sym} 1820 218 0 0 {name=l_N12_20_30 lab=vss}
C {lab_pin.sym} 1820 188 0 0 {name=l_N12_20_0 lab=vss}
T {mirror of N10} 1780 230 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 368 0 0 {name=N13 l=21n nfin=2 nf=1}
C {lab_pin.sym} 20 338 0 0 {name=l_N13_20_-30 lab=s1}
C {lab_pin.sym} -20 368 0 1 {name=l_N13_-20_0 lab=g2}
C {lab_pin.sym} 20 398 0 0 {name=l_N13_20_30 lab=vdd}
C {lab_pin.sym} 20 368 0 0 {name=l_N13_20_0 lab=vdd}
T {pull-up: g2 or a low, in parallel ...} -20 410 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 368 0 0 {name=N25 l=21n nfin=2 nf=1}
C {lab_pin.sym} 380 338 0 0 {name=l_N25_20_-30 lab=s1}
C {lab_pin.sym} 340 368 0 1 {name=l_N25_-20_0 lab=a}
C {lab_pin.sym} 380 398 0 0 {name=l_N25_20_30 lab=vdd}
C {lab_pin.sym} 380 368 0 0 {name=l_N25_20_0 lab=vdd}
T {... with a: a loads both halves alike (N26 mirrors it on b)} 340 410 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 368 0 0 {name=N14 l=21n nfin=2 nf=1}
C {lab_pin.sym} 740 338 0 0 {name=l_N14_20_-30 lab=s}
C {lab_pin.sym} 700 368 0 1 {name=l_N14_-20_0 lab=r}
C {lab_pin.sym} 740 398 0 0 {name=l_N14_20_30 lab=s1}
C {lab_pin.sym} 740 368 0 0 {name=l_N14_20_0 lab=vdd}
T {and r low, in series} 700 410 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 368 0 0 {name=N15 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1100 338 0 0 {name=l_N15_20_-30 lab=s}
C {lab_pin.sym} 1060 368 0 1 {name=l_N15_-20_0 lab=g2}
C {lab_pin.sym} 1100 398 0 0 {name=l_N15_20_30 lab=s2}
C {lab_pin.sym} 1100 368 0 0 {name=l_N15_20_0 lab=vss}
T {g2 and a pull s low (b won, a has arrived)} 1060 410 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 368 0 0 {name=N27 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1460 338 0 0 {name=l_N27_20_-30 lab=s2}
C {lab_pin.sym} 1420 368 0 1 {name=l_N27_-20_0 lab=a}
C {lab_pin.sym} 1460 398 0 0 {name=l_N27_20_30 lab=vss}
C {lab_pin.sym} 1460 368 0 0 {name=l_N27_20_0 lab=vss}
T {a at the foot of the set stack} 1420 410 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 368 0 0 {name=N16 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 338 0 0 {name=l_N16_20_-30 lab=s}
C {lab_pin.sym} 1780 368 0 1 {name=l_N16_-20_0 lab=r}
C {lab_pin.sym} 1820 398 0 0 {name=l_N16_20_30 lab=vss}
C {lab_pin.sym} 1820 368 0 0 {name=l_N16_20_0 lab=vss}
T {latch pull-down} 1780 410 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 548 0 0 {name=N17 l=21n nfin=2 nf=1}
C {lab_pin.sym} 20 518 0 0 {name=l_N17_20_-30 lab=r1}
C {lab_pin.sym} -20 548 0 1 {name=l_N17_-20_0 lab=g1}
C {lab_pin.sym} 20 578 0 0 {name=l_N17_20_30 lab=vdd}
C {lab_pin.sym} 20 548 0 0 {name=l_N17_20_0 lab=vdd}
T {mirror of N13} -20 590 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 548 0 0 {name=N26 l=21n nfin=2 nf=1}
C {lab_pin.sym} 380 518 0 0 {name=l_N26_20_-30 lab=r1}
C {lab_pin.sym} 340 548 0 1 {name=l_N26_-20_0 lab=b}
C {lab_pin.sym} 380 578 0 0 {name=l_N26_20_30 lab=vdd}
C {lab_pin.sym} 380 548 0 0 {name=l_N26_20_0 lab=vdd}
T {mirror of N25} 340 590 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 548 0 0 {name=N18 l=21n nfin=2 nf=1}
C {lab_pin.sym} 740 518 0 0 {name=l_N18_20_-30 lab=r}
C {lab_pin.sym} 700 548 0 1 {name=l_N18_-20_0 lab=s}
C {lab_pin.sym} 740 578 0 0 {name=l_N18_20_30 lab=r1}
C {lab_pin.sym} 740 548 0 0 {name=l_N18_20_0 lab=vdd}
T {mirror of N14} 700 590 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 548 0 0 {name=N19 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1100 518 0 0 {name=l_N19_20_-30 lab=r}
C {lab_pin.sym} 1060 548 0 1 {name=l_N19_-20_0 lab=g1}
C {lab_pin.sym} 1100 578 0 0 {name=l_N19_20_30 lab=r2}
C {lab_pin.sym} 1100 548 0 0 {name=l_N19_20_0 lab=vss}
T {mirror of N15} 1060 590 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 548 0 0 {name=N28 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1460 518 0 0 {name=l_N28_20_-30 lab=r2}
C {lab_pin.sym} 1420 548 0 1 {name=l_N28_-20_0 lab=b}
C {lab_pin.sym} 1460 578 0 0 {name=l_N28_20_30 lab=vss}
C {lab_pin.sym} 1460 548 0 0 {name=l_N28_20_0 lab=vss}
T {mirror of N27} 1420 590 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 548 0 0 {name=N20 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 518 0 0 {name=l_N20_20_-30 lab=r}
C {lab_pin.sym} 1780 548 0 1 {name=l_N20_-20_0 lab=s}
C {lab_pin.sym} 1820 578 0 0 {name=l_N20_20_30 lab=vss}
C {lab_pin.sym} 1820 548 0 0 {name=l_N20_20_0 lab=vss}
T {mirror of N16} 1780 590 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 728 0 0 {name=N21 l=21n nfin=2 nf=1}
C {lab_pin.sym} 20 698 0 0 {name=l_N21_20_-30 lab=q}
C {lab_pin.sym} -20 728 0 1 {name=l_N21_-20_0 lab=r}
C {lab_pin.sym} 20 758 0 0 {name=l_N21_20_30 lab=vdd}
C {lab_pin.sym} 20 728 0 0 {name=l_N21_20_0 lab=vdd}
T {q drives the calibration logic (1 fF)} -20 770 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 728 0 0 {name=N22 l=21n nfin=2 nf=1}
C {lab_pin.sym} 380 698 0 0 {name=l_N22_20_-30 lab=q}
C {lab_pin.sym} 340 728 0 1 {name=l_N22_-20_0 lab=r}
C {lab_pin.sym} 380 758 0 0 {name=l_N22_20_30 lab=vss}
C {lab_pin.sym} 380 728 0 0 {name=l_N22_20_0 lab=vss}
T {equal p and n fins} 340 770 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 728 0 0 {name=N23 l=21n nfin=2 nf=1}
C {lab_pin.sym} 740 698 0 0 {name=l_N23_20_-30 lab=qd}
C {lab_pin.sym} 700 728 0 1 {name=l_N23_-20_0 lab=s}
C {lab_pin.sym} 740 758 0 0 {name=l_N23_20_30 lab=vdd}
C {lab_pin.sym} 740 728 0 0 {name=l_N23_20_0 lab=vdd}
T {dummy: balances s against r} 700 770 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 728 0 0 {name=N24 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1100 698 0 0 {name=l_N24_20_-30 lab=qd}
C {lab_pin.sym} 1060 728 0 1 {name=l_N24_-20_0 lab=s}
C {lab_pin.sym} 1100 758 0 0 {name=l_N24_20_30 lab=vss}
C {lab_pin.sym} 1100 728 0 0 {name=l_N24_20_0 lab=vss}
T {dummy} 1060 770 0 0 0.18 0.18 {}
