v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtc: constant-slope capacitor-DAC digital-to-time converter of the rotator (one lane; the replica is the same cell)} 0 -760 0 0 0.4 0.4 {}
T {after Chen et al., "A 15-uW, 103-fs step, 5-bit capacitor-DAC-based constant-slope digital-to-time converter in 28nm CMOS" (A-SSCC 2017), sections II and III: TG preset, charge-share start voltage, inverter comparator; here the ramp current is copied from the line's vbn} 0 -710 0 0 0.25 0.25 {}
T {V_st = vdd*(C0 + K*Cu)/(C0 + Ca), Ca = 32 Cu; LSB = vdd*Cu/Iramp: a capacitor added on the ramp alone would not move the LSB, so the band scales Cu and C0 together and the trim scales Iramp} 0 -690 0 0 0.25 0.25 {}
T {left to right: preset window and TG (top), share window and plate drivers (bottom); the capacitor DAC on the ramp rail with each bit's band sub-capacitors; C0; the ramp current (bias copy, mirror, trim); the comparator} 0 -670 0 0 0.25 0.25 {}
T {timing (F1, rising edges only): pre = tpre & !tsh opens on P(s+5) rising and closes on P(s+6) rising; w = !in & !tshd from the tap falling (T/2) to just after the share edge; bp_k = w & !d_k} 0 -650 0 0 0.25 0.25 {}
T {band: every ramp capacitor (C0 and each DAC bit) has sub-capacitors a_j of its value switched in by b_j (a = 0.098, 0.231, 0.606), so every time of the DTC (LSB, offset, full scale) scales by 1 + 0.098 b0 + 0.231 b1 + 0.606 b2 as the line's stage delay does} 0 -630 0 0 0.25 0.25 {}
T {(the line's law at tt, D at the lock point's vctrl against band 0: 1, 1.098, 1.231, 1.338, 1.606, 1.704, 1.834, 1.935); C0's band parts keep V_st within 11 mV of band 0's in every band at tt and ss; with a band bit off a sub-capacitor's bottom is tied to the ramp (no charge)} 0 -610 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=tpre}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=tsh}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=d0}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=d1}
C {ipin.sym} -400 0 0 0 {name=p6 lab=d2}
C {ipin.sym} -400 40 0 0 {name=p7 lab=d3}
C {ipin.sym} -400 80 0 0 {name=p8 lab=d4}
C {ipin.sym} -400 120 0 0 {name=p9 lab=dcal}
C {ipin.sym} -400 160 0 0 {name=p10 lab=t0}
C {ipin.sym} -400 200 0 0 {name=p11 lab=t1}
C {ipin.sym} -400 240 0 0 {name=p12 lab=t2}
C {ipin.sym} -400 280 0 0 {name=p13 lab=t3}
C {ipin.sym} -400 320 0 0 {name=p14 lab=t4}
C {ipin.sym} -400 360 0 0 {name=p15 lab=t5}
C {ipin.sym} -400 400 0 0 {name=p16 lab=vbn}
C {ipin.sym} -400 440 0 0 {name=p17 lab=b0}
C {ipin.sym} -400 480 0 0 {name=p18 lab=b1}
C {ipin.sym} -400 520 0 0 {name=p19 lab=b2}
C {opin.sym} -400 560 0 0 {name=p20 lab=out}
C {iopin.sym} -400 600 0 0 {name=p21 lab=vdd}
C {iopin.sym} -400 640 0 0 {name=p22 lab=vss}
T {--- preset window pre = tpre & !tsh and the TG that holds the ramp at vdd} 0 -400 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 100 -240 2 1 {name=N2 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 120 -270 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -240 0 1 {name=l2 lab=vdd}
C {asap7/nfet_lvt.sym} 100 -160 0 0 {name=N1 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 120 -130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 -160 0 1 {name=l4 lab=vss}
N 80 -240 80 -160 {}
N 40 -200 80 -200 {}
C {lab_pin.sym} 40 -200 0 0 {name=l5 lab=tpre}
N 120 -210 120 -190 {}
T {tpre inverter, 2 fins: it feeds the NOR's 12-fin pmos and 4-fin nmos} 20 -110 0 0 0.12 0.12 {}
N 120 -200 260 -200 {}
N 260 -300 280 -300 {}
N 260 -300 260 -160 {}
N 260 -160 280 -160 {}
C {asap7/pfet_lvt.sym} 300 -300 2 1 {name=N5 l=21n nfin=12 nf=1 m=1}
C {lab_pin.sym} 320 -330 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l7 lab=vdd}
C {asap7/pfet_lvt.sym} 300 -240 2 1 {name=N6 l=21n nfin=12 nf=1 m=1}
C {lab_pin.sym} 320 -240 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 280 -240 0 0 {name=l9 lab=tsh}
C {asap7/nfet_lvt.sym} 300 -160 0 0 {name=N3 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 320 -130 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 320 -160 0 1 {name=l11 lab=vss}
C {asap7/nfet_lvt.sym} 400 -160 0 0 {name=N4 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 420 -130 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 420 -160 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 380 -160 0 0 {name=l14 lab=tsh}
N 320 -210 320 -190 {}
N 320 -200 580 -200 {}
N 420 -200 420 -190 {}
T {NOR(tpreb, tsh): 12-fin pmos stack, 4-fin nmos; pre drives the 12-fin TG nmos and preb; N4 (tsh) sets the closing edge} 260 -370 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 600 -240 2 1 {name=N8 l=21n nfin=12 nf=1 m=1}
C {lab_pin.sym} 620 -270 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 -240 0 1 {name=l16 lab=vdd}
C {asap7/nfet_lvt.sym} 600 -160 0 0 {name=N7 l=21n nfin=12 nf=1 m=1}
C {lab_pin.sym} 620 -130 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 620 -160 0 1 {name=l18 lab=vss}
N 580 -240 580 -160 {}
N 620 -210 620 -190 {}
T {preb inverter, 12 fins: drives the 48-fin TG pmos gate} 560 -300 0 0 0.12 0.12 {}
N 620 -200 960 -200 {}
N 960 -200 960 -60 {}
N 960 -60 980 -60 {}
N 500 -200 500 -110 {}
N 500 -110 1100 -110 {}
N 1100 -110 1100 -60 {}
N 1100 -60 1120 -60 {}
C {asap7/pfet_lvt.sym} 1000 -60 2 1 {name=N10 l=21n nfin=48 nf=1 m=1}
C {lab_pin.sym} 1020 -90 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 -60 0 1 {name=l20 lab=vdd}
T {TG pmos, 48 fins: the ramp (15 to 35 fF with C0 and the band) from near 0 V to vdd inside the 42 to 50 ps window at ss, 125 C (24 fins left band 3 and up at 0.60 to 0.63 V there)} 900 -260 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1140 -60 2 1 {name=N9 l=21n nfin=12 nf=1 m=1}
C {lab_pin.sym} 1160 -90 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1160 -60 0 1 {name=l22 lab=vss}
T {TG nmos, 12 fins: helps the first half of the swing (passes vdd - Vt only)} 1060 -160 0 0 0.12 0.12 {}
N 1020 -30 1020 0 {}
N 1160 -30 1160 0 {}
T {--- share window w = !in & !tshd (tsh delayed by two inverters) and wb, which every plate driver sees} 0 400 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 100 560 2 1 {name=N12 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 120 530 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 120 560 0 1 {name=l31 lab=vdd}
C {asap7/nfet_lvt.sym} 100 640 0 0 {name=N11 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 120 670 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 120 640 0 1 {name=l33 lab=vss}
N 80 560 80 640 {}
N 40 600 80 600 {}
C {lab_pin.sym} 40 600 0 0 {name=l34 lab=tsh}
N 120 590 120 610 {}
N 120 600 280 600 {}
C {asap7/pfet_lvt.sym} 300 560 2 1 {name=N14 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 320 530 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 320 560 0 1 {name=l36 lab=vdd}
C {asap7/nfet_lvt.sym} 300 640 0 0 {name=N13 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 320 670 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 320 640 0 1 {name=l38 lab=vss}
N 280 560 280 640 {}
N 320 590 320 610 {}
T {tsh delay, two minimum inverters: the plates fall after the TG is off} 20 700 0 0 0.12 0.12 {}
N 320 600 440 600 {}
N 440 560 440 700 {}
N 440 560 480 560 {}
N 440 700 560 700 {}
N 560 700 560 640 {}
N 560 640 580 640 {}
C {asap7/pfet_lvt.sym} 500 500 2 1 {name=N17 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 520 470 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 520 500 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 480 500 0 0 {name=l41 lab=in}
C {asap7/pfet_lvt.sym} 500 560 2 1 {name=N18 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 520 560 0 1 {name=l42 lab=vdd}
C {asap7/nfet_lvt.sym} 500 640 0 0 {name=N15 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 520 670 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 520 640 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 480 640 0 0 {name=l45 lab=in}
C {asap7/nfet_lvt.sym} 600 640 0 0 {name=N16 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 620 670 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 620 640 0 1 {name=l47 lab=vss}
N 520 590 520 610 {}
N 520 600 780 600 {}
N 620 600 620 610 {}
T {NOR(in, tshd), minimum: in high (ramp) keeps every plate low; the share edge (tshd) pulls w low; the rise of w is not timed (125 ps before the preset)} 420 740 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 800 560 2 1 {name=N20 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 820 530 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 820 560 0 1 {name=l49 lab=vdd}
C {asap7/nfet_lvt.sym} 800 640 0 0 {name=N19 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 820 670 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 820 640 0 1 {name=l51 lab=vss}
N 780 560 780 640 {}
N 820 590 820 610 {}
N 820 600 860 600 {}
N 860 600 860 720 {}
N 860 720 5200 720 {}
T {wb inverter, 4 fins: feeds six NOR gates (32 pmos fins, 14 nmos fins); its rise starts the share} 700 780 0 0 0.12 0.12 {}
T {--- band inverters (static): bb_j gates the band TG pmos and the ties} 940 360 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 1000 440 2 1 {name=N53 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1020 410 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1020 440 0 1 {name=l53 lab=vdd}
C {asap7/nfet_lvt.sym} 1000 520 0 0 {name=N52 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1020 550 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1020 520 0 1 {name=l55 lab=vss}
N 980 440 980 520 {}
N 950 480 980 480 {}
C {lab_pin.sym} 950 480 0 0 {name=l56 lab=b0}
N 1020 470 1020 490 {}
N 1020 480 1060 480 {}
N 1060 480 1060 300 {}
N 1060 300 5980 300 {}
C {asap7/pfet_lvt.sym} 1160 440 2 1 {name=N55 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1180 410 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 440 0 1 {name=l58 lab=vdd}
C {asap7/nfet_lvt.sym} 1160 520 0 0 {name=N54 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1180 550 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1180 520 0 1 {name=l60 lab=vss}
N 1140 440 1140 520 {}
N 1110 480 1140 480 {}
C {lab_pin.sym} 1110 480 0 0 {name=l61 lab=b1}
N 1180 470 1180 490 {}
N 1180 480 1220 480 {}
N 1220 480 1220 320 {}
N 1220 320 6200 320 {}
C {asap7/pfet_lvt.sym} 1320 440 2 1 {name=N57 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1340 410 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1340 440 0 1 {name=l63 lab=vdd}
C {asap7/nfet_lvt.sym} 1320 520 0 0 {name=N56 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1340 550 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1340 520 0 1 {name=l65 lab=vss}
N 1300 440 1300 520 {}
N 1270 480 1300 480 {}
C {lab_pin.sym} 1270 480 0 0 {name=l66 lab=b2}
N 1340 470 1340 490 {}
N 1340 480 1380 480 {}
N 1380 480 1380 340 {}
N 1380 340 6420 340 {}
T {minimum: static, a band change waits for lock} 940 580 0 0 0.12 0.12 {}
N 1020 0 7980 0 {}
C {lab_pin.sym} 1020 0 0 0 {name=l400 lab=ramp}
T {ramp: the array's top plate and the comparator's input} 1060 -20 0 0 0.12 0.12 {}
T {--- capacitor DAC on the ramp rail: each bit's capacitor (bottom plate bp_k) and its three band sub-capacitors (x0.098, x0.231, x0.606 of its value, b0..b2); plate driver below} 1600 -300 0 0 0.2 0.2 {}
T {caps ideal, x cscale as the line's band capacitors; Cu = 0.128 fF (C1), LSB = vdd Cu / Iramp with Iramp a fixed share of the line's current (bias copy), so the LSB follows T/256; the line's node capacitance is mostly devices, so cscale moves the LSB against T by about +-10% over the corners: the trim covers it} 1600 -270 0 0 0.15 0.15 {}
T {band sub-cell: TG (nmos b_j, pmos bb_j) from bp_k to the sub-capacitor's bottom, fins ~ sub-capacitor units (at least 1) so its lag matches the bit's; tie nmos (bb_j) holds the bottom at the ramp while b_j is off (no charge)} 1600 -250 0 0 0.15 0.15 {}
T {plate drivers NOR(wb, d_k): unselected plates sit at vdd while the top plate is preset, all at 0 from the share on; pull-up fins = units of the plate, so every plate lags the top plate's last movement by the same voltage (a gain error the trim removes, not INL/DNL)} 1600 -230 0 0 0.15 0.15 {}
T {--- bit 0 (1 Cu, d0)} 1600 -60 0 0 0.2 0.2 {}
C {capa.sym} 1600 50 0 0 {name=C1 value='0.1281f*cscale' m=1}
N 1600 0 1600 20 {}
N 1600 80 1600 260 {}
N 1600 260 2120 260 {}
T {Cu} 1560 40 0 0 0.12 0.12 {}
C {capa.sym} 1680 50 0 0 {name=C80 value='0.01255f*cscale' m=1}
N 1680 0 1680 20 {}
N 1680 80 1680 140 {}
N 1680 140 1820 140 {}
C {asap7/nfet_lvt.sym} 1660 170 2 1 {name=N81 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1640 170 0 0 {name=l100 lab=b0}
C {lab_pin.sym} 1680 170 0 1 {name=l101 lab=vss}
C {asap7/pfet_lvt.sym} 1740 170 2 0 {name=N82 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1720 170 0 1 {name=l102 lab=vdd}
N 1680 200 1720 200 {}
N 1680 200 1680 260 {}
N 1760 170 1780 170 {}
C {asap7/nfet_lvt.sym} 1800 110 2 1 {name=N200 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1820 110 0 1 {name=l103 lab=vss}
N 1820 0 1820 80 {}
N 1780 110 1780 300 {}
T {Cu x 0.098; 1 fin} 1640 210 0 0 0.1 0.1 {}
C {capa.sym} 1900 50 0 0 {name=C83 value='0.02959f*cscale' m=1}
N 1900 0 1900 20 {}
N 1900 80 1900 140 {}
N 1900 140 2040 140 {}
C {asap7/nfet_lvt.sym} 1880 170 2 1 {name=N84 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1860 170 0 0 {name=l104 lab=b1}
C {lab_pin.sym} 1900 170 0 1 {name=l105 lab=vss}
C {asap7/pfet_lvt.sym} 1960 170 2 0 {name=N85 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1940 170 0 1 {name=l106 lab=vdd}
N 1900 200 1940 200 {}
N 1900 200 1900 260 {}
N 1980 170 2000 170 {}
C {asap7/nfet_lvt.sym} 2020 110 2 1 {name=N201 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2040 110 0 1 {name=l107 lab=vss}
N 2040 0 2040 80 {}
N 2000 110 2000 320 {}
T {Cu x 0.231; 1 fin} 1860 210 0 0 0.1 0.1 {}
C {capa.sym} 2120 50 0 0 {name=C86 value='0.07763f*cscale' m=1}
N 2120 0 2120 20 {}
N 2120 80 2120 140 {}
N 2120 140 2260 140 {}
C {asap7/nfet_lvt.sym} 2100 170 2 1 {name=N87 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2080 170 0 0 {name=l108 lab=b2}
C {lab_pin.sym} 2120 170 0 1 {name=l109 lab=vss}
C {asap7/pfet_lvt.sym} 2180 170 2 0 {name=N88 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2160 170 0 1 {name=l110 lab=vdd}
N 2120 200 2160 200 {}
N 2120 200 2120 260 {}
N 2200 170 2220 170 {}
C {asap7/nfet_lvt.sym} 2240 110 2 1 {name=N202 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2260 110 0 1 {name=l111 lab=vss}
N 2260 0 2260 80 {}
N 2220 110 2220 340 {}
T {Cu x 0.606; 1 fin} 2080 210 0 0 0.1 0.1 {}
C {asap7/pfet_lvt.sym} 1740 500 2 1 {name=N23 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1760 470 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 1760 500 0 1 {name=l113 lab=vdd}
C {asap7/pfet_lvt.sym} 1740 560 2 1 {name=N24 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1760 560 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1720 560 0 0 {name=l115 lab=d0}
C {asap7/nfet_lvt.sym} 1740 640 0 0 {name=N21 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1760 670 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1760 640 0 1 {name=l117 lab=vss}
C {asap7/nfet_lvt.sym} 1840 640 0 0 {name=N22 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1860 670 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1860 640 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1820 640 0 0 {name=l120 lab=d0}
N 1760 590 1760 610 {}
N 1760 600 1860 600 {}
N 1860 260 1860 610 {}
N 1700 500 1720 500 {}
N 1700 500 1700 720 {}
N 1700 640 1720 640 {}
T {bit 0 driver: minimum (1 unit); N22 (d0) holds a selected plate at 0 against the preset kick} 1680 690 0 0 0.1 0.1 {}
T {--- bit 1 (2 Cu, d1)} 2300 -60 0 0 0.2 0.2 {}
C {capa.sym} 2300 50 0 0 {name=C2 value='0.2562f*cscale' m=1}
N 2300 0 2300 20 {}
N 2300 80 2300 260 {}
N 2300 260 2820 260 {}
T {2 Cu} 2250 40 0 0 0.12 0.12 {}
C {capa.sym} 2380 50 0 0 {name=C89 value='0.02511f*cscale' m=1}
N 2380 0 2380 20 {}
N 2380 80 2380 140 {}
N 2380 140 2520 140 {}
C {asap7/nfet_lvt.sym} 2360 170 2 1 {name=N90 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2340 170 0 0 {name=l121 lab=b0}
C {lab_pin.sym} 2380 170 0 1 {name=l122 lab=vss}
C {asap7/pfet_lvt.sym} 2440 170 2 0 {name=N91 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2420 170 0 1 {name=l123 lab=vdd}
N 2380 200 2420 200 {}
N 2380 200 2380 260 {}
N 2460 170 2480 170 {}
C {asap7/nfet_lvt.sym} 2500 110 2 1 {name=N203 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2520 110 0 1 {name=l124 lab=vss}
N 2520 0 2520 80 {}
N 2480 110 2480 300 {}
T {2 Cu x 0.098; 1 fin} 2340 210 0 0 0.1 0.1 {}
C {capa.sym} 2600 50 0 0 {name=C92 value='0.05918f*cscale' m=1}
N 2600 0 2600 20 {}
N 2600 80 2600 140 {}
N 2600 140 2740 140 {}
C {asap7/nfet_lvt.sym} 2580 170 2 1 {name=N93 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2560 170 0 0 {name=l125 lab=b1}
C {lab_pin.sym} 2600 170 0 1 {name=l126 lab=vss}
C {asap7/pfet_lvt.sym} 2660 170 2 0 {name=N94 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2640 170 0 1 {name=l127 lab=vdd}
N 2600 200 2640 200 {}
N 2600 200 2600 260 {}
N 2680 170 2700 170 {}
C {asap7/nfet_lvt.sym} 2720 110 2 1 {name=N204 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2740 110 0 1 {name=l128 lab=vss}
N 2740 0 2740 80 {}
N 2700 110 2700 320 {}
T {2 Cu x 0.231; 1 fin} 2560 210 0 0 0.1 0.1 {}
C {capa.sym} 2820 50 0 0 {name=C95 value='0.1553f*cscale' m=1}
N 2820 0 2820 20 {}
N 2820 80 2820 140 {}
N 2820 140 2960 140 {}
C {asap7/nfet_lvt.sym} 2800 170 2 1 {name=N96 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2780 170 0 0 {name=l129 lab=b2}
C {lab_pin.sym} 2820 170 0 1 {name=l130 lab=vss}
C {asap7/pfet_lvt.sym} 2880 170 2 0 {name=N97 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2860 170 0 1 {name=l131 lab=vdd}
N 2820 200 2860 200 {}
N 2820 200 2820 260 {}
N 2900 170 2920 170 {}
C {asap7/nfet_lvt.sym} 2940 110 2 1 {name=N205 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2960 110 0 1 {name=l132 lab=vss}
N 2960 0 2960 80 {}
N 2920 110 2920 340 {}
T {2 Cu x 0.606; 1 fin} 2780 210 0 0 0.1 0.1 {}
C {asap7/pfet_lvt.sym} 2440 500 2 1 {name=N27 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 2460 470 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 2460 500 0 1 {name=l134 lab=vdd}
C {asap7/pfet_lvt.sym} 2440 560 2 1 {name=N28 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 2460 560 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2420 560 0 0 {name=l136 lab=d1}
C {asap7/nfet_lvt.sym} 2440 640 0 0 {name=N25 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2460 670 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 2460 640 0 1 {name=l138 lab=vss}
C {asap7/nfet_lvt.sym} 2540 640 0 0 {name=N26 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 2560 670 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2560 640 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 2520 640 0 0 {name=l141 lab=d1}
N 2460 590 2460 610 {}
N 2460 600 2560 600 {}
N 2560 260 2560 610 {}
N 2400 500 2420 500 {}
N 2400 500 2400 720 {}
N 2400 640 2420 640 {}
T {bit 1 driver: pull-ups and N26 (d1) 2 fins = units; share pull-down N25 minimum} 2380 690 0 0 0.1 0.1 {}
T {--- bit 2 (4 Cu, d2)} 3000 -60 0 0 0.2 0.2 {}
C {capa.sym} 3000 50 0 0 {name=C3 value='0.5124f*cscale' m=1}
N 3000 0 3000 20 {}
N 3000 80 3000 260 {}
N 3000 260 3520 260 {}
T {4 Cu} 2950 40 0 0 0.12 0.12 {}
C {capa.sym} 3080 50 0 0 {name=C98 value='0.05022f*cscale' m=1}
N 3080 0 3080 20 {}
N 3080 80 3080 140 {}
N 3080 140 3220 140 {}
C {asap7/nfet_lvt.sym} 3060 170 2 1 {name=N99 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 3040 170 0 0 {name=l150 lab=b0}
C {lab_pin.sym} 3080 170 0 1 {name=l151 lab=vss}
C {asap7/pfet_lvt.sym} 3140 170 2 0 {name=N100 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 3120 170 0 1 {name=l152 lab=vdd}
N 3080 200 3120 200 {}
N 3080 200 3080 260 {}
N 3160 170 3180 170 {}
C {asap7/nfet_lvt.sym} 3200 110 2 1 {name=N206 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 3220 110 0 1 {name=l153 lab=vss}
N 3220 0 3220 80 {}
N 3180 110 3180 300 {}
T {4 Cu x 0.098; 1 fin} 3040 210 0 0 0.1 0.1 {}
C {capa.sym} 3300 50 0 0 {name=C101 value='0.1184f*cscale' m=1}
N 3300 0 3300 20 {}
N 3300 80 3300 140 {}
N 3300 140 3440 140 {}
C {asap7/nfet_lvt.sym} 3280 170 2 1 {name=N102 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 3260 170 0 0 {name=l154 lab=b1}
C {lab_pin.sym} 3300 170 0 1 {name=l155 lab=vss}
C {asap7/pfet_lvt.sym} 3360 170 2 0 {name=N103 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 3340 170 0 1 {name=l156 lab=vdd}
N 3300 200 3340 200 {}
N 3300 200 3300 260 {}
N 3380 170 3400 170 {}
C {asap7/nfet_lvt.sym} 3420 110 2 1 {name=N207 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 3440 110 0 1 {name=l157 lab=vss}
N 3440 0 3440 80 {}
N 3400 110 3400 320 {}
T {4 Cu x 0.231; 1 fin} 3260 210 0 0 0.1 0.1 {}
C {capa.sym} 3520 50 0 0 {name=C104 value='0.3105f*cscale' m=1}
N 3520 0 3520 20 {}
N 3520 80 3520 140 {}
N 3520 140 3660 140 {}
C {asap7/nfet_lvt.sym} 3500 170 2 1 {name=N105 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 3480 170 0 0 {name=l158 lab=b2}
C {lab_pin.sym} 3520 170 0 1 {name=l159 lab=vss}
C {asap7/pfet_lvt.sym} 3580 170 2 0 {name=N106 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 3560 170 0 1 {name=l160 lab=vdd}
N 3520 200 3560 200 {}
N 3520 200 3520 260 {}
N 3600 170 3620 170 {}
C {asap7/nfet_lvt.sym} 3640 110 2 1 {name=N208 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 3660 110 0 1 {name=l161 lab=vss}
N 3660 0 3660 80 {}
N 3620 110 3620 340 {}
T {4 Cu x 0.606; 2 fins} 3480 210 0 0 0.1 0.1 {}
C {asap7/pfet_lvt.sym} 3140 500 2 1 {name=N31 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 3160 470 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 3160 500 0 1 {name=l163 lab=vdd}
C {asap7/pfet_lvt.sym} 3140 560 2 1 {name=N32 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 3160 560 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 3120 560 0 0 {name=l165 lab=d2}
C {asap7/nfet_lvt.sym} 3140 640 0 0 {name=N29 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 3160 670 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 3160 640 0 1 {name=l167 lab=vss}
C {asap7/nfet_lvt.sym} 3240 640 0 0 {name=N30 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 3260 670 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 3260 640 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 3220 640 0 0 {name=l170 lab=d2}
N 3160 590 3160 610 {}
N 3160 600 3260 600 {}
N 3260 260 3260 610 {}
N 3100 500 3120 500 {}
N 3100 500 3100 720 {}
N 3100 640 3120 640 {}
T {bit 2 driver: pull-ups and N30 (d2) 4 fins = units; share pull-down N29 2 fins for the share edge} 3080 690 0 0 0.1 0.1 {}
T {--- bit 3 (8 Cu, d3)} 3700 -60 0 0 0.2 0.2 {}
C {capa.sym} 3700 50 0 0 {name=C4 value='1.025f*cscale' m=1}
N 3700 0 3700 20 {}
N 3700 80 3700 260 {}
N 3700 260 4220 260 {}
T {8 Cu} 3650 40 0 0 0.12 0.12 {}
C {capa.sym} 3780 50 0 0 {name=C107 value='0.1004f*cscale' m=1}
N 3780 0 3780 20 {}
N 3780 80 3780 140 {}
N 3780 140 3920 140 {}
C {asap7/nfet_lvt.sym} 3760 170 2 1 {name=N108 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 3740 170 0 0 {name=l171 lab=b0}
C {lab_pin.sym} 3780 170 0 1 {name=l172 lab=vss}
C {asap7/pfet_lvt.sym} 3840 170 2 0 {name=N109 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 3820 170 0 1 {name=l173 lab=vdd}
N 3780 200 3820 200 {}
N 3780 200 3780 260 {}
N 3860 170 3880 170 {}
C {asap7/nfet_lvt.sym} 3900 110 2 1 {name=N209 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 3920 110 0 1 {name=l174 lab=vss}
N 3920 0 3920 80 {}
N 3880 110 3880 300 {}
T {8 Cu x 0.098; 1 fin} 3740 210 0 0 0.1 0.1 {}
C {capa.sym} 4000 50 0 0 {name=C110 value='0.2367f*cscale' m=1}
N 4000 0 4000 20 {}
N 4000 80 4000 140 {}
N 4000 140 4140 140 {}
C {asap7/nfet_lvt.sym} 3980 170 2 1 {name=N111 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 3960 170 0 0 {name=l175 lab=b1}
C {lab_pin.sym} 4000 170 0 1 {name=l176 lab=vss}
C {asap7/pfet_lvt.sym} 4060 170 2 0 {name=N112 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 4040 170 0 1 {name=l177 lab=vdd}
N 4000 200 4040 200 {}
N 4000 200 4000 260 {}
N 4080 170 4100 170 {}
C {asap7/nfet_lvt.sym} 4120 110 2 1 {name=N210 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 4140 110 0 1 {name=l178 lab=vss}
N 4140 0 4140 80 {}
N 4100 110 4100 320 {}
T {8 Cu x 0.231; 2 fins} 3960 210 0 0 0.1 0.1 {}
C {capa.sym} 4220 50 0 0 {name=C113 value='0.621f*cscale' m=1}
N 4220 0 4220 20 {}
N 4220 80 4220 140 {}
N 4220 140 4360 140 {}
C {asap7/nfet_lvt.sym} 4200 170 2 1 {name=N114 l=21n nfin=5 nf=1 m=1}
C {lab_pin.sym} 4180 170 0 0 {name=l179 lab=b2}
C {lab_pin.sym} 4220 170 0 1 {name=l180 lab=vss}
C {asap7/pfet_lvt.sym} 4280 170 2 0 {name=N115 l=21n nfin=5 nf=1 m=1}
C {lab_pin.sym} 4260 170 0 1 {name=l181 lab=vdd}
N 4220 200 4260 200 {}
N 4220 200 4220 260 {}
N 4300 170 4320 170 {}
C {asap7/nfet_lvt.sym} 4340 110 2 1 {name=N211 l=21n nfin=5 nf=1 m=1}
C {lab_pin.sym} 4360 110 0 1 {name=l182 lab=vss}
N 4360 0 4360 80 {}
N 4320 110 4320 340 {}
T {8 Cu x 0.606; 5 fins} 4180 210 0 0 0.1 0.1 {}
C {asap7/pfet_lvt.sym} 3840 500 2 1 {name=N35 l=21n nfin=8 nf=1 m=1}
C {lab_pin.sym} 3860 470 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 3860 500 0 1 {name=l184 lab=vdd}
C {asap7/pfet_lvt.sym} 3840 560 2 1 {name=N36 l=21n nfin=8 nf=1 m=1}
C {lab_pin.sym} 3860 560 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 3820 560 0 0 {name=l186 lab=d3}
C {asap7/nfet_lvt.sym} 3840 640 0 0 {name=N33 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 3860 670 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 3860 640 0 1 {name=l188 lab=vss}
C {asap7/nfet_lvt.sym} 3940 640 0 0 {name=N34 l=21n nfin=8 nf=1 m=1}
C {lab_pin.sym} 3960 670 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 3960 640 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 3920 640 0 0 {name=l191 lab=d3}
N 3860 590 3860 610 {}
N 3860 600 3960 600 {}
N 3960 260 3960 610 {}
N 3800 500 3820 500 {}
N 3800 500 3800 720 {}
N 3800 640 3820 640 {}
T {bit 3 driver: pull-ups and N34 (d3) 8 fins = units; share pull-down N33 3 fins for the share edge} 3780 690 0 0 0.1 0.1 {}
T {--- bit 4 (16 Cu, d4)} 4400 -60 0 0 0.2 0.2 {}
C {capa.sym} 4400 50 0 0 {name=C5 value='2.049f*cscale' m=1}
N 4400 0 4400 20 {}
N 4400 80 4400 260 {}
N 4400 260 4920 260 {}
T {16 Cu} 4345 40 0 0 0.12 0.12 {}
C {capa.sym} 4480 50 0 0 {name=C116 value='0.2009f*cscale' m=1}
N 4480 0 4480 20 {}
N 4480 80 4480 140 {}
N 4480 140 4620 140 {}
C {asap7/nfet_lvt.sym} 4460 170 2 1 {name=N117 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 4440 170 0 0 {name=l200 lab=b0}
C {lab_pin.sym} 4480 170 0 1 {name=l201 lab=vss}
C {asap7/pfet_lvt.sym} 4540 170 2 0 {name=N118 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 4520 170 0 1 {name=l202 lab=vdd}
N 4480 200 4520 200 {}
N 4480 200 4480 260 {}
N 4560 170 4580 170 {}
C {asap7/nfet_lvt.sym} 4600 110 2 1 {name=N212 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 4620 110 0 1 {name=l203 lab=vss}
N 4620 0 4620 80 {}
N 4580 110 4580 300 {}
T {16 Cu x 0.098; 2 fins} 4440 210 0 0 0.1 0.1 {}
C {capa.sym} 4700 50 0 0 {name=C119 value='0.4735f*cscale' m=1}
N 4700 0 4700 20 {}
N 4700 80 4700 140 {}
N 4700 140 4840 140 {}
C {asap7/nfet_lvt.sym} 4680 170 2 1 {name=N120 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 4660 170 0 0 {name=l204 lab=b1}
C {lab_pin.sym} 4700 170 0 1 {name=l205 lab=vss}
C {asap7/pfet_lvt.sym} 4760 170 2 0 {name=N121 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 4740 170 0 1 {name=l206 lab=vdd}
N 4700 200 4740 200 {}
N 4700 200 4700 260 {}
N 4780 170 4800 170 {}
C {asap7/nfet_lvt.sym} 4820 110 2 1 {name=N213 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 4840 110 0 1 {name=l207 lab=vss}
N 4840 0 4840 80 {}
N 4800 110 4800 320 {}
T {16 Cu x 0.231; 4 fins} 4660 210 0 0 0.1 0.1 {}
C {capa.sym} 4920 50 0 0 {name=C122 value='1.242f*cscale' m=1}
N 4920 0 4920 20 {}
N 4920 80 4920 140 {}
N 4920 140 5060 140 {}
C {asap7/nfet_lvt.sym} 4900 170 2 1 {name=N123 l=21n nfin=10 nf=1 m=1}
C {lab_pin.sym} 4880 170 0 0 {name=l208 lab=b2}
C {lab_pin.sym} 4920 170 0 1 {name=l209 lab=vss}
C {asap7/pfet_lvt.sym} 4980 170 2 0 {name=N124 l=21n nfin=10 nf=1 m=1}
C {lab_pin.sym} 4960 170 0 1 {name=l210 lab=vdd}
N 4920 200 4960 200 {}
N 4920 200 4920 260 {}
N 5000 170 5020 170 {}
C {asap7/nfet_lvt.sym} 5040 110 2 1 {name=N214 l=21n nfin=10 nf=1 m=1}
C {lab_pin.sym} 5060 110 0 1 {name=l211 lab=vss}
N 5060 0 5060 80 {}
N 5020 110 5020 340 {}
T {16 Cu x 0.606; 10 fins} 4880 210 0 0 0.1 0.1 {}
C {asap7/pfet_lvt.sym} 4540 500 2 1 {name=N39 l=21n nfin=16 nf=1 m=1}
C {lab_pin.sym} 4560 470 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 4560 500 0 1 {name=l213 lab=vdd}
C {asap7/pfet_lvt.sym} 4540 560 2 1 {name=N40 l=21n nfin=16 nf=1 m=1}
C {lab_pin.sym} 4560 560 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 4520 560 0 0 {name=l215 lab=d4}
C {asap7/nfet_lvt.sym} 4540 640 0 0 {name=N37 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 4560 670 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 4560 640 0 1 {name=l217 lab=vss}
C {asap7/nfet_lvt.sym} 4640 640 0 0 {name=N38 l=21n nfin=16 nf=1 m=1}
C {lab_pin.sym} 4660 670 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 4660 640 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 4620 640 0 0 {name=l220 lab=d4}
N 4560 590 4560 610 {}
N 4560 600 4660 600 {}
N 4660 260 4660 610 {}
N 4500 500 4520 500 {}
N 4500 500 4500 720 {}
N 4500 640 4520 640 {}
T {bit 4 driver: pull-ups and N38 (d4) 16 fins = units; share pull-down N37 6 fins for the share edge} 4480 690 0 0 0.1 0.1 {}
T {--- bit c (1 Cu, dcal): d = 31 plus dcal reaches K = 32 (V_st = vdd)} 5100 -60 0 0 0.2 0.2 {}
C {capa.sym} 5100 50 0 0 {name=C6 value='0.1281f*cscale' m=1}
N 5100 0 5100 20 {}
N 5100 80 5100 260 {}
N 5100 260 5620 260 {}
T {Cu} 5060 40 0 0 0.12 0.12 {}
C {capa.sym} 5180 50 0 0 {name=C125 value='0.01255f*cscale' m=1}
N 5180 0 5180 20 {}
N 5180 80 5180 140 {}
N 5180 140 5320 140 {}
C {asap7/nfet_lvt.sym} 5160 170 2 1 {name=N126 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 5140 170 0 0 {name=l221 lab=b0}
C {lab_pin.sym} 5180 170 0 1 {name=l222 lab=vss}
C {asap7/pfet_lvt.sym} 5240 170 2 0 {name=N127 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 5220 170 0 1 {name=l223 lab=vdd}
N 5180 200 5220 200 {}
N 5180 200 5180 260 {}
N 5260 170 5280 170 {}
C {asap7/nfet_lvt.sym} 5300 110 2 1 {name=N215 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 5320 110 0 1 {name=l224 lab=vss}
N 5320 0 5320 80 {}
N 5280 110 5280 300 {}
T {Cu x 0.098; 1 fin} 5140 210 0 0 0.1 0.1 {}
C {capa.sym} 5400 50 0 0 {name=C128 value='0.02959f*cscale' m=1}
N 5400 0 5400 20 {}
N 5400 80 5400 140 {}
N 5400 140 5540 140 {}
C {asap7/nfet_lvt.sym} 5380 170 2 1 {name=N129 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 5360 170 0 0 {name=l225 lab=b1}
C {lab_pin.sym} 5400 170 0 1 {name=l226 lab=vss}
C {asap7/pfet_lvt.sym} 5460 170 2 0 {name=N130 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 5440 170 0 1 {name=l227 lab=vdd}
N 5400 200 5440 200 {}
N 5400 200 5400 260 {}
N 5480 170 5500 170 {}
C {asap7/nfet_lvt.sym} 5520 110 2 1 {name=N216 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 5540 110 0 1 {name=l228 lab=vss}
N 5540 0 5540 80 {}
N 5500 110 5500 320 {}
T {Cu x 0.231; 1 fin} 5360 210 0 0 0.1 0.1 {}
C {capa.sym} 5620 50 0 0 {name=C131 value='0.07763f*cscale' m=1}
N 5620 0 5620 20 {}
N 5620 80 5620 140 {}
N 5620 140 5760 140 {}
C {asap7/nfet_lvt.sym} 5600 170 2 1 {name=N132 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 5580 170 0 0 {name=l229 lab=b2}
C {lab_pin.sym} 5620 170 0 1 {name=l230 lab=vss}
C {asap7/pfet_lvt.sym} 5680 170 2 0 {name=N133 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 5660 170 0 1 {name=l231 lab=vdd}
N 5620 200 5660 200 {}
N 5620 200 5620 260 {}
N 5700 170 5720 170 {}
C {asap7/nfet_lvt.sym} 5740 110 2 1 {name=N217 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 5760 110 0 1 {name=l232 lab=vss}
N 5760 0 5760 80 {}
N 5720 110 5720 340 {}
T {Cu x 0.606; 1 fin} 5580 210 0 0 0.1 0.1 {}
C {asap7/pfet_lvt.sym} 5240 500 2 1 {name=N43 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 5260 470 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 5260 500 0 1 {name=l234 lab=vdd}
C {asap7/pfet_lvt.sym} 5240 560 2 1 {name=N44 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 5260 560 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 5220 560 0 0 {name=l236 lab=dcal}
C {asap7/nfet_lvt.sym} 5240 640 0 0 {name=N41 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 5260 670 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 5260 640 0 1 {name=l238 lab=vss}
C {asap7/nfet_lvt.sym} 5340 640 0 0 {name=N42 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 5360 670 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 5360 640 0 1 {name=l240 lab=vss}
C {lab_pin.sym} 5320 640 0 0 {name=l241 lab=dcal}
N 5260 590 5260 610 {}
N 5260 600 5360 600 {}
N 5360 260 5360 610 {}
N 5200 500 5220 500 {}
N 5200 500 5200 720 {}
N 5200 640 5220 640 {}
T {bit c driver: minimum (1 unit), as bit 0} 5180 690 0 0 0.1 0.1 {}
T {--- C0 and its band parts} 5800 -60 0 0 0.2 0.2 {}
C {capa.sym} 5800 50 0 0 {name=C7 value='4.23f*cscale' m=1}
N 5800 0 5800 20 {}
C {lab_pin.sym} 5800 80 0 0 {name=l242 lab=vss}
T {C0: with some 6 fF of devices and band-off nodes on the ramp (read from V_st at two C7 values), C0 = 2.33 Ca: V_st,min = 0.70 vdd at tt in every band, and at least 130 mV above the comparator's trip at every corner (benches/dtc.sp); 0.95 fF (1.5 Ca) left 21 mV at ss} 5780 -40 0 0 0.1 0.1 {}
C {capa.sym} 5880 50 0 0 {name=C134 value='1.6f*cscale' m=1}
N 5880 0 5880 20 {}
N 5880 80 5880 140 {}
N 5880 140 6020 140 {}
C {asap7/nfet_lvt.sym} 5860 170 0 0 {name=N135 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 5840 170 0 0 {name=l243 lab=b0}
C {lab_pin.sym} 5880 170 0 1 {name=l244 lab=vss}
C {lab_pin.sym} 5880 200 0 1 {name=l245 lab=vss}
C {asap7/nfet_lvt.sym} 6000 110 2 1 {name=N218 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 6020 110 0 1 {name=l246 lab=vss}
N 6020 0 6020 80 {}
N 5980 110 5980 300 {}
T {2.33 x 0.098 x Ca + the nodes bit 0 moves (fitted: 1.6 fF, V_st of band 1 = band 0's at tt and ss); grounded by b0, 3 fins: its bottom, kicked below ground by the share, recovers before the ramp (1 fin lost up to 80 mV of V_st at ss)} 5840 210 0 0 0.1 0.1 {}
C {capa.sym} 6100 50 0 0 {name=C136 value='3.4f*cscale' m=1}
N 6100 0 6100 20 {}
N 6100 80 6100 140 {}
N 6100 140 6240 140 {}
C {asap7/nfet_lvt.sym} 6080 170 0 0 {name=N137 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 6060 170 0 0 {name=l247 lab=b1}
C {lab_pin.sym} 6100 170 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 6100 200 0 1 {name=l249 lab=vss}
C {asap7/nfet_lvt.sym} 6220 110 2 1 {name=N219 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 6240 110 0 1 {name=l250 lab=vss}
N 6240 0 6240 80 {}
N 6200 110 6200 320 {}
T {2.33 x 0.231 x Ca + its nodes (fitted: 3.4 fF); 3 fins, as C134} 6060 210 0 0 0.1 0.1 {}
C {capa.sym} 6320 50 0 0 {name=C138 value='8.5f*cscale' m=1}
N 6320 0 6320 20 {}
N 6320 80 6320 140 {}
N 6320 140 6460 140 {}
C {asap7/nfet_lvt.sym} 6300 170 0 0 {name=N139 l=21n nfin=8 nf=1 m=1}
C {lab_pin.sym} 6280 170 0 0 {name=l251 lab=b2}
C {lab_pin.sym} 6320 170 0 1 {name=l252 lab=vss}
C {lab_pin.sym} 6320 200 0 1 {name=l253 lab=vss}
C {asap7/nfet_lvt.sym} 6440 110 2 1 {name=N220 l=21n nfin=8 nf=1 m=1}
C {lab_pin.sym} 6460 110 0 1 {name=l254 lab=vss}
N 6460 0 6460 80 {}
N 6420 110 6420 340 {}
T {2.33 x 0.606 x Ca + its nodes (fitted: 8.5 fF); 8 fins, as C134} 6280 210 0 0 0.1 0.1 {}
T {--- ramp current: mirrored from vbl (local copy of the line's vbn); gain trim t5..t0 adds binary-weighted currents; the selected edge (in) switches it on} 6700 -300 0 0 0.2 0.2 {}
C {asap7/nfet_lvt.sym} 6800 200 0 0 {name=N45 l=84n nfin=16 nf=1 m=1}
C {lab_pin.sym} 6820 200 0 1 {name=l300 lab=vss}
N 6820 0 6820 170 {}
N 6780 120 6780 200 {}
N 6820 230 6820 440 {}
T {ramp mirror N45, 4x min length for output resistance (INL) and flicker; 16 fins (3.2x the twin) so the trim's 60% is 0.74 of its current; at code 32 the ramp sinks about 2 x 4.4 times the copy stack's current} 6700 -230 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 6960 200 0 0 {name=N58 l=336n nfin=2 nf=1 m=1}
C {lab_pin.sym} 6980 200 0 1 {name=l301 lab=vss}
N 6980 0 6980 170 {}
N 6940 120 6940 200 {}
N 6980 230 6980 260 {}
C {asap7/nfet_lvt.sym} 6960 290 0 0 {name=N65 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 6940 290 0 0 {name=l302 lab=t0}
C {lab_pin.sym} 6980 290 0 1 {name=l303 lab=vss}
N 6980 320 6980 380 {}
C {asap7/nfet_lvt.sym} 7120 200 0 0 {name=N59 l=168n nfin=2 nf=1 m=1}
C {lab_pin.sym} 7140 200 0 1 {name=l304 lab=vss}
N 7140 0 7140 170 {}
N 7100 120 7100 200 {}
N 7140 230 7140 260 {}
C {asap7/nfet_lvt.sym} 7120 290 0 0 {name=N66 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 7100 290 0 0 {name=l305 lab=t1}
C {lab_pin.sym} 7140 290 0 1 {name=l306 lab=vss}
N 7140 320 7140 380 {}
C {asap7/nfet_lvt.sym} 7280 200 0 0 {name=N60 l=84n nfin=2 nf=1 m=1}
C {lab_pin.sym} 7300 200 0 1 {name=l307 lab=vss}
N 7300 0 7300 170 {}
N 7260 120 7260 200 {}
N 7300 230 7300 260 {}
C {asap7/nfet_lvt.sym} 7280 290 0 0 {name=N67 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 7260 290 0 0 {name=l308 lab=t2}
C {lab_pin.sym} 7300 290 0 1 {name=l309 lab=vss}
N 7300 320 7300 380 {}
C {asap7/nfet_lvt.sym} 7440 200 0 0 {name=N61 l=42n nfin=2 nf=1 m=1}
C {lab_pin.sym} 7460 200 0 1 {name=l310 lab=vss}
N 7460 0 7460 170 {}
N 7420 120 7420 200 {}
N 7460 230 7460 260 {}
C {asap7/nfet_lvt.sym} 7440 290 0 0 {name=N68 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 7420 290 0 0 {name=l311 lab=t3}
C {lab_pin.sym} 7460 290 0 1 {name=l312 lab=vss}
N 7460 320 7460 380 {}
C {asap7/nfet_lvt.sym} 7600 200 0 0 {name=N62 l=42n nfin=4 nf=1 m=1}
C {lab_pin.sym} 7620 200 0 1 {name=l313 lab=vss}
N 7620 0 7620 170 {}
N 7580 120 7580 200 {}
N 7620 230 7620 260 {}
C {asap7/nfet_lvt.sym} 7600 290 0 0 {name=N69 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 7580 290 0 0 {name=l314 lab=t4}
C {lab_pin.sym} 7620 290 0 1 {name=l315 lab=vss}
N 7620 320 7620 380 {}
C {asap7/nfet_lvt.sym} 7760 200 0 0 {name=N63 l=42n nfin=8 nf=1 m=1}
C {lab_pin.sym} 7780 200 0 1 {name=l316 lab=vss}
N 7780 0 7780 170 {}
N 7740 120 7740 200 {}
N 7780 230 7780 260 {}
C {asap7/nfet_lvt.sym} 7760 290 0 0 {name=N70 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 7740 290 0 0 {name=l317 lab=t5}
C {lab_pin.sym} 7780 290 0 1 {name=l318 lab=vss}
N 7780 320 7780 380 {}
N 6780 120 7740 120 {}
N 6820 380 7780 380 {}
T {trim: t0..t2 2 fins at 8x, 4x, 2x the t3 length (~1/8, 1/4, 1/2 of t3's current), t3..t5 l=42n (shorter than the mirror) with 2, 4, 8 fins; t5 is half the span, on at mid code 32} 6700 -210 0 0 0.12 0.12 {}
T {63 steps of 0.7 to 1.2% of Iramp (1.2% at code 0, 0.86% at code 32) together 74% of the mirror's current: full scale about +37 / -21% about code 32, so the gap stays inside the reach from ff at 3.0 GHz (residue about -20%) to ss_cold (about +18%), where cscale and the band move the ideal ramp capacitors unlike the line's mostly-device node capacitance} 6700 -170 0 0 0.12 0.12 {}
T {trim switches 2 fins (sub-uA to 12 uA); t5's 4 fins for ~25 uA} 6700 -190 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 6800 470 0 0 {name=N71 l=21n nfin=16 nf=1 m=1}
C {lab_pin.sym} 6780 470 0 0 {name=l319 lab=in}
C {lab_pin.sym} 6820 500 0 1 {name=l320 lab=vss}
C {lab_pin.sym} 6820 470 0 1 {name=l321 lab=vss}
T {ramp switch on the selected edge: 16 fins keep rs near 15 mV (it degenerates the mirror)} 6860 440 0 0 0.12 0.12 {}
T {--- local bias copy of vbn: the line's vbn sees two gates only (no path to a capacitor)} 6600 560 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 6800 660 2 1 {name=N302 l=42n nfin=12 nf=1 m=1}
C {lab_pin.sym} 6820 630 0 1 {name=l322 lab=vdd}
C {lab_pin.sym} 6820 660 0 1 {name=l323 lab=vdd}
N 6820 690 6820 730 {}
N 6760 660 6780 660 {}
N 6760 660 6760 710 {}
N 6760 710 6820 710 {}
N 6820 710 6900 710 {}
N 6900 710 6900 660 {}
N 6900 660 6940 660 {}
C {asap7/nfet_lvt.sym} 6800 760 0 0 {name=N300 l=42n nfin=5 nf=1 m=1}
C {lab_pin.sym} 6780 760 0 0 {name=l324 lab=vbn}
C {lab_pin.sym} 6820 760 0 1 {name=l325 lab=vss}
C {asap7/nfet_lvt.sym} 6800 820 0 0 {name=N301 l=42n nfin=5 nf=1 m=1}
C {lab_pin.sym} 6780 820 0 0 {name=l326 lab=vbn}
C {lab_pin.sym} 6820 820 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 6820 850 0 1 {name=l328 lab=vss}
T {copy stack: the line's starve stack (2 x l=42n) at a quarter of a stage's 20 fins, about 6 uA; pmos diode 12 fins (low density: its drain near the twin's)} 6540 880 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 6960 660 2 1 {name=N303 l=42n nfin=23 nf=1 m=1}
C {lab_pin.sym} 6980 630 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 6980 660 0 1 {name=l330 lab=vdd}
N 6980 690 6980 730 {}
N 6920 710 6980 710 {}
N 6920 710 6920 820 {}
N 6920 760 6940 760 {}
N 6920 820 6940 820 {}
N 6980 710 7060 710 {}
N 7060 710 7060 730 {}
N 7060 120 7060 710 {}
C {asap7/nfet_lvt.sym} 6960 760 0 0 {name=N304 l=42n nfin=5 nf=1 m=1}
C {lab_pin.sym} 6980 760 0 1 {name=l331 lab=vss}
C {asap7/nfet_lvt.sym} 6960 820 0 0 {name=N305 l=42n nfin=5 nf=1 m=1}
C {lab_pin.sym} 6980 820 0 1 {name=l332 lab=vss}
C {lab_pin.sym} 6980 850 0 1 {name=l333 lab=vss}
T {pmos mirror N303, 23:12: the ramp's share of the line's current, set so that the full scale at code 32 sits mid-way in the trim's reach over the corners with the bias cell's vbn at lock (1:1 gave 1.7 T/8 at tt; 24:12 left ff 0.7% inside the reach once the band law fell to 1.329 in ff's lock band 3); the twin stack N304/N305 (twin of the copy stack, as diode) takes the mirrored current and sets vbl} 6900 900 0 0 0.12 0.12 {}
C {capa.sym} 7060 760 0 0 {name=C8 value='1p*cscale' m=1}
C {lab_pin.sym} 7060 790 0 1 {name=l334 lab=vss}
T {1 pF on vbl: the mirror's Cgd (~60 fins) would move vbl with the ramp (current, so INL); the twin's 1/gm and 1 pF track vbn in some 10 ns} 7100 740 0 0 0.12 0.12 {}
T {--- comparator (plain inverter, its trip at least 130 mV below V_st,min at every corner) and output inverters (ramp falling -> out rising)} 7900 -200 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 8000 -40 2 1 {name=N73 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 8020 -70 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 8020 -40 0 1 {name=l336 lab=vdd}
C {asap7/nfet_lvt.sym} 8000 40 0 0 {name=N72 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 8020 70 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 8020 40 0 1 {name=l338 lab=vss}
N 7980 -40 7980 40 {}
N 8020 -10 8020 10 {}
N 8020 0 8180 0 {}
C {lab_pin.sym} 8180 0 0 0 {name=l401 lab=cmp}
T {comparator, n 4 / p 1 fins: trip 0.29 V at tt, 0.27 to 0.31 V over the corners (equal 2-fin devices: 0.32 to 0.35 V, 21 to 103 mV below the lowest ramp start); small gate, little nonlinear load on the ramp} 7900 100 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 8200 -40 2 1 {name=N75 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 8220 -70 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 8220 -40 0 1 {name=l340 lab=vdd}
C {asap7/nfet_lvt.sym} 8200 40 0 0 {name=N74 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 8220 70 0 1 {name=l341 lab=vss}
C {lab_pin.sym} 8220 40 0 1 {name=l342 lab=vss}
N 8180 -40 8180 40 {}
N 8220 -10 8220 10 {}
N 8220 0 8380 0 {}
T {2 fins: sharpens the comparator's slow edge} 8150 130 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 8400 -40 2 1 {name=N77 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 8420 -70 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 8420 -40 0 1 {name=l344 lab=vdd}
C {asap7/nfet_lvt.sym} 8400 40 0 0 {name=N76 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 8420 70 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 8420 40 0 1 {name=l346 lab=vss}
N 8380 -40 8380 40 {}
N 8420 -10 8420 10 {}
N 8420 0 8480 0 {}
C {lab_pin.sym} 8480 0 0 1 {name=l347 lab=out}
T {3 fins: drives the obuf input (a few fins) and wiring} 8350 160 0 0 0.12 0.12 {}
