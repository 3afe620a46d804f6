v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: drafted from its SPICE description by tools/draft_sch.py; this sheet is the cell's source} 0 -260 0 0 0.4 0.4 {}
T {pfd: tristate phase-frequency detector, two dynamic resettable flops (D = 1), reset = AND of both pulses taken behind the output chain, start-up guard on arm} 0 -220 0 0 0.25 0.25 {}
T {ref and fb see identical circuits and loads (each also clocks a TSPC flop: ref's samples arm, fb's is a dummy)} 0 -204 0 0 0.25 0.25 {}
T {fb first gives dn (slows the line), ref first gives up; up/upb and dn/dnb leave a phase splitter aligned for the pump} 0 -188 0 0 0.25 0.25 {}
T {up (ref) flop: au charges while ref is low (armed), bu falls on ref rising, rst pulls au low and bu high} 0 -172 0 0 0.25 0.25 {}
T {up (ref) splitter: up = eu through an inverter pair, upb = not eu through an always-on gate and one inverter} 0 -156 0 0 0.25 0.25 {}
T {dn (fb) flop: ad charges while fb is low (armed), bd falls on fb rising, rst pulls ad low and bd high} 0 -140 0 0 0.25 0.25 {}
T {dn (fb) splitter: dn = ed through an inverter pair, dnb = not ed through an always-on gate and one inverter} 0 -124 0 0 0.25 0.25 {}
T {reset: one complex gate, rst = not((fu or fd) and arm and armq): rst rises when both pulses are on (fu, fd low),} 0 -108 0 0 0.25 0.25 {}
T {or while arm or its sample on ref is low. Its pull-up stacks are split with swapped order so fu and fd see the same} 0 -92 0 0 0.25 0.25 {}
T {gate; the gate's own delay and the flop's reset path are the overlap that removes the dead zone} 0 -76 0 0 0.25 0.25 {}
T {arm sampler on ref: TSPC flop as tapff, clocked by ref} 0 -60 0 0 0.25 0.25 {}
T {dummy sampler on fb (load balance): TSPC flop as tapff, clocked by fb} 0 -44 0 0 0.25 0.25 {}
C {ipin.sym} -200 12 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 52 0 0 {name=p2 lab=fb}
C {ipin.sym} -200 92 0 0 {name=p3 lab=arm}
C {opin.sym} -200 132 0 0 {name=p4 lab=up}
C {opin.sym} -200 172 0 0 {name=p5 lab=upb}
C {opin.sym} -200 212 0 0 {name=p6 lab=dn}
C {opin.sym} -200 252 0 0 {name=p7 lab=dnb}
C {iopin.sym} -200 292 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 332 0 0 {name=p9 lab=vss}
C {asap7/pfet_lvt.sym} 0 72 0 0 {name=Nu1 l=21n nfin=2 nf=1}
C {lab_pin.sym} 20 42 0 0 {name=l_Nu1_20_-30 lab=pu}
C {lab_pin.sym} -20 72 0 1 {name=l_Nu1_-20_0 lab=rst}
C {lab_pin.sym} 20 102 0 0 {name=l_Nu1_20_30 lab=vdd}
C {lab_pin.sym} 20 72 0 0 {name=l_Nu1_20_0 lab=vdd}
T {rst cuts au's charge path; series pair at 2 fins charges au within T/2} -20 114 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 72 0 0 {name=Nu2 l=21n nfin=2 nf=1}
C {lab_pin.sym} 380 42 0 0 {name=l_Nu2_20_-30 lab=au}
C {lab_pin.sym} 340 72 0 1 {name=l_Nu2_-20_0 lab=ref}
C {lab_pin.sym} 380 102 0 0 {name=l_Nu2_20_30 lab=pu}
C {lab_pin.sym} 380 72 0 0 {name=l_Nu2_20_0 lab=vdd}
T {arms au while ref is low} 340 114 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 72 0 0 {name=Nu3 l=21n nfin=3 nf=1}
C {lab_pin.sym} 740 42 0 0 {name=l_Nu3_20_-30 lab=au}
C {lab_pin.sym} 700 72 0 1 {name=l_Nu3_-20_0 lab=rst}
C {lab_pin.sym} 740 102 0 0 {name=l_Nu3_20_30 lab=vss}
C {lab_pin.sym} 740 72 0 0 {name=l_Nu3_20_0 lab=vss}
T {reset discharges au: three fins keep the reset tail short} 700 114 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 72 0 0 {name=Nu4 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1100 42 0 0 {name=l_Nu4_20_-30 lab=bu}
C {lab_pin.sym} 1060 72 0 1 {name=l_Nu4_-20_0 lab=au}
C {lab_pin.sym} 1100 102 0 0 {name=l_Nu4_20_30 lab=vdd}
C {lab_pin.sym} 1100 72 0 0 {name=l_Nu4_20_0 lab=vdd}
T {au low (reset) pulls bu high: the pulse's end, 3 fins} 1060 114 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 72 0 0 {name=Nu5 l=21n nfin=4 nf=1}
C {lab_pin.sym} 1460 42 0 0 {name=l_Nu5_20_-30 lab=bu}
C {lab_pin.sym} 1420 72 0 1 {name=l_Nu5_-20_0 lab=ref}
C {lab_pin.sym} 1460 102 0 0 {name=l_Nu5_20_30 lab=cu}
C {lab_pin.sym} 1460 72 0 0 {name=l_Nu5_20_0 lab=vss}
T {ref device on top: cu sits at 0 while armed, so bu falls fast} 1420 114 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 72 0 0 {name=Nu6 l=21n nfin=4 nf=1}
C {lab_pin.sym} 1820 42 0 0 {name=l_Nu6_20_-30 lab=cu}
C {lab_pin.sym} 1780 72 0 1 {name=l_Nu6_-20_0 lab=au}
C {lab_pin.sym} 1820 102 0 0 {name=l_Nu6_20_30 lab=vss}
C {lab_pin.sym} 1820 72 0 0 {name=l_Nu6_20_0 lab=vss}
T {evaluate stack at 4 fins: bu carries only eu's gate} 1780 114 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 252 0 0 {name=Nu7 l=21n nfin=3 nf=1}
C {lab_pin.sym} 20 222 0 0 {name=l_Nu7_20_-30 lab=eu}
C {lab_pin.sym} -20 252 0 1 {name=l_Nu7_-20_0 lab=bu}
C {lab_pin.sym} 20 282 0 0 {name=l_Nu7_20_30 lab=vdd}
C {lab_pin.sym} 20 252 0 0 {name=l_Nu7_20_0 lab=vdd}
T {eu = not bu: 3 fins, bu carries it and the 3-fin pull-up only} -20 294 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 252 0 0 {name=Nu8 l=21n nfin=3 nf=1}
C {lab_pin.sym} 380 222 0 0 {name=l_Nu8_20_-30 lab=eu}
C {lab_pin.sym} 340 252 0 1 {name=l_Nu8_-20_0 lab=bu}
C {lab_pin.sym} 380 282 0 0 {name=l_Nu8_20_30 lab=vss}
C {lab_pin.sym} 380 252 0 0 {name=l_Nu8_20_0 lab=vss}
T {three fins, drives the splitter (f's inverter and the gate)} 340 294 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 252 0 0 {name=Nu9 l=21n nfin=4 nf=1}
C {lab_pin.sym} 740 222 0 0 {name=l_Nu9_20_-30 lab=fu}
C {lab_pin.sym} 700 252 0 1 {name=l_Nu9_-20_0 lab=eu}
C {lab_pin.sym} 740 282 0 0 {name=l_Nu9_20_30 lab=vdd}
C {lab_pin.sym} 740 252 0 0 {name=l_Nu9_20_0 lab=vdd}
T {first inverter of the up path} 700 294 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 252 0 0 {name=Nu10 l=21n nfin=4 nf=1}
C {lab_pin.sym} 1100 222 0 0 {name=l_Nu10_20_-30 lab=fu}
C {lab_pin.sym} 1060 252 0 1 {name=l_Nu10_-20_0 lab=eu}
C {lab_pin.sym} 1100 282 0 0 {name=l_Nu10_20_30 lab=vss}
C {lab_pin.sym} 1100 252 0 0 {name=l_Nu10_20_0 lab=vss}
T {four fins: the 6-fin output's gate and the reset gate} 1060 294 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 252 0 0 {name=Nu11 l=21n nfin=6 nf=1}
C {lab_pin.sym} 1460 222 0 0 {name=l_Nu11_20_-30 lab=up}
C {lab_pin.sym} 1420 252 0 1 {name=l_Nu11_-20_0 lab=fu}
C {lab_pin.sym} 1460 282 0 0 {name=l_Nu11_20_30 lab=vdd}
C {lab_pin.sym} 1460 252 0 0 {name=l_Nu11_20_0 lab=vdd}
T {output inverter, 6 fins: a pump switch gate (2 fF), full swing in ~10 ps at ss} 1420 294 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 252 0 0 {name=Nu12 l=21n nfin=6 nf=1}
C {lab_pin.sym} 1820 222 0 0 {name=l_Nu12_20_-30 lab=up}
C {lab_pin.sym} 1780 252 0 1 {name=l_Nu12_-20_0 lab=fu}
C {lab_pin.sym} 1820 282 0 0 {name=l_Nu12_20_30 lab=vss}
C {lab_pin.sym} 1820 252 0 0 {name=l_Nu12_20_0 lab=vss}
T {same fins as the complement's output} 1780 294 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 432 0 0 {name=Nu13 l=21n nfin=3 nf=1}
C {lab_pin.sym} 20 402 0 0 {name=l_Nu13_20_-30 lab=tu}
C {lab_pin.sym} -20 432 0 1 {name=l_Nu13_-20_0 lab=vdd}
C {lab_pin.sym} 20 462 0 0 {name=l_Nu13_20_30 lab=eu}
C {lab_pin.sym} 20 432 0 0 {name=l_Nu13_20_0 lab=vss}
T {always-on transmission gate, 3 fins: the delay of the first inverter} -20 474 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 432 0 0 {name=Nu14 l=21n nfin=3 nf=1}
C {lab_pin.sym} 380 402 0 0 {name=l_Nu14_20_-30 lab=tu}
C {lab_pin.sym} 340 432 0 1 {name=l_Nu14_-20_0 lab=vss}
C {lab_pin.sym} 380 462 0 0 {name=l_Nu14_20_30 lab=eu}
C {lab_pin.sym} 380 432 0 0 {name=l_Nu14_20_0 lab=vdd}
T {its pmos half, so both edges pass full swing} 340 474 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 432 0 0 {name=Nu15 l=21n nfin=6 nf=1}
C {lab_pin.sym} 740 402 0 0 {name=l_Nu15_20_-30 lab=upb}
C {lab_pin.sym} 700 432 0 1 {name=l_Nu15_-20_0 lab=tu}
C {lab_pin.sym} 740 462 0 0 {name=l_Nu15_20_30 lab=vdd}
C {lab_pin.sym} 740 432 0 0 {name=l_Nu15_20_0 lab=vdd}
T {output inverter of the complement, as up's} 700 474 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 432 0 0 {name=Nu16 l=21n nfin=6 nf=1}
C {lab_pin.sym} 1100 402 0 0 {name=l_Nu16_20_-30 lab=upb}
C {lab_pin.sym} 1060 432 0 1 {name=l_Nu16_-20_0 lab=tu}
C {lab_pin.sym} 1100 462 0 0 {name=l_Nu16_20_30 lab=vss}
C {lab_pin.sym} 1100 432 0 0 {name=l_Nu16_20_0 lab=vss}
T {same fins as up's} 1060 474 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 432 0 0 {name=Nd1 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1460 402 0 0 {name=l_Nd1_20_-30 lab=pd}
C {lab_pin.sym} 1420 432 0 1 {name=l_Nd1_-20_0 lab=rst}
C {lab_pin.sym} 1460 462 0 0 {name=l_Nd1_20_30 lab=vdd}
C {lab_pin.sym} 1460 432 0 0 {name=l_Nd1_20_0 lab=vdd}
T {rst cuts ad's charge path; series pair at 2 fins charges ad within T/2} 1420 474 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 432 0 0 {name=Nd2 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1820 402 0 0 {name=l_Nd2_20_-30 lab=ad}
C {lab_pin.sym} 1780 432 0 1 {name=l_Nd2_-20_0 lab=fb}
C {lab_pin.sym} 1820 462 0 0 {name=l_Nd2_20_30 lab=pd}
C {lab_pin.sym} 1820 432 0 0 {name=l_Nd2_20_0 lab=vdd}
T {arms ad while fb is low} 1780 474 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 612 0 0 {name=Nd3 l=21n nfin=3 nf=1}
C {lab_pin.sym} 20 582 0 0 {name=l_Nd3_20_-30 lab=ad}
C {lab_pin.sym} -20 612 0 1 {name=l_Nd3_-20_0 lab=rst}
C {lab_pin.sym} 20 642 0 0 {name=l_Nd3_20_30 lab=vss}
C {lab_pin.sym} 20 612 0 0 {name=l_Nd3_20_0 lab=vss}
T {reset discharges ad: three fins keep the reset tail short} -20 654 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 612 0 0 {name=Nd4 l=21n nfin=3 nf=1}
C {lab_pin.sym} 380 582 0 0 {name=l_Nd4_20_-30 lab=bd}
C {lab_pin.sym} 340 612 0 1 {name=l_Nd4_-20_0 lab=ad}
C {lab_pin.sym} 380 642 0 0 {name=l_Nd4_20_30 lab=vdd}
C {lab_pin.sym} 380 612 0 0 {name=l_Nd4_20_0 lab=vdd}
T {ad low (reset) pulls bd high: the pulse's end, 3 fins} 340 654 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 612 0 0 {name=Nd5 l=21n nfin=4 nf=1}
C {lab_pin.sym} 740 582 0 0 {name=l_Nd5_20_-30 lab=bd}
C {lab_pin.sym} 700 612 0 1 {name=l_Nd5_-20_0 lab=fb}
C {lab_pin.sym} 740 642 0 0 {name=l_Nd5_20_30 lab=cd}
C {lab_pin.sym} 740 612 0 0 {name=l_Nd5_20_0 lab=vss}
T {fb device on top: cd sits at 0 while armed, so bd falls fast} 700 654 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 612 0 0 {name=Nd6 l=21n nfin=4 nf=1}
C {lab_pin.sym} 1100 582 0 0 {name=l_Nd6_20_-30 lab=cd}
C {lab_pin.sym} 1060 612 0 1 {name=l_Nd6_-20_0 lab=ad}
C {lab_pin.sym} 1100 642 0 0 {name=l_Nd6_20_30 lab=vss}
C {lab_pin.sym} 1100 612 0 0 {name=l_Nd6_20_0 lab=vss}
T {evaluate stack at 4 fins: bd carries only ed's gate} 1060 654 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 612 0 0 {name=Nd7 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1460 582 0 0 {name=l_Nd7_20_-30 lab=ed}
C {lab_pin.sym} 1420 612 0 1 {name=l_Nd7_-20_0 lab=bd}
C {lab_pin.sym} 1460 642 0 0 {name=l_Nd7_20_30 lab=vdd}
C {lab_pin.sym} 1460 612 0 0 {name=l_Nd7_20_0 lab=vdd}
T {ed = not bd: 3 fins, bd carries it and the 3-fin pull-up only} 1420 654 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 612 0 0 {name=Nd8 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1820 582 0 0 {name=l_Nd8_20_-30 lab=ed}
C {lab_pin.sym} 1780 612 0 1 {name=l_Nd8_-20_0 lab=bd}
C {lab_pin.sym} 1820 642 0 0 {name=l_Nd8_20_30 lab=vss}
C {lab_pin.sym} 1820 612 0 0 {name=l_Nd8_20_0 lab=vss}
T {three fins, drives the splitter (f's inverter and the gate)} 1780 654 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 792 0 0 {name=Nd9 l=21n nfin=4 nf=1}
C {lab_pin.sym} 20 762 0 0 {name=l_Nd9_20_-30 lab=fd}
C {lab_pin.sym} -20 792 0 1 {name=l_Nd9_-20_0 lab=ed}
C {lab_pin.sym} 20 822 0 0 {name=l_Nd9_20_30 lab=vdd}
C {lab_pin.sym} 20 792 0 0 {name=l_Nd9_20_0 lab=vdd}
T {first inverter of the dn path} -20 834 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 792 0 0 {name=Nd10 l=21n nfin=4 nf=1}
C {lab_pin.sym} 380 762 0 0 {name=l_Nd10_20_-30 lab=fd}
C {lab_pin.sym} 340 792 0 1 {name=l_Nd10_-20_0 lab=ed}
C {lab_pin.sym} 380 822 0 0 {name=l_Nd10_20_30 lab=vss}
C {lab_pin.sym} 380 792 0 0 {name=l_Nd10_20_0 lab=vss}
T {four fins: the 6-fin output's gate and the reset gate} 340 834 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 792 0 0 {name=Nd11 l=21n nfin=6 nf=1}
C {lab_pin.sym} 740 762 0 0 {name=l_Nd11_20_-30 lab=dn}
C {lab_pin.sym} 700 792 0 1 {name=l_Nd11_-20_0 lab=fd}
C {lab_pin.sym} 740 822 0 0 {name=l_Nd11_20_30 lab=vdd}
C {lab_pin.sym} 740 792 0 0 {name=l_Nd11_20_0 lab=vdd}
T {output inverter, 6 fins: a pump switch gate (2 fF), full swing in ~10 ps at ss} 700 834 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 792 0 0 {name=Nd12 l=21n nfin=6 nf=1}
C {lab_pin.sym} 1100 762 0 0 {name=l_Nd12_20_-30 lab=dn}
C {lab_pin.sym} 1060 792 0 1 {name=l_Nd12_-20_0 lab=fd}
C {lab_pin.sym} 1100 822 0 0 {name=l_Nd12_20_30 lab=vss}
C {lab_pin.sym} 1100 792 0 0 {name=l_Nd12_20_0 lab=vss}
T {same fins as the complement's output} 1060 834 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 792 0 0 {name=Nd13 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1460 762 0 0 {name=l_Nd13_20_-30 lab=td}
C {lab_pin.sym} 1420 792 0 1 {name=l_Nd13_-20_0 lab=vdd}
C {lab_pin.sym} 1460 822 0 0 {name=l_Nd13_20_30 lab=ed}
C {lab_pin.sym} 1460 792 0 0 {name=l_Nd13_20_0 lab=vss}
T {always-on transmission gate, 3 fins: the delay of the first inverter} 1420 834 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 792 0 0 {name=Nd14 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1820 762 0 0 {name=l_Nd14_20_-30 lab=td}
C {lab_pin.sym} 1780 792 0 1 {name=l_Nd14_-20_0 lab=vss}
C {lab_pin.sym} 1820 822 0 0 {name=l_Nd14_20_30 lab=ed}
C {lab_pin.sym} 1820 792 0 0 {name=l_Nd14_20_0 lab=vdd}
T {its pmos half, so both edges pass full swing} 1780 834 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 972 0 0 {name=Nd15 l=21n nfin=6 nf=1}
C {lab_pin.sym} 20 942 0 0 {name=l_Nd15_20_-30 lab=dnb}
C {lab_pin.sym} -20 972 0 1 {name=l_Nd15_-20_0 lab=td}
C {lab_pin.sym} 20 1002 0 0 {name=l_Nd15_20_30 lab=vdd}
C {lab_pin.sym} 20 972 0 0 {name=l_Nd15_20_0 lab=vdd}
T {output inverter of the complement, as dn's} -20 1014 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 972 0 0 {name=Nd16 l=21n nfin=6 nf=1}
C {lab_pin.sym} 380 942 0 0 {name=l_Nd16_20_-30 lab=dnb}
C {lab_pin.sym} 340 972 0 1 {name=l_Nd16_-20_0 lab=td}
C {lab_pin.sym} 380 1002 0 0 {name=l_Nd16_20_30 lab=vss}
C {lab_pin.sym} 380 972 0 0 {name=l_Nd16_20_0 lab=vss}
T {same fins as dn's} 340 1014 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 972 0 0 {name=Nr1 l=21n nfin=3 nf=1}
C {lab_pin.sym} 740 942 0 0 {name=l_Nr1_20_-30 lab=r1}
C {lab_pin.sym} 700 972 0 1 {name=l_Nr1_-20_0 lab=fu}
C {lab_pin.sym} 740 1002 0 0 {name=l_Nr1_20_30 lab=vdd}
C {lab_pin.sym} 740 972 0 0 {name=l_Nr1_20_0 lab=vdd}
T {stack 1: fu on top; three fins: rst's rise is the timed edge} 700 1014 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 972 0 0 {name=Nr2 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1100 942 0 0 {name=l_Nr2_20_-30 lab=rst}
C {lab_pin.sym} 1060 972 0 1 {name=l_Nr2_-20_0 lab=fd}
C {lab_pin.sym} 1100 1002 0 0 {name=l_Nr2_20_30 lab=r1}
C {lab_pin.sym} 1100 972 0 0 {name=l_Nr2_20_0 lab=vdd}
T {stack 1: fd below} 1060 1014 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 972 0 0 {name=Nr3 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1460 942 0 0 {name=l_Nr3_20_-30 lab=r2}
C {lab_pin.sym} 1420 972 0 1 {name=l_Nr3_-20_0 lab=fd}
C {lab_pin.sym} 1460 1002 0 0 {name=l_Nr3_20_30 lab=vdd}
C {lab_pin.sym} 1460 972 0 0 {name=l_Nr3_20_0 lab=vdd}
T {stack 2: fd on top} 1420 1014 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 972 0 0 {name=Nr4 l=21n nfin=3 nf=1}
C {lab_pin.sym} 1820 942 0 0 {name=l_Nr4_20_-30 lab=rst}
C {lab_pin.sym} 1780 972 0 1 {name=l_Nr4_-20_0 lab=fu}
C {lab_pin.sym} 1820 1002 0 0 {name=l_Nr4_20_30 lab=r2}
C {lab_pin.sym} 1820 972 0 0 {name=l_Nr4_20_0 lab=vdd}
T {stack 2: fu below} 1780 1014 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 1152 0 0 {name=Nr5 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 1122 0 0 {name=l_Nr5_20_-30 lab=rst}
C {lab_pin.sym} -20 1152 0 1 {name=l_Nr5_-20_0 lab=arm}
C {lab_pin.sym} 20 1182 0 0 {name=l_Nr5_20_30 lab=vdd}
C {lab_pin.sym} 20 1152 0 0 {name=l_Nr5_20_0 lab=vdd}
T {arm low: reset held at once} -20 1194 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 1152 0 0 {name=Nr6 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 1122 0 0 {name=l_Nr6_20_-30 lab=rst}
C {lab_pin.sym} 340 1152 0 1 {name=l_Nr6_-20_0 lab=armq}
C {lab_pin.sym} 380 1182 0 0 {name=l_Nr6_20_30 lab=vdd}
C {lab_pin.sym} 380 1152 0 0 {name=l_Nr6_20_0 lab=vdd}
T {armq low: reset held until a ref edge samples arm = 1} 340 1194 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 1152 0 0 {name=Nr7 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 1122 0 0 {name=l_Nr7_20_-30 lab=rst}
C {lab_pin.sym} 700 1152 0 1 {name=l_Nr7_-20_0 lab=fu}
C {lab_pin.sym} 740 1182 0 0 {name=l_Nr7_20_30 lab=r3}
C {lab_pin.sym} 740 1152 0 0 {name=l_Nr7_20_0 lab=vss}
T {fu high ends the reset (rst's fall is not timed): one fin} 700 1194 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 1152 0 0 {name=Nr8 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 1122 0 0 {name=l_Nr8_20_-30 lab=rst}
C {lab_pin.sym} 1060 1152 0 1 {name=l_Nr8_-20_0 lab=fd}
C {lab_pin.sym} 1100 1182 0 0 {name=l_Nr8_20_30 lab=r3}
C {lab_pin.sym} 1100 1152 0 0 {name=l_Nr8_20_0 lab=vss}
T {as Nr7, for fd} 1060 1194 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 1152 0 0 {name=Nr9 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1460 1122 0 0 {name=l_Nr9_20_-30 lab=r3}
C {lab_pin.sym} 1420 1152 0 1 {name=l_Nr9_-20_0 lab=arm}
C {lab_pin.sym} 1460 1182 0 0 {name=l_Nr9_20_30 lab=r4}
C {lab_pin.sym} 1460 1152 0 0 {name=l_Nr9_20_0 lab=vss}
T {static while running} 1420 1194 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 1152 0 0 {name=Nr10 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1820 1122 0 0 {name=l_Nr10_20_-30 lab=r4}
C {lab_pin.sym} 1780 1152 0 1 {name=l_Nr10_-20_0 lab=armq}
C {lab_pin.sym} 1820 1182 0 0 {name=l_Nr10_20_30 lab=vss}
C {lab_pin.sym} 1820 1152 0 0 {name=l_Nr10_20_0 lab=vss}
T {static while running} 1780 1194 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 1332 0 0 {name=Nka1 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 1302 0 0 {name=l_Nka1_20_-30 lab=kas1}
C {lab_pin.sym} -20 1332 0 1 {name=l_Nka1_-20_0 lab=arm}
C {lab_pin.sym} 20 1362 0 0 {name=l_Nka1_20_30 lab=vdd}
C {lab_pin.sym} 20 1332 0 0 {name=l_Nka1_20_0 lab=vdd}
T {arm is static: one fin} -20 1374 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 1332 0 0 {name=Nka2 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 1302 0 0 {name=l_Nka2_20_-30 lab=kax}
C {lab_pin.sym} 340 1332 0 1 {name=l_Nka2_-20_0 lab=ref}
C {lab_pin.sym} 380 1362 0 0 {name=l_Nka2_20_30 lab=kas1}
C {lab_pin.sym} 380 1332 0 0 {name=l_Nka2_20_0 lab=vdd}
T {one-fin clock gates: 4 fins of load on ref} 340 1374 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 1332 0 0 {name=Nka3 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 1302 0 0 {name=l_Nka3_20_-30 lab=kax}
C {lab_pin.sym} 700 1332 0 1 {name=l_Nka3_-20_0 lab=arm}
C {lab_pin.sym} 740 1362 0 0 {name=l_Nka3_20_30 lab=vss}
C {lab_pin.sym} 740 1332 0 0 {name=l_Nka3_20_0 lab=vss}
T {one fin} 700 1374 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 1332 0 0 {name=Nka4 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 1302 0 0 {name=l_Nka4_20_-30 lab=kay}
C {lab_pin.sym} 1060 1332 0 1 {name=l_Nka4_-20_0 lab=ref}
C {lab_pin.sym} 1100 1362 0 0 {name=l_Nka4_20_30 lab=vdd}
C {lab_pin.sym} 1100 1332 0 0 {name=l_Nka4_20_0 lab=vdd}
T {precharge} 1060 1374 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 1332 0 0 {name=Nka5 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1460 1302 0 0 {name=l_Nka5_20_-30 lab=kay}
C {lab_pin.sym} 1420 1332 0 1 {name=l_Nka5_-20_0 lab=kax}
C {lab_pin.sym} 1460 1362 0 0 {name=l_Nka5_20_30 lab=kas2}
C {lab_pin.sym} 1460 1332 0 0 {name=l_Nka5_20_0 lab=vss}
T {evaluate} 1420 1374 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 1332 0 0 {name=Nka6 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 1302 0 0 {name=l_Nka6_20_-30 lab=kas2}
C {lab_pin.sym} 1780 1332 0 1 {name=l_Nka6_-20_0 lab=ref}
C {lab_pin.sym} 1820 1362 0 0 {name=l_Nka6_20_30 lab=vss}
C {lab_pin.sym} 1820 1332 0 0 {name=l_Nka6_20_0 lab=vss}
T {clock foot} 1780 1374 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 1512 0 0 {name=Nka7 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 1482 0 0 {name=l_Nka7_20_-30 lab=kaqb}
C {lab_pin.sym} -20 1512 0 1 {name=l_Nka7_-20_0 lab=kay}
C {lab_pin.sym} 20 1542 0 0 {name=l_Nka7_20_30 lab=vdd}
C {lab_pin.sym} 20 1512 0 0 {name=l_Nka7_20_0 lab=vdd}
T {output latch} -20 1554 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 1512 0 0 {name=Nka8 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 1482 0 0 {name=l_Nka8_20_-30 lab=kaqb}
C {lab_pin.sym} 340 1512 0 1 {name=l_Nka8_-20_0 lab=ref}
C {lab_pin.sym} 380 1542 0 0 {name=l_Nka8_20_30 lab=kas3}
C {lab_pin.sym} 380 1512 0 0 {name=l_Nka8_20_0 lab=vss}
T {clock on top: qb isolated while ref low} 340 1554 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 1512 0 0 {name=Nka9 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 1482 0 0 {name=l_Nka9_20_-30 lab=kas3}
C {lab_pin.sym} 700 1512 0 1 {name=l_Nka9_-20_0 lab=kay}
C {lab_pin.sym} 740 1542 0 0 {name=l_Nka9_20_30 lab=vss}
C {lab_pin.sym} 740 1512 0 0 {name=l_Nka9_20_0 lab=vss}
T {output latch pull-down} 700 1554 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 1512 0 0 {name=Nka10 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 1482 0 0 {name=l_Nka10_20_-30 lab=armq}
C {lab_pin.sym} 1060 1512 0 1 {name=l_Nka10_-20_0 lab=kaqb}
C {lab_pin.sym} 1100 1542 0 0 {name=l_Nka10_20_30 lab=vdd}
C {lab_pin.sym} 1100 1512 0 0 {name=l_Nka10_20_0 lab=vdd}
T {static output} 1060 1554 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 1512 0 0 {name=Nka11 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1460 1482 0 0 {name=l_Nka11_20_-30 lab=armq}
C {lab_pin.sym} 1420 1512 0 1 {name=l_Nka11_-20_0 lab=kaqb}
C {lab_pin.sym} 1460 1542 0 0 {name=l_Nka11_20_30 lab=vss}
C {lab_pin.sym} 1460 1512 0 0 {name=l_Nka11_20_0 lab=vss}
T {static output} 1420 1554 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 1512 0 0 {name=Nkd1 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 1482 0 0 {name=l_Nkd1_20_-30 lab=kds1}
C {lab_pin.sym} 1780 1512 0 1 {name=l_Nkd1_-20_0 lab=arm}
C {lab_pin.sym} 1820 1542 0 0 {name=l_Nkd1_20_30 lab=vdd}
C {lab_pin.sym} 1820 1512 0 0 {name=l_Nkd1_20_0 lab=vdd}
T {arm is static: one fin} 1780 1554 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 1692 0 0 {name=Nkd2 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 1662 0 0 {name=l_Nkd2_20_-30 lab=kdx}
C {lab_pin.sym} -20 1692 0 1 {name=l_Nkd2_-20_0 lab=fb}
C {lab_pin.sym} 20 1722 0 0 {name=l_Nkd2_20_30 lab=kds1}
C {lab_pin.sym} 20 1692 0 0 {name=l_Nkd2_20_0 lab=vdd}
T {one-fin clock gates: 4 fins of load on fb} -20 1734 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 1692 0 0 {name=Nkd3 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 1662 0 0 {name=l_Nkd3_20_-30 lab=kdx}
C {lab_pin.sym} 340 1692 0 1 {name=l_Nkd3_-20_0 lab=arm}
C {lab_pin.sym} 380 1722 0 0 {name=l_Nkd3_20_30 lab=vss}
C {lab_pin.sym} 380 1692 0 0 {name=l_Nkd3_20_0 lab=vss}
T {one fin} 340 1734 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 1692 0 0 {name=Nkd4 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 1662 0 0 {name=l_Nkd4_20_-30 lab=kdy}
C {lab_pin.sym} 700 1692 0 1 {name=l_Nkd4_-20_0 lab=fb}
C {lab_pin.sym} 740 1722 0 0 {name=l_Nkd4_20_30 lab=vdd}
C {lab_pin.sym} 740 1692 0 0 {name=l_Nkd4_20_0 lab=vdd}
T {precharge} 700 1734 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 1692 0 0 {name=Nkd5 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 1662 0 0 {name=l_Nkd5_20_-30 lab=kdy}
C {lab_pin.sym} 1060 1692 0 1 {name=l_Nkd5_-20_0 lab=kdx}
C {lab_pin.sym} 1100 1722 0 0 {name=l_Nkd5_20_30 lab=kds2}
C {lab_pin.sym} 1100 1692 0 0 {name=l_Nkd5_20_0 lab=vss}
T {evaluate} 1060 1734 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 1692 0 0 {name=Nkd6 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1460 1662 0 0 {name=l_Nkd6_20_-30 lab=kds2}
C {lab_pin.sym} 1420 1692 0 1 {name=l_Nkd6_-20_0 lab=fb}
C {lab_pin.sym} 1460 1722 0 0 {name=l_Nkd6_20_30 lab=vss}
C {lab_pin.sym} 1460 1692 0 0 {name=l_Nkd6_20_0 lab=vss}
T {clock foot} 1420 1734 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 1692 0 0 {name=Nkd7 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 1662 0 0 {name=l_Nkd7_20_-30 lab=kdqb}
C {lab_pin.sym} 1780 1692 0 1 {name=l_Nkd7_-20_0 lab=kdy}
C {lab_pin.sym} 1820 1722 0 0 {name=l_Nkd7_20_30 lab=vdd}
C {lab_pin.sym} 1820 1692 0 0 {name=l_Nkd7_20_0 lab=vdd}
T {output latch} 1780 1734 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 1872 0 0 {name=Nkd8 l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 1842 0 0 {name=l_Nkd8_20_-30 lab=kdqb}
C {lab_pin.sym} -20 1872 0 1 {name=l_Nkd8_-20_0 lab=fb}
C {lab_pin.sym} 20 1902 0 0 {name=l_Nkd8_20_30 lab=kds3}
C {lab_pin.sym} 20 1872 0 0 {name=l_Nkd8_20_0 lab=vss}
T {clock on top: qb isolated while fb low} -20 1914 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 1872 0 0 {name=Nkd9 l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 1842 0 0 {name=l_Nkd9_20_-30 lab=kds3}
C {lab_pin.sym} 340 1872 0 1 {name=l_Nkd9_-20_0 lab=kdy}
C {lab_pin.sym} 380 1902 0 0 {name=l_Nkd9_20_30 lab=vss}
C {lab_pin.sym} 380 1872 0 0 {name=l_Nkd9_20_0 lab=vss}
T {output latch pull-down} 340 1914 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 1872 0 0 {name=Nkd10 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 1842 0 0 {name=l_Nkd10_20_-30 lab=armqd}
C {lab_pin.sym} 700 1872 0 1 {name=l_Nkd10_-20_0 lab=kdqb}
C {lab_pin.sym} 740 1902 0 0 {name=l_Nkd10_20_30 lab=vdd}
C {lab_pin.sym} 740 1872 0 0 {name=l_Nkd10_20_0 lab=vdd}
T {static output} 700 1914 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 1872 0 0 {name=Nkd11 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 1842 0 0 {name=l_Nkd11_20_-30 lab=armqd}
C {lab_pin.sym} 1060 1872 0 1 {name=l_Nkd11_-20_0 lab=kdqb}
C {lab_pin.sym} 1100 1902 0 0 {name=l_Nkd11_20_30 lab=vss}
C {lab_pin.sym} 1100 1872 0 0 {name=l_Nkd11_20_0 lab=vss}
T {static output} 1060 1914 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 1872 0 0 {name=Nkl1 l=21n nfin=1 nf=1}
C {lab_pin.sym} 1460 1842 0 0 {name=l_Nkl1_20_-30 lab=kl}
C {lab_pin.sym} 1420 1872 0 1 {name=l_Nkl1_-20_0 lab=armqd}
C {lab_pin.sym} 1460 1902 0 0 {name=l_Nkl1_20_30 lab=vdd}
C {lab_pin.sym} 1460 1872 0 0 {name=l_Nkl1_20_0 lab=vdd}
T {dummy gate load on armqd, as rst's armq input (Nr6)} 1420 1914 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 1872 0 0 {name=Nkl2 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1820 1842 0 0 {name=l_Nkl2_20_-30 lab=kl}
C {lab_pin.sym} 1780 1872 0 1 {name=l_Nkl2_-20_0 lab=armqd}
C {lab_pin.sym} 1820 1902 0 0 {name=l_Nkl2_20_30 lab=vss}
C {lab_pin.sym} 1820 1872 0 0 {name=l_Nkl2_20_0 lab=vss}
T {as Nr10} 1780 1914 0 0 0.18 0.18 {}
