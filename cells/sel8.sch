v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sel8: drafted from its SPICE description by tools/draft_sch.py; this sheet is the cell's source} 0 -260 0 0 0.4 0.4 {}
T {8:1 phase selector: eight tristate inverters onto one bus, then an inverter: depth 2, the same devices from every p to out} 0 -220 0 0 0.25 0.25 {}
T {one-hot enables e<k>/eb<k> decoded from s2 s1 s0 (static NOR3 + inverter); enable devices at the bus, data devices at the rails} 0 -204 0 0 0.25 0.25 {}
C {ipin.sym} -200 -148 0 0 {name=p1 lab=p0}
C {ipin.sym} -200 -108 0 0 {name=p2 lab=p1}
C {ipin.sym} -200 -68 0 0 {name=p3 lab=p2}
C {ipin.sym} -200 -28 0 0 {name=p4 lab=p3}
C {ipin.sym} -200 12 0 0 {name=p5 lab=p4}
C {ipin.sym} -200 52 0 0 {name=p6 lab=p5}
C {ipin.sym} -200 92 0 0 {name=p7 lab=p6}
C {ipin.sym} -200 132 0 0 {name=p8 lab=p7}
C {ipin.sym} -200 172 0 0 {name=p9 lab=s0}
C {ipin.sym} -200 212 0 0 {name=p10 lab=s1}
C {ipin.sym} -200 252 0 0 {name=p11 lab=s2}
C {opin.sym} -200 292 0 0 {name=p12 lab=out}
C {iopin.sym} -200 332 0 0 {name=p13 lab=vdd}
C {iopin.sym} -200 372 0 0 {name=p14 lab=vss}
C {asap7/nfet_lvt.sym} 0 -88 0 0 {name=N1 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 -118 0 0 {name=l_N1_20_-30 lab=s0b}
C {lab_pin.sym} -20 -88 0 1 {name=l_N1_-20_0 lab=s0}
C {lab_pin.sym} 20 -58 0 0 {name=l_N1_20_30 lab=vss}
C {lab_pin.sym} 20 -88 0 0 {name=l_N1_20_0 lab=vss}
T {s0 complement: static, minimum} -20 -46 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 -88 0 0 {name=N2 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 -118 0 0 {name=l_N2_20_-30 lab=s0b}
C {lab_pin.sym} 340 -88 0 1 {name=l_N2_-20_0 lab=s0}
C {lab_pin.sym} 380 -58 0 0 {name=l_N2_20_30 lab=vdd}
C {lab_pin.sym} 380 -88 0 0 {name=l_N2_20_0 lab=vdd}
T {minimum} 340 -46 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 -88 0 0 {name=N3 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 -118 0 0 {name=l_N3_20_-30 lab=s1b}
C {lab_pin.sym} 700 -88 0 1 {name=l_N3_-20_0 lab=s1}
C {lab_pin.sym} 740 -58 0 0 {name=l_N3_20_30 lab=vss}
C {lab_pin.sym} 740 -88 0 0 {name=l_N3_20_0 lab=vss}
T {s1 complement: static, minimum} 700 -46 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 -88 0 0 {name=N4 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 -118 0 0 {name=l_N4_20_-30 lab=s1b}
C {lab_pin.sym} 1060 -88 0 1 {name=l_N4_-20_0 lab=s1}
C {lab_pin.sym} 1100 -58 0 0 {name=l_N4_20_30 lab=vdd}
C {lab_pin.sym} 1100 -88 0 0 {name=l_N4_20_0 lab=vdd}
T {minimum} 1060 -46 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 -88 0 0 {name=N5 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1460 -118 0 0 {name=l_N5_20_-30 lab=s2b}
C {lab_pin.sym} 1420 -88 0 1 {name=l_N5_-20_0 lab=s2}
C {lab_pin.sym} 1460 -58 0 0 {name=l_N5_20_30 lab=vss}
C {lab_pin.sym} 1460 -88 0 0 {name=l_N5_20_0 lab=vss}
T {s2 complement: static, minimum} 1420 -46 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 -88 0 0 {name=N6 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 -118 0 0 {name=l_N6_20_-30 lab=s2b}
C {lab_pin.sym} 1780 -88 0 1 {name=l_N6_-20_0 lab=s2}
C {lab_pin.sym} 1820 -58 0 0 {name=l_N6_20_30 lab=vdd}
C {lab_pin.sym} 1820 -88 0 0 {name=l_N6_20_0 lab=vdd}
T {minimum} 1780 -46 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 92 0 0 {name=N7 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 62 0 0 {name=l_N7_20_-30 lab=e0}
C {lab_pin.sym} -20 92 0 1 {name=l_N7_-20_0 lab=s0}
C {lab_pin.sym} 20 122 0 0 {name=l_N7_20_30 lab=vss}
C {lab_pin.sym} 20 92 0 0 {name=l_N7_20_0 lab=vss}
T {e0 = NOR3 decode of select 0: static, minimum} -20 134 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 92 0 0 {name=N8 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 62 0 0 {name=l_N8_20_-30 lab=e0}
C {lab_pin.sym} 340 92 0 1 {name=l_N8_-20_0 lab=s1}
C {lab_pin.sym} 380 122 0 0 {name=l_N8_20_30 lab=vss}
C {lab_pin.sym} 380 92 0 0 {name=l_N8_20_0 lab=vss}
T {NOR3, minimum} 340 134 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 92 0 0 {name=N9 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 62 0 0 {name=l_N9_20_-30 lab=e0}
C {lab_pin.sym} 700 92 0 1 {name=l_N9_-20_0 lab=s2}
C {lab_pin.sym} 740 122 0 0 {name=l_N9_20_30 lab=vss}
C {lab_pin.sym} 740 92 0 0 {name=l_N9_20_0 lab=vss}
T {NOR3, minimum} 700 134 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 92 0 0 {name=N10 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 62 0 0 {name=l_N10_20_-30 lab=epa0}
C {lab_pin.sym} 1060 92 0 1 {name=l_N10_-20_0 lab=s0}
C {lab_pin.sym} 1100 122 0 0 {name=l_N10_20_30 lab=vdd}
C {lab_pin.sym} 1100 92 0 0 {name=l_N10_20_0 lab=vdd}
T {NOR3 p stack, minimum (static)} 1060 134 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 92 0 0 {name=N11 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1460 62 0 0 {name=l_N11_20_-30 lab=epb0}
C {lab_pin.sym} 1420 92 0 1 {name=l_N11_-20_0 lab=s1}
C {lab_pin.sym} 1460 122 0 0 {name=l_N11_20_30 lab=epa0}
C {lab_pin.sym} 1460 92 0 0 {name=l_N11_20_0 lab=vdd}
T {NOR3 p stack} 1420 134 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 92 0 0 {name=N12 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 62 0 0 {name=l_N12_20_-30 lab=e0}
C {lab_pin.sym} 1780 92 0 1 {name=l_N12_-20_0 lab=s2}
C {lab_pin.sym} 1820 122 0 0 {name=l_N12_20_30 lab=epb0}
C {lab_pin.sym} 1820 92 0 0 {name=l_N12_20_0 lab=vdd}
T {NOR3 p stack} 1780 134 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 272 0 0 {name=N13 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 242 0 0 {name=l_N13_20_-30 lab=eb0}
C {lab_pin.sym} -20 272 0 1 {name=l_N13_-20_0 lab=e0}
C {lab_pin.sym} 20 302 0 0 {name=l_N13_20_30 lab=vss}
C {lab_pin.sym} 20 272 0 0 {name=l_N13_20_0 lab=vss}
T {eb0: the same driver on every enable line, so kickback is equal} -20 314 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 272 0 0 {name=N14 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 242 0 0 {name=l_N14_20_-30 lab=eb0}
C {lab_pin.sym} 340 272 0 1 {name=l_N14_-20_0 lab=e0}
C {lab_pin.sym} 380 302 0 0 {name=l_N14_20_30 lab=vdd}
C {lab_pin.sym} 380 272 0 0 {name=l_N14_20_0 lab=vdd}
T {minimum} 340 314 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 272 0 0 {name=N15 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 242 0 0 {name=l_N15_20_-30 lab=e1}
C {lab_pin.sym} 700 272 0 1 {name=l_N15_-20_0 lab=s0b}
C {lab_pin.sym} 740 302 0 0 {name=l_N15_20_30 lab=vss}
C {lab_pin.sym} 740 272 0 0 {name=l_N15_20_0 lab=vss}
T {e1 = NOR3 decode of select 1: static, minimum} 700 314 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 272 0 0 {name=N16 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 242 0 0 {name=l_N16_20_-30 lab=e1}
C {lab_pin.sym} 1060 272 0 1 {name=l_N16_-20_0 lab=s1}
C {lab_pin.sym} 1100 302 0 0 {name=l_N16_20_30 lab=vss}
C {lab_pin.sym} 1100 272 0 0 {name=l_N16_20_0 lab=vss}
T {NOR3, minimum} 1060 314 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 272 0 0 {name=N17 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1460 242 0 0 {name=l_N17_20_-30 lab=e1}
C {lab_pin.sym} 1420 272 0 1 {name=l_N17_-20_0 lab=s2}
C {lab_pin.sym} 1460 302 0 0 {name=l_N17_20_30 lab=vss}
C {lab_pin.sym} 1460 272 0 0 {name=l_N17_20_0 lab=vss}
T {NOR3, minimum} 1420 314 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 272 0 0 {name=N18 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 242 0 0 {name=l_N18_20_-30 lab=epa1}
C {lab_pin.sym} 1780 272 0 1 {name=l_N18_-20_0 lab=s0b}
C {lab_pin.sym} 1820 302 0 0 {name=l_N18_20_30 lab=vdd}
C {lab_pin.sym} 1820 272 0 0 {name=l_N18_20_0 lab=vdd}
T {NOR3 p stack, minimum (static)} 1780 314 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 452 0 0 {name=N19 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 422 0 0 {name=l_N19_20_-30 lab=epb1}
C {lab_pin.sym} -20 452 0 1 {name=l_N19_-20_0 lab=s1}
C {lab_pin.sym} 20 482 0 0 {name=l_N19_20_30 lab=epa1}
C {lab_pin.sym} 20 452 0 0 {name=l_N19_20_0 lab=vdd}
T {NOR3 p stack} -20 494 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 452 0 0 {name=N20 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 422 0 0 {name=l_N20_20_-30 lab=e1}
C {lab_pin.sym} 340 452 0 1 {name=l_N20_-20_0 lab=s2}
C {lab_pin.sym} 380 482 0 0 {name=l_N20_20_30 lab=epb1}
C {lab_pin.sym} 380 452 0 0 {name=l_N20_20_0 lab=vdd}
T {NOR3 p stack} 340 494 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 452 0 0 {name=N21 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 422 0 0 {name=l_N21_20_-30 lab=eb1}
C {lab_pin.sym} 700 452 0 1 {name=l_N21_-20_0 lab=e1}
C {lab_pin.sym} 740 482 0 0 {name=l_N21_20_30 lab=vss}
C {lab_pin.sym} 740 452 0 0 {name=l_N21_20_0 lab=vss}
T {eb1: the same driver on every enable line, so kickback is equal} 700 494 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 452 0 0 {name=N22 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 422 0 0 {name=l_N22_20_-30 lab=eb1}
C {lab_pin.sym} 1060 452 0 1 {name=l_N22_-20_0 lab=e1}
C {lab_pin.sym} 1100 482 0 0 {name=l_N22_20_30 lab=vdd}
C {lab_pin.sym} 1100 452 0 0 {name=l_N22_20_0 lab=vdd}
T {minimum} 1060 494 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 452 0 0 {name=N23 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1460 422 0 0 {name=l_N23_20_-30 lab=e2}
C {lab_pin.sym} 1420 452 0 1 {name=l_N23_-20_0 lab=s0}
C {lab_pin.sym} 1460 482 0 0 {name=l_N23_20_30 lab=vss}
C {lab_pin.sym} 1460 452 0 0 {name=l_N23_20_0 lab=vss}
T {e2 = NOR3 decode of select 2: static, minimum} 1420 494 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 452 0 0 {name=N24 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 422 0 0 {name=l_N24_20_-30 lab=e2}
C {lab_pin.sym} 1780 452 0 1 {name=l_N24_-20_0 lab=s1b}
C {lab_pin.sym} 1820 482 0 0 {name=l_N24_20_30 lab=vss}
C {lab_pin.sym} 1820 452 0 0 {name=l_N24_20_0 lab=vss}
T {NOR3, minimum} 1780 494 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 632 0 0 {name=N25 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 602 0 0 {name=l_N25_20_-30 lab=e2}
C {lab_pin.sym} -20 632 0 1 {name=l_N25_-20_0 lab=s2}
C {lab_pin.sym} 20 662 0 0 {name=l_N25_20_30 lab=vss}
C {lab_pin.sym} 20 632 0 0 {name=l_N25_20_0 lab=vss}
T {NOR3, minimum} -20 674 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 632 0 0 {name=N26 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 602 0 0 {name=l_N26_20_-30 lab=epa2}
C {lab_pin.sym} 340 632 0 1 {name=l_N26_-20_0 lab=s0}
C {lab_pin.sym} 380 662 0 0 {name=l_N26_20_30 lab=vdd}
C {lab_pin.sym} 380 632 0 0 {name=l_N26_20_0 lab=vdd}
T {NOR3 p stack, minimum (static)} 340 674 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 632 0 0 {name=N27 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 602 0 0 {name=l_N27_20_-30 lab=epb2}
C {lab_pin.sym} 700 632 0 1 {name=l_N27_-20_0 lab=s1b}
C {lab_pin.sym} 740 662 0 0 {name=l_N27_20_30 lab=epa2}
C {lab_pin.sym} 740 632 0 0 {name=l_N27_20_0 lab=vdd}
T {NOR3 p stack} 700 674 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 632 0 0 {name=N28 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 602 0 0 {name=l_N28_20_-30 lab=e2}
C {lab_pin.sym} 1060 632 0 1 {name=l_N28_-20_0 lab=s2}
C {lab_pin.sym} 1100 662 0 0 {name=l_N28_20_30 lab=epb2}
C {lab_pin.sym} 1100 632 0 0 {name=l_N28_20_0 lab=vdd}
T {NOR3 p stack} 1060 674 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 632 0 0 {name=N29 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1460 602 0 0 {name=l_N29_20_-30 lab=eb2}
C {lab_pin.sym} 1420 632 0 1 {name=l_N29_-20_0 lab=e2}
C {lab_pin.sym} 1460 662 0 0 {name=l_N29_20_30 lab=vss}
C {lab_pin.sym} 1460 632 0 0 {name=l_N29_20_0 lab=vss}
T {eb2: the same driver on every enable line, so kickback is equal} 1420 674 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 632 0 0 {name=N30 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 602 0 0 {name=l_N30_20_-30 lab=eb2}
C {lab_pin.sym} 1780 632 0 1 {name=l_N30_-20_0 lab=e2}
C {lab_pin.sym} 1820 662 0 0 {name=l_N30_20_30 lab=vdd}
C {lab_pin.sym} 1820 632 0 0 {name=l_N30_20_0 lab=vdd}
T {minimum} 1780 674 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 812 0 0 {name=N31 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 782 0 0 {name=l_N31_20_-30 lab=e3}
C {lab_pin.sym} -20 812 0 1 {name=l_N31_-20_0 lab=s0b}
C {lab_pin.sym} 20 842 0 0 {name=l_N31_20_30 lab=vss}
C {lab_pin.sym} 20 812 0 0 {name=l_N31_20_0 lab=vss}
T {e3 = NOR3 decode of select 3: static, minimum} -20 854 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 812 0 0 {name=N32 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 782 0 0 {name=l_N32_20_-30 lab=e3}
C {lab_pin.sym} 340 812 0 1 {name=l_N32_-20_0 lab=s1b}
C {lab_pin.sym} 380 842 0 0 {name=l_N32_20_30 lab=vss}
C {lab_pin.sym} 380 812 0 0 {name=l_N32_20_0 lab=vss}
T {NOR3, minimum} 340 854 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 812 0 0 {name=N33 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 782 0 0 {name=l_N33_20_-30 lab=e3}
C {lab_pin.sym} 700 812 0 1 {name=l_N33_-20_0 lab=s2}
C {lab_pin.sym} 740 842 0 0 {name=l_N33_20_30 lab=vss}
C {lab_pin.sym} 740 812 0 0 {name=l_N33_20_0 lab=vss}
T {NOR3, minimum} 700 854 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 812 0 0 {name=N34 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 782 0 0 {name=l_N34_20_-30 lab=epa3}
C {lab_pin.sym} 1060 812 0 1 {name=l_N34_-20_0 lab=s0b}
C {lab_pin.sym} 1100 842 0 0 {name=l_N34_20_30 lab=vdd}
C {lab_pin.sym} 1100 812 0 0 {name=l_N34_20_0 lab=vdd}
T {NOR3 p stack, minimum (static)} 1060 854 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 812 0 0 {name=N35 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1460 782 0 0 {name=l_N35_20_-30 lab=epb3}
C {lab_pin.sym} 1420 812 0 1 {name=l_N35_-20_0 lab=s1b}
C {lab_pin.sym} 1460 842 0 0 {name=l_N35_20_30 lab=epa3}
C {lab_pin.sym} 1460 812 0 0 {name=l_N35_20_0 lab=vdd}
T {NOR3 p stack} 1420 854 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 812 0 0 {name=N36 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 782 0 0 {name=l_N36_20_-30 lab=e3}
C {lab_pin.sym} 1780 812 0 1 {name=l_N36_-20_0 lab=s2}
C {lab_pin.sym} 1820 842 0 0 {name=l_N36_20_30 lab=epb3}
C {lab_pin.sym} 1820 812 0 0 {name=l_N36_20_0 lab=vdd}
T {NOR3 p stack} 1780 854 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 992 0 0 {name=N37 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 962 0 0 {name=l_N37_20_-30 lab=eb3}
C {lab_pin.sym} -20 992 0 1 {name=l_N37_-20_0 lab=e3}
C {lab_pin.sym} 20 1022 0 0 {name=l_N37_20_30 lab=vss}
C {lab_pin.sym} 20 992 0 0 {name=l_N37_20_0 lab=vss}
T {eb3: the same driver on every enable line, so kickback is equal} -20 1034 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 992 0 0 {name=N38 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 962 0 0 {name=l_N38_20_-30 lab=eb3}
C {lab_pin.sym} 340 992 0 1 {name=l_N38_-20_0 lab=e3}
C {lab_pin.sym} 380 1022 0 0 {name=l_N38_20_30 lab=vdd}
C {lab_pin.sym} 380 992 0 0 {name=l_N38_20_0 lab=vdd}
T {minimum} 340 1034 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 992 0 0 {name=N39 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 962 0 0 {name=l_N39_20_-30 lab=e4}
C {lab_pin.sym} 700 992 0 1 {name=l_N39_-20_0 lab=s0}
C {lab_pin.sym} 740 1022 0 0 {name=l_N39_20_30 lab=vss}
C {lab_pin.sym} 740 992 0 0 {name=l_N39_20_0 lab=vss}
T {e4 = NOR3 decode of select 4: static, minimum} 700 1034 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 992 0 0 {name=N40 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 962 0 0 {name=l_N40_20_-30 lab=e4}
C {lab_pin.sym} 1060 992 0 1 {name=l_N40_-20_0 lab=s1}
C {lab_pin.sym} 1100 1022 0 0 {name=l_N40_20_30 lab=vss}
C {lab_pin.sym} 1100 992 0 0 {name=l_N40_20_0 lab=vss}
T {NOR3, minimum} 1060 1034 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 992 0 0 {name=N41 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1460 962 0 0 {name=l_N41_20_-30 lab=e4}
C {lab_pin.sym} 1420 992 0 1 {name=l_N41_-20_0 lab=s2b}
C {lab_pin.sym} 1460 1022 0 0 {name=l_N41_20_30 lab=vss}
C {lab_pin.sym} 1460 992 0 0 {name=l_N41_20_0 lab=vss}
T {NOR3, minimum} 1420 1034 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 992 0 0 {name=N42 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 962 0 0 {name=l_N42_20_-30 lab=epa4}
C {lab_pin.sym} 1780 992 0 1 {name=l_N42_-20_0 lab=s0}
C {lab_pin.sym} 1820 1022 0 0 {name=l_N42_20_30 lab=vdd}
C {lab_pin.sym} 1820 992 0 0 {name=l_N42_20_0 lab=vdd}
T {NOR3 p stack, minimum (static)} 1780 1034 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 1172 0 0 {name=N43 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 1142 0 0 {name=l_N43_20_-30 lab=epb4}
C {lab_pin.sym} -20 1172 0 1 {name=l_N43_-20_0 lab=s1}
C {lab_pin.sym} 20 1202 0 0 {name=l_N43_20_30 lab=epa4}
C {lab_pin.sym} 20 1172 0 0 {name=l_N43_20_0 lab=vdd}
T {NOR3 p stack} -20 1214 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 1172 0 0 {name=N44 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 1142 0 0 {name=l_N44_20_-30 lab=e4}
C {lab_pin.sym} 340 1172 0 1 {name=l_N44_-20_0 lab=s2b}
C {lab_pin.sym} 380 1202 0 0 {name=l_N44_20_30 lab=epb4}
C {lab_pin.sym} 380 1172 0 0 {name=l_N44_20_0 lab=vdd}
T {NOR3 p stack} 340 1214 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 1172 0 0 {name=N45 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 1142 0 0 {name=l_N45_20_-30 lab=eb4}
C {lab_pin.sym} 700 1172 0 1 {name=l_N45_-20_0 lab=e4}
C {lab_pin.sym} 740 1202 0 0 {name=l_N45_20_30 lab=vss}
C {lab_pin.sym} 740 1172 0 0 {name=l_N45_20_0 lab=vss}
T {eb4: the same driver on every enable line, so kickback is equal} 700 1214 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 1172 0 0 {name=N46 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 1142 0 0 {name=l_N46_20_-30 lab=eb4}
C {lab_pin.sym} 1060 1172 0 1 {name=l_N46_-20_0 lab=e4}
C {lab_pin.sym} 1100 1202 0 0 {name=l_N46_20_30 lab=vdd}
C {lab_pin.sym} 1100 1172 0 0 {name=l_N46_20_0 lab=vdd}
T {minimum} 1060 1214 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 1172 0 0 {name=N47 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1460 1142 0 0 {name=l_N47_20_-30 lab=e5}
C {lab_pin.sym} 1420 1172 0 1 {name=l_N47_-20_0 lab=s0b}
C {lab_pin.sym} 1460 1202 0 0 {name=l_N47_20_30 lab=vss}
C {lab_pin.sym} 1460 1172 0 0 {name=l_N47_20_0 lab=vss}
T {e5 = NOR3 decode of select 5: static, minimum} 1420 1214 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 1172 0 0 {name=N48 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 1142 0 0 {name=l_N48_20_-30 lab=e5}
C {lab_pin.sym} 1780 1172 0 1 {name=l_N48_-20_0 lab=s1}
C {lab_pin.sym} 1820 1202 0 0 {name=l_N48_20_30 lab=vss}
C {lab_pin.sym} 1820 1172 0 0 {name=l_N48_20_0 lab=vss}
T {NOR3, minimum} 1780 1214 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 1352 0 0 {name=N49 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 1322 0 0 {name=l_N49_20_-30 lab=e5}
C {lab_pin.sym} -20 1352 0 1 {name=l_N49_-20_0 lab=s2b}
C {lab_pin.sym} 20 1382 0 0 {name=l_N49_20_30 lab=vss}
C {lab_pin.sym} 20 1352 0 0 {name=l_N49_20_0 lab=vss}
T {NOR3, minimum} -20 1394 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 1352 0 0 {name=N50 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 1322 0 0 {name=l_N50_20_-30 lab=epa5}
C {lab_pin.sym} 340 1352 0 1 {name=l_N50_-20_0 lab=s0b}
C {lab_pin.sym} 380 1382 0 0 {name=l_N50_20_30 lab=vdd}
C {lab_pin.sym} 380 1352 0 0 {name=l_N50_20_0 lab=vdd}
T {NOR3 p stack, minimum (static)} 340 1394 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 1352 0 0 {name=N51 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 1322 0 0 {name=l_N51_20_-30 lab=epb5}
C {lab_pin.sym} 700 1352 0 1 {name=l_N51_-20_0 lab=s1}
C {lab_pin.sym} 740 1382 0 0 {name=l_N51_20_30 lab=epa5}
C {lab_pin.sym} 740 1352 0 0 {name=l_N51_20_0 lab=vdd}
T {NOR3 p stack} 700 1394 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 1352 0 0 {name=N52 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 1322 0 0 {name=l_N52_20_-30 lab=e5}
C {lab_pin.sym} 1060 1352 0 1 {name=l_N52_-20_0 lab=s2b}
C {lab_pin.sym} 1100 1382 0 0 {name=l_N52_20_30 lab=epb5}
C {lab_pin.sym} 1100 1352 0 0 {name=l_N52_20_0 lab=vdd}
T {NOR3 p stack} 1060 1394 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 1352 0 0 {name=N53 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1460 1322 0 0 {name=l_N53_20_-30 lab=eb5}
C {lab_pin.sym} 1420 1352 0 1 {name=l_N53_-20_0 lab=e5}
C {lab_pin.sym} 1460 1382 0 0 {name=l_N53_20_30 lab=vss}
C {lab_pin.sym} 1460 1352 0 0 {name=l_N53_20_0 lab=vss}
T {eb5: the same driver on every enable line, so kickback is equal} 1420 1394 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 1352 0 0 {name=N54 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 1322 0 0 {name=l_N54_20_-30 lab=eb5}
C {lab_pin.sym} 1780 1352 0 1 {name=l_N54_-20_0 lab=e5}
C {lab_pin.sym} 1820 1382 0 0 {name=l_N54_20_30 lab=vdd}
C {lab_pin.sym} 1820 1352 0 0 {name=l_N54_20_0 lab=vdd}
T {minimum} 1780 1394 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 1532 0 0 {name=N55 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 1502 0 0 {name=l_N55_20_-30 lab=e6}
C {lab_pin.sym} -20 1532 0 1 {name=l_N55_-20_0 lab=s0}
C {lab_pin.sym} 20 1562 0 0 {name=l_N55_20_30 lab=vss}
C {lab_pin.sym} 20 1532 0 0 {name=l_N55_20_0 lab=vss}
T {e6 = NOR3 decode of select 6: static, minimum} -20 1574 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 1532 0 0 {name=N56 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 1502 0 0 {name=l_N56_20_-30 lab=e6}
C {lab_pin.sym} 340 1532 0 1 {name=l_N56_-20_0 lab=s1b}
C {lab_pin.sym} 380 1562 0 0 {name=l_N56_20_30 lab=vss}
C {lab_pin.sym} 380 1532 0 0 {name=l_N56_20_0 lab=vss}
T {NOR3, minimum} 340 1574 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 1532 0 0 {name=N57 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 1502 0 0 {name=l_N57_20_-30 lab=e6}
C {lab_pin.sym} 700 1532 0 1 {name=l_N57_-20_0 lab=s2b}
C {lab_pin.sym} 740 1562 0 0 {name=l_N57_20_30 lab=vss}
C {lab_pin.sym} 740 1532 0 0 {name=l_N57_20_0 lab=vss}
T {NOR3, minimum} 700 1574 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 1532 0 0 {name=N58 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 1502 0 0 {name=l_N58_20_-30 lab=epa6}
C {lab_pin.sym} 1060 1532 0 1 {name=l_N58_-20_0 lab=s0}
C {lab_pin.sym} 1100 1562 0 0 {name=l_N58_20_30 lab=vdd}
C {lab_pin.sym} 1100 1532 0 0 {name=l_N58_20_0 lab=vdd}
T {NOR3 p stack, minimum (static)} 1060 1574 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 1532 0 0 {name=N59 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1460 1502 0 0 {name=l_N59_20_-30 lab=epb6}
C {lab_pin.sym} 1420 1532 0 1 {name=l_N59_-20_0 lab=s1b}
C {lab_pin.sym} 1460 1562 0 0 {name=l_N59_20_30 lab=epa6}
C {lab_pin.sym} 1460 1532 0 0 {name=l_N59_20_0 lab=vdd}
T {NOR3 p stack} 1420 1574 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 1532 0 0 {name=N60 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 1502 0 0 {name=l_N60_20_-30 lab=e6}
C {lab_pin.sym} 1780 1532 0 1 {name=l_N60_-20_0 lab=s2b}
C {lab_pin.sym} 1820 1562 0 0 {name=l_N60_20_30 lab=epb6}
C {lab_pin.sym} 1820 1532 0 0 {name=l_N60_20_0 lab=vdd}
T {NOR3 p stack} 1780 1574 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 1712 0 0 {name=N61 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 1682 0 0 {name=l_N61_20_-30 lab=eb6}
C {lab_pin.sym} -20 1712 0 1 {name=l_N61_-20_0 lab=e6}
C {lab_pin.sym} 20 1742 0 0 {name=l_N61_20_30 lab=vss}
C {lab_pin.sym} 20 1712 0 0 {name=l_N61_20_0 lab=vss}
T {eb6: the same driver on every enable line, so kickback is equal} -20 1754 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 1712 0 0 {name=N62 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 1682 0 0 {name=l_N62_20_-30 lab=eb6}
C {lab_pin.sym} 340 1712 0 1 {name=l_N62_-20_0 lab=e6}
C {lab_pin.sym} 380 1742 0 0 {name=l_N62_20_30 lab=vdd}
C {lab_pin.sym} 380 1712 0 0 {name=l_N62_20_0 lab=vdd}
T {minimum} 340 1754 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 1712 0 0 {name=N63 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 1682 0 0 {name=l_N63_20_-30 lab=e7}
C {lab_pin.sym} 700 1712 0 1 {name=l_N63_-20_0 lab=s0b}
C {lab_pin.sym} 740 1742 0 0 {name=l_N63_20_30 lab=vss}
C {lab_pin.sym} 740 1712 0 0 {name=l_N63_20_0 lab=vss}
T {e7 = NOR3 decode of select 7: static, minimum} 700 1754 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 1712 0 0 {name=N64 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 1682 0 0 {name=l_N64_20_-30 lab=e7}
C {lab_pin.sym} 1060 1712 0 1 {name=l_N64_-20_0 lab=s1b}
C {lab_pin.sym} 1100 1742 0 0 {name=l_N64_20_30 lab=vss}
C {lab_pin.sym} 1100 1712 0 0 {name=l_N64_20_0 lab=vss}
T {NOR3, minimum} 1060 1754 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 1712 0 0 {name=N65 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1460 1682 0 0 {name=l_N65_20_-30 lab=e7}
C {lab_pin.sym} 1420 1712 0 1 {name=l_N65_-20_0 lab=s2b}
C {lab_pin.sym} 1460 1742 0 0 {name=l_N65_20_30 lab=vss}
C {lab_pin.sym} 1460 1712 0 0 {name=l_N65_20_0 lab=vss}
T {NOR3, minimum} 1420 1754 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 1712 0 0 {name=N66 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 1682 0 0 {name=l_N66_20_-30 lab=epa7}
C {lab_pin.sym} 1780 1712 0 1 {name=l_N66_-20_0 lab=s0b}
C {lab_pin.sym} 1820 1742 0 0 {name=l_N66_20_30 lab=vdd}
C {lab_pin.sym} 1820 1712 0 0 {name=l_N66_20_0 lab=vdd}
T {NOR3 p stack, minimum (static)} 1780 1754 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 1892 0 0 {name=N67 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 1862 0 0 {name=l_N67_20_-30 lab=epb7}
C {lab_pin.sym} -20 1892 0 1 {name=l_N67_-20_0 lab=s1b}
C {lab_pin.sym} 20 1922 0 0 {name=l_N67_20_30 lab=epa7}
C {lab_pin.sym} 20 1892 0 0 {name=l_N67_20_0 lab=vdd}
T {NOR3 p stack} -20 1934 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 1892 0 0 {name=N68 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 1862 0 0 {name=l_N68_20_-30 lab=e7}
C {lab_pin.sym} 340 1892 0 1 {name=l_N68_-20_0 lab=s2b}
C {lab_pin.sym} 380 1922 0 0 {name=l_N68_20_30 lab=epb7}
C {lab_pin.sym} 380 1892 0 0 {name=l_N68_20_0 lab=vdd}
T {NOR3 p stack} 340 1934 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 1892 0 0 {name=N69 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 1862 0 0 {name=l_N69_20_-30 lab=eb7}
C {lab_pin.sym} 700 1892 0 1 {name=l_N69_-20_0 lab=e7}
C {lab_pin.sym} 740 1922 0 0 {name=l_N69_20_30 lab=vss}
C {lab_pin.sym} 740 1892 0 0 {name=l_N69_20_0 lab=vss}
T {eb7: the same driver on every enable line, so kickback is equal} 700 1934 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 1892 0 0 {name=N70 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 1862 0 0 {name=l_N70_20_-30 lab=eb7}
C {lab_pin.sym} 1060 1892 0 1 {name=l_N70_-20_0 lab=e7}
C {lab_pin.sym} 1100 1922 0 0 {name=l_N70_20_30 lab=vdd}
C {lab_pin.sym} 1100 1892 0 0 {name=l_N70_20_0 lab=vdd}
T {minimum} 1060 1934 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 1892 0 0 {name=N71 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1460 1862 0 0 {name=l_N71_20_-30 lab=dn0}
C {lab_pin.sym} 1420 1892 0 1 {name=l_N71_-20_0 lab=p0}
C {lab_pin.sym} 1460 1922 0 0 {name=l_N71_20_30 lab=vss}
C {lab_pin.sym} 1460 1892 0 0 {name=l_N71_20_0 lab=vss}
T {p0 data n at the rail, 3 fins: the same gate load on every p} 1420 1934 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 1892 0 0 {name=N72 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1820 1862 0 0 {name=l_N72_20_-30 lab=bus}
C {lab_pin.sym} 1780 1892 0 1 {name=l_N72_-20_0 lab=e0}
C {lab_pin.sym} 1820 1922 0 0 {name=l_N72_20_30 lab=dn0}
C {lab_pin.sym} 1820 1892 0 0 {name=l_N72_20_0 lab=vss}
T {enable n at the bus, 3 fins: an off tristate shows the bus one drain} 1780 1934 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 2072 0 0 {name=N73 l=21n nfin=3 nf=1}
C {lab_pin.sym} 20 2042 0 0 {name=l_N73_20_-30 lab=dp0}
C {lab_pin.sym} -20 2072 0 1 {name=l_N73_-20_0 lab=p0}
C {lab_pin.sym} 20 2102 0 0 {name=l_N73_20_30 lab=vdd}
C {lab_pin.sym} 20 2072 0 0 {name=l_N73_20_0 lab=vdd}
T {p0 data p, 3 fins: p to out 21 ps (rise) at tt with 6 fins of load on each p} -20 2114 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 2072 0 0 {name=N74 l=21n nfin=3 nf=1}
C {lab_pin.sym} 380 2042 0 0 {name=l_N74_20_-30 lab=bus}
C {lab_pin.sym} 340 2072 0 1 {name=l_N74_-20_0 lab=eb0}
C {lab_pin.sym} 380 2102 0 0 {name=l_N74_20_30 lab=dp0}
C {lab_pin.sym} 380 2072 0 0 {name=l_N74_20_0 lab=vdd}
T {enable p at the bus, 3 fins} 340 2114 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 2072 0 0 {name=N75 l=21n nfin=3 nf=1}
C {lab_pin.sym} 740 2042 0 0 {name=l_N75_20_-30 lab=dn1}
C {lab_pin.sym} 700 2072 0 1 {name=l_N75_-20_0 lab=p1}
C {lab_pin.sym} 740 2102 0 0 {name=l_N75_20_30 lab=vss}
C {lab_pin.sym} 740 2072 0 0 {name=l_N75_20_0 lab=vss}
T {p1 data n at the rail, 3 fins: the same gate load on every p} 700 2114 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 2072 0 0 {name=N76 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1100 2042 0 0 {name=l_N76_20_-30 lab=bus}
C {lab_pin.sym} 1060 2072 0 1 {name=l_N76_-20_0 lab=e1}
C {lab_pin.sym} 1100 2102 0 0 {name=l_N76_20_30 lab=dn1}
C {lab_pin.sym} 1100 2072 0 0 {name=l_N76_20_0 lab=vss}
T {enable n at the bus, 3 fins: an off tristate shows the bus one drain} 1060 2114 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 2072 0 0 {name=N77 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1460 2042 0 0 {name=l_N77_20_-30 lab=dp1}
C {lab_pin.sym} 1420 2072 0 1 {name=l_N77_-20_0 lab=p1}
C {lab_pin.sym} 1460 2102 0 0 {name=l_N77_20_30 lab=vdd}
C {lab_pin.sym} 1460 2072 0 0 {name=l_N77_20_0 lab=vdd}
T {p1 data p, 3 fins: p to out 21 ps (rise) at tt with 6 fins of load on each p} 1420 2114 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 2072 0 0 {name=N78 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1820 2042 0 0 {name=l_N78_20_-30 lab=bus}
C {lab_pin.sym} 1780 2072 0 1 {name=l_N78_-20_0 lab=eb1}
C {lab_pin.sym} 1820 2102 0 0 {name=l_N78_20_30 lab=dp1}
C {lab_pin.sym} 1820 2072 0 0 {name=l_N78_20_0 lab=vdd}
T {enable p at the bus, 3 fins} 1780 2114 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 2252 0 0 {name=N79 l=21n nfin=3 nf=1}
C {lab_pin.sym} 20 2222 0 0 {name=l_N79_20_-30 lab=dn2}
C {lab_pin.sym} -20 2252 0 1 {name=l_N79_-20_0 lab=p2}
C {lab_pin.sym} 20 2282 0 0 {name=l_N79_20_30 lab=vss}
C {lab_pin.sym} 20 2252 0 0 {name=l_N79_20_0 lab=vss}
T {p2 data n at the rail, 3 fins: the same gate load on every p} -20 2294 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 2252 0 0 {name=N80 l=21n nfin=3 nf=1}
C {lab_pin.sym} 380 2222 0 0 {name=l_N80_20_-30 lab=bus}
C {lab_pin.sym} 340 2252 0 1 {name=l_N80_-20_0 lab=e2}
C {lab_pin.sym} 380 2282 0 0 {name=l_N80_20_30 lab=dn2}
C {lab_pin.sym} 380 2252 0 0 {name=l_N80_20_0 lab=vss}
T {enable n at the bus, 3 fins: an off tristate shows the bus one drain} 340 2294 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 2252 0 0 {name=N81 l=21n nfin=3 nf=1}
C {lab_pin.sym} 740 2222 0 0 {name=l_N81_20_-30 lab=dp2}
C {lab_pin.sym} 700 2252 0 1 {name=l_N81_-20_0 lab=p2}
C {lab_pin.sym} 740 2282 0 0 {name=l_N81_20_30 lab=vdd}
C {lab_pin.sym} 740 2252 0 0 {name=l_N81_20_0 lab=vdd}
T {p2 data p, 3 fins: p to out 21 ps (rise) at tt with 6 fins of load on each p} 700 2294 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 2252 0 0 {name=N82 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1100 2222 0 0 {name=l_N82_20_-30 lab=bus}
C {lab_pin.sym} 1060 2252 0 1 {name=l_N82_-20_0 lab=eb2}
C {lab_pin.sym} 1100 2282 0 0 {name=l_N82_20_30 lab=dp2}
C {lab_pin.sym} 1100 2252 0 0 {name=l_N82_20_0 lab=vdd}
T {enable p at the bus, 3 fins} 1060 2294 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 2252 0 0 {name=N83 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1460 2222 0 0 {name=l_N83_20_-30 lab=dn3}
C {lab_pin.sym} 1420 2252 0 1 {name=l_N83_-20_0 lab=p3}
C {lab_pin.sym} 1460 2282 0 0 {name=l_N83_20_30 lab=vss}
C {lab_pin.sym} 1460 2252 0 0 {name=l_N83_20_0 lab=vss}
T {p3 data n at the rail, 3 fins: the same gate load on every p} 1420 2294 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 2252 0 0 {name=N84 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1820 2222 0 0 {name=l_N84_20_-30 lab=bus}
C {lab_pin.sym} 1780 2252 0 1 {name=l_N84_-20_0 lab=e3}
C {lab_pin.sym} 1820 2282 0 0 {name=l_N84_20_30 lab=dn3}
C {lab_pin.sym} 1820 2252 0 0 {name=l_N84_20_0 lab=vss}
T {enable n at the bus, 3 fins: an off tristate shows the bus one drain} 1780 2294 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 2432 0 0 {name=N85 l=21n nfin=3 nf=1}
C {lab_pin.sym} 20 2402 0 0 {name=l_N85_20_-30 lab=dp3}
C {lab_pin.sym} -20 2432 0 1 {name=l_N85_-20_0 lab=p3}
C {lab_pin.sym} 20 2462 0 0 {name=l_N85_20_30 lab=vdd}
C {lab_pin.sym} 20 2432 0 0 {name=l_N85_20_0 lab=vdd}
T {p3 data p, 3 fins: p to out 21 ps (rise) at tt with 6 fins of load on each p} -20 2474 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 2432 0 0 {name=N86 l=21n nfin=3 nf=1}
C {lab_pin.sym} 380 2402 0 0 {name=l_N86_20_-30 lab=bus}
C {lab_pin.sym} 340 2432 0 1 {name=l_N86_-20_0 lab=eb3}
C {lab_pin.sym} 380 2462 0 0 {name=l_N86_20_30 lab=dp3}
C {lab_pin.sym} 380 2432 0 0 {name=l_N86_20_0 lab=vdd}
T {enable p at the bus, 3 fins} 340 2474 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 2432 0 0 {name=N87 l=21n nfin=3 nf=1}
C {lab_pin.sym} 740 2402 0 0 {name=l_N87_20_-30 lab=dn4}
C {lab_pin.sym} 700 2432 0 1 {name=l_N87_-20_0 lab=p4}
C {lab_pin.sym} 740 2462 0 0 {name=l_N87_20_30 lab=vss}
C {lab_pin.sym} 740 2432 0 0 {name=l_N87_20_0 lab=vss}
T {p4 data n at the rail, 3 fins: the same gate load on every p} 700 2474 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 2432 0 0 {name=N88 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1100 2402 0 0 {name=l_N88_20_-30 lab=bus}
C {lab_pin.sym} 1060 2432 0 1 {name=l_N88_-20_0 lab=e4}
C {lab_pin.sym} 1100 2462 0 0 {name=l_N88_20_30 lab=dn4}
C {lab_pin.sym} 1100 2432 0 0 {name=l_N88_20_0 lab=vss}
T {enable n at the bus, 3 fins: an off tristate shows the bus one drain} 1060 2474 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 2432 0 0 {name=N89 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1460 2402 0 0 {name=l_N89_20_-30 lab=dp4}
C {lab_pin.sym} 1420 2432 0 1 {name=l_N89_-20_0 lab=p4}
C {lab_pin.sym} 1460 2462 0 0 {name=l_N89_20_30 lab=vdd}
C {lab_pin.sym} 1460 2432 0 0 {name=l_N89_20_0 lab=vdd}
T {p4 data p, 3 fins: p to out 21 ps (rise) at tt with 6 fins of load on each p} 1420 2474 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 2432 0 0 {name=N90 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1820 2402 0 0 {name=l_N90_20_-30 lab=bus}
C {lab_pin.sym} 1780 2432 0 1 {name=l_N90_-20_0 lab=eb4}
C {lab_pin.sym} 1820 2462 0 0 {name=l_N90_20_30 lab=dp4}
C {lab_pin.sym} 1820 2432 0 0 {name=l_N90_20_0 lab=vdd}
T {enable p at the bus, 3 fins} 1780 2474 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 2612 0 0 {name=N91 l=21n nfin=3 nf=1}
C {lab_pin.sym} 20 2582 0 0 {name=l_N91_20_-30 lab=dn5}
C {lab_pin.sym} -20 2612 0 1 {name=l_N91_-20_0 lab=p5}
C {lab_pin.sym} 20 2642 0 0 {name=l_N91_20_30 lab=vss}
C {lab_pin.sym} 20 2612 0 0 {name=l_N91_20_0 lab=vss}
T {p5 data n at the rail, 3 fins: the same gate load on every p} -20 2654 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 2612 0 0 {name=N92 l=21n nfin=3 nf=1}
C {lab_pin.sym} 380 2582 0 0 {name=l_N92_20_-30 lab=bus}
C {lab_pin.sym} 340 2612 0 1 {name=l_N92_-20_0 lab=e5}
C {lab_pin.sym} 380 2642 0 0 {name=l_N92_20_30 lab=dn5}
C {lab_pin.sym} 380 2612 0 0 {name=l_N92_20_0 lab=vss}
T {enable n at the bus, 3 fins: an off tristate shows the bus one drain} 340 2654 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 2612 0 0 {name=N93 l=21n nfin=3 nf=1}
C {lab_pin.sym} 740 2582 0 0 {name=l_N93_20_-30 lab=dp5}
C {lab_pin.sym} 700 2612 0 1 {name=l_N93_-20_0 lab=p5}
C {lab_pin.sym} 740 2642 0 0 {name=l_N93_20_30 lab=vdd}
C {lab_pin.sym} 740 2612 0 0 {name=l_N93_20_0 lab=vdd}
T {p5 data p, 3 fins: p to out 21 ps (rise) at tt with 6 fins of load on each p} 700 2654 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 2612 0 0 {name=N94 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1100 2582 0 0 {name=l_N94_20_-30 lab=bus}
C {lab_pin.sym} 1060 2612 0 1 {name=l_N94_-20_0 lab=eb5}
C {lab_pin.sym} 1100 2642 0 0 {name=l_N94_20_30 lab=dp5}
C {lab_pin.sym} 1100 2612 0 0 {name=l_N94_20_0 lab=vdd}
T {enable p at the bus, 3 fins} 1060 2654 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 2612 0 0 {name=N95 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1460 2582 0 0 {name=l_N95_20_-30 lab=dn6}
C {lab_pin.sym} 1420 2612 0 1 {name=l_N95_-20_0 lab=p6}
C {lab_pin.sym} 1460 2642 0 0 {name=l_N95_20_30 lab=vss}
C {lab_pin.sym} 1460 2612 0 0 {name=l_N95_20_0 lab=vss}
T {p6 data n at the rail, 3 fins: the same gate load on every p} 1420 2654 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 2612 0 0 {name=N96 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1820 2582 0 0 {name=l_N96_20_-30 lab=bus}
C {lab_pin.sym} 1780 2612 0 1 {name=l_N96_-20_0 lab=e6}
C {lab_pin.sym} 1820 2642 0 0 {name=l_N96_20_30 lab=dn6}
C {lab_pin.sym} 1820 2612 0 0 {name=l_N96_20_0 lab=vss}
T {enable n at the bus, 3 fins: an off tristate shows the bus one drain} 1780 2654 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 2792 0 0 {name=N97 l=21n nfin=3 nf=1}
C {lab_pin.sym} 20 2762 0 0 {name=l_N97_20_-30 lab=dp6}
C {lab_pin.sym} -20 2792 0 1 {name=l_N97_-20_0 lab=p6}
C {lab_pin.sym} 20 2822 0 0 {name=l_N97_20_30 lab=vdd}
C {lab_pin.sym} 20 2792 0 0 {name=l_N97_20_0 lab=vdd}
T {p6 data p, 3 fins: p to out 21 ps (rise) at tt with 6 fins of load on each p} -20 2834 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 2792 0 0 {name=N98 l=21n nfin=3 nf=1}
C {lab_pin.sym} 380 2762 0 0 {name=l_N98_20_-30 lab=bus}
C {lab_pin.sym} 340 2792 0 1 {name=l_N98_-20_0 lab=eb6}
C {lab_pin.sym} 380 2822 0 0 {name=l_N98_20_30 lab=dp6}
C {lab_pin.sym} 380 2792 0 0 {name=l_N98_20_0 lab=vdd}
T {enable p at the bus, 3 fins} 340 2834 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 2792 0 0 {name=N99 l=21n nfin=3 nf=1}
C {lab_pin.sym} 740 2762 0 0 {name=l_N99_20_-30 lab=dn7}
C {lab_pin.sym} 700 2792 0 1 {name=l_N99_-20_0 lab=p7}
C {lab_pin.sym} 740 2822 0 0 {name=l_N99_20_30 lab=vss}
C {lab_pin.sym} 740 2792 0 0 {name=l_N99_20_0 lab=vss}
T {p7 data n at the rail, 3 fins: the same gate load on every p} 700 2834 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 2792 0 0 {name=N100 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1100 2762 0 0 {name=l_N100_20_-30 lab=bus}
C {lab_pin.sym} 1060 2792 0 1 {name=l_N100_-20_0 lab=e7}
C {lab_pin.sym} 1100 2822 0 0 {name=l_N100_20_30 lab=dn7}
C {lab_pin.sym} 1100 2792 0 0 {name=l_N100_20_0 lab=vss}
T {enable n at the bus, 3 fins: an off tristate shows the bus one drain} 1060 2834 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 2792 0 0 {name=N101 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1460 2762 0 0 {name=l_N101_20_-30 lab=dp7}
C {lab_pin.sym} 1420 2792 0 1 {name=l_N101_-20_0 lab=p7}
C {lab_pin.sym} 1460 2822 0 0 {name=l_N101_20_30 lab=vdd}
C {lab_pin.sym} 1460 2792 0 0 {name=l_N101_20_0 lab=vdd}
T {p7 data p, 3 fins: p to out 21 ps (rise) at tt with 6 fins of load on each p} 1420 2834 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 2792 0 0 {name=N102 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1820 2762 0 0 {name=l_N102_20_-30 lab=bus}
C {lab_pin.sym} 1780 2792 0 1 {name=l_N102_-20_0 lab=eb7}
C {lab_pin.sym} 1820 2822 0 0 {name=l_N102_20_30 lab=dp7}
C {lab_pin.sym} 1820 2792 0 0 {name=l_N102_20_0 lab=vdd}
T {enable p at the bus, 3 fins} 1780 2834 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 2972 0 0 {name=N103 l=21n nfin=2 nf=1}
C {lab_pin.sym} 20 2942 0 0 {name=l_N103_20_-30 lab=out}
C {lab_pin.sym} -20 2972 0 1 {name=l_N103_-20_0 lab=bus}
C {lab_pin.sym} 20 3002 0 0 {name=l_N103_20_30 lab=vss}
C {lab_pin.sym} 20 2972 0 0 {name=l_N103_20_0 lab=vss}
T {output inverter 2/3 fins: drives the DTC input (about 1 fF)} -20 3014 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 2972 0 0 {name=N104 l=21n nfin=3 nf=1}
C {lab_pin.sym} 380 2942 0 0 {name=l_N104_20_-30 lab=out}
C {lab_pin.sym} 340 2972 0 1 {name=l_N104_-20_0 lab=bus}
C {lab_pin.sym} 380 3002 0 0 {name=l_N104_20_30 lab=vdd}
C {lab_pin.sym} 380 2972 0 0 {name=l_N104_20_0 lab=vdd}
T {p 1.5x n for equal edges} 340 3014 0 0 0.18 0.18 {}
