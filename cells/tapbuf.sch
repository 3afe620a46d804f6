v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapbuf: drafted from its SPICE description by tools/draft_sch.py; this sheet is the cell's source} 0 -260 0 0 0.4 0.4 {}
T {tap buffer: two inverters hung as a side branch on a delay-line node, same size and load at every tap} 0 -220 0 0 0.25 0.25 {}
C {ipin.sym} -200 -164 0 0 {name=p1 lab=in}
C {opin.sym} -200 -124 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -84 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -44 0 0 {name=p4 lab=vss}
C {asap7/nfet_lvt.sym} 0 -104 0 0 {name=N1 l=21n nfin=4 nf=1}
C {lab_pin.sym} 20 -134 0 0 {name=l_N1_20_-30 lab=mid}
C {lab_pin.sym} -20 -104 0 1 {name=l_N1_-20_0 lab=in}
C {lab_pin.sym} 20 -74 0 0 {name=l_N1_20_30 lab=vss}
C {lab_pin.sym} 20 -104 0 0 {name=l_N1_20_0 lab=vss}
T {4 fins: threshold offset 12.5 mV (tap error), still only about 0.5 fF on the line node} -20 -62 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 -104 0 0 {name=N2 l=21n nfin=4 nf=1}
C {lab_pin.sym} 380 -134 0 0 {name=l_N2_20_-30 lab=mid}
C {lab_pin.sym} 340 -104 0 1 {name=l_N2_-20_0 lab=in}
C {lab_pin.sym} 380 -74 0 0 {name=l_N2_20_30 lab=vdd}
C {lab_pin.sym} 380 -104 0 0 {name=l_N2_20_0 lab=vdd}
T {same fins as N1 (lvt p and n near equal per fin)} 340 -62 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 -104 0 0 {name=N3 l=21n nfin=8 nf=1}
C {lab_pin.sym} 740 -134 0 0 {name=l_N3_20_-30 lab=out}
C {lab_pin.sym} 700 -104 0 1 {name=l_N3_-20_0 lab=mid}
C {lab_pin.sym} 740 -74 0 0 {name=l_N3_20_30 lab=vss}
C {lab_pin.sym} 740 -104 0 0 {name=l_N3_20_0 lab=vss}
T {x2 fan-out: drives 4 fF (4 sel8 gates, tapff, pfd) with sharp edges for the selector} 700 -62 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 -104 0 0 {name=N4 l=21n nfin=8 nf=1}
C {lab_pin.sym} 1100 -134 0 0 {name=l_N4_20_-30 lab=out}
C {lab_pin.sym} 1060 -104 0 1 {name=l_N4_-20_0 lab=mid}
C {lab_pin.sym} 1100 -74 0 0 {name=l_N4_20_30 lab=vdd}
C {lab_pin.sym} 1100 -104 0 0 {name=l_N4_20_0 lab=vdd}
T {same fins as N3 for equal edges} 1060 -62 0 0 0.18 0.18 {}
