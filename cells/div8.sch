v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div8: divide-by-8 for the logic clock, three rippled TSPC divide-by-2 stages; rstb low holds ck8 low (asynchronous)} -440 -720 0 0 0.3 0.3 {}
T {each stage: TSPC flop whose inverted output o feeds its own d. Reset pulls y low (o = 1, the next clock 0) and opens y's precharge,} -440 -690 0 0 0.2 0.2 {}
T {so after release the first toggle waits for the next rising clock edge, whatever the clock's level} -440 -670 0 0 0.2 0.2 {}
T {b1..b3, c1..c3: named for the bench's initial conditions (benches/div8.sp)} 100 -580 0 0 0.12 0.12 {}
T {stage 1: clocked by ck; two fins a device: toggles at 3 GHz at ss with margin} 100 -620 0 0 0.2 0.2 {}
T {stage 2: clocked by k2; one fin: half the rate, a quarter of stage 1's power} 1100 -620 0 0 0.2 0.2 {}
T {stage 3: clocked by k4; one fin; clock low for up to 1 ns at 2 GHz input, o held by its clock device} 2100 -620 0 0 0.2 0.2 {}
C {ipin.sym} 60 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -440 -250 0 0 {name=p2 lab=rstb}
C {opin.sym} 3000 -250 0 0 {name=p3 lab=ck8}
C {iopin.sym} -440 -580 0 0 {name=p4 lab=vdd}
C {iopin.sym} -440 -550 0 0 {name=p5 lab=vss}
C {asap7/pfet_lvt.sym} -300 -300 2 1 {name=N001 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} -280 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -280 -300 0 1 {name=l2 lab=vdd}
T {reset inverter: rst = not rstb, static, drives 6 gates; one fin each: reset timing is not critical} -420 -140 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} -300 -200 0 0 {name=N002 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} -280 -200 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -280 -170 0 1 {name=l4 lab=vss}
N -440 -250 -340 -250 {}
N -340 -300 -340 -250 {}
N -340 -250 -340 -200 {}
N -340 -300 -320 -300 {}
N -340 -200 -320 -200 {}
N -280 -270 -280 -250 {}
N -280 -250 -280 -230 {}
N -280 -250 -200 -250 {}
N -200 -250 -200 -460 {}
N -200 -460 360 -460 {}
N 360 -460 540 -460 {}
N 540 -460 1360 -460 {}
N 1360 -460 1540 -460 {}
N 1540 -460 2360 -460 {}
N 2360 -460 2540 -460 {}
C {asap7/pfet_lvt.sym} 200 -300 2 1 {name=N101 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=l6 lab=vdd}
T {d = o (toggle); p-latch input} 230 -350 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 200 -200 2 1 {name=N102 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 220 -200 0 1 {name=l7 lab=vdd}
T {x = not o while ck is low} 230 -190 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 200 -100 0 0 {name=N103 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 220 -100 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 220 -70 0 1 {name=l9 lab=vss}
T {one fin: pulls x low against nothing} 180 -50 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 400 -300 2 1 {name=N104 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 420 -300 0 1 {name=l10 lab=vdd}
T {precharges y while ck is low} 430 -320 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 400 -400 2 1 {name=N110 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 420 -430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=vdd}
T {reset: opens the precharge; one fin more, in series} 430 -420 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 400 -200 0 0 {name=N105 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 420 -200 0 1 {name=l13 lab=vss}
T {evaluates y = o after ck rises} 330 -150 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 400 -100 0 0 {name=N106 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 420 -100 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 420 -70 0 1 {name=l15 lab=vss}
T {clock foot of the evaluate stack} 380 -50 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 500 -200 0 1 {name=N111 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 480 -200 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 480 -170 0 0 {name=l17 lab=vss}
T {reset: holds y low, so o = 1 and the next clock is 0} 500 -170 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 700 -300 2 1 {name=N107 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 720 -330 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 720 -300 0 1 {name=l19 lab=vdd}
T {o rises when y evaluates low} 730 -350 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 700 -200 0 0 {name=N108 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 720 -200 0 1 {name=l20 lab=vss}
T {clock on top: o is cut off from c while ck is low} 730 -190 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 700 -100 0 0 {name=N109 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 720 -100 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 720 -70 0 1 {name=l22 lab=vss}
T {o falls when y stays high} 680 -50 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 900 -300 2 1 {name=N112 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 920 -330 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 920 -300 0 1 {name=l24 lab=vdd}
T {buffer: next stage clock, 4 gates; equal p and n: near-50% duty} 850 -380 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 900 -200 0 0 {name=N113 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 920 -200 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 920 -170 0 1 {name=l26 lab=vss}
N 220 -270 220 -230 {}
N 220 -170 220 -150 {}
N 220 -150 220 -130 {}
N 140 -520 140 -300 {}
N 140 -300 140 -100 {}
N 140 -300 180 -300 {}
N 140 -100 180 -100 {}
N 160 -200 180 -200 {}
N 160 -200 160 0 {}
N 60 0 160 0 {}
N 160 0 360 0 {}
N 360 0 660 0 {}
N 420 -370 420 -330 {}
N 360 -460 360 -400 {}
N 360 -400 380 -400 {}
N 360 -300 380 -300 {}
N 360 -300 360 -100 {}
N 360 -100 360 0 {}
N 360 -100 380 -100 {}
N 220 -150 300 -150 {}
N 300 -150 300 -200 {}
N 300 -200 380 -200 {}
N 420 -270 420 -250 {}
N 420 -250 420 -230 {}
N 420 -170 420 -150 {}
N 420 -150 420 -130 {}
C {lab_wire.sym} 420 -150 0 0 {name=l71 lab=b1}
N 420 -250 480 -250 {}
N 480 -250 480 -230 {}
N 520 -200 540 -200 {}
N 540 -460 540 -200 {}
N 480 -250 640 -250 {}
N 640 -300 640 -250 {}
N 640 -250 640 -100 {}
N 640 -300 680 -300 {}
N 640 -100 680 -100 {}
N 660 -200 680 -200 {}
N 660 -200 660 0 {}
N 720 -270 720 -250 {}
N 720 -250 720 -230 {}
N 720 -170 720 -150 {}
N 720 -150 720 -130 {}
C {lab_wire.sym} 720 -150 0 0 {name=l72 lab=c1}
N 720 -250 800 -250 {}
N 800 -250 800 -520 {}
N 800 -520 140 -520 {}
N 800 -250 860 -250 {}
N 860 -300 860 -250 {}
N 860 -250 860 -200 {}
N 860 -300 880 -300 {}
N 860 -200 880 -200 {}
N 920 -270 920 -250 {}
N 920 -250 920 -230 {}
N 920 -250 960 -250 {}
N 960 -250 960 0 {}
N 960 0 1160 0 {}
C {asap7/pfet_lvt.sym} 1200 -300 2 1 {name=N201 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1220 -330 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 -300 0 1 {name=l28 lab=vdd}
T {as stage 1, one fin} 1230 -350 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1200 -200 2 1 {name=N202 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1220 -200 0 1 {name=l29 lab=vdd}
T {x = not o while k2 is low} 1230 -190 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1200 -100 0 0 {name=N203 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1220 -100 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1220 -70 0 1 {name=l31 lab=vss}
C {asap7/pfet_lvt.sym} 1400 -300 2 1 {name=N204 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1420 -300 0 1 {name=l32 lab=vdd}
T {precharges y while k2 is low} 1430 -320 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1400 -400 2 1 {name=N210 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1420 -430 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1420 -400 0 1 {name=l34 lab=vdd}
T {reset: one fin more, in series} 1430 -420 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1400 -200 0 0 {name=N205 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1420 -200 0 1 {name=l35 lab=vss}
C {asap7/nfet_lvt.sym} 1400 -100 0 0 {name=N206 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1420 -100 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1420 -70 0 1 {name=l37 lab=vss}
C {asap7/nfet_lvt.sym} 1500 -200 0 1 {name=N211 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1480 -200 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1480 -170 0 0 {name=l39 lab=vss}
C {asap7/pfet_lvt.sym} 1700 -300 2 1 {name=N207 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1720 -330 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1720 -300 0 1 {name=l41 lab=vdd}
C {asap7/nfet_lvt.sym} 1700 -200 0 0 {name=N208 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1720 -200 0 1 {name=l42 lab=vss}
T {clock on top: o is cut off from c while k2 is low} 1730 -190 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1700 -100 0 0 {name=N209 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1720 -100 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1720 -70 0 1 {name=l44 lab=vss}
C {asap7/pfet_lvt.sym} 1900 -300 2 1 {name=N212 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1920 -330 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1920 -300 0 1 {name=l46 lab=vdd}
T {buffer: next stage clock, 4 gates} 1850 -380 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1900 -200 0 0 {name=N213 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1920 -200 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1920 -170 0 1 {name=l48 lab=vss}
N 1220 -270 1220 -230 {}
N 1220 -170 1220 -150 {}
N 1220 -150 1220 -130 {}
N 1140 -520 1140 -300 {}
N 1140 -300 1140 -100 {}
N 1140 -300 1180 -300 {}
N 1140 -100 1180 -100 {}
N 1160 -200 1180 -200 {}
N 1160 -200 1160 0 {}
N 1160 0 1360 0 {}
N 1360 0 1660 0 {}
N 1420 -370 1420 -330 {}
N 1360 -460 1360 -400 {}
N 1360 -400 1380 -400 {}
N 1360 -300 1380 -300 {}
N 1360 -300 1360 -100 {}
N 1360 -100 1360 0 {}
N 1360 -100 1380 -100 {}
N 1220 -150 1300 -150 {}
N 1300 -150 1300 -200 {}
N 1300 -200 1380 -200 {}
N 1420 -270 1420 -250 {}
N 1420 -250 1420 -230 {}
N 1420 -170 1420 -150 {}
N 1420 -150 1420 -130 {}
C {lab_wire.sym} 1420 -150 0 0 {name=l73 lab=b2}
N 1420 -250 1480 -250 {}
N 1480 -250 1480 -230 {}
N 1520 -200 1540 -200 {}
N 1540 -460 1540 -200 {}
N 1480 -250 1640 -250 {}
N 1640 -300 1640 -250 {}
N 1640 -250 1640 -100 {}
N 1640 -300 1680 -300 {}
N 1640 -100 1680 -100 {}
N 1660 -200 1680 -200 {}
N 1660 -200 1660 0 {}
N 1720 -270 1720 -250 {}
N 1720 -250 1720 -230 {}
N 1720 -170 1720 -150 {}
N 1720 -150 1720 -130 {}
C {lab_wire.sym} 1720 -150 0 0 {name=l74 lab=c2}
N 1720 -250 1800 -250 {}
N 1800 -250 1800 -520 {}
N 1800 -520 1140 -520 {}
N 1800 -250 1860 -250 {}
N 1860 -300 1860 -250 {}
N 1860 -250 1860 -200 {}
N 1860 -300 1880 -300 {}
N 1860 -200 1880 -200 {}
N 1920 -270 1920 -250 {}
N 1920 -250 1920 -230 {}
N 1920 -250 1960 -250 {}
N 1960 -250 1960 0 {}
N 1960 0 2160 0 {}
C {asap7/pfet_lvt.sym} 2200 -300 2 1 {name=N301 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2220 -330 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2220 -300 0 1 {name=l50 lab=vdd}
T {as stage 2} 2230 -350 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 2200 -200 2 1 {name=N302 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2220 -200 0 1 {name=l51 lab=vdd}
T {x = not o while k4 is low} 2230 -190 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 2200 -100 0 0 {name=N303 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2220 -100 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 2220 -70 0 1 {name=l53 lab=vss}
C {asap7/pfet_lvt.sym} 2400 -300 2 1 {name=N304 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2420 -300 0 1 {name=l54 lab=vdd}
T {precharges y while k4 is low} 2430 -320 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 2400 -400 2 1 {name=N310 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 2420 -430 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2420 -400 0 1 {name=l56 lab=vdd}
C {asap7/nfet_lvt.sym} 2400 -200 0 0 {name=N305 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2420 -200 0 1 {name=l57 lab=vss}
C {asap7/nfet_lvt.sym} 2400 -100 0 0 {name=N306 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2420 -100 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2420 -70 0 1 {name=l59 lab=vss}
C {asap7/nfet_lvt.sym} 2500 -200 0 1 {name=N311 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2480 -200 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 2480 -170 0 0 {name=l61 lab=vss}
C {asap7/pfet_lvt.sym} 2700 -300 2 1 {name=N307 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2720 -330 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 2720 -300 0 1 {name=l63 lab=vdd}
C {asap7/nfet_lvt.sym} 2700 -200 0 0 {name=N308 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2720 -200 0 1 {name=l64 lab=vss}
T {clock on top: o held by its clock device while k4 is low} 2730 -190 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 2700 -100 0 0 {name=N309 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2720 -100 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2720 -70 0 1 {name=l66 lab=vss}
C {asap7/pfet_lvt.sym} 2900 -300 2 1 {name=N312 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 2920 -330 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2920 -300 0 1 {name=l68 lab=vdd}
T {buffer: drives the logic clock root (5 fF); equal p and n: near-50% duty} 2850 -380 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 2900 -200 0 0 {name=N313 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 2920 -200 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2920 -170 0 1 {name=l70 lab=vss}
N 2220 -270 2220 -230 {}
N 2220 -170 2220 -150 {}
N 2220 -150 2220 -130 {}
N 2140 -520 2140 -300 {}
N 2140 -300 2140 -100 {}
N 2140 -300 2180 -300 {}
N 2140 -100 2180 -100 {}
N 2160 -200 2180 -200 {}
N 2160 -200 2160 0 {}
N 2160 0 2360 0 {}
N 2360 0 2660 0 {}
N 2420 -370 2420 -330 {}
N 2360 -460 2360 -400 {}
N 2360 -400 2380 -400 {}
N 2360 -300 2380 -300 {}
N 2360 -300 2360 -100 {}
N 2360 -100 2360 0 {}
N 2360 -100 2380 -100 {}
N 2220 -150 2300 -150 {}
N 2300 -150 2300 -200 {}
N 2300 -200 2380 -200 {}
N 2420 -270 2420 -250 {}
N 2420 -250 2420 -230 {}
N 2420 -170 2420 -150 {}
N 2420 -150 2420 -130 {}
C {lab_wire.sym} 2420 -150 0 0 {name=l75 lab=b3}
N 2420 -250 2480 -250 {}
N 2480 -250 2480 -230 {}
N 2520 -200 2540 -200 {}
N 2540 -460 2540 -200 {}
N 2480 -250 2640 -250 {}
N 2640 -300 2640 -250 {}
N 2640 -250 2640 -100 {}
N 2640 -300 2680 -300 {}
N 2640 -100 2680 -100 {}
N 2660 -200 2680 -200 {}
N 2660 -200 2660 0 {}
N 2720 -270 2720 -250 {}
N 2720 -250 2720 -230 {}
N 2720 -170 2720 -150 {}
N 2720 -150 2720 -130 {}
C {lab_wire.sym} 2720 -150 0 0 {name=l76 lab=c3}
N 2720 -250 2800 -250 {}
N 2800 -250 2800 -520 {}
N 2800 -520 2140 -520 {}
N 2800 -250 2860 -250 {}
N 2860 -300 2860 -250 {}
N 2860 -250 2860 -200 {}
N 2860 -300 2880 -300 {}
N 2860 -200 2880 -200 {}
N 2920 -270 2920 -250 {}
N 2920 -250 2920 -230 {}
N 2920 -250 3000 -250 {}
