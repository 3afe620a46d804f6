v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcdl_stage: drafted from its SPICE description by tools/draft_sch.py; this sheet is the cell's source} 0 -260 0 0 0.4 0.4 {}
T {delay-line stage: two current-starved inverters (non-inverting), stacked starve devices, switched band caps on x} 0 -220 0 0 0.25 0.25 {}
C {ipin.sym} -200 -164 0 0 {name=p1 lab=in}
C {opin.sym} -200 -124 0 0 {name=p2 lab=out}
C {ipin.sym} -200 -84 0 0 {name=p3 lab=vbn}
C {ipin.sym} -200 -44 0 0 {name=p4 lab=vbp}
C {ipin.sym} -200 -4 0 0 {name=p5 lab=b0}
C {ipin.sym} -200 36 0 0 {name=p6 lab=b1}
C {ipin.sym} -200 76 0 0 {name=p7 lab=b2}
C {iopin.sym} -200 116 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 156 0 0 {name=p9 lab=vss}
C {asap7/nfet_lvt.sym} 0 -104 0 0 {name=N1 l=21n nfin=8 nf=1}
C {lab_pin.sym} 20 -134 0 0 {name=l_N1_20_-30 lab=x}
C {lab_pin.sym} -20 -104 0 1 {name=l_N1_-20_0 lab=in}
C {lab_pin.sym} 20 -74 0 0 {name=l_N1_20_30 lab=sn1}
C {lab_pin.sym} 20 -104 0 0 {name=l_N1_20_0 lab=vss}
T {inv1 switch: 8 fins so its threshold offset (8.8 mV) is small against the node slope} -20 -62 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 -104 0 0 {name=N2 l=42n nfin=20 nf=1}
C {lab_pin.sym} 380 -134 0 0 {name=l_N2_20_-30 lab=sn1}
C {lab_pin.sym} 340 -104 0 1 {name=l_N2_-20_0 lab=vbn}
C {lab_pin.sym} 380 -74 0 0 {name=l_N2_20_30 lab=tn1}
C {lab_pin.sym} 380 -104 0 0 {name=l_N2_20_0 lab=vss}
T {inv1 starve, upper of a stack of two (F9: each its own offset); 2x l for flicker} 340 -62 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 -104 0 0 {name=N3 l=42n nfin=20 nf=1}
C {lab_pin.sym} 740 -134 0 0 {name=l_N3_20_-30 lab=tn1}
C {lab_pin.sym} 700 -104 0 1 {name=l_N3_-20_0 lab=vbn}
C {lab_pin.sym} 740 -74 0 0 {name=l_N3_20_30 lab=vss}
C {lab_pin.sym} 740 -104 0 0 {name=l_N3_20_0 lab=vss}
T {inv1 starve, lower; x3.3 the bias replica stack (30..40 uA at tt); 20 fins hold vbn near 0.35 V, leaving headroom in the bias} 700 -62 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 -104 0 0 {name=N4 l=21n nfin=8 nf=1}
C {lab_pin.sym} 1100 -134 0 0 {name=l_N4_20_-30 lab=x}
C {lab_pin.sym} 1060 -104 0 1 {name=l_N4_-20_0 lab=in}
C {lab_pin.sym} 1100 -74 0 0 {name=l_N4_20_30 lab=sp1}
C {lab_pin.sym} 1100 -104 0 0 {name=l_N4_20_0 lab=vdd}
T {inv1 switch, as N1} 1060 -62 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 -104 0 0 {name=N5 l=42n nfin=30 nf=1}
C {lab_pin.sym} 1460 -134 0 0 {name=l_N5_20_-30 lab=sp1}
C {lab_pin.sym} 1420 -104 0 1 {name=l_N5_-20_0 lab=vbp}
C {lab_pin.sym} 1460 -74 0 0 {name=l_N5_20_30 lab=tp1}
C {lab_pin.sym} 1460 -104 0 0 {name=l_N5_20_0 lab=vdd}
T {inv1 starve, upper of two; 30 fins (vs 20 n) match the nmos current at a like overdrive (vbp near 0.35 V)} 1420 -62 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 -104 0 0 {name=N6 l=42n nfin=30 nf=1}
C {lab_pin.sym} 1820 -134 0 0 {name=l_N6_20_-30 lab=tp1}
C {lab_pin.sym} 1780 -104 0 1 {name=l_N6_-20_0 lab=vbp}
C {lab_pin.sym} 1820 -74 0 0 {name=l_N6_20_30 lab=vdd}
C {lab_pin.sym} 1820 -104 0 0 {name=l_N6_20_0 lab=vdd}
T {inv1 starve, lower of two} 1780 -62 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 76 0 0 {name=N7 l=21n nfin=8 nf=1}
C {lab_pin.sym} 20 46 0 0 {name=l_N7_20_-30 lab=out}
C {lab_pin.sym} -20 76 0 1 {name=l_N7_-20_0 lab=x}
C {lab_pin.sym} 20 106 0 0 {name=l_N7_20_30 lab=sn2}
C {lab_pin.sym} 20 76 0 0 {name=l_N7_20_0 lab=vss}
T {inv2 switch, as N1} -20 118 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 76 0 0 {name=N8 l=42n nfin=20 nf=1}
C {lab_pin.sym} 380 46 0 0 {name=l_N8_20_-30 lab=sn2}
C {lab_pin.sym} 340 76 0 1 {name=l_N8_-20_0 lab=vbn}
C {lab_pin.sym} 380 106 0 0 {name=l_N8_20_30 lab=tn2}
C {lab_pin.sym} 380 76 0 0 {name=l_N8_20_0 lab=vss}
T {inv2 starve, upper, as N2} 340 118 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 76 0 0 {name=N9 l=42n nfin=20 nf=1}
C {lab_pin.sym} 740 46 0 0 {name=l_N9_20_-30 lab=tn2}
C {lab_pin.sym} 700 76 0 1 {name=l_N9_-20_0 lab=vbn}
C {lab_pin.sym} 740 106 0 0 {name=l_N9_20_30 lab=vss}
C {lab_pin.sym} 740 76 0 0 {name=l_N9_20_0 lab=vss}
T {inv2 starve, lower} 700 118 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 76 0 0 {name=N10 l=21n nfin=8 nf=1}
C {lab_pin.sym} 1100 46 0 0 {name=l_N10_20_-30 lab=out}
C {lab_pin.sym} 1060 76 0 1 {name=l_N10_-20_0 lab=x}
C {lab_pin.sym} 1100 106 0 0 {name=l_N10_20_30 lab=sp2}
C {lab_pin.sym} 1100 76 0 0 {name=l_N10_20_0 lab=vdd}
T {inv2 switch, as N4} 1060 118 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 76 0 0 {name=N11 l=42n nfin=30 nf=1}
C {lab_pin.sym} 1460 46 0 0 {name=l_N11_20_-30 lab=sp2}
C {lab_pin.sym} 1420 76 0 1 {name=l_N11_-20_0 lab=vbp}
C {lab_pin.sym} 1460 106 0 0 {name=l_N11_20_30 lab=tp2}
C {lab_pin.sym} 1460 76 0 0 {name=l_N11_20_0 lab=vdd}
T {inv2 starve, upper, as N5} 1420 118 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 76 0 0 {name=N12 l=42n nfin=30 nf=1}
C {lab_pin.sym} 1820 46 0 0 {name=l_N12_20_-30 lab=tp2}
C {lab_pin.sym} 1780 76 0 1 {name=l_N12_-20_0 lab=vbp}
C {lab_pin.sym} 1820 106 0 0 {name=l_N12_20_30 lab=vdd}
C {lab_pin.sym} 1820 76 0 0 {name=l_N12_20_0 lab=vdd}
T {inv2 starve, lower} 1780 118 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 256 0 0 {name=N13 l=21n nfin=2 nf=1}
C {lab_pin.sym} 20 226 0 0 {name=l_N13_20_-30 lab=c0}
C {lab_pin.sym} -20 256 0 1 {name=l_N13_-20_0 lab=b0}
C {lab_pin.sym} 20 286 0 0 {name=l_N13_20_30 lab=vss}
C {lab_pin.sym} 20 256 0 0 {name=l_N13_20_0 lab=vss}
T {band switch for Cu, at the cap's ground side (full Vgs, defined DC node); fins weighted with the cap} -20 298 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 256 0 0 {name=N14 l=21n nfin=4 nf=1}
C {lab_pin.sym} 380 226 0 0 {name=l_N14_20_-30 lab=c1}
C {lab_pin.sym} 340 256 0 1 {name=l_N14_-20_0 lab=b1}
C {lab_pin.sym} 380 286 0 0 {name=l_N14_20_30 lab=vss}
C {lab_pin.sym} 380 256 0 0 {name=l_N14_20_0 lab=vss}
T {band switch for 2 Cu} 340 298 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 256 0 0 {name=N15 l=21n nfin=8 nf=1}
C {lab_pin.sym} 740 226 0 0 {name=l_N15_20_-30 lab=c2}
C {lab_pin.sym} 700 256 0 1 {name=l_N15_-20_0 lab=b2}
C {lab_pin.sym} 740 286 0 0 {name=l_N15_20_30 lab=vss}
C {lab_pin.sym} 740 256 0 0 {name=l_N15_20_0 lab=vss}
T {band switch for 4 Cu} 700 298 0 0 0.18 0.18 {}
C {capa.sym} 1080 256 0 0 {name=C1 value='0.64f*cscale' m=1}
C {lab_pin.sym} 1080 226 0 0 {name=l_C1_0_-30 lab=x}
C {lab_pin.sym} 1080 286 0 0 {name=l_C1_0_30 lab=c0}
T {Cu: one code step adds 16% of the fastest band's delay (5% overlap at ss needs < 19%)} 1060 298 0 0 0.18 0.18 {}
C {capa.sym} 1440 256 0 0 {name=C2 value='1.28f*cscale' m=1}
C {lab_pin.sym} 1440 226 0 0 {name=l_C2_0_-30 lab=x}
C {lab_pin.sym} 1440 286 0 0 {name=l_C2_0_30 lab=c1}
T {2 Cu} 1420 298 0 0 0.18 0.18 {}
C {capa.sym} 1800 256 0 0 {name=C3 value='2.56f*cscale' m=1}
C {lab_pin.sym} 1800 226 0 0 {name=l_C3_0_-30 lab=x}
C {lab_pin.sym} 1800 286 0 0 {name=l_C3_0_30 lab=c2}
T {4 Cu} 1780 298 0 0 0.18 0.18 {}
