v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapff: rising-edge TSPC sampling flop (taps, position registers); q is static-buffered, ~26 fins in all} 0 -500 0 0 0.3 0.3 {}
T {stage 1: p-latch, x = not d while clk is low, holds while clk is high; stage 2: precharged n-stage, y high while clk low, y = d after clk rises} 0 -470 0 0 0.2 0.2 {}
T {stage 3: n-latch, qb = not y while clk high, holds while clk low; output inverter: q = d, static drive for the logic wire} 0 -450 0 0 0.2 0.2 {}
C {ipin.sym} 60 -100 0 0 {name=p1 lab=d}
C {ipin.sym} 60 60 0 0 {name=p2 lab=clk}
C {opin.sym} 960 -150 0 0 {name=p3 lab=q}
C {iopin.sym} 0 -400 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 -370 0 0 {name=p5 lab=vss}
C {asap7/pfet_lvt.sym} 200 -300 2 1 {name=N1 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 220 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=l2 lab=vdd}
T {d input: one pmos + one nmos fin pair keeps tap kickback small} 240 -330 0 0 0.15 0.15 {}
C {asap7/pfet_lvt.sym} 200 -200 2 1 {name=N2 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 220 -200 0 1 {name=l3 lab=vdd}
T {clk-gated pmos under the d device, so clk edges see little of d} 240 -260 0 0 0.15 0.15 {}
C {asap7/nfet_lvt.sym} 200 -100 0 0 {name=N3 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 220 -70 0 1 {name=l5 lab=vss}
T {single fin: only discharges x, pmos pair above is the slow side} 0 -40 0 0 0.15 0.15 {}
C {asap7/pfet_lvt.sym} 400 -200 2 1 {name=N4 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 420 -230 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 420 -200 0 1 {name=l7 lab=vdd}
T {precharge y in the low half (200 ps at 2.5 GHz: ample)} 400 -290 0 0 0.15 0.15 {}
C {asap7/nfet_lvt.sym} 400 -100 0 0 {name=N5 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 420 -100 0 1 {name=l8 lab=vss}
T {evaluate stack, two fins each: sets clk-to-q} 440 -60 0 0 0.15 0.15 {}
C {asap7/nfet_lvt.sym} 400 0 0 0 {name=N6 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 420 0 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 420 30 0 1 {name=l10 lab=vss}
T {clock foot of the evaluate stack} 440 20 0 0 0.15 0.15 {}
C {asap7/pfet_lvt.sym} 600 -200 2 1 {name=N7 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 620 -230 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l12 lab=vdd}
T {pulls qb up when y evaluates low (d = 0)} 600 -290 0 0 0.15 0.15 {}
C {asap7/nfet_lvt.sym} 600 -100 0 0 {name=N8 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 620 -100 0 1 {name=l13 lab=vss}
T {clock device on top: while clk is low qb is cut off from s3 (no charge sharing)} 640 -60 0 0 0.15 0.15 {}
C {asap7/nfet_lvt.sym} 600 0 0 0 {name=N9 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
T {pulls qb down when y stays high (d = 1)} 640 20 0 0 0.15 0.15 {}
C {asap7/pfet_lvt.sym} 800 -200 2 1 {name=N10 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 820 -230 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 820 -200 0 1 {name=l17 lab=vdd}
T {drives a logic input and a few um of wire} 800 -290 0 0 0.15 0.15 {}
C {asap7/nfet_lvt.sym} 800 -100 0 0 {name=N11 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 820 -100 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 820 -70 0 1 {name=l19 lab=vss}
T {equal fins: ASAP7 lvt p and n are near equal in drive} 840 -60 0 0 0.15 0.15 {}
N 220 -270 220 -230 {}
N 220 -170 220 -150 {}
N 220 -150 220 -130 {}
N 60 -100 140 -100 {}
N 140 -300 140 -100 {}
N 140 -300 180 -300 {}
N 140 -100 180 -100 {}
N 60 60 160 60 {}
N 160 60 360 60 {}
N 360 60 560 60 {}
N 160 -200 160 60 {}
N 160 -200 180 -200 {}
N 220 -150 340 -150 {}
N 340 -150 340 -100 {}
N 340 -100 380 -100 {}
N 360 -200 360 0 {}
N 360 0 360 60 {}
N 360 -200 380 -200 {}
N 360 0 380 0 {}
N 420 -170 420 -150 {}
N 420 -150 420 -130 {}
N 420 -70 420 -30 {}
N 420 -150 540 -150 {}
N 540 -200 540 -150 {}
N 540 -150 540 0 {}
N 540 -200 580 -200 {}
N 540 0 580 0 {}
N 560 -100 560 60 {}
N 560 -100 580 -100 {}
N 620 -170 620 -150 {}
N 620 -150 620 -130 {}
N 620 -70 620 -50 {}
N 620 -50 620 -30 {}
C {lab_wire.sym} 620 -50 0 0 {name=l21 lab=s3}
N 620 -150 760 -150 {}
C {lab_wire.sym} 700 -150 0 0 {name=l20 lab=qb}
T {qb and s3: named for the benches' initial conditions (benches/tapff.sp, the fit's sampler run)} 640 -180 0 0 0.12 0.12 {}
N 760 -200 760 -150 {}
N 760 -150 760 -100 {}
N 760 -200 780 -200 {}
N 760 -100 780 -100 {}
N 820 -170 820 -150 {}
N 820 -150 820 -130 {}
N 820 -150 960 -150 {}
