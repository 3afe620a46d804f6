v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx: drafted from its SPICE description by tools/draft_sch.py; this sheet is the cell's source} 0 -260 0 0 0.4 0.4 {}
T {self-biased CMOS input receiver (Bazes): complementary pairs whose tails are gated by their own drain node a, then two inverters to full swing; ck follows ckp} 0 -220 0 0 0.25 0.25 {}
T {pairs sized for delay (20 ps at tt keeps the delay's supply sensitivity under 0.05 ps/mV); static power is small because a wide input swing starves one side of each pair} 0 -204 0 0 0.25 0.25 {}
C {ipin.sym} -200 -148 0 0 {name=p1 lab=ckp}
C {ipin.sym} -200 -108 0 0 {name=p2 lab=ckn}
C {opin.sym} -200 -68 0 0 {name=p3 lab=ck}
C {iopin.sym} -200 -28 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 12 0 0 {name=p5 lab=vss}
C {asap7/nfet_lvt.sym} 0 -88 0 0 {name=N1 l=21n nfin=8 nf=2}
C {lab_pin.sym} 20 -118 0 0 {name=l_N1_20_-30 lab=a}
C {lab_pin.sym} -20 -88 0 1 {name=l_N1_-20_0 lab=ckp}
C {lab_pin.sym} 20 -58 0 0 {name=l_N1_20_30 lab=tn}
C {lab_pin.sym} 20 -88 0 0 {name=l_N1_20_0 lab=vss}
T {n pair, 16 fins: b settles in 9 ps for +-0.3 V in; input load is the ideal source} -20 -46 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 -88 0 0 {name=N2 l=21n nfin=8 nf=2}
C {lab_pin.sym} 380 -118 0 0 {name=l_N2_20_-30 lab=b}
C {lab_pin.sym} 340 -88 0 1 {name=l_N2_-20_0 lab=ckn}
C {lab_pin.sym} 380 -58 0 0 {name=l_N2_20_30 lab=tn}
C {lab_pin.sym} 380 -88 0 0 {name=l_N2_20_0 lab=vss}
T {n pair, matched to N1} 340 -46 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 -88 0 0 {name=N3 l=21n nfin=8 nf=2}
C {lab_pin.sym} 740 -118 0 0 {name=l_N3_20_-30 lab=a}
C {lab_pin.sym} 700 -88 0 1 {name=l_N3_-20_0 lab=ckp}
C {lab_pin.sym} 740 -58 0 0 {name=l_N3_20_30 lab=tp}
C {lab_pin.sym} 740 -88 0 0 {name=l_N3_20_0 lab=vdd}
T {p pair, 16 fins: pull equal to the n pair at the vdd/2 common mode} 700 -46 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 -88 0 0 {name=N4 l=21n nfin=8 nf=2}
C {lab_pin.sym} 1100 -118 0 0 {name=l_N4_20_-30 lab=b}
C {lab_pin.sym} 1060 -88 0 1 {name=l_N4_-20_0 lab=ckn}
C {lab_pin.sym} 1100 -58 0 0 {name=l_N4_20_30 lab=tp}
C {lab_pin.sym} 1100 -88 0 0 {name=l_N4_20_0 lab=vdd}
T {p pair, matched to N3} 1060 -46 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 -88 0 0 {name=N5 l=21n nfin=10 nf=2}
C {lab_pin.sym} 1460 -118 0 0 {name=l_N5_20_-30 lab=tn}
C {lab_pin.sym} 1420 -88 0 1 {name=l_N5_-20_0 lab=a}
C {lab_pin.sym} 1460 -58 0 0 {name=l_N5_20_30 lab=vss}
C {lab_pin.sym} 1460 -88 0 0 {name=l_N5_20_0 lab=vss}
T {n tail gated by a (self bias), 20 fins: about 70 mV across it at balance (triode)} 1420 -46 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 -88 0 0 {name=N6 l=21n nfin=10 nf=2}
C {lab_pin.sym} 1820 -118 0 0 {name=l_N6_20_-30 lab=tp}
C {lab_pin.sym} 1780 -88 0 1 {name=l_N6_-20_0 lab=a}
C {lab_pin.sym} 1820 -58 0 0 {name=l_N6_20_30 lab=vdd}
C {lab_pin.sym} 1820 -88 0 0 {name=l_N6_20_0 lab=vdd}
T {p tail gated by a: feedback holds a near the switching point over corners} 1780 -46 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 92 0 0 {name=N7 l=21n nfin=4 nf=1}
C {lab_pin.sym} 20 62 0 0 {name=l_N7_20_-30 lab=x}
C {lab_pin.sym} -20 92 0 1 {name=l_N7_-20_0 lab=b}
C {lab_pin.sym} 20 122 0 0 {name=l_N7_20_30 lab=vss}
C {lab_pin.sym} 20 92 0 0 {name=l_N7_20_0 lab=vss}
T {first inverter restores b to full swing; 4/4 fins: ck duty 49.7-50% over corners} -20 134 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 92 0 0 {name=N8 l=21n nfin=4 nf=1}
C {lab_pin.sym} 380 62 0 0 {name=l_N8_20_-30 lab=x}
C {lab_pin.sym} 340 92 0 1 {name=l_N8_-20_0 lab=b}
C {lab_pin.sym} 380 122 0 0 {name=l_N8_20_30 lab=vdd}
C {lab_pin.sym} 380 92 0 0 {name=l_N8_20_0 lab=vdd}
T {equal p and n fins put its threshold at b's mid-swing} 340 134 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 92 0 0 {name=N9 l=21n nfin=4 nf=1}
C {lab_pin.sym} 740 62 0 0 {name=l_N9_20_-30 lab=xd}
C {lab_pin.sym} 700 92 0 1 {name=l_N9_-20_0 lab=a}
C {lab_pin.sym} 740 122 0 0 {name=l_N9_20_30 lab=vss}
C {lab_pin.sym} 740 92 0 0 {name=l_N9_20_0 lab=vss}
T {dummy inverter on a: the same load as on b keeps the pair symmetric (duty)} 700 134 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 92 0 0 {name=N10 l=21n nfin=4 nf=1}
C {lab_pin.sym} 1100 62 0 0 {name=l_N10_20_-30 lab=xd}
C {lab_pin.sym} 1060 92 0 1 {name=l_N10_-20_0 lab=a}
C {lab_pin.sym} 1100 122 0 0 {name=l_N10_20_30 lab=vdd}
C {lab_pin.sym} 1100 92 0 0 {name=l_N10_20_0 lab=vdd}
T {dummy, as N8} 1060 134 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 92 0 0 {name=N11 l=21n nfin=8 nf=1}
C {lab_pin.sym} 1460 62 0 0 {name=l_N11_20_-30 lab=ck}
C {lab_pin.sym} 1420 92 0 1 {name=l_N11_-20_0 lab=x}
C {lab_pin.sym} 1460 122 0 0 {name=l_N11_20_30 lab=vss}
C {lab_pin.sym} 1460 92 0 0 {name=l_N11_20_0 lab=vss}
T {output inverter, 8 fins: 3 fF (dummy stage + TSPC stage) in 6-7 ps (20-80%)} 1420 134 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 92 0 0 {name=N12 l=21n nfin=8 nf=1}
C {lab_pin.sym} 1820 62 0 0 {name=l_N12_20_-30 lab=ck}
C {lab_pin.sym} 1780 92 0 1 {name=l_N12_-20_0 lab=x}
C {lab_pin.sym} 1820 122 0 0 {name=l_N12_20_30 lab=vdd}
C {lab_pin.sym} 1820 92 0 0 {name=l_N12_20_0 lab=vdd}
T {as N11} 1780 134 0 0 0.18 0.18 {}
