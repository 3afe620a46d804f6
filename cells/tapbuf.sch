v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapbuf: tap buffer, two inverters hung as a side branch on a delay-line node, same size and load at every tap} -120 -330 0 0 0.3 0.3 {}
C {ipin.sym} -60 -105 0 0 {name=p1 lab=in}
C {opin.sym} 500 -105 0 0 {name=p2 lab=out}
C {iopin.sym} -100 -260 0 0 {name=p3 lab=vdd}
C {iopin.sym} -100 -230 0 0 {name=p4 lab=vss}
N -60 -105 60 -105 {}
N 60 -150 60 -60 {}
N 60 -150 80 -150 {}
N 60 -60 80 -60 {}
C {asap7/nfet_lvt.sym} 100 -60 0 0 {name=N1 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 120 -60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 -30 0 1 {name=l4 lab=vss}
T {4 fins: threshold offset 12.5 mV (tap error), still only about 0.5 fF on the line node} 140 -20 0 0 0.15 0.15 {}
C {asap7/pfet_lvt.sym} 100 -150 2 1 {name=N2 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 120 -180 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -150 0 1 {name=l2 lab=vdd}
T {same fins as N1 (lvt p and n near equal per fin)} 140 -200 0 0 0.15 0.15 {}
N 120 -120 120 -90 {}
N 120 -105 280 -105 {}
N 280 -150 280 -60 {}
N 280 -150 300 -150 {}
N 280 -60 300 -60 {}
C {asap7/nfet_lvt.sym} 320 -60 0 0 {name=N3 l=21n nfin=8 nf=1 m=1}
C {lab_pin.sym} 340 -60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 -30 0 1 {name=l8 lab=vss}
T {x2 fan-out: drives the tap's load (selector inputs, register or sampler clock, detector input) with sharp edges} 360 -20 0 0 0.15 0.15 {}
C {asap7/pfet_lvt.sym} 320 -150 2 1 {name=N4 l=21n nfin=8 nf=1 m=1}
C {lab_pin.sym} 340 -180 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 340 -150 0 1 {name=l6 lab=vdd}
T {same fins as N3 for equal edges} 360 -200 0 0 0.15 0.15 {}
N 340 -120 340 -90 {}
N 340 -105 500 -105 {}
