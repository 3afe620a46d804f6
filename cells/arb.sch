v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arb: symmetric arbiter (mutual exclusion element) for the rotator's calibration decision; q = 1 when a rises first} 0 -620 0 0 0.3 0.3 {}
T {cross-coupled NAND latch (o1, o2), Seitz metastability filter (g1, g2), then an SR latch (s, r) that holds the decision while a and b are low} 0 -590 0 0 0.2 0.2 {}
T {a and b see the same circuit and the same load, device for device (each half is the mirror of the other)} 0 -570 0 0 0.2 0.2 {}
T {hold latch: s = not((g2 and a) or r), r = not((g1 and b) or s). A grant is recorded only while the other input is also high (the race is over),} 0 -550 0 0 0.2 0.2 {}
T {so the mutex's second grant when the first input falls early cannot overwrite it. q = not r; the same inverter on s drives nothing, so s and r carry equal loads} 0 -530 0 0 0.2 0.2 {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=a}
C {ipin.sym} 40 260 0 0 {name=p2 lab=b}
C {opin.sym} 2000 -150 0 0 {name=p3 lab=q}
C {iopin.sym} 0 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 -450 0 0 {name=p5 lab=vss}
C {asap7/pfet_lvt.sym} 200 -200 2 1 {name=N1 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 220 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -200 0 1 {name=l2 lab=vdd}
T {input pull-up, 4 fins (half the pull-down): restores o1 when a falls} 60 -300 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 300 -200 2 0 {name=N2 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 280 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l4 lab=vdd}
T {latch pull-up} 300 -250 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 240 -100 0 1 {name=N3 l=21n nfin=8 nf=1 m=1}
C {lab_pin.sym} 220 -100 0 0 {name=l5 lab=vss}
T {latch device on top; 8 fins: offset sigma ~ 1/sqrt(fins), 0.44 ps at 4 fins (10 seeds), ~0.3 ps here} 60 -60 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 200 0 0 0 {name=N4 l=21n nfin=8 nf=1 m=1}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
T {input at the foot: a's rise starts the race; 8 fins for matching (0.6 fF on a)} 240 20 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 600 -200 2 0 {name=N5 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 580 -230 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l9 lab=vdd}
T {mirror of N1} 600 -250 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 500 -200 2 1 {name=N6 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 520 -230 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 520 -200 0 1 {name=l11 lab=vdd}
T {mirror of N2} 480 -250 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 560 -100 0 0 {name=N7 l=21n nfin=8 nf=1 m=1}
C {lab_pin.sym} 580 -100 0 1 {name=l12 lab=vss}
T {mirror of N3} 600 -80 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 600 0 0 1 {name=N8 l=21n nfin=8 nf=1 m=1}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 580 30 0 0 {name=l14 lab=vss}
T {mirror of N4} 600 30 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 800 -200 2 1 {name=N9 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 820 -200 0 1 {name=l15 lab=vdd}
T {source on o2: conducts only when o1 is a threshold below o2; 4 fins, it loads o1 and o2 alike} 700 -420 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 800 -100 0 0 {name=N10 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 820 -100 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 820 -70 0 1 {name=l17 lab=vss}
T {holds g1 low while o1 is high or metastable; 2 fins} 700 -40 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1000 -200 2 1 {name=N11 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 1020 -200 0 1 {name=l18 lab=vdd}
T {mirror of N9} 1040 -220 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1000 -100 0 0 {name=N12 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1020 -100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1020 -70 0 1 {name=l20 lab=vss}
T {mirror of N10} 1040 -80 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1200 -300 2 1 {name=N13 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1220 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1220 -300 0 1 {name=l22 lab=vdd}
T {pull-up: g2 or a low, in parallel ...} 1100 -360 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1300 -300 2 0 {name=N25 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1280 -330 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1280 -300 0 0 {name=l24 lab=vdd}
T {... with a: a loads both halves alike (N26 mirrors it on b)} 1240 -360 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1200 -200 2 1 {name=N14 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1220 -200 0 1 {name=l25 lab=vdd}
T {and r low, in series} 1240 -220 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1200 -100 0 0 {name=N15 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1220 -100 0 1 {name=l26 lab=vss}
T {g2 and a pull s low (b won, a has arrived)} 1060 -40 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1200 0 0 0 {name=N27 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1220 0 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1220 30 0 1 {name=l28 lab=vss}
T {a at the foot of the set stack} 1060 40 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1300 -100 0 1 {name=N16 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1280 -100 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1280 -70 0 0 {name=l30 lab=vss}
T {latch pull-down} 1300 -60 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1500 -300 2 1 {name=N17 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1520 -330 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1520 -300 0 1 {name=l32 lab=vdd}
T {mirror of N13} 1500 -360 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1600 -300 2 0 {name=N26 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1580 -330 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=l34 lab=vdd}
T {mirror of N25} 1600 -360 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1500 -200 2 1 {name=N18 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1520 -200 0 1 {name=l35 lab=vdd}
T {mirror of N14} 1540 -220 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1500 -100 0 0 {name=N19 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1520 -100 0 1 {name=l36 lab=vss}
T {mirror of N15} 1500 -40 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1500 0 0 0 {name=N28 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1520 0 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1520 30 0 1 {name=l38 lab=vss}
T {mirror of N27} 1540 40 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1600 -100 0 1 {name=N20 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1580 -100 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1580 -70 0 0 {name=l40 lab=vss}
T {mirror of N16} 1600 -60 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1800 -200 2 1 {name=N21 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1820 -230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1820 -200 0 1 {name=l42 lab=vdd}
T {q drives the calibration logic (1 fF)} 1840 -250 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1800 -100 0 0 {name=N22 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1820 -100 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1820 -70 0 1 {name=l44 lab=vss}
T {equal p and n fins} 1840 -60 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1900 100 2 1 {name=N23 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1920 70 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1920 100 0 1 {name=l46 lab=vdd}
T {dummy: balances s against r} 1940 80 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1900 200 0 0 {name=N24 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1920 200 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1920 230 0 1 {name=l48 lab=vss}
T {dummy} 1940 220 0 0 0.12 0.12 {}
N 220 -170 220 -150 {}
N 280 -170 280 -150 {}
N 220 -150 280 -150 {}
N 220 -150 220 -130 {}
N 220 -70 220 -30 {}
N 40 0 140 0 {}
N 140 -200 140 0 {}
N 140 -200 180 -200 {}
N 140 0 180 0 {}
N 140 0 140 200 {}
N 280 -150 400 -150 {}
N 320 -200 340 -200 {}
N 340 -200 340 -100 {}
N 260 -100 340 -100 {}
N 340 -100 340 -80 {}
N 340 -80 440 -80 {}
N 440 -80 440 -150 {}
N 440 -150 520 -150 {}
N 520 -170 520 -150 {}
N 520 -150 580 -150 {}
N 580 -170 580 -150 {}
N 580 -150 580 -130 {}
N 580 -70 580 -30 {}
N 580 -150 660 -150 {}
N 660 -150 660 -260 {}
N 400 -150 400 -120 {}
N 400 -120 460 -120 {}
N 460 -280 460 -200 {}
N 460 -200 480 -200 {}
N 460 -200 460 -120 {}
N 460 -120 460 -100 {}
N 460 -100 540 -100 {}
N 620 -200 640 -200 {}
N 640 -200 640 0 {}
N 620 0 640 0 {}
N 640 0 640 260 {}
N 40 260 640 260 {}
N 640 260 1440 260 {}
N 1440 260 1660 260 {}
N 460 -280 760 -280 {}
N 760 -280 1020 -280 {}
N 1020 -280 1020 -230 {}
N 760 -280 760 -200 {}
N 760 -200 780 -200 {}
N 760 -200 760 -100 {}
N 760 -100 780 -100 {}
N 660 -260 820 -260 {}
N 820 -260 960 -260 {}
N 820 -260 820 -230 {}
N 960 -260 960 -200 {}
N 960 -200 980 -200 {}
N 960 -200 960 -100 {}
N 960 -100 980 -100 {}
N 820 -170 820 -150 {}
N 820 -150 820 -130 {}
N 820 -150 880 -150 {}
N 880 -150 880 -380 {}
N 880 -380 1460 -380 {}
N 1020 -170 1020 -150 {}
N 1020 -150 1020 -130 {}
N 1020 -150 1160 -150 {}
N 1160 -300 1160 -150 {}
N 1160 -150 1160 -100 {}
N 1160 -300 1180 -300 {}
N 1160 -100 1180 -100 {}
N 1220 -270 1220 -250 {}
N 1280 -270 1280 -250 {}
N 1220 -250 1280 -250 {}
N 1220 -250 1220 -230 {}
N 1220 -170 1220 -150 {}
N 1220 -150 1220 -130 {}
N 1220 -150 1280 -150 {}
N 1280 -150 1280 -130 {}
N 1220 -70 1220 -30 {}
N 1280 -150 1400 -150 {}
N 1140 -200 1180 -200 {}
N 1140 -200 1140 160 {}
N 1320 -100 1340 -100 {}
N 1340 -100 1340 160 {}
N 1120 0 1180 0 {}
N 1120 0 1120 200 {}
N 1320 -300 1360 -300 {}
N 1360 -300 1360 200 {}
N 140 200 1120 200 {}
N 1120 200 1360 200 {}
N 1520 -270 1520 -250 {}
N 1580 -270 1580 -250 {}
N 1520 -250 1580 -250 {}
N 1520 -250 1520 -230 {}
N 1520 -170 1520 -150 {}
N 1520 -150 1520 -130 {}
N 1520 -150 1580 -150 {}
N 1580 -150 1580 -130 {}
N 1520 -70 1520 -30 {}
N 1580 -150 1700 -150 {}
N 1460 -380 1460 -300 {}
N 1460 -300 1480 -300 {}
N 1460 -300 1460 -100 {}
N 1460 -100 1480 -100 {}
N 1400 -150 1400 -200 {}
N 1400 -200 1480 -200 {}
N 1400 -150 1400 140 {}
N 1400 140 1640 140 {}
N 1640 140 1640 -100 {}
N 1620 -100 1640 -100 {}
N 1640 140 1860 140 {}
N 1440 0 1480 0 {}
N 1440 0 1440 260 {}
N 1620 -300 1660 -300 {}
N 1660 -300 1660 260 {}
N 1700 -150 1700 160 {}
N 1700 160 1340 160 {}
N 1340 160 1140 160 {}
N 1700 -150 1760 -150 {}
N 1760 -200 1760 -150 {}
N 1760 -150 1760 -100 {}
N 1760 -200 1780 -200 {}
N 1760 -100 1780 -100 {}
N 1820 -170 1820 -150 {}
N 1820 -150 1820 -130 {}
N 1820 -150 2000 -150 {}
N 1860 100 1860 140 {}
N 1860 140 1860 200 {}
N 1860 100 1880 100 {}
N 1860 200 1880 200 {}
N 1920 130 1920 170 {}
