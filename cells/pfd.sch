v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tristate phase-frequency detector} 0 -520 0 0 0.4 0.4 {}
T {two dynamic resettable flops (D = 1): ref first gives up (raises vctrl, faster line), fb first gives dn; the reset is the AND of both pulses taken behind the output chain (no dead zone)} 0 -470 0 0 0.2 0.2 {}
T {ref and fb see the same devices and loads (each also clocks a TSPC flop: ref's samples arm, fb's is its dummy); the up and dn rows are the same circuit} 0 -450 0 0 0.2 0.2 {}
T {each row ends in a phase splitter for the pump: the true output through two inverters, the complement through an always-on transmission gate and one inverter} 0 -430 0 0 0.2 0.2 {}
T {the pump switches vctrl with upb (source) and dn (sink) and its dummy branch with up and dnb; the splitter is sized so that the pump's net charge is zero at equal ref and fb edges (static phase error)} 0 -410 0 0 0.2 0.2 {}
T {start-up guard: arm takes effect on a ref edge (armq), which is not compared, so with D < T the first comparison pairs fb(m) with ref(m+1)} 0 -390 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=arm}
C {opin.sym} -300 -300 0 0 {name=p4 lab=up}
C {opin.sym} -300 -260 0 0 {name=p5 lab=upb}
C {opin.sym} -300 -220 0 0 {name=p6 lab=dn}
C {opin.sym} -300 -180 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p9 lab=vss}
T {--- up row: flop on ref} -40 -240 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 0 -100 2 1 {name=Nu1 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l2 lab=vdd}
T {rst cuts the charge path; 2 fins charge au within T/2} 30 -140 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 0 -20 2 1 {name=Nu2 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} -20 -20 0 0 {name=l3 lab=ref}
C {lab_pin.sym} 20 -20 0 1 {name=l4 lab=vdd}
T {arms au while ref is low} 30 -10 0 0 0.12 0.12 {}
N 20 -70 20 -50 {}
C {asap7/nfet_lvt.sym} 0 80 0 0 {name=Nu3 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 20 110 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l6 lab=vss}
T {reset discharges au: 3 fins keep the reset short} -40 130 0 0 0.12 0.12 {}
N 20 10 20 50 {}
N 20 30 140 30 {}
N 140 -60 140 110 {}
N 140 -60 180 -60 {}
N 140 110 180 110 {}
C {asap7/pfet_lvt.sym} 200 -60 2 1 {name=Nu4 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 220 -90 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -60 0 1 {name=l8 lab=vdd}
T {au low pulls bu high: the pulse's end, 3 fins} 230 -110 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 200 30 0 0 {name=Nu5 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 180 30 0 0 {name=l9 lab=ref}
C {lab_pin.sym} 220 30 0 1 {name=l10 lab=vss}
T {ref on top: cu sits at 0 while armed, bu falls fast (4 fins)} 230 40 0 0 0.12 0.12 {}
N 220 -30 220 0 {}
C {asap7/nfet_lvt.sym} 200 110 0 0 {name=Nu6 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 220 140 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 110 0 1 {name=l12 lab=vss}
T {evaluate stack, 4 fins} 230 150 0 0 0.12 0.12 {}
N 220 60 220 80 {}
N 220 -15 360 -15 {}
N 360 -60 360 60 {}
N 360 -60 380 -60 {}
N 360 60 380 60 {}
C {asap7/pfet_lvt.sym} 400 -60 2 1 {name=Nu7 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 420 -90 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l14 lab=vdd}
C {asap7/nfet_lvt.sym} 400 60 0 0 {name=Nu8 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 420 90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l16 lab=vss}
T {eu = not bu, 3/3: bu carries only this gate} 380 110 0 0 0.12 0.12 {}
N 420 -30 420 30 {}
N 420 0 560 0 {}
N 560 -60 560 60 {}
N 560 -60 580 -60 {}
N 560 60 580 60 {}
C {asap7/pfet_lvt.sym} 600 -60 2 1 {name=Nu9 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 620 -90 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 620 -60 0 1 {name=l18 lab=vdd}
C {asap7/nfet_lvt.sym} 600 60 0 0 {name=Nu10 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 620 90 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 620 60 0 1 {name=l20 lab=vss}
T {fu, 4/4: drives the output inverter and the reset gate} 580 110 0 0 0.12 0.12 {}
N 620 -30 620 30 {}
N 620 0 760 0 {}
N 700 0 700 300 {}
N 760 -60 760 60 {}
N 760 -60 780 -60 {}
N 760 60 780 60 {}
C {asap7/pfet_lvt.sym} 800 -60 2 1 {name=Nu11 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 820 -90 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 820 -60 0 1 {name=l22 lab=vdd}
C {asap7/nfet_lvt.sym} 800 60 0 0 {name=Nu12 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 820 90 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=l24 lab=vss}
T {up, 6/6: a pump switch gate, full swing in about 10 ps at ss} 780 110 0 0 0.12 0.12 {}
N 820 -30 820 30 {}
N 820 0 860 0 {}
C {lab_pin.sym} 860 0 0 1 {name=l25 lab=up}
N 480 0 480 -160 {}
N 480 -160 940 -160 {}
N 940 -160 940 120 {}
N 940 -120 1020 -120 {}
N 1020 -120 1020 -90 {}
N 940 120 1020 120 {}
N 1020 120 1020 90 {}
C {asap7/pfet_lvt.sym} 1000 -60 2 1 {name=Nu14 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 980 -60 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1020 -60 0 1 {name=l27 lab=vdd}
T {always-on gate, p half 2 fins: passes eu rising (upb falls)} 1040 -150 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1000 60 0 0 {name=Nu13 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 980 60 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1020 60 0 1 {name=l29 lab=vss}
T {n half 1 fin: passes eu falling. p 2 / n 1 (from 3/3): weaker than the inverter pair it stands against, so upb lags up by 0.3-1.5 ps and the pump nets near zero charge at equal edges (benches/pfdcp.sp)} 1040 130 0 0 0.12 0.12 {}
N 1020 -30 1020 30 {}
N 1020 0 1160 0 {}
N 1160 -60 1160 60 {}
N 1160 -60 1180 -60 {}
N 1160 60 1180 60 {}
C {asap7/pfet_lvt.sym} 1200 -60 2 1 {name=Nu15 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1220 -90 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1220 -60 0 1 {name=l31 lab=vdd}
C {asap7/nfet_lvt.sym} 1200 60 0 0 {name=Nu16 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1220 90 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1220 60 0 1 {name=l33 lab=vss}
T {upb, 6/6 as up} 1180 110 0 0 0.12 0.12 {}
N 1220 -30 1220 30 {}
N 1220 0 1260 0 {}
C {lab_pin.sym} 1260 0 0 1 {name=l34 lab=upb}
T {--- reset gate: rst = not((fu or fd) and arm and armq); rst rises when both pulses are on (fu and fd low), or while arm or armq is low} 900 250 0 0 0.2 0.2 {}
T {fu (from the up row) and fd (from the dn row) enter the two pull-up stacks in swapped order, so each sees the same gate; 3 fins: rst's rise is the timed edge} 900 270 0 0 0.15 0.15 {}
N 700 300 1160 300 {}
N -60 -100 -60 1480 {}
N -60 -100 -20 -100 {}
N -60 80 -20 80 {}
N -60 600 1620 600 {}
C {asap7/pfet_lvt.sym} 1000 460 2 1 {name=Nr1 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 1020 430 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 460 0 1 {name=l36 lab=vdd}
C {asap7/pfet_lvt.sym} 1000 540 2 1 {name=Nr2 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 1020 540 0 1 {name=l37 lab=vdd}
T {stack 1: fu over fd} 1030 400 0 0 0.12 0.12 {}
N 1020 490 1020 510 {}
N 1020 570 1020 600 {}
N 1020 600 1020 650 {}
C {asap7/nfet_lvt.sym} 1000 680 0 0 {name=Nr7 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1020 680 0 1 {name=l38 lab=vss}
T {fu high ends the reset (rst's fall is not timed): 1 fin} 1030 640 0 0 0.12 0.12 {}
N 960 300 960 680 {}
N 960 460 980 460 {}
N 960 680 980 680 {}
N 940 540 980 540 {}
N 940 540 940 1000 {}
C {asap7/pfet_lvt.sym} 1200 460 2 1 {name=Nr3 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 1220 430 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 460 0 1 {name=l40 lab=vdd}
C {asap7/pfet_lvt.sym} 1200 540 2 1 {name=Nr4 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 1220 540 0 1 {name=l41 lab=vdd}
T {stack 2: fd over fu} 1230 400 0 0 0.12 0.12 {}
N 1220 490 1220 510 {}
N 1220 570 1220 600 {}
N 1220 600 1220 650 {}
C {asap7/nfet_lvt.sym} 1200 680 0 0 {name=Nr8 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1220 680 0 1 {name=l42 lab=vss}
T {as Nr7, for fd} 1230 640 0 0 0.12 0.12 {}
N 1140 460 1140 1000 {}
N 1140 460 1180 460 {}
N 1140 680 1180 680 {}
N 1160 300 1160 540 {}
N 1160 540 1180 540 {}
N 1020 710 1220 710 {}
N 1220 710 1220 730 {}
C {asap7/nfet_lvt.sym} 1200 760 0 0 {name=Nr9 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1180 760 0 0 {name=l43 lab=arm}
C {lab_pin.sym} 1220 760 0 1 {name=l44 lab=vss}
T {arm: static while running, 2 fins} 1230 770 0 0 0.12 0.12 {}
N 1220 790 1220 810 {}
C {asap7/nfet_lvt.sym} 1200 840 0 0 {name=Nr10 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1220 870 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1220 840 0 1 {name=l46 lab=vss}
T {armq: static while running, 2 fins} 1230 850 0 0 0.12 0.12 {}
N 1170 840 1180 840 {}
N 1170 840 1170 920 {}
N 1170 920 2100 920 {}
C {asap7/pfet_lvt.sym} 1400 540 2 1 {name=Nr5 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1380 540 0 0 {name=l47 lab=arm}
C {lab_pin.sym} 1420 510 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1420 540 0 1 {name=l49 lab=vdd}
T {arm low: reset held at once, 1 fin} 1430 470 0 0 0.12 0.12 {}
N 1420 570 1420 600 {}
C {asap7/pfet_lvt.sym} 1600 540 2 1 {name=Nr6 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1620 510 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1620 540 0 1 {name=l51 lab=vdd}
T {armq low: reset held until a ref edge samples arm = 1} 1630 470 0 0 0.12 0.12 {}
N 1620 570 1620 600 {}
N 1560 540 1580 540 {}
N 1560 540 1560 920 {}
N 700 1000 1140 1000 {}
N 700 1000 700 1400 {}
T {--- dn row: flop on fb, the same circuit as the up row} -40 1160 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 0 1300 2 1 {name=Nd1 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 1270 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l53 lab=vdd}
T {as Nu1} 30 1260 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 0 1380 2 1 {name=Nd2 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} -20 1380 0 0 {name=l54 lab=fb}
C {lab_pin.sym} 20 1380 0 1 {name=l55 lab=vdd}
T {arms ad while fb is low} 30 1390 0 0 0.12 0.12 {}
N 20 1330 20 1350 {}
C {asap7/nfet_lvt.sym} 0 1480 0 0 {name=Nd3 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 20 1510 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 20 1480 0 1 {name=l57 lab=vss}
T {as Nu3} -40 1530 0 0 0.12 0.12 {}
N -60 1300 -20 1300 {}
N -60 1480 -20 1480 {}
N 20 1410 20 1450 {}
N 20 1430 140 1430 {}
N 140 1340 140 1510 {}
N 140 1340 180 1340 {}
N 140 1510 180 1510 {}
C {asap7/pfet_lvt.sym} 200 1340 2 1 {name=Nd4 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 220 1310 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 220 1340 0 1 {name=l59 lab=vdd}
C {asap7/nfet_lvt.sym} 200 1430 0 0 {name=Nd5 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 180 1430 0 0 {name=l60 lab=fb}
C {lab_pin.sym} 220 1430 0 1 {name=l61 lab=vss}
N 220 1370 220 1400 {}
C {asap7/nfet_lvt.sym} 200 1510 0 0 {name=Nd6 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 220 1540 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 220 1510 0 1 {name=l63 lab=vss}
T {as Nu4, Nu5, Nu6} 230 1550 0 0 0.12 0.12 {}
N 220 1460 220 1480 {}
N 220 1385 360 1385 {}
N 360 1340 360 1460 {}
N 360 1340 380 1340 {}
N 360 1460 380 1460 {}
C {asap7/pfet_lvt.sym} 400 1340 2 1 {name=Nd7 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 420 1310 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 420 1340 0 1 {name=l65 lab=vdd}
C {asap7/nfet_lvt.sym} 400 1460 0 0 {name=Nd8 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 420 1490 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 420 1460 0 1 {name=l67 lab=vss}
T {ed = not bd, 3/3} 380 1510 0 0 0.12 0.12 {}
N 420 1370 420 1430 {}
N 420 1400 560 1400 {}
N 560 1340 560 1460 {}
N 560 1340 580 1340 {}
N 560 1460 580 1460 {}
C {asap7/pfet_lvt.sym} 600 1340 2 1 {name=Nd9 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 620 1310 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 620 1340 0 1 {name=l69 lab=vdd}
C {asap7/nfet_lvt.sym} 600 1460 0 0 {name=Nd10 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 620 1490 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 620 1460 0 1 {name=l71 lab=vss}
T {fd, 4/4 as fu} 580 1510 0 0 0.12 0.12 {}
N 620 1370 620 1430 {}
N 620 1400 760 1400 {}
N 760 1340 760 1460 {}
N 760 1340 780 1340 {}
N 760 1460 780 1460 {}
C {asap7/pfet_lvt.sym} 800 1340 2 1 {name=Nd11 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 820 1310 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 820 1340 0 1 {name=l73 lab=vdd}
C {asap7/nfet_lvt.sym} 800 1460 0 0 {name=Nd12 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 820 1490 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 820 1460 0 1 {name=l75 lab=vss}
T {dn, 6/6 as up} 780 1510 0 0 0.12 0.12 {}
N 820 1370 820 1430 {}
N 820 1400 860 1400 {}
C {lab_pin.sym} 860 1400 0 1 {name=l76 lab=dn}
N 480 1400 480 1600 {}
N 480 1600 940 1600 {}
N 940 1280 940 1600 {}
N 940 1280 1020 1280 {}
N 1020 1280 1020 1310 {}
N 940 1520 1020 1520 {}
N 1020 1520 1020 1490 {}
C {asap7/pfet_lvt.sym} 1000 1340 2 1 {name=Nd14 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 980 1340 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1020 1340 0 1 {name=l78 lab=vdd}
C {asap7/nfet_lvt.sym} 1000 1460 0 0 {name=Nd13 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 980 1460 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1020 1460 0 1 {name=l80 lab=vss}
T {transmission gate as the up row's (p 2, n 1 fins)} 1040 1540 0 0 0.12 0.12 {}
N 1020 1370 1020 1430 {}
N 1020 1400 1160 1400 {}
N 1160 1340 1160 1460 {}
N 1160 1340 1180 1340 {}
N 1160 1460 1180 1460 {}
C {asap7/pfet_lvt.sym} 1200 1340 2 1 {name=Nd15 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1220 1310 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1220 1340 0 1 {name=l82 lab=vdd}
C {asap7/nfet_lvt.sym} 1200 1460 0 0 {name=Nd16 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1220 1490 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1220 1460 0 1 {name=l84 lab=vss}
T {dnb, 6/6 as upb} 1180 1510 0 0 0.12 0.12 {}
N 1220 1370 1220 1430 {}
N 1220 1400 1260 1400 {}
C {lab_pin.sym} 1260 1400 0 1 {name=l85 lab=dnb}
T {--- arm sampler: TSPC flop as tapff, clocked by ref; armq goes to the reset gate} -40 1790 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 0 1900 2 1 {name=Nka1 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} -20 1900 0 0 {name=l86 lab=arm}
C {lab_pin.sym} 20 1870 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 20 1900 0 1 {name=l88 lab=vdd}
T {arm is static: 1 fin} 30 1850 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 0 1980 2 1 {name=Nka2 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} -20 1980 0 0 {name=l89 lab=ref}
C {lab_pin.sym} 20 1980 0 1 {name=l90 lab=vdd}
T {1-fin clock gates: 4 fins of load on ref} 30 1990 0 0 0.12 0.12 {}
N 20 1930 20 1950 {}
C {asap7/nfet_lvt.sym} 0 2080 0 0 {name=Nka3 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} -20 2080 0 0 {name=l91 lab=arm}
C {lab_pin.sym} 20 2110 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l93 lab=vss}
N 20 2010 20 2050 {}
N 20 2030 180 2030 {}
C {asap7/pfet_lvt.sym} 200 1940 2 1 {name=Nka4 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 180 1940 0 0 {name=l94 lab=ref}
C {lab_pin.sym} 220 1910 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 220 1940 0 1 {name=l96 lab=vdd}
C {asap7/nfet_lvt.sym} 200 2030 0 0 {name=Nka5 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 220 2030 0 1 {name=l97 lab=vss}
N 220 1970 220 2000 {}
C {asap7/nfet_lvt.sym} 200 2110 0 0 {name=Nka6 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 180 2110 0 0 {name=l98 lab=ref}
C {lab_pin.sym} 220 2140 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 220 2110 0 1 {name=l100 lab=vss}
T {precharge, evaluate, clock foot: 1 fin} 230 2150 0 0 0.12 0.12 {}
N 220 2060 220 2080 {}
N 220 1985 340 1985 {}
N 340 1940 340 2110 {}
N 340 1940 380 1940 {}
N 340 2110 380 2110 {}
C {asap7/pfet_lvt.sym} 400 1940 2 1 {name=Nka7 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 420 1910 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 420 1940 0 1 {name=l102 lab=vdd}
C {asap7/nfet_lvt.sym} 400 2030 0 0 {name=Nka8 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 380 2030 0 0 {name=l103 lab=ref}
C {lab_pin.sym} 420 2030 0 1 {name=l104 lab=vss}
N 420 1970 420 2000 {}
C {asap7/nfet_lvt.sym} 400 2110 0 0 {name=Nka9 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 420 2140 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 420 2110 0 1 {name=l106 lab=vss}
T {output latch, clock on top: qb isolated while ref is low} 430 2150 0 0 0.12 0.12 {}
N 420 2060 420 2080 {}
N 420 1985 560 1985 {}
N 560 1940 560 2060 {}
N 560 1940 580 1940 {}
N 560 2060 580 2060 {}
C {asap7/pfet_lvt.sym} 600 1940 2 1 {name=Nka10 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 620 1910 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 620 1940 0 1 {name=l108 lab=vdd}
C {asap7/nfet_lvt.sym} 600 2060 0 0 {name=Nka11 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 620 2090 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 620 2060 0 1 {name=l110 lab=vss}
T {static output armq, 1/1} 630 2100 0 0 0.12 0.12 {}
N 620 1970 620 2030 {}
N 620 2000 2100 2000 {}
N 2100 920 2100 2000 {}
T {--- dummy sampler on fb (the same load on fb as the arm sampler puts on ref); its output drives a dummy of the reset gate's armq input} -40 2190 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 0 2300 2 1 {name=Nkd1 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} -20 2300 0 0 {name=l111 lab=arm}
C {lab_pin.sym} 20 2270 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 20 2300 0 1 {name=l113 lab=vdd}
C {asap7/pfet_lvt.sym} 0 2380 2 1 {name=Nkd2 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} -20 2380 0 0 {name=l114 lab=fb}
C {lab_pin.sym} 20 2380 0 1 {name=l115 lab=vdd}
T {as the arm sampler, device for device} 30 2390 0 0 0.12 0.12 {}
N 20 2330 20 2350 {}
C {asap7/nfet_lvt.sym} 0 2480 0 0 {name=Nkd3 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} -20 2480 0 0 {name=l116 lab=arm}
C {lab_pin.sym} 20 2510 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 20 2480 0 1 {name=l118 lab=vss}
N 20 2410 20 2450 {}
N 20 2430 180 2430 {}
C {asap7/pfet_lvt.sym} 200 2340 2 1 {name=Nkd4 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 180 2340 0 0 {name=l119 lab=fb}
C {lab_pin.sym} 220 2310 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 220 2340 0 1 {name=l121 lab=vdd}
C {asap7/nfet_lvt.sym} 200 2430 0 0 {name=Nkd5 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 220 2430 0 1 {name=l122 lab=vss}
N 220 2370 220 2400 {}
C {asap7/nfet_lvt.sym} 200 2510 0 0 {name=Nkd6 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 180 2510 0 0 {name=l123 lab=fb}
C {lab_pin.sym} 220 2540 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 220 2510 0 1 {name=l125 lab=vss}
N 220 2460 220 2480 {}
N 220 2385 340 2385 {}
N 340 2340 340 2510 {}
N 340 2340 380 2340 {}
N 340 2510 380 2510 {}
C {asap7/pfet_lvt.sym} 400 2340 2 1 {name=Nkd7 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 420 2310 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 420 2340 0 1 {name=l127 lab=vdd}
C {asap7/nfet_lvt.sym} 400 2430 0 0 {name=Nkd8 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 380 2430 0 0 {name=l128 lab=fb}
C {lab_pin.sym} 420 2430 0 1 {name=l129 lab=vss}
N 420 2370 420 2400 {}
C {asap7/nfet_lvt.sym} 400 2510 0 0 {name=Nkd9 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 420 2540 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 420 2510 0 1 {name=l131 lab=vss}
N 420 2460 420 2480 {}
N 420 2385 560 2385 {}
N 560 2340 560 2460 {}
N 560 2340 580 2340 {}
N 560 2460 580 2460 {}
C {asap7/pfet_lvt.sym} 600 2340 2 1 {name=Nkd10 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 620 2310 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 620 2340 0 1 {name=l133 lab=vdd}
C {asap7/nfet_lvt.sym} 600 2460 0 0 {name=Nkd11 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 620 2490 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 620 2460 0 1 {name=l135 lab=vss}
N 620 2370 620 2430 {}
N 620 2400 760 2400 {}
N 760 2340 760 2460 {}
N 760 2340 780 2340 {}
N 760 2460 780 2460 {}
C {asap7/pfet_lvt.sym} 800 2340 2 1 {name=Nkl1 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 820 2310 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 820 2340 0 1 {name=l137 lab=vdd}
C {asap7/nfet_lvt.sym} 800 2460 0 0 {name=Nkl2 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 820 2490 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 820 2460 0 1 {name=l139 lab=vss}
T {dummy gate load on the dummy's output, as armq's load in the reset gate (Nr6 1 p, Nr10 2 n)} 830 2500 0 0 0.12 0.12 {}
N 820 2370 820 2430 {}
