v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {seldec: one-hot select decode shared by the six selectors of a lane} 0 -800 0 0 0.4 0.4 {}
T {e<k> high and eb<k> low for select code k = 4*s2 + 2*s1 + s0: per line a NAND3 of the three literals gives eb<k>, an inverter gives e<k>} 0 -750 0 0 0.25 0.25 {}
T {every line has the same NAND3 and the same inverter (equal delay and equal kickback on every enable); all six selectors get the same select word and the taps in the same cyclic Gray order, so one decode serves them all} 0 -730 0 0 0.25 0.25 {}
T {each e line carries six selectors' enable n gates (6 x 3 fins) and each eb line six enable p gates, plus the wire to six selectors: about 2 fF at tt} 0 -710 0 0 0.25 0.25 {}
T {sized so that every line settles well inside the window in which the select may change (the main selector's s-1, s, s+1 all low from 5T/8 to 7T/8)} 0 -690 0 0 0.25 0.25 {}
C {ipin.sym} 20 -450 0 0 {name=p1 lab=s0}
C {ipin.sym} 220 -450 0 0 {name=p2 lab=s1}
C {ipin.sym} 420 -450 0 0 {name=p3 lab=s2}
C {opin.sym} 1200 60 0 0 {name=p4 lab=e0}
C {opin.sym} 1200 480 0 0 {name=p5 lab=e1}
C {opin.sym} 1200 900 0 0 {name=p6 lab=e2}
C {opin.sym} 1200 1320 0 0 {name=p7 lab=e3}
C {opin.sym} 1200 1740 0 0 {name=p8 lab=e4}
C {opin.sym} 1200 2160 0 0 {name=p9 lab=e5}
C {opin.sym} 1200 2580 0 0 {name=p10 lab=e6}
C {opin.sym} 1200 3000 0 0 {name=p11 lab=e7}
C {opin.sym} 1200 200 0 0 {name=p12 lab=eb0}
C {opin.sym} 1200 620 0 0 {name=p13 lab=eb1}
C {opin.sym} 1200 1040 0 0 {name=p14 lab=eb2}
C {opin.sym} 1200 1460 0 0 {name=p15 lab=eb3}
C {opin.sym} 1200 1880 0 0 {name=p16 lab=eb4}
C {opin.sym} 1200 2300 0 0 {name=p17 lab=eb5}
C {opin.sym} 1200 2720 0 0 {name=p18 lab=eb6}
C {opin.sym} 1200 3140 0 0 {name=p19 lab=eb7}
C {iopin.sym} 700 -620 0 0 {name=p20 lab=vdd}
C {iopin.sym} 700 -580 0 0 {name=p21 lab=vss}
T {--- literals: s<i> passes straight down its rail, an inverter makes the complement rail beside it} 0 -630 0 0 0.2 0.2 {}
T {rails, left to right: s0, s0b, s1, s1b, s2, s2b} 0 -610 0 0 0.2 0.2 {}
N 20 -450 80 -450 {}
N 80 -500 80 -400 {}
N 120 -470 120 -430 {}
N 120 -450 160 -450 {}
N 80 -400 80 3300 {}
N 160 -450 160 3300 {}
C {asap7/nfet_lvt.sym} 100 -400 0 0 {name=N1 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 120 -370 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 120 -400 0 1 {name=l2 lab=vss}
T {4 fins: drives the s0b rail (four NAND3 inputs, 40 fins)} 130 -390 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 100 -500 2 1 {name=N2 l=21n nfin=5 nf=1 m=1}
C {lab_pin.sym} 120 -530 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -500 0 1 {name=l4 lab=vdd}
T {5 fins: rail rise near its fall} 130 -520 0 0 0.12 0.12 {}
N 220 -450 280 -450 {}
N 280 -500 280 -400 {}
N 320 -470 320 -430 {}
N 320 -450 360 -450 {}
N 280 -400 280 3300 {}
N 360 -450 360 3300 {}
C {asap7/nfet_lvt.sym} 300 -400 0 0 {name=N3 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 320 -370 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 320 -400 0 1 {name=l6 lab=vss}
T {4 fins: as s0b} 330 -390 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 300 -500 2 1 {name=N4 l=21n nfin=5 nf=1 m=1}
C {lab_pin.sym} 320 -530 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -500 0 1 {name=l8 lab=vdd}
T {5 fins: as s0b} 330 -520 0 0 0.12 0.12 {}
N 420 -450 480 -450 {}
N 480 -500 480 -400 {}
N 520 -470 520 -430 {}
N 520 -450 560 -450 {}
N 480 -400 480 3300 {}
N 560 -450 560 3300 {}
C {asap7/nfet_lvt.sym} 500 -400 0 0 {name=N5 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 520 -370 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 520 -400 0 1 {name=l10 lab=vss}
T {4 fins: as s0b} 530 -390 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 500 -500 2 1 {name=N6 l=21n nfin=5 nf=1 m=1}
C {lab_pin.sym} 520 -530 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 520 -500 0 1 {name=l12 lab=vdd}
T {5 fins: as s0b} 530 -520 0 0 0.12 0.12 {}
T {--- line 0: code 0 (s2b s1b s0b)} 640 -90 0 0 0.2 0.2 {}
N 560 120 920 120 {}
N 360 200 920 200 {}
N 160 280 920 280 {}
N 920 0 920 120 {}
N 800 0 800 200 {}
N 680 0 680 280 {}
N 720 30 720 60 {}
N 840 30 840 60 {}
N 960 30 960 90 {}
N 720 60 960 60 {}
N 960 60 1080 60 {}
N 960 150 960 170 {}
N 960 230 960 250 {}
N 1080 0 1080 120 {}
N 1120 30 1120 90 {}
N 1120 60 1200 60 {}
N 1060 60 1060 200 {}
N 1060 200 1200 200 {}
C {asap7/nfet_lvt.sym} 940 280 0 0 {name=N7 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 310 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 960 280 0 1 {name=l14 lab=vss}
T {6 fins: bit 0 of the three-high stack; the stack pulls eb low against six selectors' enable p gates and the wire} 980 290 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 940 200 0 0 {name=N8 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 200 0 1 {name=l15 lab=vss}
T {6 fins: bit 1, as bit 0} 980 210 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 940 120 0 0 {name=N9 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 120 0 1 {name=l16 lab=vss}
T {6 fins: bit 2, as bit 0} 980 130 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 700 0 2 1 {name=N10 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l18 lab=vdd}
T {4 fins: one of three pulls eb high} 640 -60 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 820 0 2 1 {name=N11 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 840 0 0 1 {name=l20 lab=vdd}
T {4 fins: as bit 0} 800 -60 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 940 0 2 1 {name=N12 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 960 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 960 0 0 1 {name=l22 lab=vdd}
T {4 fins: as bit 0} 920 -60 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1100 120 0 0 {name=N13 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1120 150 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1120 120 0 1 {name=l24 lab=vss}
T {6 fins: pulls e low against six selectors' enable n gates (18 fins) and the wire} 1140 130 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1100 0 2 1 {name=N14 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1120 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l26 lab=vdd}
T {6 fins: e rises as fast as it falls} 1140 -20 0 0 0.12 0.12 {}
T {--- line 1: code 1 (s2b s1b s0), as line 0} 640 330 0 0 0.2 0.2 {}
N 560 540 920 540 {}
N 360 620 920 620 {}
N 80 700 920 700 {}
N 920 420 920 540 {}
N 800 420 800 620 {}
N 680 420 680 700 {}
N 720 450 720 480 {}
N 840 450 840 480 {}
N 960 450 960 510 {}
N 720 480 960 480 {}
N 960 480 1080 480 {}
N 960 570 960 590 {}
N 960 650 960 670 {}
N 1080 420 1080 540 {}
N 1120 450 1120 510 {}
N 1120 480 1200 480 {}
N 1060 480 1060 620 {}
N 1060 620 1200 620 {}
C {asap7/nfet_lvt.sym} 940 700 0 0 {name=N15 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 730 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 960 700 0 1 {name=l28 lab=vss}
T {6 fins: stack, as line 0} 980 710 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 940 620 0 0 {name=N16 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 620 0 1 {name=l29 lab=vss}
T {6 fins: stack} 980 630 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 940 540 0 0 {name=N17 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 540 0 1 {name=l30 lab=vss}
T {6 fins: stack} 980 550 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 700 420 2 1 {name=N18 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 720 390 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 720 420 0 1 {name=l32 lab=vdd}
T {4 fins: as line 0} 640 360 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 820 420 2 1 {name=N19 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 840 390 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 840 420 0 1 {name=l34 lab=vdd}
T {4 fins} 800 360 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 940 420 2 1 {name=N20 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 960 390 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 960 420 0 1 {name=l36 lab=vdd}
T {4 fins} 920 360 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1100 540 0 0 {name=N21 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1120 570 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1120 540 0 1 {name=l38 lab=vss}
T {6 fins: e driver, as line 0} 1140 550 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1100 420 2 1 {name=N22 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1120 390 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1120 420 0 1 {name=l40 lab=vdd}
T {6 fins: e driver} 1140 400 0 0 0.12 0.12 {}
T {--- line 2: code 2 (s2b s1 s0b), as line 0} 640 750 0 0 0.2 0.2 {}
N 560 960 920 960 {}
N 280 1040 920 1040 {}
N 160 1120 920 1120 {}
N 920 840 920 960 {}
N 800 840 800 1040 {}
N 680 840 680 1120 {}
N 720 870 720 900 {}
N 840 870 840 900 {}
N 960 870 960 930 {}
N 720 900 960 900 {}
N 960 900 1080 900 {}
N 960 990 960 1010 {}
N 960 1070 960 1090 {}
N 1080 840 1080 960 {}
N 1120 870 1120 930 {}
N 1120 900 1200 900 {}
N 1060 900 1060 1040 {}
N 1060 1040 1200 1040 {}
C {asap7/nfet_lvt.sym} 940 1120 0 0 {name=N23 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 1150 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 960 1120 0 1 {name=l42 lab=vss}
T {6 fins: stack, as line 0} 980 1130 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 940 1040 0 0 {name=N24 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 1040 0 1 {name=l43 lab=vss}
T {6 fins: stack} 980 1050 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 940 960 0 0 {name=N25 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 960 0 1 {name=l44 lab=vss}
T {6 fins: stack} 980 970 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 700 840 2 1 {name=N26 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 720 810 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 720 840 0 1 {name=l46 lab=vdd}
T {4 fins: as line 0} 640 780 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 820 840 2 1 {name=N27 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 840 810 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 840 840 0 1 {name=l48 lab=vdd}
T {4 fins} 800 780 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 940 840 2 1 {name=N28 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 960 810 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 960 840 0 1 {name=l50 lab=vdd}
T {4 fins} 920 780 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1100 960 0 0 {name=N29 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1120 990 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1120 960 0 1 {name=l52 lab=vss}
T {6 fins: e driver, as line 0} 1140 970 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1100 840 2 1 {name=N30 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1120 810 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1120 840 0 1 {name=l54 lab=vdd}
T {6 fins: e driver} 1140 820 0 0 0.12 0.12 {}
T {--- line 3: code 3 (s2b s1 s0), as line 0} 640 1170 0 0 0.2 0.2 {}
N 560 1380 920 1380 {}
N 280 1460 920 1460 {}
N 80 1540 920 1540 {}
N 920 1260 920 1380 {}
N 800 1260 800 1460 {}
N 680 1260 680 1540 {}
N 720 1290 720 1320 {}
N 840 1290 840 1320 {}
N 960 1290 960 1350 {}
N 720 1320 960 1320 {}
N 960 1320 1080 1320 {}
N 960 1410 960 1430 {}
N 960 1490 960 1510 {}
N 1080 1260 1080 1380 {}
N 1120 1290 1120 1350 {}
N 1120 1320 1200 1320 {}
N 1060 1320 1060 1460 {}
N 1060 1460 1200 1460 {}
C {asap7/nfet_lvt.sym} 940 1540 0 0 {name=N31 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 1570 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 960 1540 0 1 {name=l56 lab=vss}
T {6 fins: stack, as line 0} 980 1550 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 940 1460 0 0 {name=N32 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 1460 0 1 {name=l57 lab=vss}
T {6 fins: stack} 980 1470 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 940 1380 0 0 {name=N33 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 1380 0 1 {name=l58 lab=vss}
T {6 fins: stack} 980 1390 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 700 1260 2 1 {name=N34 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 720 1230 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 720 1260 0 1 {name=l60 lab=vdd}
T {4 fins: as line 0} 640 1200 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 820 1260 2 1 {name=N35 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 840 1230 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 840 1260 0 1 {name=l62 lab=vdd}
T {4 fins} 800 1200 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 940 1260 2 1 {name=N36 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 960 1230 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 960 1260 0 1 {name=l64 lab=vdd}
T {4 fins} 920 1200 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1100 1380 0 0 {name=N37 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1120 1410 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1120 1380 0 1 {name=l66 lab=vss}
T {6 fins: e driver, as line 0} 1140 1390 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1100 1260 2 1 {name=N38 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1120 1230 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1120 1260 0 1 {name=l68 lab=vdd}
T {6 fins: e driver} 1140 1240 0 0 0.12 0.12 {}
T {--- line 4: code 4 (s2 s1b s0b), as line 0} 640 1590 0 0 0.2 0.2 {}
N 480 1800 920 1800 {}
N 360 1880 920 1880 {}
N 160 1960 920 1960 {}
N 920 1680 920 1800 {}
N 800 1680 800 1880 {}
N 680 1680 680 1960 {}
N 720 1710 720 1740 {}
N 840 1710 840 1740 {}
N 960 1710 960 1770 {}
N 720 1740 960 1740 {}
N 960 1740 1080 1740 {}
N 960 1830 960 1850 {}
N 960 1910 960 1930 {}
N 1080 1680 1080 1800 {}
N 1120 1710 1120 1770 {}
N 1120 1740 1200 1740 {}
N 1060 1740 1060 1880 {}
N 1060 1880 1200 1880 {}
C {asap7/nfet_lvt.sym} 940 1960 0 0 {name=N39 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 1990 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 960 1960 0 1 {name=l70 lab=vss}
T {6 fins: stack, as line 0} 980 1970 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 940 1880 0 0 {name=N40 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 1880 0 1 {name=l71 lab=vss}
T {6 fins: stack} 980 1890 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 940 1800 0 0 {name=N41 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 1800 0 1 {name=l72 lab=vss}
T {6 fins: stack} 980 1810 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 700 1680 2 1 {name=N42 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 720 1650 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 720 1680 0 1 {name=l74 lab=vdd}
T {4 fins: as line 0} 640 1620 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 820 1680 2 1 {name=N43 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 840 1650 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 840 1680 0 1 {name=l76 lab=vdd}
T {4 fins} 800 1620 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 940 1680 2 1 {name=N44 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 960 1650 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 960 1680 0 1 {name=l78 lab=vdd}
T {4 fins} 920 1620 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1100 1800 0 0 {name=N45 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1120 1830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1120 1800 0 1 {name=l80 lab=vss}
T {6 fins: e driver, as line 0} 1140 1810 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1100 1680 2 1 {name=N46 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1120 1650 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1120 1680 0 1 {name=l82 lab=vdd}
T {6 fins: e driver} 1140 1660 0 0 0.12 0.12 {}
T {--- line 5: code 5 (s2 s1b s0), as line 0} 640 2010 0 0 0.2 0.2 {}
N 480 2220 920 2220 {}
N 360 2300 920 2300 {}
N 80 2380 920 2380 {}
N 920 2100 920 2220 {}
N 800 2100 800 2300 {}
N 680 2100 680 2380 {}
N 720 2130 720 2160 {}
N 840 2130 840 2160 {}
N 960 2130 960 2190 {}
N 720 2160 960 2160 {}
N 960 2160 1080 2160 {}
N 960 2250 960 2270 {}
N 960 2330 960 2350 {}
N 1080 2100 1080 2220 {}
N 1120 2130 1120 2190 {}
N 1120 2160 1200 2160 {}
N 1060 2160 1060 2300 {}
N 1060 2300 1200 2300 {}
C {asap7/nfet_lvt.sym} 940 2380 0 0 {name=N47 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 2410 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 960 2380 0 1 {name=l84 lab=vss}
T {6 fins: stack, as line 0} 980 2390 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 940 2300 0 0 {name=N48 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 2300 0 1 {name=l85 lab=vss}
T {6 fins: stack} 980 2310 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 940 2220 0 0 {name=N49 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 2220 0 1 {name=l86 lab=vss}
T {6 fins: stack} 980 2230 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 700 2100 2 1 {name=N50 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 720 2070 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 720 2100 0 1 {name=l88 lab=vdd}
T {4 fins: as line 0} 640 2040 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 820 2100 2 1 {name=N51 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 840 2070 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 840 2100 0 1 {name=l90 lab=vdd}
T {4 fins} 800 2040 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 940 2100 2 1 {name=N52 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 960 2070 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 960 2100 0 1 {name=l92 lab=vdd}
T {4 fins} 920 2040 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1100 2220 0 0 {name=N53 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1120 2250 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1120 2220 0 1 {name=l94 lab=vss}
T {6 fins: e driver, as line 0} 1140 2230 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1100 2100 2 1 {name=N54 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1120 2070 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1120 2100 0 1 {name=l96 lab=vdd}
T {6 fins: e driver} 1140 2080 0 0 0.12 0.12 {}
T {--- line 6: code 6 (s2 s1 s0b), as line 0} 640 2430 0 0 0.2 0.2 {}
N 480 2640 920 2640 {}
N 280 2720 920 2720 {}
N 160 2800 920 2800 {}
N 920 2520 920 2640 {}
N 800 2520 800 2720 {}
N 680 2520 680 2800 {}
N 720 2550 720 2580 {}
N 840 2550 840 2580 {}
N 960 2550 960 2610 {}
N 720 2580 960 2580 {}
N 960 2580 1080 2580 {}
N 960 2670 960 2690 {}
N 960 2750 960 2770 {}
N 1080 2520 1080 2640 {}
N 1120 2550 1120 2610 {}
N 1120 2580 1200 2580 {}
N 1060 2580 1060 2720 {}
N 1060 2720 1200 2720 {}
C {asap7/nfet_lvt.sym} 940 2800 0 0 {name=N55 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 2830 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 960 2800 0 1 {name=l98 lab=vss}
T {6 fins: stack, as line 0} 980 2810 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 940 2720 0 0 {name=N56 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 2720 0 1 {name=l99 lab=vss}
T {6 fins: stack} 980 2730 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 940 2640 0 0 {name=N57 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 2640 0 1 {name=l100 lab=vss}
T {6 fins: stack} 980 2650 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 700 2520 2 1 {name=N58 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 720 2490 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 720 2520 0 1 {name=l102 lab=vdd}
T {4 fins: as line 0} 640 2460 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 820 2520 2 1 {name=N59 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 840 2490 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 840 2520 0 1 {name=l104 lab=vdd}
T {4 fins} 800 2460 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 940 2520 2 1 {name=N60 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 960 2490 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 960 2520 0 1 {name=l106 lab=vdd}
T {4 fins} 920 2460 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1100 2640 0 0 {name=N61 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1120 2670 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1120 2640 0 1 {name=l108 lab=vss}
T {6 fins: e driver, as line 0} 1140 2650 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1100 2520 2 1 {name=N62 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1120 2490 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1120 2520 0 1 {name=l110 lab=vdd}
T {6 fins: e driver} 1140 2500 0 0 0.12 0.12 {}
T {--- line 7: code 7 (s2 s1 s0), as line 0} 640 2850 0 0 0.2 0.2 {}
N 480 3060 920 3060 {}
N 280 3140 920 3140 {}
N 80 3220 920 3220 {}
N 920 2940 920 3060 {}
N 800 2940 800 3140 {}
N 680 2940 680 3220 {}
N 720 2970 720 3000 {}
N 840 2970 840 3000 {}
N 960 2970 960 3030 {}
N 720 3000 960 3000 {}
N 960 3000 1080 3000 {}
N 960 3090 960 3110 {}
N 960 3170 960 3190 {}
N 1080 2940 1080 3060 {}
N 1120 2970 1120 3030 {}
N 1120 3000 1200 3000 {}
N 1060 3000 1060 3140 {}
N 1060 3140 1200 3140 {}
C {asap7/nfet_lvt.sym} 940 3220 0 0 {name=N63 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 3250 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 960 3220 0 1 {name=l112 lab=vss}
T {6 fins: stack, as line 0} 980 3230 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 940 3140 0 0 {name=N64 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 3140 0 1 {name=l113 lab=vss}
T {6 fins: stack} 980 3150 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 940 3060 0 0 {name=N65 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 960 3060 0 1 {name=l114 lab=vss}
T {6 fins: stack} 980 3070 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 700 2940 2 1 {name=N66 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 720 2910 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 720 2940 0 1 {name=l116 lab=vdd}
T {4 fins: as line 0} 640 2880 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 820 2940 2 1 {name=N67 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 840 2910 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 840 2940 0 1 {name=l118 lab=vdd}
T {4 fins} 800 2880 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 940 2940 2 1 {name=N68 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 960 2910 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 960 2940 0 1 {name=l120 lab=vdd}
T {4 fins} 920 2880 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1100 3060 0 0 {name=N69 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1120 3090 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1120 3060 0 1 {name=l122 lab=vss}
T {6 fins: e driver, as line 0} 1140 3070 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1100 2940 2 1 {name=N70 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1120 2910 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1120 2940 0 1 {name=l124 lab=vdd}
T {6 fins: e driver} 1140 2920 0 0 0.12 0.12 {}
