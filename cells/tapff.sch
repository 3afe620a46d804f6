v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapff: drafted from its SPICE description by tools/draft_sch.py; this sheet is the cell's source} 0 -260 0 0 0.4 0.4 {}
T {tapff: rising-edge TSPC sampling flop (taps, position registers); q is static-buffered, ~26 fins in all} 0 -220 0 0 0.25 0.25 {}
T {stage 1: p-latch, x = not d while clk is low, holds while clk is high} 0 -204 0 0 0.25 0.25 {}
T {stage 2: precharged n-stage, y high while clk low, y = d after clk rises} 0 -188 0 0 0.25 0.25 {}
T {stage 3: n-latch, qb = not y while clk high, holds while clk low} 0 -172 0 0 0.25 0.25 {}
T {output inverter: q = d, static drive for the logic wire} 0 -156 0 0 0.25 0.25 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=clk}
C {opin.sym} -200 -20 0 0 {name=p3 lab=q}
C {iopin.sym} -200 20 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 60 0 0 {name=p5 lab=vss}
C {asap7/pfet_lvt.sym} 0 -40 0 0 {name=N1 l=21n nfin=2 nf=1}
C {lab_pin.sym} 20 -70 0 0 {name=l_N1_20_-30 lab=s1}
C {lab_pin.sym} -20 -40 0 1 {name=l_N1_-20_0 lab=d}
C {lab_pin.sym} 20 -10 0 0 {name=l_N1_20_30 lab=vdd}
C {lab_pin.sym} 20 -40 0 0 {name=l_N1_20_0 lab=vdd}
T {d input: one pmos + one nmos fin pair keeps tap kickback small} -20 2 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 -40 0 0 {name=N2 l=21n nfin=2 nf=1}
C {lab_pin.sym} 380 -70 0 0 {name=l_N2_20_-30 lab=x}
C {lab_pin.sym} 340 -40 0 1 {name=l_N2_-20_0 lab=clk}
C {lab_pin.sym} 380 -10 0 0 {name=l_N2_20_30 lab=s1}
C {lab_pin.sym} 380 -40 0 0 {name=l_N2_20_0 lab=vdd}
T {clk-gated pmos under the d device, so clk edges see little of d} 340 2 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 -40 0 0 {name=N3 l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 -70 0 0 {name=l_N3_20_-30 lab=x}
C {lab_pin.sym} 700 -40 0 1 {name=l_N3_-20_0 lab=d}
C {lab_pin.sym} 740 -10 0 0 {name=l_N3_20_30 lab=vss}
C {lab_pin.sym} 740 -40 0 0 {name=l_N3_20_0 lab=vss}
T {single fin: only discharges x, pmos pair above is the slow side} 700 2 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 -40 0 0 {name=N4 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1100 -70 0 0 {name=l_N4_20_-30 lab=y}
C {lab_pin.sym} 1060 -40 0 1 {name=l_N4_-20_0 lab=clk}
C {lab_pin.sym} 1100 -10 0 0 {name=l_N4_20_30 lab=vdd}
C {lab_pin.sym} 1100 -40 0 0 {name=l_N4_20_0 lab=vdd}
T {precharge y in the low half (200 ps at 2.5 GHz: ample)} 1060 2 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 -40 0 0 {name=N5 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1460 -70 0 0 {name=l_N5_20_-30 lab=y}
C {lab_pin.sym} 1420 -40 0 1 {name=l_N5_-20_0 lab=x}
C {lab_pin.sym} 1460 -10 0 0 {name=l_N5_20_30 lab=s2}
C {lab_pin.sym} 1460 -40 0 0 {name=l_N5_20_0 lab=vss}
T {evaluate stack, two fins each: sets clk-to-q} 1420 2 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 -40 0 0 {name=N6 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1820 -70 0 0 {name=l_N6_20_-30 lab=s2}
C {lab_pin.sym} 1780 -40 0 1 {name=l_N6_-20_0 lab=clk}
C {lab_pin.sym} 1820 -10 0 0 {name=l_N6_20_30 lab=vss}
C {lab_pin.sym} 1820 -40 0 0 {name=l_N6_20_0 lab=vss}
T {clock foot of the evaluate stack} 1780 2 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 140 0 0 {name=N7 l=21n nfin=2 nf=1}
C {lab_pin.sym} 20 110 0 0 {name=l_N7_20_-30 lab=qb}
C {lab_pin.sym} -20 140 0 1 {name=l_N7_-20_0 lab=y}
C {lab_pin.sym} 20 170 0 0 {name=l_N7_20_30 lab=vdd}
C {lab_pin.sym} 20 140 0 0 {name=l_N7_20_0 lab=vdd}
T {pulls qb up when y evaluates low (d = 0)} -20 182 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 140 0 0 {name=N8 l=21n nfin=2 nf=1}
C {lab_pin.sym} 380 110 0 0 {name=l_N8_20_-30 lab=qb}
C {lab_pin.sym} 340 140 0 1 {name=l_N8_-20_0 lab=clk}
C {lab_pin.sym} 380 170 0 0 {name=l_N8_20_30 lab=s3}
C {lab_pin.sym} 380 140 0 0 {name=l_N8_20_0 lab=vss}
T {clock device on top: while clk is low qb is cut off from s3 (no charge sharing)} 340 182 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 140 0 0 {name=N9 l=21n nfin=2 nf=1}
C {lab_pin.sym} 740 110 0 0 {name=l_N9_20_-30 lab=s3}
C {lab_pin.sym} 700 140 0 1 {name=l_N9_-20_0 lab=y}
C {lab_pin.sym} 740 170 0 0 {name=l_N9_20_30 lab=vss}
C {lab_pin.sym} 740 140 0 0 {name=l_N9_20_0 lab=vss}
T {pulls qb down when y stays high (d = 1)} 700 182 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 140 0 0 {name=N10 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1100 110 0 0 {name=l_N10_20_-30 lab=q}
C {lab_pin.sym} 1060 140 0 1 {name=l_N10_-20_0 lab=qb}
C {lab_pin.sym} 1100 170 0 0 {name=l_N10_20_30 lab=vdd}
C {lab_pin.sym} 1100 140 0 0 {name=l_N10_20_0 lab=vdd}
T {drives a logic input and a few um of wire} 1060 182 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 140 0 0 {name=N11 l=21n nfin=2 nf=1}
C {lab_pin.sym} 1460 110 0 0 {name=l_N11_20_-30 lab=q}
C {lab_pin.sym} 1420 140 0 1 {name=l_N11_-20_0 lab=qb}
C {lab_pin.sym} 1460 170 0 0 {name=l_N11_20_30 lab=vss}
C {lab_pin.sym} 1460 140 0 0 {name=l_N11_20_0 lab=vss}
T {equal fins: ASAP7 lvt p and n are near equal in drive} 1420 182 0 0 0.18 0.18 {}
