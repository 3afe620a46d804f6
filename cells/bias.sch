v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: drafted from its SPICE description by tools/draft_sch.py; this sheet is the cell's source} 0 -260 0 0 0.4 0.4 {}
T {bias generator: vctrl (a gate only) sets a current; replicas of a line half-stage (x1/3.3) turn it into vbn and vbp; pump reference ibn} 0 -220 0 0 0.25 0.25 {}
C {ipin.sym} -200 -164 0 0 {name=p1 lab=vctrl}
C {opin.sym} -200 -124 0 0 {name=p2 lab=ibn}
C {opin.sym} -200 -84 0 0 {name=p3 lab=vbn}
C {opin.sym} -200 -44 0 0 {name=p4 lab=vbp}
C {iopin.sym} -200 -4 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 36 0 0 {name=p6 lab=vss}
C {res.sym} 0 -104 0 0 {name=R1 value='16k*rscale' m=1}
C {lab_pin.sym} 0 -134 0 0 {name=l_R1_0_-30 lab=vdd}
C {lab_pin.sym} 0 -74 0 0 {name=l_R1_0_30 lab=ibn}
T {20 uA into the ibn diode at tt: (0.7 V - 0.38 V) / 16 k} -20 -62 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 -104 0 0 {name=N1 l=42n nfin=4 nf=1}
C {lab_pin.sym} 380 -134 0 0 {name=l_N1_20_-30 lab=ibn}
C {lab_pin.sym} 340 -104 0 1 {name=l_N1_-20_0 lab=ibn}
C {lab_pin.sym} 380 -74 0 0 {name=l_N1_20_30 lab=vss}
C {lab_pin.sym} 380 -104 0 0 {name=l_N1_20_0 lab=vss}
T {pump reference diode (contract: nfin=4 l=42n, 20 uA)} 340 -62 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 -104 0 0 {name=N2 l=42n nfin=1 nf=1}
C {lab_pin.sym} 740 -134 0 0 {name=l_N2_20_-30 lab=pm}
C {lab_pin.sym} 700 -104 0 1 {name=l_N2_-20_0 lab=ibn}
C {lab_pin.sym} 740 -74 0 0 {name=l_N2_20_30 lab=vss}
C {lab_pin.sym} 740 -104 0 0 {name=l_N2_20_0 lab=vss}
T {fixed part of the current, ibn/4 (5 uA): sets the band's centre} 700 -62 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 -104 0 0 {name=N3 l=42n nfin=2 nf=1}
C {lab_pin.sym} 1100 -134 0 0 {name=l_N3_20_-30 lab=pm}
C {lab_pin.sym} 1060 -104 0 1 {name=l_N3_-20_0 lab=vctrl}
C {lab_pin.sym} 1100 -74 0 0 {name=l_N3_20_30 lab=sv}
C {lab_pin.sym} 1100 -104 0 0 {name=l_N3_20_0 lab=vss}
T {vctrl part (about 0.4..1.9 uA over 0.25..0.45 V): sets KD; vctrl sees only this gate} 1060 -62 0 0 0.18 0.18 {}
C {res.sym} 1440 -104 0 0 {name=R2 value='65k*rscale' m=1}
C {lab_pin.sym} 1440 -134 0 0 {name=l_R2_0_-30 lab=sv}
C {lab_pin.sym} 1440 -74 0 0 {name=l_R2_0_30 lab=vss}
T {degenerates N3 so its current is near linear in vctrl; sets r = Dslow/Dfast near 1.3 (KD 450..600 ps/V at lock)} 1420 -62 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 -104 0 0 {name=N4 l=42n nfin=8 nf=1}
C {lab_pin.sym} 1820 -134 0 0 {name=l_N4_20_-30 lab=pm}
C {lab_pin.sym} 1780 -104 0 1 {name=l_N4_-20_0 lab=pm}
C {lab_pin.sym} 1820 -74 0 0 {name=l_N4_20_30 lab=vdd}
C {lab_pin.sym} 1820 -104 0 0 {name=l_N4_20_0 lab=vdd}
T {summing diode at low density (pm near 0.4 V: headroom for N2, N3 at ss); N5 copies x1.5, N9 x0.375} 1780 -62 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 76 0 0 {name=N5 l=42n nfin=12 nf=1}
C {lab_pin.sym} 20 46 0 0 {name=l_N5_20_-30 lab=vbn}
C {lab_pin.sym} -20 76 0 1 {name=l_N5_-20_0 lab=pm}
C {lab_pin.sym} 20 106 0 0 {name=l_N5_20_30 lab=vdd}
C {lab_pin.sym} 20 76 0 0 {name=l_N5_20_0 lab=vdd}
T {x1.5 copy of the sum (about 9 uA) into the nmos replica: 1/gm near 6 kohm puts the vbn pole near 250 MHz} -20 118 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 76 0 0 {name=N6 l=21n nfin=2 nf=1}
C {lab_pin.sym} 380 46 0 0 {name=l_N6_20_-30 lab=vbn}
C {lab_pin.sym} 340 76 0 1 {name=l_N6_-20_0 lab=vdd}
C {lab_pin.sym} 380 106 0 0 {name=l_N6_20_30 lab=na}
C {lab_pin.sym} 380 76 0 0 {name=l_N6_20_0 lab=vss}
T {replica of the line's on nmos switch (8 fins / 3.3, rounded)} 340 118 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 76 0 0 {name=N7 l=42n nfin=6 nf=1}
C {lab_pin.sym} 740 46 0 0 {name=l_N7_20_-30 lab=na}
C {lab_pin.sym} 700 76 0 1 {name=l_N7_-20_0 lab=vbn}
C {lab_pin.sym} 740 106 0 0 {name=l_N7_20_30 lab=nb}
C {lab_pin.sym} 740 76 0 0 {name=l_N7_20_0 lab=vss}
T {replica of the line's nmos starve stack, upper (20 fins / 6: the line runs x3.3)} 700 118 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 76 0 0 {name=N8 l=42n nfin=6 nf=1}
C {lab_pin.sym} 1100 46 0 0 {name=l_N8_20_-30 lab=nb}
C {lab_pin.sym} 1060 76 0 1 {name=l_N8_-20_0 lab=vbn}
C {lab_pin.sym} 1100 106 0 0 {name=l_N8_20_30 lab=vss}
C {lab_pin.sym} 1100 76 0 0 {name=l_N8_20_0 lab=vss}
T {replica stack, lower; diode through N6 gives vbn} 1060 118 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 76 0 0 {name=N9 l=42n nfin=3 nf=1}
C {lab_pin.sym} 1460 46 0 0 {name=l_N9_20_-30 lab=nm}
C {lab_pin.sym} 1420 76 0 1 {name=l_N9_-20_0 lab=pm}
C {lab_pin.sym} 1460 106 0 0 {name=l_N9_20_30 lab=vdd}
C {lab_pin.sym} 1460 76 0 0 {name=l_N9_20_0 lab=vdd}
T {second copy of the sum (x0.375, 2.5 uA), for the pmos side; N11 multiplies it by 4} 1420 118 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 76 0 0 {name=N10 l=42n nfin=4 nf=1}
C {lab_pin.sym} 1820 46 0 0 {name=l_N10_20_-30 lab=nm}
C {lab_pin.sym} 1780 76 0 1 {name=l_N10_-20_0 lab=nm}
C {lab_pin.sym} 1820 106 0 0 {name=l_N10_20_30 lab=vss}
C {lab_pin.sym} 1820 76 0 0 {name=l_N10_20_0 lab=vss}
T {low-density diode (Vdsat about 50 mV)} 1780 118 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 256 0 0 {name=N11 l=42n nfin=16 nf=1}
C {lab_pin.sym} 20 226 0 0 {name=l_N11_20_-30 lab=vbp}
C {lab_pin.sym} -20 256 0 1 {name=l_N11_-20_0 lab=nm}
C {lab_pin.sym} 20 286 0 0 {name=l_N11_20_30 lab=vss}
C {lab_pin.sym} 20 256 0 0 {name=l_N11_20_0 lab=vss}
T {x4 of N10: sinks the sum from the pmos replica; stays saturated with vbp near 0.25 V at ss} -20 298 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 256 0 0 {name=N12 l=21n nfin=2 nf=1}
C {lab_pin.sym} 380 226 0 0 {name=l_N12_20_-30 lab=vbp}
C {lab_pin.sym} 340 256 0 1 {name=l_N12_-20_0 lab=vss}
C {lab_pin.sym} 380 286 0 0 {name=l_N12_20_30 lab=pa}
C {lab_pin.sym} 380 256 0 0 {name=l_N12_20_0 lab=vdd}
T {replica of the line's on pmos switch} 340 298 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 256 0 0 {name=N13 l=42n nfin=9 nf=1}
C {lab_pin.sym} 740 226 0 0 {name=l_N13_20_-30 lab=pa}
C {lab_pin.sym} 700 256 0 1 {name=l_N13_-20_0 lab=vbp}
C {lab_pin.sym} 740 286 0 0 {name=l_N13_20_30 lab=pb}
C {lab_pin.sym} 740 256 0 0 {name=l_N13_20_0 lab=vdd}
T {replica of the line's pmos starve stack, upper (30 fins / 9)} 700 298 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 256 0 0 {name=N14 l=42n nfin=9 nf=1}
C {lab_pin.sym} 1100 226 0 0 {name=l_N14_20_-30 lab=pb}
C {lab_pin.sym} 1060 256 0 1 {name=l_N14_-20_0 lab=vbp}
C {lab_pin.sym} 1100 286 0 0 {name=l_N14_20_30 lab=vdd}
C {lab_pin.sym} 1100 256 0 0 {name=l_N14_20_0 lab=vdd}
T {replica stack, lower; diode through N12 gives vbp} 1060 298 0 0 0.18 0.18 {}
C {capa.sym} 1440 256 0 0 {name=C1 value='100f*cscale' m=1}
C {lab_pin.sym} 1440 226 0 0 {name=l_C1_0_-30 lab=vbp}
C {lab_pin.sym} 1440 286 0 0 {name=l_C1_0_30 lab=vdd}
T {holds vbp against the line's switching ripple (tap error 0.8 -> 0.5 ps); pole near 130 MHz, >> 25 MHz loop} 1420 298 0 0 0.18 0.18 {}
C {capa.sym} 1800 256 0 0 {name=C2 value='100f*cscale' m=1}
C {lab_pin.sym} 1800 226 0 0 {name=l_C2_0_-30 lab=vbn}
C {lab_pin.sym} 1800 286 0 0 {name=l_C2_0_30 lab=vss}
T {as C1, for vbn} 1780 298 0 0 0.18 0.18 {}
