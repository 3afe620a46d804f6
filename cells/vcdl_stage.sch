v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcdl_stage: one stage of the delay line, two current-starved inverters (non-inverting)} -300 -800 0 0 0.4 0.4 {}
T {each inverter: a switch pair on its node and a stack of four starve devices above and below it, each stack's far end on its rail} -300 -750 0 0 0.25 0.25 {}
T {sized for mismatch (design review H1): the whole stage at three times the current, fins and band capacitors of the first cut, so every offset is a third smaller in area terms;} -300 -725 0 0 0.25 0.25 {}
T {four starve devices in series at three times the fins keep their W/L, hence vbn, while each device carries a quarter of the stack's offset (source resistors held a memory of the last pulse: doc/failures.md)} -300 -700 0 0 0.25 0.25 {}
T {band capacitors on x and, for b2, on out, each switched at its ground side; the bias's replicas (cells/bias.sch) copy the stacks at 1/3} -300 -675 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 220 -540 0 1 {name=l1 lab=vdd}
C {asap7/pfet_lvt.sym} 200 -510 2 1 {name=N18 l=42n nfin=90 nf=1 m=1}
C {lab_pin.sym} 220 -510 0 1 {name=l33 lab=vdd}
T {starve, fourth (at the rail)} 240 -530 0 0 0.15 0.15 {}
N 220 -480 220 -450 {}
C {asap7/pfet_lvt.sym} 200 -420 2 1 {name=N17 l=42n nfin=90 nf=1 m=1}
C {lab_pin.sym} 220 -420 0 1 {name=l34 lab=vdd}
T {starve, third} 240 -440 0 0 0.15 0.15 {}
N 220 -390 220 -360 {}
C {asap7/pfet_lvt.sym} 200 -330 2 1 {name=N6 l=42n nfin=90 nf=1 m=1}
C {lab_pin.sym} 220 -330 0 1 {name=l2 lab=vdd}
T {starve, second; 90 fins (1.5 x the nmos) match the nmos current at a like overdrive (vbp near 0.40 V from vdd)} 240 -350 0 0 0.15 0.15 {}
N 220 -300 220 -270 {}
C {asap7/pfet_lvt.sym} 200 -240 2 1 {name=N5 l=42n nfin=90 nf=1 m=1}
C {lab_pin.sym} 220 -240 0 1 {name=l3 lab=vdd}
T {starve, first (at the switch); 2x l for flicker, four in series so each device carries a quarter of the stack's offset} 240 -260 0 0 0.15 0.15 {}
N 220 -210 220 -180 {}
C {asap7/pfet_lvt.sym} 200 -150 2 1 {name=N4 l=21n nfin=24 nf=1 m=1}
C {lab_pin.sym} 220 -150 0 1 {name=l4 lab=vdd}
T {switch, 24 fins (3 x 8): its offset (5.1 mV) over its input's slope, which the stage's x3 keeps} 240 -170 0 0 0.15 0.15 {}
N 180 -510 140 -510 {}
N 140 -510 140 -420 {}
N 140 -420 180 -420 {}
N 140 -420 140 -330 {}
N 140 -330 180 -330 {}
N 140 -330 140 -240 {}
N 140 -240 180 -240 {}
C {lab_pin.sym} 140 -510 0 0 {name=l5 lab=vbp}
N 180 -150 160 -150 {}
N 160 -150 160 -105 {}
N 160 -105 160 -60 {}
N 160 -60 180 -60 {}
N 220 -120 220 -105 {}
N 220 -105 220 -90 {}
C {asap7/nfet_lvt.sym} 200 -60 0 0 {name=N1 l=21n nfin=24 nf=1 m=1}
C {lab_pin.sym} 220 -60 0 1 {name=l6 lab=vss}
T {switch, as N4} -40 -40 0 0 0.15 0.15 {}
N 220 -30 220 0 {}
C {asap7/nfet_lvt.sym} 200 30 0 0 {name=N2 l=42n nfin=60 nf=1 m=1}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
T {starve, first (at the switch); 60 fins: four in series at 3 x 20 fins carry 3 x 30..40 uA at tt with vbn near 0.40 V} -300 10 0 0 0.15 0.15 {}
N 220 60 220 90 {}
C {asap7/nfet_lvt.sym} 200 120 0 0 {name=N3 l=42n nfin=60 nf=1 m=1}
C {lab_pin.sym} 220 120 0 1 {name=l8 lab=vss}
T {starve, second, as N2; 2x l for flicker} -220 100 0 0 0.15 0.15 {}
N 220 150 220 180 {}
C {asap7/nfet_lvt.sym} 200 210 0 0 {name=N19 l=42n nfin=60 nf=1 m=1}
C {lab_pin.sym} 220 210 0 1 {name=l35 lab=vss}
T {starve, third, as N2} -220 190 0 0 0.15 0.15 {}
N 220 240 220 270 {}
C {asap7/nfet_lvt.sym} 200 300 0 0 {name=N20 l=42n nfin=60 nf=1 m=1}
C {lab_pin.sym} 220 300 0 1 {name=l36 lab=vss}
T {starve, fourth (at the rail), as N2} -220 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 330 0 1 {name=l9 lab=vss}
N 180 30 140 30 {}
N 140 30 140 120 {}
N 140 120 180 120 {}
N 140 120 140 210 {}
N 140 210 180 210 {}
N 140 210 140 300 {}
N 140 300 180 300 {}
C {lab_pin.sym} 140 30 0 0 {name=l10 lab=vbn}
N 220 -105 320 -105 {}
N 320 -105 400 -105 {}
N 400 -105 480 -105 {}
N 480 -105 560 -105 {}
N 320 -105 320 30 {}
C {capa.sym} 320 60 0 0 {name=C1 value='1.5f*cscale' m=1}
N 320 90 320 120 {}
C {asap7/nfet_lvt.sym} 300 150 0 0 {name=N13 l=21n nfin=3 nf=1 m=1}
C {lab_pin.sym} 280 150 0 0 {name=l11 lab=b0}
C {lab_pin.sym} 320 150 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 320 180 0 1 {name=l13 lab=vss}
N 400 -105 400 30 {}
C {capa.sym} 400 60 0 0 {name=C2 value='3.0f*cscale' m=1}
N 400 90 400 120 {}
C {asap7/nfet_lvt.sym} 380 150 0 0 {name=N14 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 360 150 0 0 {name=l14 lab=b1}
C {lab_pin.sym} 400 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 400 180 0 1 {name=l16 lab=vss}
N 480 -105 480 30 {}
C {capa.sym} 480 60 0 0 {name=C3 value='2.475f*cscale' m=1}
N 480 90 480 120 {}
C {asap7/nfet_lvt.sym} 460 150 0 0 {name=N15 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 440 150 0 0 {name=l17 lab=b2}
C {lab_pin.sym} 480 150 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 480 180 0 1 {name=l19 lab=vss}
T {band capacitors, Cu 1.5 fF (3 x 0.5 fF, with the stage): b0 Cu and b1 2 Cu on x; b2 1.65 Cu on x and 3.6 Cu on out, so that band 7's load is not all on x (its rising and falling shifts cancel only on like loads: the slowest band carries 2.0 GHz); each switch at the cap's ground side (full Vgs, a defined DC node), about two fins a fF} 280 220 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -540 0 1 {name=l37 lab=vdd}
C {asap7/pfet_lvt.sym} 600 -510 2 1 {name=N22 l=42n nfin=90 nf=1 m=1}
C {lab_pin.sym} 620 -510 0 1 {name=l38 lab=vdd}
T {as N18} 640 -530 0 0 0.15 0.15 {}
N 620 -480 620 -450 {}
C {asap7/pfet_lvt.sym} 600 -420 2 1 {name=N21 l=42n nfin=90 nf=1 m=1}
C {lab_pin.sym} 620 -420 0 1 {name=l39 lab=vdd}
T {as N17} 640 -440 0 0 0.15 0.15 {}
N 620 -390 620 -360 {}
C {asap7/pfet_lvt.sym} 600 -330 2 1 {name=N12 l=42n nfin=90 nf=1 m=1}
C {lab_pin.sym} 620 -330 0 1 {name=l21 lab=vdd}
T {as N6} 640 -350 0 0 0.15 0.15 {}
N 620 -300 620 -270 {}
C {asap7/pfet_lvt.sym} 600 -240 2 1 {name=N11 l=42n nfin=90 nf=1 m=1}
C {lab_pin.sym} 620 -240 0 1 {name=l22 lab=vdd}
T {as N5} 640 -260 0 0 0.15 0.15 {}
N 620 -210 620 -180 {}
C {asap7/pfet_lvt.sym} 600 -150 2 1 {name=N10 l=21n nfin=24 nf=1 m=1}
C {lab_pin.sym} 620 -150 0 1 {name=l23 lab=vdd}
T {as N4} 640 -170 0 0 0.15 0.15 {}
N 580 -510 540 -510 {}
N 540 -510 540 -420 {}
N 540 -420 580 -420 {}
N 540 -420 540 -330 {}
N 540 -330 580 -330 {}
N 540 -330 540 -240 {}
N 540 -240 580 -240 {}
C {lab_pin.sym} 540 -510 0 0 {name=l24 lab=vbp}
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
C {capa.sym} 720 60 0 0 {name=C4 value='5.4f*cscale' m=1}
N 720 90 720 120 {}
C {asap7/nfet_lvt.sym} 700 150 0 0 {name=N16 l=21n nfin=12 nf=1 m=1}
C {lab_pin.sym} 680 150 0 0 {name=l30 lab=b2}
C {lab_pin.sym} 720 150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 180 0 1 {name=l32 lab=vss}
T {b2's part on out, 3.6 Cu, 12 fins} 680 220 0 0 0.15 0.15 {}
C {asap7/nfet_lvt.sym} 600 -60 0 0 {name=N7 l=21n nfin=24 nf=1 m=1}
C {lab_pin.sym} 620 -60 0 1 {name=l25 lab=vss}
T {as N1} 640 -50 0 0 0.15 0.15 {}
N 620 -30 620 0 {}
C {asap7/nfet_lvt.sym} 600 30 0 0 {name=N8 l=42n nfin=60 nf=1 m=1}
C {lab_pin.sym} 620 30 0 1 {name=l26 lab=vss}
T {as N2} 640 40 0 0 0.15 0.15 {}
N 620 60 620 90 {}
C {asap7/nfet_lvt.sym} 600 120 0 0 {name=N9 l=42n nfin=60 nf=1 m=1}
C {lab_pin.sym} 620 120 0 1 {name=l27 lab=vss}
T {as N3} 640 130 0 0 0.15 0.15 {}
N 620 150 620 180 {}
C {asap7/nfet_lvt.sym} 600 210 0 0 {name=N23 l=42n nfin=60 nf=1 m=1}
C {lab_pin.sym} 620 210 0 1 {name=l40 lab=vss}
T {as N19} 640 220 0 0 0.15 0.15 {}
N 620 240 620 270 {}
C {asap7/nfet_lvt.sym} 600 300 0 0 {name=N24 l=42n nfin=60 nf=1 m=1}
C {lab_pin.sym} 620 300 0 1 {name=l41 lab=vss}
T {as N20} 640 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 330 0 1 {name=l28 lab=vss}
N 580 30 540 30 {}
N 540 30 540 120 {}
N 540 120 580 120 {}
N 540 120 540 210 {}
N 540 210 580 210 {}
N 540 210 540 300 {}
N 540 300 580 300 {}
C {lab_pin.sym} 540 30 0 0 {name=l29 lab=vbn}
