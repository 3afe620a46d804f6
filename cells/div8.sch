v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div8: drafted from its SPICE description by tools/draft_sch.py; this sheet is the cell's source} 0 -260 0 0 0.4 0.4 {}
T {div8: divide-by-8 for the logic clock, three rippled TSPC divide-by-2 stages; rstb low holds ck8 low (asynchronous)} 0 -220 0 0 0.25 0.25 {}
T {each stage: TSPC flop whose inverted output o feeds its own d. Reset pulls y low (o = 1, the next clock 0) and opens} 0 -204 0 0 0.25 0.25 {}
T {y's precharge, so after release the first toggle waits for the next rising clock edge, whatever the clock's level} 0 -188 0 0 0.25 0.25 {}
T {stage 1: clocked by ck; two fins a device: toggles at 3 GHz at ss with margin} 0 -172 0 0 0.25 0.25 {}
T {stage 2: clocked by k2; one fin: half the rate, a quarter of stage 1's power} 0 -156 0 0 0.25 0.25 {}
T {stage 3: clocked by k4; one fin; clock low for up to 1 ns at 2 GHz input, o held by its clock device} 0 -140 0 0 0.25 0.25 {}
C {ipin.sym} -200 -84 0 0 {name=p1 lab=ck}
C {ipin.sym} -200 -44 0 0 {name=p2 lab=rstb}
C {opin.sym} -200 -4 0 0 {name=p3 lab=ck8}
C {iopin.sym} -200 36 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 76 0 0 {name=p5 lab=vss}
C {asap7/pfet_lvt.sym} 0 -24 0 0 {name=N001 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 -54 0 0 {name=l_N001_20_-30 lab=rst}
C {lab_pin.sym} -20 -24 0 1 {name=l_N001_-20_0 lab=rstb}
C {lab_pin.sym} 20 6 0 0 {name=l_N001_20_30 lab=vdd}
C {lab_pin.sym} 20 -24 0 0 {name=l_N001_20_0 lab=vdd}
T {reset inverter: rst = not rstb, static, drives 6 gates} -20 18 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 -24 0 0 {name=N002 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 -54 0 0 {name=l_N002_20_-30 lab=rst}
C {lab_pin.sym} 340 -24 0 1 {name=l_N002_-20_0 lab=rstb}
C {lab_pin.sym} 380 6 0 0 {name=l_N002_20_30 lab=vss}
C {lab_pin.sym} 380 -24 0 0 {name=l_N002_20_0 lab=vss}
T {one fin each: reset timing is not critical} 340 18 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 -24 0 0 {name=N101 l=21n nfin=2 nf=1}
C {lab_pin.sym} 740 -54 0 0 {name=l_N101_20_-30 lab=a1}
C {lab_pin.sym} 700 -24 0 1 {name=l_N101_-20_0 lab=o1}
C {lab_pin.sym} 740 6 0 0 {name=l_N101_20_30 lab=vdd}
C {lab_pin.sym} 740 -24 0 0 {name=l_N101_20_0 lab=vdd}
T {d = o (toggle); p-latch input} 700 18 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 -24 0 0 {name=N102 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1100 -54 0 0 {name=l_N102_20_-30 lab=x1}
C {lab_pin.sym} 1060 -24 0 1 {name=l_N102_-20_0 lab=ck}
C {lab_pin.sym} 1100 6 0 0 {name=l_N102_20_30 lab=a1}
C {lab_pin.sym} 1100 -24 0 0 {name=l_N102_20_0 lab=vdd}
T {x = not o while ck is low} 1060 18 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 -24 0 0 {name=N103 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1460 -54 0 0 {name=l_N103_20_-30 lab=x1}
C {lab_pin.sym} 1420 -24 0 1 {name=l_N103_-20_0 lab=o1}
C {lab_pin.sym} 1460 6 0 0 {name=l_N103_20_30 lab=vss}
C {lab_pin.sym} 1460 -24 0 0 {name=l_N103_20_0 lab=vss}
T {one fin: pulls x low against nothing} 1420 18 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 -24 0 0 {name=N104 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1820 -54 0 0 {name=l_N104_20_-30 lab=y1}
C {lab_pin.sym} 1780 -24 0 1 {name=l_N104_-20_0 lab=ck}
C {lab_pin.sym} 1820 6 0 0 {name=l_N104_20_30 lab=p1}
C {lab_pin.sym} 1820 -24 0 0 {name=l_N104_20_0 lab=vdd}
T {precharges y while ck is low} 1780 18 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 156 0 0 {name=N110 l=21n nfin=3 nf=1}
C {lab_pin.sym} 20 126 0 0 {name=l_N110_20_-30 lab=p1}
C {lab_pin.sym} -20 156 0 1 {name=l_N110_-20_0 lab=rst}
C {lab_pin.sym} 20 186 0 0 {name=l_N110_20_30 lab=vdd}
C {lab_pin.sym} 20 156 0 0 {name=l_N110_20_0 lab=vdd}
T {reset: opens the precharge; one fin more, in series} -20 198 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 156 0 0 {name=N105 l=21n nfin=2 nf=1}
C {lab_pin.sym} 380 126 0 0 {name=l_N105_20_-30 lab=y1}
C {lab_pin.sym} 340 156 0 1 {name=l_N105_-20_0 lab=x1}
C {lab_pin.sym} 380 186 0 0 {name=l_N105_20_30 lab=b1}
C {lab_pin.sym} 380 156 0 0 {name=l_N105_20_0 lab=vss}
T {evaluates y = o after ck rises} 340 198 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 156 0 0 {name=N106 l=21n nfin=2 nf=1}
C {lab_pin.sym} 740 126 0 0 {name=l_N106_20_-30 lab=b1}
C {lab_pin.sym} 700 156 0 1 {name=l_N106_-20_0 lab=ck}
C {lab_pin.sym} 740 186 0 0 {name=l_N106_20_30 lab=vss}
C {lab_pin.sym} 740 156 0 0 {name=l_N106_20_0 lab=vss}
T {clock foot of the evaluate stack} 700 198 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 156 0 0 {name=N111 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 126 0 0 {name=l_N111_20_-30 lab=y1}
C {lab_pin.sym} 1060 156 0 1 {name=l_N111_-20_0 lab=rst}
C {lab_pin.sym} 1100 186 0 0 {name=l_N111_20_30 lab=vss}
C {lab_pin.sym} 1100 156 0 0 {name=l_N111_20_0 lab=vss}
T {reset: holds y low, so o = 1 and the next clock is 0} 1060 198 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 156 0 0 {name=N107 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1460 126 0 0 {name=l_N107_20_-30 lab=o1}
C {lab_pin.sym} 1420 156 0 1 {name=l_N107_-20_0 lab=y1}
C {lab_pin.sym} 1460 186 0 0 {name=l_N107_20_30 lab=vdd}
C {lab_pin.sym} 1460 156 0 0 {name=l_N107_20_0 lab=vdd}
T {o rises when y evaluates low} 1420 198 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 156 0 0 {name=N108 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1820 126 0 0 {name=l_N108_20_-30 lab=o1}
C {lab_pin.sym} 1780 156 0 1 {name=l_N108_-20_0 lab=ck}
C {lab_pin.sym} 1820 186 0 0 {name=l_N108_20_30 lab=c1}
C {lab_pin.sym} 1820 156 0 0 {name=l_N108_20_0 lab=vss}
T {clock on top: o is cut off from c while ck is low} 1780 198 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 336 0 0 {name=N109 l=21n nfin=2 nf=1}
C {lab_pin.sym} 20 306 0 0 {name=l_N109_20_-30 lab=c1}
C {lab_pin.sym} -20 336 0 1 {name=l_N109_-20_0 lab=y1}
C {lab_pin.sym} 20 366 0 0 {name=l_N109_20_30 lab=vss}
C {lab_pin.sym} 20 336 0 0 {name=l_N109_20_0 lab=vss}
T {o falls when y stays high} -20 378 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 336 0 0 {name=N112 l=21n nfin=2 nf=1}
C {lab_pin.sym} 380 306 0 0 {name=l_N112_20_-30 lab=k2}
C {lab_pin.sym} 340 336 0 1 {name=l_N112_-20_0 lab=o1}
C {lab_pin.sym} 380 366 0 0 {name=l_N112_20_30 lab=vdd}
C {lab_pin.sym} 380 336 0 0 {name=l_N112_20_0 lab=vdd}
T {buffer: next stage clock, 4 gates} 340 378 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 336 0 0 {name=N113 l=21n nfin=2 nf=1}
C {lab_pin.sym} 740 306 0 0 {name=l_N113_20_-30 lab=k2}
C {lab_pin.sym} 700 336 0 1 {name=l_N113_-20_0 lab=o1}
C {lab_pin.sym} 740 366 0 0 {name=l_N113_20_30 lab=vss}
C {lab_pin.sym} 740 336 0 0 {name=l_N113_20_0 lab=vss}
T {equal p and n: near-50% duty} 700 378 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 336 0 0 {name=N201 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 306 0 0 {name=l_N201_20_-30 lab=a2}
C {lab_pin.sym} 1060 336 0 1 {name=l_N201_-20_0 lab=o2}
C {lab_pin.sym} 1100 366 0 0 {name=l_N201_20_30 lab=vdd}
C {lab_pin.sym} 1100 336 0 0 {name=l_N201_20_0 lab=vdd}
T {d = o (toggle); p-latch input} 1060 378 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 336 0 0 {name=N202 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1460 306 0 0 {name=l_N202_20_-30 lab=x2}
C {lab_pin.sym} 1420 336 0 1 {name=l_N202_-20_0 lab=k2}
C {lab_pin.sym} 1460 366 0 0 {name=l_N202_20_30 lab=a2}
C {lab_pin.sym} 1460 336 0 0 {name=l_N202_20_0 lab=vdd}
T {x = not o while k2 is low} 1420 378 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 336 0 0 {name=N203 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 306 0 0 {name=l_N203_20_-30 lab=x2}
C {lab_pin.sym} 1780 336 0 1 {name=l_N203_-20_0 lab=o2}
C {lab_pin.sym} 1820 366 0 0 {name=l_N203_20_30 lab=vss}
C {lab_pin.sym} 1820 336 0 0 {name=l_N203_20_0 lab=vss}
T {one fin: pulls x low against nothing} 1780 378 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 516 0 0 {name=N204 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 486 0 0 {name=l_N204_20_-30 lab=y2}
C {lab_pin.sym} -20 516 0 1 {name=l_N204_-20_0 lab=k2}
C {lab_pin.sym} 20 546 0 0 {name=l_N204_20_30 lab=p2}
C {lab_pin.sym} 20 516 0 0 {name=l_N204_20_0 lab=vdd}
T {precharges y while k2 is low} -20 558 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 516 0 0 {name=N210 l=21n nfin=2 nf=1}
C {lab_pin.sym} 380 486 0 0 {name=l_N210_20_-30 lab=p2}
C {lab_pin.sym} 340 516 0 1 {name=l_N210_-20_0 lab=rst}
C {lab_pin.sym} 380 546 0 0 {name=l_N210_20_30 lab=vdd}
C {lab_pin.sym} 380 516 0 0 {name=l_N210_20_0 lab=vdd}
T {reset: opens the precharge; one fin more, in series} 340 558 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 516 0 0 {name=N205 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 486 0 0 {name=l_N205_20_-30 lab=y2}
C {lab_pin.sym} 700 516 0 1 {name=l_N205_-20_0 lab=x2}
C {lab_pin.sym} 740 546 0 0 {name=l_N205_20_30 lab=b2}
C {lab_pin.sym} 740 516 0 0 {name=l_N205_20_0 lab=vss}
T {evaluates y = o after k2 rises} 700 558 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 516 0 0 {name=N206 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 486 0 0 {name=l_N206_20_-30 lab=b2}
C {lab_pin.sym} 1060 516 0 1 {name=l_N206_-20_0 lab=k2}
C {lab_pin.sym} 1100 546 0 0 {name=l_N206_20_30 lab=vss}
C {lab_pin.sym} 1100 516 0 0 {name=l_N206_20_0 lab=vss}
T {clock foot of the evaluate stack} 1060 558 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 516 0 0 {name=N211 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1460 486 0 0 {name=l_N211_20_-30 lab=y2}
C {lab_pin.sym} 1420 516 0 1 {name=l_N211_-20_0 lab=rst}
C {lab_pin.sym} 1460 546 0 0 {name=l_N211_20_30 lab=vss}
C {lab_pin.sym} 1460 516 0 0 {name=l_N211_20_0 lab=vss}
T {reset: holds y low, so o = 1 and the next clock is 0} 1420 558 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 516 0 0 {name=N207 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 486 0 0 {name=l_N207_20_-30 lab=o2}
C {lab_pin.sym} 1780 516 0 1 {name=l_N207_-20_0 lab=y2}
C {lab_pin.sym} 1820 546 0 0 {name=l_N207_20_30 lab=vdd}
C {lab_pin.sym} 1820 516 0 0 {name=l_N207_20_0 lab=vdd}
T {o rises when y evaluates low} 1780 558 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 696 0 0 {name=N208 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 666 0 0 {name=l_N208_20_-30 lab=o2}
C {lab_pin.sym} -20 696 0 1 {name=l_N208_-20_0 lab=k2}
C {lab_pin.sym} 20 726 0 0 {name=l_N208_20_30 lab=c2}
C {lab_pin.sym} 20 696 0 0 {name=l_N208_20_0 lab=vss}
T {clock on top: o is cut off from c while k2 is low} -20 738 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 696 0 0 {name=N209 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 666 0 0 {name=l_N209_20_-30 lab=c2}
C {lab_pin.sym} 340 696 0 1 {name=l_N209_-20_0 lab=y2}
C {lab_pin.sym} 380 726 0 0 {name=l_N209_20_30 lab=vss}
C {lab_pin.sym} 380 696 0 0 {name=l_N209_20_0 lab=vss}
T {o falls when y stays high} 340 738 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 696 0 0 {name=N212 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 666 0 0 {name=l_N212_20_-30 lab=k4}
C {lab_pin.sym} 700 696 0 1 {name=l_N212_-20_0 lab=o2}
C {lab_pin.sym} 740 726 0 0 {name=l_N212_20_30 lab=vdd}
C {lab_pin.sym} 740 696 0 0 {name=l_N212_20_0 lab=vdd}
T {buffer: next stage clock, 4 gates} 700 738 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 696 0 0 {name=N213 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 666 0 0 {name=l_N213_20_-30 lab=k4}
C {lab_pin.sym} 1060 696 0 1 {name=l_N213_-20_0 lab=o2}
C {lab_pin.sym} 1100 726 0 0 {name=l_N213_20_30 lab=vss}
C {lab_pin.sym} 1100 696 0 0 {name=l_N213_20_0 lab=vss}
T {equal p and n: near-50% duty} 1060 738 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 696 0 0 {name=N301 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1460 666 0 0 {name=l_N301_20_-30 lab=a3}
C {lab_pin.sym} 1420 696 0 1 {name=l_N301_-20_0 lab=o3}
C {lab_pin.sym} 1460 726 0 0 {name=l_N301_20_30 lab=vdd}
C {lab_pin.sym} 1460 696 0 0 {name=l_N301_20_0 lab=vdd}
T {d = o (toggle); p-latch input} 1420 738 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 696 0 0 {name=N302 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 666 0 0 {name=l_N302_20_-30 lab=x3}
C {lab_pin.sym} 1780 696 0 1 {name=l_N302_-20_0 lab=k4}
C {lab_pin.sym} 1820 726 0 0 {name=l_N302_20_30 lab=a3}
C {lab_pin.sym} 1820 696 0 0 {name=l_N302_20_0 lab=vdd}
T {x = not o while k4 is low} 1780 738 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 876 0 0 {name=N303 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 846 0 0 {name=l_N303_20_-30 lab=x3}
C {lab_pin.sym} -20 876 0 1 {name=l_N303_-20_0 lab=o3}
C {lab_pin.sym} 20 906 0 0 {name=l_N303_20_30 lab=vss}
C {lab_pin.sym} 20 876 0 0 {name=l_N303_20_0 lab=vss}
T {one fin: pulls x low against nothing} -20 918 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 876 0 0 {name=N304 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 846 0 0 {name=l_N304_20_-30 lab=y3}
C {lab_pin.sym} 340 876 0 1 {name=l_N304_-20_0 lab=k4}
C {lab_pin.sym} 380 906 0 0 {name=l_N304_20_30 lab=p3}
C {lab_pin.sym} 380 876 0 0 {name=l_N304_20_0 lab=vdd}
T {precharges y while k4 is low} 340 918 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 876 0 0 {name=N310 l=21n nfin=2 nf=1}
C {lab_pin.sym} 740 846 0 0 {name=l_N310_20_-30 lab=p3}
C {lab_pin.sym} 700 876 0 1 {name=l_N310_-20_0 lab=rst}
C {lab_pin.sym} 740 906 0 0 {name=l_N310_20_30 lab=vdd}
C {lab_pin.sym} 740 876 0 0 {name=l_N310_20_0 lab=vdd}
T {reset: opens the precharge; one fin more, in series} 700 918 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 876 0 0 {name=N305 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 846 0 0 {name=l_N305_20_-30 lab=y3}
C {lab_pin.sym} 1060 876 0 1 {name=l_N305_-20_0 lab=x3}
C {lab_pin.sym} 1100 906 0 0 {name=l_N305_20_30 lab=b3}
C {lab_pin.sym} 1100 876 0 0 {name=l_N305_20_0 lab=vss}
T {evaluates y = o after k4 rises} 1060 918 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 876 0 0 {name=N306 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1460 846 0 0 {name=l_N306_20_-30 lab=b3}
C {lab_pin.sym} 1420 876 0 1 {name=l_N306_-20_0 lab=k4}
C {lab_pin.sym} 1460 906 0 0 {name=l_N306_20_30 lab=vss}
C {lab_pin.sym} 1460 876 0 0 {name=l_N306_20_0 lab=vss}
T {clock foot of the evaluate stack} 1420 918 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 876 0 0 {name=N311 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 846 0 0 {name=l_N311_20_-30 lab=y3}
C {lab_pin.sym} 1780 876 0 1 {name=l_N311_-20_0 lab=rst}
C {lab_pin.sym} 1820 906 0 0 {name=l_N311_20_30 lab=vss}
C {lab_pin.sym} 1820 876 0 0 {name=l_N311_20_0 lab=vss}
T {reset: holds y low, so o = 1 and the next clock is 0} 1780 918 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 1056 0 0 {name=N307 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 1026 0 0 {name=l_N307_20_-30 lab=o3}
C {lab_pin.sym} -20 1056 0 1 {name=l_N307_-20_0 lab=y3}
C {lab_pin.sym} 20 1086 0 0 {name=l_N307_20_30 lab=vdd}
C {lab_pin.sym} 20 1056 0 0 {name=l_N307_20_0 lab=vdd}
T {o rises when y evaluates low} -20 1098 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 1056 0 0 {name=N308 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 1026 0 0 {name=l_N308_20_-30 lab=o3}
C {lab_pin.sym} 340 1056 0 1 {name=l_N308_-20_0 lab=k4}
C {lab_pin.sym} 380 1086 0 0 {name=l_N308_20_30 lab=c3}
C {lab_pin.sym} 380 1056 0 0 {name=l_N308_20_0 lab=vss}
T {clock on top: o is cut off from c while k4 is low} 340 1098 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 1056 0 0 {name=N309 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 1026 0 0 {name=l_N309_20_-30 lab=c3}
C {lab_pin.sym} 700 1056 0 1 {name=l_N309_-20_0 lab=y3}
C {lab_pin.sym} 740 1086 0 0 {name=l_N309_20_30 lab=vss}
C {lab_pin.sym} 740 1056 0 0 {name=l_N309_20_0 lab=vss}
T {o falls when y stays high} 700 1098 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 1056 0 0 {name=N312 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1100 1026 0 0 {name=l_N312_20_-30 lab=ck8}
C {lab_pin.sym} 1060 1056 0 1 {name=l_N312_-20_0 lab=o3}
C {lab_pin.sym} 1100 1086 0 0 {name=l_N312_20_30 lab=vdd}
C {lab_pin.sym} 1100 1056 0 0 {name=l_N312_20_0 lab=vdd}
T {buffer: drives the logic clock root (5 fF)} 1060 1098 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 1056 0 0 {name=N313 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1460 1026 0 0 {name=l_N313_20_-30 lab=ck8}
C {lab_pin.sym} 1420 1056 0 1 {name=l_N313_-20_0 lab=o3}
C {lab_pin.sym} 1460 1086 0 0 {name=l_N313_20_30 lab=vss}
C {lab_pin.sym} 1460 1056 0 0 {name=l_N313_20_0 lab=vss}
T {equal p and n: near-50% duty} 1420 1098 0 0 0.18 0.18 {}
