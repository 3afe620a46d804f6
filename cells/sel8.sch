v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sel8: 8:1 phase selector, the mux alone} 0 -300 0 0 0.4 0.4 {}
T {eight two-high tristate inverters onto one bus, then an inverter: depth 2, the same devices from every p to out (20.8 ps, 0.001 ps skew at tt)} 0 -250 0 0 0.25 0.25 {}
T {enables e<k> (high) and eb<k> (low) select p<k>; they come one-hot from the shared decode seldec, which serves all six selectors of a lane} 0 -230 0 0 0.25 0.25 {}
T {data devices at the rails, enable devices at the bus: a disabled stack leaves only its enable device's drain on the bus} 0 -210 0 0 0.25 0.25 {}
C {ipin.sym} 150 0 0 0 {name=p1 lab=p0}
C {ipin.sym} 310 0 0 0 {name=p2 lab=p1}
C {ipin.sym} 470 0 0 0 {name=p3 lab=p2}
C {ipin.sym} 630 0 0 0 {name=p4 lab=p3}
C {ipin.sym} 790 0 0 0 {name=p5 lab=p4}
C {ipin.sym} 950 0 0 0 {name=p6 lab=p5}
C {ipin.sym} 1110 0 0 0 {name=p7 lab=p6}
C {ipin.sym} 1270 0 0 0 {name=p8 lab=p7}
C {ipin.sym} 180 170 0 0 {name=p9 lab=e0}
C {ipin.sym} 340 170 0 0 {name=p10 lab=e1}
C {ipin.sym} 500 170 0 0 {name=p11 lab=e2}
C {ipin.sym} 660 170 0 0 {name=p12 lab=e3}
C {ipin.sym} 820 170 0 0 {name=p13 lab=e4}
C {ipin.sym} 980 170 0 0 {name=p14 lab=e5}
C {ipin.sym} 1140 170 0 0 {name=p15 lab=e6}
C {ipin.sym} 1300 170 0 0 {name=p16 lab=e7}
C {ipin.sym} 180 80 0 0 {name=p17 lab=eb0}
C {ipin.sym} 340 80 0 0 {name=p18 lab=eb1}
C {ipin.sym} 500 80 0 0 {name=p19 lab=eb2}
C {ipin.sym} 660 80 0 0 {name=p20 lab=eb3}
C {ipin.sym} 820 80 0 0 {name=p21 lab=eb4}
C {ipin.sym} 980 80 0 0 {name=p22 lab=eb5}
C {ipin.sym} 1140 80 0 0 {name=p23 lab=eb6}
C {ipin.sym} 1300 80 0 0 {name=p24 lab=eb7}
C {opin.sym} 1580 125 0 0 {name=p25 lab=out}
C {iopin.sym} 0 -120 0 0 {name=p26 lab=vdd}
C {iopin.sym} 0 -80 0 0 {name=p27 lab=vss}
T {--- input p0: tristate 0} 130 -110 0 0 0.2 0.2 {}
N 180 0 150 0 {}
N 150 0 150 250 {}
N 150 250 180 250 {}
N 220 30 220 50 {}
N 220 110 220 140 {}
N 220 200 220 220 {}
C {asap7/nfet_lvt.sym} 200 250 0 0 {name=N1 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 220 280 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 220 250 0 1 {name=l2 lab=vss}
T {data n, 3 fins: pulls the bus low, out rises 20.8 ps after p} 130 300 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 200 170 0 0 {name=N2 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 220 170 0 1 {name=l3 lab=vss}
T {enable n, 3 fins: as its data device} 240 190 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 200 0 2 1 {name=N3 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 220 -30 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l5 lab=vdd}
T {data p, 3 fins: pulls the bus high (out falls)} 130 -70 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 200 80 2 1 {name=N4 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 220 80 0 1 {name=l6 lab=vdd}
T {enable p, 3 fins: as its data device} 240 55 0 0 0.12 0.12 {}
T {--- input p1: tristate 1, as tristate 0} 290 -110 0 0 0.2 0.2 {}
N 340 0 310 0 {}
N 310 0 310 250 {}
N 310 250 340 250 {}
N 380 30 380 50 {}
N 380 110 380 140 {}
N 380 200 380 220 {}
C {asap7/nfet_lvt.sym} 360 250 0 0 {name=N5 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 380 280 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 250 0 1 {name=l8 lab=vss}
T {data n, 3 fins: as p0} 290 300 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 360 170 0 0 {name=N6 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 380 170 0 1 {name=l9 lab=vss}
T {enable n, 3 fins} 400 190 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 360 0 2 1 {name=N7 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 380 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l11 lab=vdd}
T {data p, 3 fins: as p0} 290 -70 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 360 80 2 1 {name=N8 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 380 80 0 1 {name=l12 lab=vdd}
T {enable p, 3 fins} 400 55 0 0 0.12 0.12 {}
T {--- input p2: tristate 2, as tristate 0} 450 -110 0 0 0.2 0.2 {}
N 500 0 470 0 {}
N 470 0 470 250 {}
N 470 250 500 250 {}
N 540 30 540 50 {}
N 540 110 540 140 {}
N 540 200 540 220 {}
C {asap7/nfet_lvt.sym} 520 250 0 0 {name=N9 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 540 280 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 540 250 0 1 {name=l14 lab=vss}
T {data n, 3 fins: as p0} 450 300 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 520 170 0 0 {name=N10 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 540 170 0 1 {name=l15 lab=vss}
T {enable n, 3 fins} 560 190 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 520 0 2 1 {name=N11 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 540 -30 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l17 lab=vdd}
T {data p, 3 fins: as p0} 450 -70 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 520 80 2 1 {name=N12 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 540 80 0 1 {name=l18 lab=vdd}
T {enable p, 3 fins} 560 55 0 0 0.12 0.12 {}
T {--- input p3: tristate 3, as tristate 0} 610 -110 0 0 0.2 0.2 {}
N 660 0 630 0 {}
N 630 0 630 250 {}
N 630 250 660 250 {}
N 700 30 700 50 {}
N 700 110 700 140 {}
N 700 200 700 220 {}
C {asap7/nfet_lvt.sym} 680 250 0 0 {name=N13 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 700 280 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 700 250 0 1 {name=l20 lab=vss}
T {data n, 3 fins: as p0} 610 300 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 680 170 0 0 {name=N14 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 700 170 0 1 {name=l21 lab=vss}
T {enable n, 3 fins} 720 190 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 680 0 2 1 {name=N15 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 700 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 700 0 0 1 {name=l23 lab=vdd}
T {data p, 3 fins: as p0} 610 -70 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 680 80 2 1 {name=N16 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 700 80 0 1 {name=l24 lab=vdd}
T {enable p, 3 fins} 720 55 0 0 0.12 0.12 {}
T {--- input p4: tristate 4, as tristate 0} 770 -110 0 0 0.2 0.2 {}
N 820 0 790 0 {}
N 790 0 790 250 {}
N 790 250 820 250 {}
N 860 30 860 50 {}
N 860 110 860 140 {}
N 860 200 860 220 {}
C {asap7/nfet_lvt.sym} 840 250 0 0 {name=N17 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 860 280 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 860 250 0 1 {name=l26 lab=vss}
T {data n, 3 fins: as p0} 770 300 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 840 170 0 0 {name=N18 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 860 170 0 1 {name=l27 lab=vss}
T {enable n, 3 fins} 880 190 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 840 0 2 1 {name=N19 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 860 -30 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l29 lab=vdd}
T {data p, 3 fins: as p0} 770 -70 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 840 80 2 1 {name=N20 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 860 80 0 1 {name=l30 lab=vdd}
T {enable p, 3 fins} 880 55 0 0 0.12 0.12 {}
T {--- input p5: tristate 5, as tristate 0} 930 -110 0 0 0.2 0.2 {}
N 980 0 950 0 {}
N 950 0 950 250 {}
N 950 250 980 250 {}
N 1020 30 1020 50 {}
N 1020 110 1020 140 {}
N 1020 200 1020 220 {}
C {asap7/nfet_lvt.sym} 1000 250 0 0 {name=N21 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 1020 280 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1020 250 0 1 {name=l32 lab=vss}
T {data n, 3 fins: as p0} 930 300 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1000 170 0 0 {name=N22 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 1020 170 0 1 {name=l33 lab=vss}
T {enable n, 3 fins} 1040 190 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1000 0 2 1 {name=N23 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 1020 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l35 lab=vdd}
T {data p, 3 fins: as p0} 930 -70 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1000 80 2 1 {name=N24 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 1020 80 0 1 {name=l36 lab=vdd}
T {enable p, 3 fins} 1040 55 0 0 0.12 0.12 {}
T {--- input p6: tristate 6, as tristate 0} 1090 -110 0 0 0.2 0.2 {}
N 1140 0 1110 0 {}
N 1110 0 1110 250 {}
N 1110 250 1140 250 {}
N 1180 30 1180 50 {}
N 1180 110 1180 140 {}
N 1180 200 1180 220 {}
C {asap7/nfet_lvt.sym} 1160 250 0 0 {name=N25 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 1180 280 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1180 250 0 1 {name=l38 lab=vss}
T {data n, 3 fins: as p0} 1090 300 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1160 170 0 0 {name=N26 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 1180 170 0 1 {name=l39 lab=vss}
T {enable n, 3 fins} 1200 190 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1160 0 2 1 {name=N27 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 1180 -30 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1180 0 0 1 {name=l41 lab=vdd}
T {data p, 3 fins: as p0} 1090 -70 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1160 80 2 1 {name=N28 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 1180 80 0 1 {name=l42 lab=vdd}
T {enable p, 3 fins} 1200 55 0 0 0.12 0.12 {}
T {--- input p7: tristate 7, as tristate 0} 1250 -110 0 0 0.2 0.2 {}
N 1300 0 1270 0 {}
N 1270 0 1270 250 {}
N 1270 250 1300 250 {}
N 1340 30 1340 50 {}
N 1340 110 1340 140 {}
N 1340 200 1340 220 {}
C {asap7/nfet_lvt.sym} 1320 250 0 0 {name=N29 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 1340 280 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1340 250 0 1 {name=l44 lab=vss}
T {data n, 3 fins: as p0} 1250 300 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1320 170 0 0 {name=N30 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 1340 170 0 1 {name=l45 lab=vss}
T {enable n, 3 fins} 1360 190 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1320 0 2 1 {name=N31 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 1340 -30 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1340 0 0 1 {name=l47 lab=vdd}
T {data p, 3 fins: as p0} 1250 -70 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1320 80 2 1 {name=N32 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 1340 80 0 1 {name=l48 lab=vdd}
T {enable p, 3 fins} 1360 55 0 0 0.12 0.12 {}
T {--- bus: the eight tristate outputs} 700 390 0 0 0.2 0.2 {}
N 220 125 380 125 {}
N 380 125 540 125 {}
N 540 125 700 125 {}
N 700 125 860 125 {}
N 860 125 1020 125 {}
N 1020 125 1180 125 {}
N 1180 125 1340 125 {}
N 1340 125 1460 125 {}
C {lab_pin.sym} 1460 125 0 0 {name=l49 lab=bus}
T {--- output inverter} 1440 -110 0 0 0.2 0.2 {}
N 1460 60 1460 190 {}
N 1500 90 1500 160 {}
N 1500 125 1580 125 {}
C {asap7/nfet_lvt.sym} 1480 190 0 0 {name=N33 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1500 220 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1500 190 0 1 {name=l51 lab=vss}
T {2 fins: out falls into the DTC input (1 fF); not the timed edge} 1440 240 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1480 60 2 1 {name=N34 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 1500 30 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1500 60 0 1 {name=l53 lab=vdd}
T {3 fins: out rises (the timed edge) sharp into the DTC input} 1440 0 0 0 0.12 0.12 {}
