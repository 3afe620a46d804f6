v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx: self-biased CMOS input receiver (Bazes): complementary pairs whose tails are gated by their own drain node a, then two inverters to full swing; ck follows ckp} 0 -480 0 0 0.3 0.3 {}
T {pairs sized for delay (20 ps at tt keeps the delay's supply sensitivity under 0.05 ps/mV); static power is small because a wide input swing starves one side of each pair} 0 -450 0 0 0.2 0.2 {}
C {ipin.sym} 100 -150 0 0 {name=p1 lab=ckp}
C {ipin.sym} 100 80 0 0 {name=p2 lab=ckn}
C {opin.sym} 960 -150 0 0 {name=p3 lab=ck}
C {iopin.sym} 0 -400 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 -370 0 0 {name=p5 lab=vss}
C {asap7/nfet_lvt.sym} 200 -100 0 0 {name=N1 l=21n nfin=8 nf=2 m=1}
C {lab_pin.sym} 220 -100 0 1 {name=l1 lab=vss}
T {n pair, 16 fins: b settles in 9 ps for +-0.3 V in; input load is the ideal source} -40 -60 0 0 0.15 0.15 {}
C {asap7/nfet_lvt.sym} 440 -100 0 1 {name=N2 l=21n nfin=8 nf=2 m=1}
C {lab_pin.sym} 420 -100 0 0 {name=l2 lab=vss}
T {n pair, matched to N1} 440 -70 0 0 0.15 0.15 {}
C {asap7/pfet_lvt.sym} 200 -200 2 1 {name=N3 l=21n nfin=8 nf=2 m=1}
C {lab_pin.sym} 220 -200 0 1 {name=l3 lab=vdd}
T {p pair, 16 fins: pull equal to the n pair at the vdd/2 common mode} -40 -230 0 0 0.15 0.15 {}
C {asap7/pfet_lvt.sym} 440 -200 2 0 {name=N4 l=21n nfin=8 nf=2 m=1}
C {lab_pin.sym} 420 -200 0 0 {name=l4 lab=vdd}
T {p pair, matched to N3} 440 -230 0 0 0.15 0.15 {}
C {asap7/nfet_lvt.sym} 300 0 0 0 {name=N5 l=21n nfin=10 nf=2 m=1}
C {lab_pin.sym} 320 0 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=vss}
T {n tail gated by a (self bias), 20 fins: about 70 mV across it at balance (triode)} 340 20 0 0 0.15 0.15 {}
C {asap7/pfet_lvt.sym} 300 -300 2 1 {name=N6 l=21n nfin=10 nf=2 m=1}
C {lab_pin.sym} 320 -330 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l8 lab=vdd}
T {p tail gated by a: feedback holds a near the switching point over corners} 340 -350 0 0 0.15 0.15 {}
C {asap7/nfet_lvt.sym} 600 -100 0 0 {name=N7 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 620 -100 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 620 -70 0 1 {name=l10 lab=vss}
T {first inverter restores b to full swing; 4/4 fins: ck duty 49.7-50% over corners} 560 -40 0 0 0.15 0.15 {}
C {asap7/pfet_lvt.sym} 600 -200 2 1 {name=N8 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 620 -230 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l12 lab=vdd}
T {equal p and n fins put its threshold at b's mid-swing} 560 -270 0 0 0.15 0.15 {}
C {asap7/nfet_lvt.sym} 600 250 0 0 {name=N9 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 620 250 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 620 280 0 1 {name=l14 lab=vss}
T {dummy inverter on a: the same load as on b keeps the pair symmetric (duty)} 660 240 0 0 0.15 0.15 {}
C {asap7/pfet_lvt.sym} 600 150 2 1 {name=N10 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 620 120 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 150 0 1 {name=l16 lab=vdd}
T {dummy, as N8} 660 140 0 0 0.15 0.15 {}
C {asap7/nfet_lvt.sym} 800 -100 0 0 {name=N11 l=21n nfin=8 nf=1 m=1}
C {lab_pin.sym} 820 -100 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 820 -70 0 1 {name=l18 lab=vss}
T {output inverter, 8 fins: 3 fF (dummy stage + TSPC stage) in 6-7 ps (20-80%)} 760 -40 0 0 0.15 0.15 {}
C {asap7/pfet_lvt.sym} 800 -200 2 1 {name=N12 l=21n nfin=8 nf=1 m=1}
C {lab_pin.sym} 820 -230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 820 -200 0 1 {name=l20 lab=vdd}
T {as N11} 840 -250 0 0 0.15 0.15 {}
N 320 -270 320 -250 {}
N 220 -250 320 -250 {}
N 320 -250 420 -250 {}
N 220 -250 220 -230 {}
N 420 -250 420 -230 {}
N 220 -170 220 -150 {}
N 220 -150 220 -130 {}
N 420 -170 420 -150 {}
N 420 -150 420 -130 {}
N 220 -70 220 -50 {}
N 420 -70 420 -50 {}
N 220 -50 320 -50 {}
N 320 -50 420 -50 {}
N 320 -50 320 -30 {}
N 100 -150 160 -150 {}
N 160 -200 160 -150 {}
N 160 -150 160 -100 {}
N 160 -200 180 -200 {}
N 160 -100 180 -100 {}
N 100 80 480 80 {}
N 480 -200 480 -100 {}
N 480 -100 480 80 {}
N 460 -200 480 -200 {}
N 460 -100 480 -100 {}
N 220 -150 260 -150 {}
N 260 -300 260 -150 {}
N 260 -150 260 0 {}
N 260 -300 280 -300 {}
N 260 0 280 0 {}
N 260 0 260 150 {}
N 260 150 560 150 {}
N 560 150 560 250 {}
N 560 150 580 150 {}
N 560 250 580 250 {}
N 620 180 620 220 {}
N 420 -150 560 -150 {}
N 560 -200 560 -150 {}
N 560 -150 560 -100 {}
N 560 -200 580 -200 {}
N 560 -100 580 -100 {}
N 620 -170 620 -150 {}
N 620 -150 620 -130 {}
N 620 -150 760 -150 {}
N 760 -200 760 -150 {}
N 760 -150 760 -100 {}
N 760 -200 780 -200 {}
N 760 -100 780 -100 {}
N 820 -170 820 -150 {}
N 820 -150 820 -130 {}
N 820 -150 960 -150 {}
