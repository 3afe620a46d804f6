v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: the line's bias (vbn, vbp from vctrl) and the charge pump's reference (ibn)} 0 -460 0 0 0.4 0.4 {}
T {left to right: the vctrl current of the n side (N3) copied once (N4, N5) into the nmos replica (vbn); the pmos replica (vbp) and its vctrl current (N9); the pump's reference (ibn)} 0 -410 0 0 0.25 0.25 {}
T {replicas: one line half-stage at 1/1.1 of the line's fins (x3 of the first cut), so vbn and vbp follow vctrl with a time constant under a cycle or two and the loop sees one pole} 0 -390 0 0 0.25 0.25 {}
T {the fixed part of each replica's current comes from a resistor (R4 from vdd into vbn, R5 from vbp to vss): resistors carry no mismatch, so only the vctrl part passes devices, and a resistor's current falling as its replica's node rises takes about 15% off each replica's own threshold error} 0 -370 0 0 0.25 0.25 {}
T {ibn: a self-biased PTAT reference (n Vt ln 8 / R3), not vdd over a resistor: the pump current rises hot and falls with R, against the loop capacitor and KD, so g = Icp KD / Cloop stays near mid-window} 0 -350 0 0 0.25 0.25 {}
C {ipin.sym} 340 100 0 0 {name=p1 lab=vctrl}
C {opin.sym} 2080 -20 0 0 {name=p2 lab=ibn}
C {opin.sym} 800 -130 0 0 {name=p3 lab=vbn}
C {opin.sym} 1240 110 0 0 {name=p4 lab=vbp}
C {iopin.sym} -100 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} -100 -260 0 0 {name=p6 lab=vss}
T {--- the n side's vctrl current, copied once into the nmos replica} 0 -300 0 0 0.2 0.2 {}
N 340 100 380 100 {}
N 420 130 420 160 {}
C {asap7/nfet_lvt.sym} 400 100 0 0 {name=N3 l=42n nfin=11 nf=1 m=1}
C {lab_pin.sym} 420 100 0 1 {name=l6 lab=vss}
T {vctrl part of the n side (6.5 uA at lock, 16 uA at the fast end, tt): sets KD with N9; 11 fins (2 before): its threshold is a vctrl offset, KD x 25 mV / sqrt(fins), 0.7% of line delay a sigma; vctrl sees only this gate and N9's} 250 20 0 0 0.12 0.12 {}
C {res.sym} 420 190 0 0 {name=R2 value='13.6k*rscale' m=1}
C {lab_pin.sym} 420 220 0 1 {name=l7 lab=vss}
T {degenerates N3: current near linear in vctrl, Dslow / Dfast near 1.3 (the law of 2 fins over 65 k, 5.5 times)} 430 200 0 0 0.12 0.12 {}
N 420 70 420 -60 {}
N 260 -60 300 -60 {}
N 300 -60 420 -60 {}
N 300 -60 300 -90 {}
N 260 -60 260 -120 {}
C {asap7/pfet_lvt.sym} 280 -120 2 1 {name=N4 l=42n nfin=48 nf=1 m=1}
N 300 -170 300 -150 {}
C {res.sym} 300 -200 0 0 {name=R8 value='9k*rscale' m=1}
C {lab_pin.sym} 300 -230 0 1 {name=l8 lab=vdd}
T {60 mV at lock, 0.15 V at the fast end (tt): pm keeps N3's drain 50 mV above its source there at ss_cold} 320 -250 0 0 0.12 0.12 {}
C {lab_pin.sym} 300 -120 0 1 {name=l9 lab=vdd}
T {mirror diode, 48 fins at 6.5 uA: it carries only the vctrl part, so its error reaches a fifth of vbn's current (0.4% of line delay a sigma); pm's gates (96 fins) at this current keep pm's delay under vbn's} 80 -160 0 0 0.12 0.12 {}
T {--- nmos replica: vbn} 560 -300 0 0 0.2 0.2 {}
N 420 -60 540 -60 {}
N 540 -60 540 -200 {}
N 540 -200 580 -200 {}
C {asap7/pfet_lvt.sym} 600 -200 2 1 {name=N5 l=42n nfin=48 nf=1 m=1}
N 620 -250 620 -230 {}
C {res.sym} 620 -280 0 0 {name=R9 value='9k*rscale' m=1}
C {lab_pin.sym} 620 -310 0 1 {name=l10 lab=vdd}
T {as R8: N5 copies N4 1:1} 640 -300 0 0 0.12 0.12 {}
C {lab_pin.sym} 620 -200 0 1 {name=l11 lab=vdd}
T {1:1 copy of the vctrl part into vbn} 640 -230 0 0 0.12 0.12 {}
N 620 -170 620 -130 {}
N 620 -130 620 -90 {}
N 620 -30 620 30 {}
N 620 90 620 150 {}
N 620 -130 560 -130 {}
N 560 -130 560 60 {}
N 560 60 580 60 {}
N 560 60 560 180 {}
N 560 180 580 180 {}
C {asap7/nfet_lvt.sym} 600 -60 0 0 {name=N6 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 580 -60 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 620 -60 0 1 {name=l13 lab=vss}
T {replica of the line's on nmos switch (8 fins / 1.1, rounded)} 640 -70 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 600 60 0 0 {name=N7 l=42n nfin=18 nf=1 m=1}
C {lab_pin.sym} 620 60 0 1 {name=l14 lab=vss}
T {replica of the line's nmos starve stack, upper (20 fins / 1.1)} 640 50 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 600 180 0 0 {name=N8 l=42n nfin=18 nf=1 m=1}
C {lab_pin.sym} 620 210 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 180 0 1 {name=l16 lab=vss}
T {replica stack, lower; diode through N6 and N7 gives vbn} 640 170 0 0 0.12 0.12 {}
N 620 -130 720 -130 {}
N 720 -130 760 -130 {}
N 760 -130 800 -130 {}
N 720 -130 720 -100 {}
C {capa.sym} 720 -70 0 0 {name=C2 value='100f*cscale' m=1}
C {lab_pin.sym} 720 -40 0 1 {name=l17 lab=vss}
T {holds vbn against the line's switching ripple (tap error); pole well above the 25 MHz loop} 730 -10 0 0 0.12 0.12 {}
N 760 -170 760 -130 {}
C {res.sym} 760 -200 0 0 {name=R4 value='15.4k*rscale' m=1}
C {lab_pin.sym} 760 -230 0 1 {name=l18 lab=vdd}
T {fixed part of vbn's current, about 23 uA of 31 at lock: no mismatch; (vdd - vbn) / R4 falls with vdd and R as the first cut's R1 current did} 700 -270 0 0 0.12 0.12 {}
T {--- pmos replica: vbp, and the p side's vctrl current} 880 -300 0 0 0.2 0.2 {}
N 1080 -170 1080 -110 {}
N 1080 -50 1080 10 {}
N 1080 70 1080 110 {}
N 1080 110 1080 150 {}
N 1080 110 1020 110 {}
N 1020 110 1020 -80 {}
N 1020 -80 1040 -80 {}
N 1020 -80 1020 -200 {}
N 1020 -200 1040 -200 {}
C {asap7/pfet_lvt.sym} 1060 -200 2 1 {name=N14 l=42n nfin=27 nf=1 m=1}
C {lab_pin.sym} 1080 -230 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1080 -200 0 1 {name=l25 lab=vdd}
T {replica of the line's pmos starve stack, upper (30 fins / 1.1)} 1100 -220 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1060 -80 2 1 {name=N13 l=42n nfin=27 nf=1 m=1}
C {lab_pin.sym} 1080 -80 0 1 {name=l26 lab=vdd}
T {replica stack, lower; diode through N12 gives vbp} 1100 -100 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1060 40 2 1 {name=N12 l=21n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1040 40 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1080 40 0 1 {name=l28 lab=vdd}
T {replica of the line's on pmos switch} 1100 30 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1060 180 0 0 {name=N9 l=42n nfin=11 nf=1 m=1}
C {lab_pin.sym} 1040 180 0 0 {name=l20 lab=vctrl}
C {lab_pin.sym} 1080 180 0 1 {name=l21 lab=vss}
T {vctrl part of the p side, sunk straight from the replica: no mirror between vctrl and vbp; 11 fins, as N3} 880 230 0 0 0.12 0.12 {}
N 1080 210 1080 230 {}
C {res.sym} 1080 260 0 0 {name=R10 value='13.5k*rscale' m=1}
C {lab_pin.sym} 1080 290 0 1 {name=l22 lab=vss}
T {degenerates N9, as R2 does N3 (drain at vbp, 0.30 V at ss_cold)} 1100 270 0 0 0.12 0.12 {}
N 1080 110 1160 110 {}
N 1160 110 1160 0 {}
N 1160 110 1200 110 {}
N 1200 110 1240 110 {}
C {capa.sym} 1160 -30 0 0 {name=C1 value='100f*cscale' m=1}
C {lab_pin.sym} 1160 -60 0 1 {name=l29 lab=vdd}
T {as C2, for vbp} 1170 -40 0 0 0.12 0.12 {}
N 1200 110 1200 150 {}
C {res.sym} 1200 180 0 0 {name=R5 value='14.45k*rscale' m=1}
C {lab_pin.sym} 1200 210 0 1 {name=l23 lab=vss}
T {fixed part of vbp's current, about 24 uA of 31 at lock: vbp / R5, no mismatch} 1210 190 0 0 0.12 0.12 {}
T {--- the pump's reference: PTAT core (N15..N18, R3), start-up (N21..N23), copy into the ibn diode (N19, N20)} 1380 -330 0 0 0.2 0.2 {}
N 1400 -260 1540 -260 {}
N 1540 -260 1780 -260 {}
N 1780 -260 1920 -260 {}
N 1400 -260 1400 -200 {}
N 1400 -200 1400 -120 {}
N 1400 -120 1440 -120 {}
N 1440 -170 1440 -120 {}
N 1440 -120 1440 30 {}
N 1540 -260 1540 -200 {}
N 1540 -200 1560 -200 {}
C {asap7/pfet_lvt.sym} 1420 -200 2 1 {name=N17 l=42n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1440 -230 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1440 -200 0 1 {name=l31 lab=vdd}
T {core mirror diode, 2 fins at 3.1 uA (tt)} 1300 -170 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1580 -200 2 1 {name=N18 l=42n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1600 -230 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1600 -200 0 1 {name=l33 lab=vdd}
T {1:1 with N17: both core branches carry one current} 1610 -170 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1420 60 0 0 {name=N16 l=42n nfin=32 nf=1 m=1}
C {lab_pin.sym} 1440 60 0 1 {name=l34 lab=vss}
T {8 x N15 at the same current: weak inversion, so the gate voltages differ by about n Vt ln 8 (61 mV at tt)} 1300 100 0 0 0.12 0.12 {}
N 1440 90 1440 120 {}
C {res.sym} 1440 150 0 0 {name=R3 value='19.8k*rscale' m=1}
C {lab_pin.sym} 1440 180 0 1 {name=l35 lab=vss}
T {sets the core current n Vt ln 8 / R3 (3.1 uA tt); R3 sets Icp (52 uA tt): g = Icp KD / Cloop 0.048 (ss_cold) to 0.086 (ff), centred in 0.04..0.1} 1450 140 0 0 0.12 0.12 {}
N 1600 -170 1600 -20 {}
N 1600 -20 1600 30 {}
N 1600 -20 1520 -20 {}
N 1520 -20 1520 60 {}
N 1520 60 1560 60 {}
N 1520 60 1520 220 {}
N 1520 220 1380 220 {}
N 1380 220 1380 60 {}
N 1380 60 1400 60 {}
N 1600 -20 1680 -20 {}
C {asap7/nfet_lvt.sym} 1580 60 0 0 {name=N15 l=42n nfin=4 nf=1 m=1}
C {lab_pin.sym} 1600 90 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1600 60 0 1 {name=l37 lab=vss}
T {core diode, 4 fins (0.8 uA a fin: near weak inversion)} 1610 100 0 0 0.12 0.12 {}
N 1680 -50 1680 -20 {}
N 1720 -80 1780 -80 {}
N 1780 -80 1780 -40 {}
N 1780 -40 1840 -40 {}
C {asap7/pfet_lvt.sym} 1700 -80 2 0 {name=N23 l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1680 -110 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1680 -80 0 0 {name=l39 lab=vdd}
T {start-up: while sb is low (core off) feeds g1; off once the core runs} 1600 -140 0 0 0.12 0.12 {}
N 1780 -260 1780 -200 {}
N 1780 -200 1800 -200 {}
C {asap7/pfet_lvt.sym} 1820 -200 2 1 {name=N21 l=42n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1840 -230 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1840 -200 0 1 {name=l41 lab=vdd}
T {copy of the core current (3.1 uA) pulls sb high when the core runs} 1850 -180 0 0 0.12 0.12 {}
N 1840 -170 1840 -40 {}
N 1840 -40 1840 30 {}
C {lab_pin.sym} 1800 60 0 0 {name=l19 lab=vbn}
C {asap7/nfet_lvt.sym} 1820 60 0 0 {name=N22 l=42n nfin=1 nf=1 m=1}
N 1840 90 1840 110 {}
C {res.sym} 1840 140 0 0 {name=R13 value='137k*rscale' m=1}
C {lab_pin.sym} 1840 170 0 1 {name=l42 lab=vss}
T {85 mV at tt: 0.62 uA (0.45 uA at ss_cold), far below N21's 3.1 uA once the core runs} 1850 150 0 0 0.12 0.12 {}
C {lab_pin.sym} 1840 60 0 1 {name=l43 lab=vss}
T {1 fin on vbn, which R4 raises whether the core runs or not: holds sb low while the core is off} 1850 100 0 0 0.12 0.12 {}
N 1920 -260 1920 -200 {}
N 1920 -200 1940 -200 {}
C {asap7/pfet_lvt.sym} 1960 -200 2 1 {name=N19 l=42n nfin=16 nf=1 m=1}
C {lab_pin.sym} 1980 -230 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1980 -200 0 1 {name=l45 lab=vdd}
T {x8 of the core: about 26 uA into the ibn diode (the pump copies it about x2)} 1990 -180 0 0 0.12 0.12 {}
N 1980 -170 1980 -20 {}
N 1980 -20 1980 30 {}
N 1920 -20 1980 -20 {}
N 1920 -20 1920 60 {}
N 1920 60 1940 60 {}
N 1980 -20 2080 -20 {}
C {asap7/nfet_lvt.sym} 1960 60 0 0 {name=N20 l=42n nfin=4 nf=1 m=1}
C {lab_pin.sym} 1980 90 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1980 60 0 1 {name=l47 lab=vss}
T {pump reference diode (the pump's contract: nfin=4 l=42n)} 1990 100 0 0 0.12 0.12 {}
