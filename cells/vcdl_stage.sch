v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcdl_stage: one stage of the delay line, two current-starved inverters (non-inverting)} -300 -620 0 0 0.4 0.4 {}
T {each inverter: a switch pair on its node and a stacked starve pair above and below it, each stack's far end on its rail} -300 -570 0 0 0.25 0.25 {}
T {(source resistors at the rails were tried and not kept: they held a memory of the last pulse and raised the tap error at lock; doc/failures.md)} -300 -545 0 0 0.25 0.25 {}
T {band capacitors on x and, for b2, on out, each switched at its ground side; the bias's replicas (cells/bias.sch) copy the stacks at 1/1.1} -300 -520 0 0 0.25 0.25 {}
C {ipin.sym} 60 -105 0 0 {name=p1 lab=in}
C {opin.sym} 980 -105 0 0 {name=p2 lab=out}
C {ipin.sym} -280 -440 0 0 {name=p3 lab=vbn}
C {ipin.sym} -280 -410 0 0 {name=p4 lab=vbp}
C {ipin.sym} -280 -380 0 0 {name=p5 lab=b0}
C {ipin.sym} -280 -350 0 0 {name=p6 lab=b1}
C {ipin.sym} -280 -320 0 0 {name=p7 lab=b2}
C {iopin.sym} -280 -290 0 0 {name=p8 lab=vdd}
C {iopin.sym} -280 -260 0 0 {name=p9 lab=vss}
N 60 -105 160 -105 {}
C {lab_pin.sym} 220 -360 0 1 {name=l1 lab=vdd}
C {asap7/pfet_lvt.sym} 200 -330 2 1 {name=N6 l=42n nfin=30 nf=1 m=1}
C {lab_pin.sym} 220 -330 0 1 {name=l2 lab=vdd}
T {starve, lower of two; 30 fins (vs 20 n) match the nmos current at a like overdrive (vbp near 0.35 V)} 240 -350 0 0 0.15 0.15 {}
N 220 -300 220 -270 {}
C {asap7/pfet_lvt.sym} 200 -240 2 1 {name=N5 l=42n nfin=30 nf=1 m=1}
C {lab_pin.sym} 220 -240 0 1 {name=l3 lab=vdd}
T {starve, upper; 2x l for flicker, stacked so each device carries its own offset} 240 -260 0 0 0.15 0.15 {}
N 220 -210 220 -180 {}
C {asap7/pfet_lvt.sym} 200 -150 2 1 {name=N4 l=21n nfin=8 nf=1 m=1}
C {lab_pin.sym} 220 -150 0 1 {name=l4 lab=vdd}
T {switch, 8 fins: its threshold offset (8.8 mV) small against the node slope; 16 and 32 put more charge on x} 240 -170 0 0 0.15 0.15 {}
N 180 -330 140 -330 {}
N 140 -330 140 -240 {}
N 140 -240 180 -240 {}
C {lab_pin.sym} 140 -330 0 0 {name=l5 lab=vbp}
N 180 -150 160 -150 {}
N 160 -150 160 -105 {}
N 160 -105 160 -60 {}
N 160 -60 180 -60 {}
N 220 -120 220 -105 {}
N 220 -105 220 -90 {}
C {asap7/nfet_lvt.sym} 200 -60 0 0 {name=N1 l=21n nfin=8 nf=1 m=1}
C {lab_pin.sym} 220 -60 0 1 {name=l6 lab=vss}
T {switch, as N4} -40 -40 0 0 0.15 0.15 {}
N 220 -30 220 0 {}
C {asap7/nfet_lvt.sym} 200 30 0 0 {name=N2 l=42n nfin=20 nf=1 m=1}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
T {starve, upper; 20 fins: 30..40 uA at tt with vbn near 0.35 V (headroom in the bias); 40 read worse (diffusion on sn1)} -300 10 0 0 0.15 0.15 {}
N 220 60 220 90 {}
C {asap7/nfet_lvt.sym} 200 120 0 0 {name=N3 l=42n nfin=20 nf=1 m=1}
C {lab_pin.sym} 220 120 0 1 {name=l8 lab=vss}
T {starve, lower, as N2; 2x l for flicker} -220 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 150 0 1 {name=l9 lab=vss}
N 180 30 140 30 {}
N 140 30 140 120 {}
N 140 120 180 120 {}
C {lab_pin.sym} 140 30 0 0 {name=l10 lab=vbn}
N 220 -105 320 -105 {}
N 320 -105 400 -105 {}
N 400 -105 480 -105 {}
N 480 -105 560 -105 {}
N 320 -105 320 30 {}
C {capa.sym} 320 60 0 0 {name=C1 value='0.5f*cscale' m=1}
N 320 90 320 120 {}
C {asap7/nfet_lvt.sym} 300 150 0 0 {name=N13 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 280 150 0 0 {name=l11 lab=b0}
C {lab_pin.sym} 320 150 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 320 180 0 1 {name=l13 lab=vss}
N 400 -105 400 30 {}
C {capa.sym} 400 60 0 0 {name=C2 value='1.0f*cscale' m=1}
N 400 90 400 120 {}
C {asap7/nfet_lvt.sym} 380 150 0 0 {name=N14 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 360 150 0 0 {name=l14 lab=b1}
C {lab_pin.sym} 400 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 400 180 0 1 {name=l16 lab=vss}
N 480 -105 480 30 {}
C {capa.sym} 480 60 0 0 {name=C3 value='0.825f*cscale' m=1}
N 480 90 480 120 {}
C {asap7/nfet_lvt.sym} 460 150 0 0 {name=N15 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 440 150 0 0 {name=l17 lab=b2}
C {lab_pin.sym} 480 150 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 480 180 0 1 {name=l19 lab=vss}
T {band capacitors, Cu 0.5 fF: b0 Cu and b1 2 Cu on x; b2 1.65 Cu on x and 3.6 Cu on out, so that band 7's load is not all on x (its rising and falling shifts cancel only on like loads: the slowest band carries 2.0 GHz); each switch at the cap's ground side (full Vgs, a defined DC node), about one fin a Cu} 280 220 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -360 0 1 {name=l20 lab=vdd}
C {asap7/pfet_lvt.sym} 600 -330 2 1 {name=N12 l=42n nfin=30 nf=1 m=1}
C {lab_pin.sym} 620 -330 0 1 {name=l21 lab=vdd}
T {as N6} 640 -350 0 0 0.15 0.15 {}
N 620 -300 620 -270 {}
C {asap7/pfet_lvt.sym} 600 -240 2 1 {name=N11 l=42n nfin=30 nf=1 m=1}
C {lab_pin.sym} 620 -240 0 1 {name=l22 lab=vdd}
T {as N5} 640 -260 0 0 0.15 0.15 {}
N 620 -210 620 -180 {}
C {asap7/pfet_lvt.sym} 600 -150 2 1 {name=N10 l=21n nfin=8 nf=1 m=1}
C {lab_pin.sym} 620 -150 0 1 {name=l23 lab=vdd}
T {as N4} 640 -170 0 0 0.15 0.15 {}
N 580 -330 540 -330 {}
N 540 -330 540 -240 {}
N 540 -240 580 -240 {}
C {lab_pin.sym} 540 -330 0 0 {name=l24 lab=vbp}
N 580 -150 560 -150 {}
N 560 -150 560 -105 {}
N 560 -105 560 -60 {}
N 560 -60 580 -60 {}
N 620 -120 620 -105 {}
N 620 -105 620 -90 {}
N 620 -105 720 -105 {}
N 720 -105 800 -105 {}
N 800 -105 880 -105 {}
N 880 -105 980 -105 {}
N 720 -105 720 30 {}
C {capa.sym} 720 60 0 0 {name=C4 value='1.8f*cscale' m=1}
N 720 90 720 120 {}
C {asap7/nfet_lvt.sym} 700 150 0 0 {name=N16 l=21n nfin=4 nf=1 m=1}
C {lab_pin.sym} 680 150 0 0 {name=l30 lab=b2}
C {lab_pin.sym} 720 150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 180 0 1 {name=l32 lab=vss}
T {b2's part on out, 3.6 Cu, 4 fins} 680 220 0 0 0.15 0.15 {}
C {asap7/nfet_lvt.sym} 600 -60 0 0 {name=N7 l=21n nfin=8 nf=1 m=1}
C {lab_pin.sym} 620 -60 0 1 {name=l25 lab=vss}
T {as N1} 640 -50 0 0 0.15 0.15 {}
N 620 -30 620 0 {}
C {asap7/nfet_lvt.sym} 600 30 0 0 {name=N8 l=42n nfin=20 nf=1 m=1}
C {lab_pin.sym} 620 30 0 1 {name=l26 lab=vss}
T {as N2} 640 40 0 0 0.15 0.15 {}
N 620 60 620 90 {}
C {asap7/nfet_lvt.sym} 600 120 0 0 {name=N9 l=42n nfin=20 nf=1 m=1}
C {lab_pin.sym} 620 120 0 1 {name=l27 lab=vss}
T {as N3} 640 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 150 0 1 {name=l28 lab=vss}
N 580 30 540 30 {}
N 540 30 540 120 {}
N 540 120 580 120 {}
C {lab_pin.sym} 540 30 0 0 {name=l29 lab=vbn}
