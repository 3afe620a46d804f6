v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: current-steering charge pump with a replica loop matching up to down, the loop capacitor, the force switches to V_fast / V_slow and to the inner points V_ifast / V_islow, and the compliance comparators vlo / vhi} 0 -520 0 0 0.4 0.4 {}
T {left to right: enable and the sink's gate (gn) with the source-drive clamp; the main pump; its replica; the replica amplifier (vbp); the follower holding the dummy node vd at vctrl; Cloop and the force switches; the inner forced points and the gating of the forced ends; the compliance comparators} 0 -470 0 0 0.25 0.25 {}
T {Icp = ibn x N, N = nf of Nsn, Nsp, Ndn, Ndd, Nup, Nud (all nf=2): 52 uA at tt from the bias cell's PTAT reference (ibn about 27 uA). To retune Icp change N on those six; the replica matches by current density.} 0 -450 0 0 0.25 0.25 {}
T {up steers the source to vctrl (raises it), dn steers the sink to vctrl; otherwise both go to the dummy node vd. Amplifiers: an NMOS-input and a PMOS-input five-transistor OTA in parallel (outputs tied): input range 0.2..0.5 V at every corner.} 0 -430 0 0 0.25 0.25 {}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=up}
C {ipin.sym} -300 -240 0 0 {name=p2 lab=upb}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=dn}
C {ipin.sym} -300 -160 0 0 {name=p4 lab=dnb}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=en}
C {ipin.sym} -300 -80 0 0 {name=p6 lab=ffast}
C {ipin.sym} -300 -40 0 0 {name=p7 lab=fslow}
C {ipin.sym} -300 0 0 0 {name=p12 lab=fifast}
C {ipin.sym} -300 40 0 0 {name=p13 lab=fislow}
C {ipin.sym} -300 80 0 0 {name=p8 lab=ibn}
C {iopin.sym} -300 120 0 0 {name=p9 lab=vctrl}
C {opin.sym} -300 160 0 0 {name=p14 lab=vlo}
C {opin.sym} -300 200 0 0 {name=p15 lab=vhi}
C {iopin.sym} -300 240 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p11 lab=vss}
T {ffast, fslow, fifast, fislow: one at a time (the logic's forced points: fast end, slow end, inner fast, inner slow); vlo, vhi: vctrl below / above the pump's compliance range} -300 320 0 0 0.12 0.12 {}
T {--- enable, the sink's gate gn, the source-drive clamp} 0 -380 0 0 0.2 0.2 {}
N 20 -200 0 -200 {}
N 0 -200 0 -140 {}
N 0 -140 0 -80 {}
N 0 -80 20 -80 {}
C {lab_pin.sym} 0 -140 0 0 {name=l1 lab=en}
C {asap7/pfet_lvt.sym} 40 -200 2 1 {name=NIep l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 60 -230 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 60 -200 0 1 {name=l3 lab=vdd}
C {asap7/nfet_lvt.sym} 40 -80 0 0 {name=NIen l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 60 -50 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 60 -80 0 1 {name=l5 lab=vss}
T {en inverter: a slow control, minimum size} -40 -20 0 0 0.12 0.12 {}
C {lab_pin.sym} 140 -140 0 1 {name=l200 lab=enb}
N 60 -170 60 -140 {}
N 60 -140 60 -110 {}
N 60 -140 140 -140 {}
N 140 -140 140 160 {}
N 140 160 180 160 {}
C {asap7/nfet_lvt.sym} 200 160 0 0 {name=Ngoff l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 220 190 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 220 160 0 1 {name=l7 lab=vss}
T {holds gn at vss while disabled} 150 210 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 200 -80 2 1 {name=Npass l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 220 -110 0 1 {name=l8 lab=ibn}
C {lab_pin.sym} 180 -80 0 0 {name=l9 lab=en}
C {lab_pin.sym} 220 -80 0 1 {name=l10 lab=vss}
T {passes ibn while enabled; off, it isolates the reference} 230 -120 0 0 0.12 0.12 {}
N 220 -50 220 10 {}
C {res.sym} 220 40 0 0 {name=Rg value='20k*rscale' m=1}
T {lets the clamp pull gn down (2.7 uA = 54 mV) without a local diode} 230 30 0 0 0.12 0.12 {}
N 220 70 220 100 {}
N 220 100 220 130 {}
N 220 100 380 100 {}
N 380 100 380 130 {}
N 380 100 460 100 {}
N 460 100 460 10 {}
N 460 10 540 10 {}
N 460 100 460 260 {}
C {lab_pin.sym} 380 100 0 1 {name=l201 lab=gn}
C {capa.sym} 380 160 0 0 {name=Cg value='100f*cscale' m=1}
C {lab_pin.sym} 380 190 0 1 {name=l11 lab=vss}
T {holds gn against the switching kick through the sink's Cgd (40 mV peaks on 20 kohm without it)} 300 230 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 560 40 0 1 {name=NCs l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 540 40 0 0 {name=l12 lab=vss}
T {draws on gn through Rg as tr rises (only near the top of vctrl)} 420 -10 0 0 0.12 0.12 {}
N 540 70 540 130 {}
C {asap7/nfet_lvt.sym} 560 160 0 1 {name=NCs2 l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 540 190 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 540 160 0 0 {name=l14 lab=vss}
T {stacked: cuts the subthreshold draw at 125 C (one device cost 3% of Icp at ss)} 420 290 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 680 -200 2 1 {name=NCp l=42n nfin=5 nf=1 m=1}
C {lab_pin.sym} 700 -230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 700 -200 0 1 {name=l16 lab=vdd}
T {5/24 of the source at its density (about 11 uA at mid range): the clamp trips at about 1.2x drive} 600 -270 0 0 0.12 0.12 {}
N 700 -170 700 -20 {}
N 700 -20 700 130 {}
N 700 -20 620 -20 {}
N 620 -20 620 40 {}
N 620 40 580 40 {}
N 620 40 620 160 {}
N 620 160 580 160 {}
C {asap7/nfet_lvt.sym} 680 160 0 0 {name=NCn l=42n nfin=2 nf=1 m=1}
C {lab_pin.sym} 660 160 0 0 {name=l17 lab=ibn}
C {lab_pin.sym} 700 190 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 700 160 0 1 {name=l19 lab=vss}
T {threshold half of ibn (13.5 uA at tt): tr rises once the source copy exceeds it (7:3 fins, a later trip, left 2.8% mismatch at ff)} 660 210 0 0 0.12 0.12 {}
N 640 -300 640 -200 {}
N 640 -200 660 -200 {}
N 640 -300 900 -300 {}
C {asap7/pfet_lvt.sym} 840 -200 2 1 {name=Npoff l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 860 -230 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 860 -200 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l22 lab=en}
T {holds the source gate vbp at vdd while disabled} 780 -130 0 0 0.12 0.12 {}
N 860 -170 860 -140 {}
N 860 -140 900 -140 {}
N 900 -140 900 -300 {}
T {--- main pump: source and sink always on, steered between vctrl and vd} 960 -380 0 0 0.2 0.2 {}
N 900 -300 960 -300 {}
N 960 -300 960 -200 {}
N 960 -200 980 -200 {}
N 960 -300 1360 -300 {}
C {asap7/pfet_lvt.sym} 1000 -200 2 1 {name=Nsp l=42n nfin=12 nf=2 m=1}
C {lab_pin.sym} 1020 -230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 -200 0 1 {name=l24 lab=vdd}
T {source, gate set by the replica loop so that Iup = Idn; 24 fins (2.2 uA a fin at 52 uA): compliance reaches 0.445 V at ss, above V_fast} 1030 -250 0 0 0.12 0.12 {}
N 1020 -170 1020 -140 {}
N 1020 -140 1020 -110 {}
N 1020 -140 1160 -140 {}
N 1160 -140 1160 -110 {}
C {asap7/pfet_lvt.sym} 1000 -80 2 1 {name=Nup l=21n nfin=4 nf=2 m=1}
C {lab_pin.sym} 980 -80 0 0 {name=l25 lab=upb}
C {lab_pin.sym} 1020 -80 0 1 {name=l26 lab=vdd}
T {up switch, 8 fins (the density at which 16 fins at 80 uA held their drop)} 860 -40 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 1140 -80 2 1 {name=Nud l=21n nfin=4 nf=2 m=1}
C {lab_pin.sym} 1120 -80 0 0 {name=l27 lab=up}
C {lab_pin.sym} 1160 -80 0 1 {name=l28 lab=vdd}
T {complement: source to vd} 1170 -100 0 0 0.12 0.12 {}
N 1020 -50 1020 -20 {}
N 1020 -20 1020 10 {}
N 1020 -20 1080 -20 {}
C {lab_pin.sym} 1080 -20 0 1 {name=l29 lab=vctrl}
N 1160 -50 1160 -20 {}
N 1160 -20 1160 10 {}
N 1160 -20 1240 -20 {}
N 1240 -20 1240 340 {}
N 1240 340 3040 340 {}
C {asap7/nfet_lvt.sym} 1000 40 0 0 {name=Ndn l=21n nfin=4 nf=2 m=1}
C {lab_pin.sym} 980 40 0 0 {name=l30 lab=dn}
C {lab_pin.sym} 1020 40 0 1 {name=l31 lab=vss}
T {dn switch, 8 fins: small drop at vctrl 0.25 V (ss), a cascode near the top} 860 80 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1140 40 0 0 {name=Ndd l=21n nfin=4 nf=2 m=1}
C {lab_pin.sym} 1120 40 0 0 {name=l32 lab=dnb}
C {lab_pin.sym} 1160 40 0 1 {name=l33 lab=vss}
T {complement: sink to vd, equal size so ns stays put} 1170 60 0 0 0.12 0.12 {}
N 1020 70 1020 100 {}
N 1020 100 1020 130 {}
N 1020 100 1160 100 {}
N 1160 100 1160 70 {}
N 460 260 960 260 {}
N 960 260 960 160 {}
N 960 160 980 160 {}
N 960 260 1360 260 {}
C {asap7/nfet_lvt.sym} 1000 160 0 0 {name=Nsn l=42n nfin=4 nf=2 m=1}
C {lab_pin.sym} 1020 190 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1020 160 0 1 {name=l35 lab=vss}
T {sink: 8 fins, 2 x the ibn diode: Icp 52.4 / 52.7 / 35.5 / 50.3 uA (tt / ss / ss_cold / ff); l=42n like the reference for ratio and output resistance} 860 210 0 0 0.12 0.12 {}
T {--- replica, 1/4 of the main branch at its current density and terminal voltages (switches on)} 1340 -380 0 0 0.2 0.2 {}
N 1360 -300 1360 -200 {}
N 1360 -200 1380 -200 {}
N 1360 -300 1540 -300 {}
C {asap7/pfet_lvt.sym} 1400 -200 2 1 {name=Nspr l=42n nfin=6 nf=1 m=1}
C {lab_pin.sym} 1420 -230 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1420 -200 0 1 {name=l37 lab=vdd}
T {replica source, 6 of 24 fins} 1430 -180 0 0 0.12 0.12 {}
N 1420 -170 1420 -110 {}
C {asap7/pfet_lvt.sym} 1400 -80 2 1 {name=Nupr l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1380 -80 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1420 -80 0 1 {name=l39 lab=vdd}
T {an on up switch} 1430 -60 0 0 0.12 0.12 {}
N 1420 -50 1420 -20 {}
N 1420 -20 1420 10 {}
N 1420 -20 1540 -20 {}
N 1540 -20 1540 -90 {}
N 1540 -20 1600 -20 {}
N 1600 -20 1600 300 {}
C {asap7/nfet_lvt.sym} 1400 40 0 0 {name=Ndnr l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1380 40 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1420 40 0 1 {name=l41 lab=vss}
T {an on dn switch} 1430 60 0 0 0.12 0.12 {}
N 1420 70 1420 130 {}
N 1360 260 1360 160 {}
N 1360 160 1380 160 {}
C {asap7/nfet_lvt.sym} 1400 160 0 0 {name=Nsnr l=42n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1420 190 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1420 160 0 1 {name=l43 lab=vss}
T {replica sink, 2 of 8 fins (13 uA at tt)} 1430 200 0 0 0.12 0.12 {}
N 1540 -300 1540 -150 {}
N 1540 -300 1620 -300 {}
C {capa.sym} 1540 -120 0 0 {name=Cc value='50f*cscale' m=1}
T {Miller compensation across the replica source (two stages: amplifier, then Nspr)} 1550 -130 0 0 0.12 0.12 {}
N 1620 -300 1620 -260 {}
C {capa.sym} 1620 -230 0 0 {name=Cbp value='20f*cscale' m=1}
C {lab_pin.sym} 1620 -200 0 1 {name=l44 lab=vdd}
T {holds the sources' Vsg against supply steps and kick-back} 1630 -250 0 0 0.12 0.12 {}
T {--- replica amplifier: drives vbp so that vrep = vctrl (+ vrep, - vctrl)} 1780 -380 0 0 0.2 0.2 {}
N 1620 -300 2040 -300 {}
C {asap7/pfet_lvt.sym} 1820 -200 2 1 {name=NAp3 l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1840 -230 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1840 -200 0 1 {name=l46 lab=vdd}
T {PMOS mirror load, diode} 1700 -170 0 0 0.12 0.12 {}
N 1800 -200 1800 -120 {}
N 1800 -120 1840 -120 {}
N 1840 -170 1840 -120 {}
N 1840 -120 1840 10 {}
N 1800 -200 1800 -260 {}
N 1800 -260 1920 -260 {}
N 1920 -260 1920 -200 {}
N 1920 -200 1940 -200 {}
C {asap7/pfet_lvt.sym} 1960 -200 2 1 {name=NAp4 l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1980 -230 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1980 -200 0 1 {name=l48 lab=vdd}
T {PMOS mirror load, output} 1990 -180 0 0 0.12 0.12 {}
N 1980 -170 1980 -80 {}
N 1980 -80 1980 10 {}
N 1980 -80 2040 -80 {}
N 2040 -80 2040 -300 {}
N 1600 300 1760 300 {}
N 1760 300 1760 40 {}
N 1760 40 1800 40 {}
N 1760 300 2160 300 {}
C {asap7/nfet_lvt.sym} 1820 40 0 0 {name=NAn1 l=42n nfin=4 nf=1 m=1}
C {lab_pin.sym} 1840 40 0 1 {name=l49 lab=vss}
T {NMOS pair in weak inversion (Vgs about 0.22 V): works down to about 0.3 V} 1700 90 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 1960 40 0 0 {name=NAn2 l=42n nfin=4 nf=1 m=1}
C {lab_pin.sym} 1940 40 0 0 {name=l50 lab=vctrl}
C {lab_pin.sym} 1980 40 0 1 {name=l51 lab=vss}
T {NMOS pair, inverting input} 1990 60 0 0 0.12 0.12 {}
N 1840 70 1840 100 {}
N 1840 100 1920 100 {}
N 1920 100 1920 130 {}
N 1920 100 1980 100 {}
N 1980 100 1980 70 {}
C {asap7/nfet_lvt.sym} 1900 160 0 0 {name=NAnt l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1880 160 0 0 {name=l52 lab=ibn}
C {lab_pin.sym} 1920 190 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1920 160 0 1 {name=l54 lab=vss}
T {NMOS-pair tail, 1/4 of ibn (6.7 uA at tt)} 1860 210 0 0 0.12 0.12 {}
N 2160 300 2160 -80 {}
N 2160 -80 2200 -80 {}
C {asap7/pfet_lvt.sym} 2300 -200 2 1 {name=NApt l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2320 -230 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2320 -200 0 1 {name=l56 lab=vdd}
T {PMOS-pair tail, 1:1 from pb} 2330 -180 0 0 0.12 0.12 {}
N 2320 -170 2320 -140 {}
N 2320 -140 2240 -140 {}
N 2240 -140 2240 -110 {}
N 2320 -140 2400 -140 {}
N 2400 -140 2400 -110 {}
C {asap7/pfet_lvt.sym} 2220 -80 2 1 {name=NAp5 l=42n nfin=4 nf=1 m=1}
C {lab_pin.sym} 2240 -80 0 1 {name=l57 lab=vdd}
T {PMOS pair in weak inversion: covers vin up to about 0.4 V} 2120 -30 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 2380 -80 2 1 {name=NAp6 l=42n nfin=4 nf=1 m=1}
C {lab_pin.sym} 2360 -80 0 0 {name=l58 lab=vctrl}
C {lab_pin.sym} 2400 -80 0 1 {name=l59 lab=vdd}
T {PMOS pair, inverting input} 2410 -60 0 0 0.12 0.12 {}
N 2240 -50 2240 100 {}
N 2240 100 2240 130 {}
N 2200 160 2200 100 {}
N 2200 100 2240 100 {}
N 2240 100 2300 100 {}
N 2300 100 2300 160 {}
N 2300 160 2360 160 {}
C {asap7/nfet_lvt.sym} 2220 160 0 0 {name=NAn7 l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2240 190 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 2240 160 0 1 {name=l61 lab=vss}
T {NMOS mirror load, diode} 2150 210 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 2380 160 0 0 {name=NAn8 l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2400 190 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2400 160 0 1 {name=l63 lab=vss}
T {NMOS mirror load, output} 2410 210 0 0 0.12 0.12 {}
N 2400 -50 2400 40 {}
N 2400 40 2400 130 {}
N 2400 40 2460 40 {}
N 2460 40 2460 -300 {}
N 2040 -300 2460 -300 {}
T {--- PMOS bias for the PMOS-pair tails} 2500 -380 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 2560 -200 2 1 {name=NBp l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2580 -230 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 2580 -200 0 1 {name=l65 lab=vdd}
T {PMOS diode; the tails copy it 1:1} 2590 -180 0 0 0.12 0.12 {}
N 2580 -170 2580 -120 {}
N 2580 -120 2580 130 {}
N 2540 -200 2540 -120 {}
N 2540 -120 2580 -120 {}
N 2540 -200 2540 -260 {}
N 2540 -260 2260 -260 {}
N 2260 -260 2260 -200 {}
N 2260 -200 2280 -200 {}
N 2540 -260 2540 -340 {}
N 2540 -340 3260 -340 {}
C {asap7/nfet_lvt.sym} 2560 160 0 0 {name=NBn l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2540 160 0 0 {name=l66 lab=ibn}
C {lab_pin.sym} 2580 190 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2580 160 0 1 {name=l68 lab=vss}
T {1/4 of ibn (6.7 uA) from the reference} 2590 210 0 0 0.12 0.12 {}
T {--- follower: holds the dummy node vd at vctrl (+ vctrl, - vd)} 2780 -380 0 0 0.2 0.2 {}
C {asap7/pfet_lvt.sym} 2820 -200 2 1 {name=NFp3 l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2840 -230 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2840 -200 0 1 {name=l70 lab=vdd}
T {PMOS mirror load, diode} 2700 -170 0 0 0.12 0.12 {}
N 2800 -200 2800 -120 {}
N 2800 -120 2840 -120 {}
N 2840 -170 2840 -120 {}
N 2840 -120 2840 10 {}
N 2800 -200 2800 -260 {}
N 2800 -260 2920 -260 {}
N 2920 -260 2920 -200 {}
N 2920 -200 2940 -200 {}
C {asap7/pfet_lvt.sym} 2960 -200 2 1 {name=NFp4 l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2980 -230 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2980 -200 0 1 {name=l72 lab=vdd}
T {PMOS mirror load, output} 2990 -180 0 0 0.12 0.12 {}
N 2980 -170 2980 -80 {}
N 2980 -80 2980 10 {}
N 2980 -80 3040 -80 {}
N 3040 -80 3040 40 {}
N 3040 40 3020 40 {}
N 3040 40 3040 340 {}
C {asap7/nfet_lvt.sym} 2820 40 0 0 {name=NFn1 l=42n nfin=4 nf=1 m=1}
C {lab_pin.sym} 2800 40 0 0 {name=l73 lab=vctrl}
C {lab_pin.sym} 2840 40 0 1 {name=l74 lab=vss}
T {NMOS pair, weak inversion} 2700 90 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 3000 40 0 1 {name=NFn2 l=42n nfin=4 nf=1 m=1}
C {lab_pin.sym} 2980 40 0 0 {name=l75 lab=vss}
T {NMOS pair, inverting input is the output} 3050 60 0 0 0.12 0.12 {}
N 2840 70 2840 100 {}
N 2840 100 2920 100 {}
N 2920 100 2920 130 {}
N 2920 100 2980 100 {}
N 2980 100 2980 70 {}
C {asap7/nfet_lvt.sym} 2900 160 0 0 {name=NFnt l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2880 160 0 0 {name=l76 lab=ibn}
C {lab_pin.sym} 2920 190 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2920 160 0 1 {name=l78 lab=vss}
T {NMOS-pair tail, 1/4 of ibn} 2860 210 0 0 0.12 0.12 {}
N 3260 -340 3260 -200 {}
N 3260 -200 3280 -200 {}
C {asap7/pfet_lvt.sym} 3300 -200 2 1 {name=NFpt l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 3320 -230 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 3320 -200 0 1 {name=l80 lab=vdd}
T {PMOS-pair tail, 1:1 from pb} 3330 -180 0 0 0.12 0.12 {}
N 3320 -170 3320 -140 {}
N 3320 -140 3240 -140 {}
N 3240 -140 3240 -110 {}
N 3320 -140 3400 -140 {}
N 3400 -140 3400 -110 {}
C {asap7/pfet_lvt.sym} 3220 -80 2 1 {name=NFp5 l=42n nfin=4 nf=1 m=1}
C {lab_pin.sym} 3200 -80 0 0 {name=l81 lab=vctrl}
C {lab_pin.sym} 3240 -80 0 1 {name=l82 lab=vdd}
T {PMOS pair, weak inversion} 3100 -30 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 3420 -80 2 0 {name=NFp6 l=42n nfin=4 nf=1 m=1}
C {lab_pin.sym} 3400 -80 0 0 {name=l83 lab=vdd}
T {PMOS pair, inverting input is the output} 3470 -110 0 0 0.12 0.12 {}
N 3240 -50 3240 100 {}
N 3240 100 3240 130 {}
N 3200 160 3200 100 {}
N 3200 100 3240 100 {}
N 3240 100 3300 100 {}
N 3300 100 3300 160 {}
N 3300 160 3360 160 {}
C {asap7/nfet_lvt.sym} 3220 160 0 0 {name=NFn7 l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 3240 190 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 3240 160 0 1 {name=l85 lab=vss}
T {NMOS mirror load, diode} 3150 210 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 3380 160 0 0 {name=NFn8 l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 3400 190 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 3400 160 0 1 {name=l87 lab=vss}
T {NMOS mirror load, output} 3410 210 0 0 0.12 0.12 {}
N 3400 -50 3400 40 {}
N 3400 40 3400 130 {}
N 3400 40 3460 40 {}
N 3460 40 3460 -80 {}
N 3460 -80 3440 -80 {}
N 3460 40 3460 340 {}
N 3040 340 3460 340 {}
N 3460 340 3540 340 {}
C {capa.sym} 3540 370 0 0 {name=Cd value='100f*cscale' m=1}
C {lab_pin.sym} 3540 400 0 1 {name=l88 lab=vss}
T {dummy-node reservoir: a 52 uA x 20 ps steering imbalance moves vd by 10 mV; sets the follower's dominant pole} 3550 380 0 0 0.12 0.12 {}
T {--- loop capacitor and force switches: V_fast from a replica of the up source at its compliance end, buffered; V_slow from a divider; each powered only while forcing, through a transmission gate to vctrl; the inner points (right) through the same follower and divider} 3680 -420 0 0 0.2 0.2 {}
C {capa.sym} 3700 70 0 0 {name=Cloop value='0.4p*cscale' m=1}
C {lab_pin.sym} 3700 40 0 1 {name=l89 lab=vctrl}
C {lab_pin.sym} 3700 100 0 1 {name=l90 lab=vss}
T {g = Icp KD / Cloop: 0.074 tt, 0.060 ss, 0.048 ss_cold, 0.086 ff (KD at lock 563 / 524 / 621 / 583 ps/V)} 3600 130 0 0 0.12 0.12 {}
N 3780 -200 3760 -200 {}
N 3760 -200 3760 -140 {}
N 3760 -140 3760 -80 {}
N 3760 -80 3780 -80 {}
C {lab_pin.sym} 3760 -140 0 0 {name=l91 lab=of}
C {asap7/pfet_lvt.sym} 3800 -200 2 1 {name=NIfp l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 3820 -230 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 3820 -200 0 1 {name=l93 lab=vdd}
C {asap7/nfet_lvt.sym} 3800 -80 0 0 {name=NIfn l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 3820 -50 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 3820 -80 0 1 {name=l95 lab=vss}
T {of inverter (nf = not (ffast or fifast): the fast TG's PMOS gate, gf's pull-down)} 3700 -20 0 0 0.12 0.12 {}
N 3820 -170 3820 -140 {}
N 3820 -140 3820 -110 {}
N 3820 -140 3880 -140 {}
N 3880 -140 3880 -340 {}
N 3880 -340 4900 -340 {}
N 4900 -340 4900 -80 {}
N 4900 -80 4960 -80 {}
N 3880 -140 3880 160 {}
N 3880 160 3980 160 {}
T {--- fast point: a replica of the up source and its switch, loaded by a sink copied from ibn: the node sits where the replica has lost current, at the pump's compliance end (up current 92 to 95% of mid-range there)} 3960 -400 0 0 0.15 0.15 {}
C {asap7/nfet_lvt.sym} 4000 40 2 1 {name=NRg l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 4020 10 0 1 {name=l114 lab=ibn}
C {lab_pin.sym} 3980 40 0 0 {name=l115 lab=of}
C {lab_pin.sym} 4020 40 0 1 {name=l116 lab=vss}
T {passes ibn to gf while forcing either fast point (gates only: no current)} 3900 -10 0 0 0.12 0.12 {}
N 4020 70 4020 100 {}
N 4020 100 4020 130 {}
N 4020 100 4080 100 {}
N 4080 100 4080 260 {}
C {asap7/nfet_lvt.sym} 4000 160 0 0 {name=NRgo l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 4020 190 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 4020 160 0 1 {name=l118 lab=vss}
T {holds gf at vss otherwise: replica, sink and buffer off} 3900 210 0 0 0.12 0.12 {}
N 4080 260 4160 260 {}
N 4160 260 4420 260 {}
N 4420 260 4680 260 {}
C {asap7/pfet_lvt.sym} 4200 -200 2 1 {name=NRd l=42n nfin=7 nf=1 m=1}
C {lab_pin.sym} 4220 -230 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 4220 -200 0 1 {name=l120 lab=vdd}
T {diode, 7 fins on two ibn fins (NRm): 0.86 of Nsp's current per fin (8 ibn fins on 24); below 1 the replica tracks the pump's hot and cold ends alike} 4060 -320 0 0 0.12 0.12 {}
N 4180 -200 4160 -200 {}
N 4160 -200 4160 -140 {}
N 4160 -140 4220 -140 {}
N 4220 -170 4220 -140 {}
N 4220 -140 4220 130 {}
N 4220 -140 4320 -140 {}
C {asap7/nfet_lvt.sym} 4200 160 0 0 {name=NRm l=42n nfin=2 nf=1 m=1}
C {lab_pin.sym} 4220 190 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 4220 160 0 1 {name=l122 lab=vss}
T {two fins of ibn (l=42n like the reference)} 4130 230 0 0 0.12 0.12 {}
N 4180 160 4160 160 {}
N 4160 160 4160 260 {}
C {asap7/pfet_lvt.sym} 4300 -200 2 1 {name=NRpu l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 4320 -230 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 4320 -200 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 4280 -200 0 0 {name=l125 lab=of}
T {holds the replica's gate at vdd when not forcing} 4250 -120 0 0 0.12 0.12 {}
N 4320 -170 4320 -140 {}
N 4320 -140 4400 -140 {}
N 4400 -140 4400 -200 {}
N 4400 -200 4440 -200 {}
C {asap7/pfet_lvt.sym} 4460 -200 2 1 {name=NRs l=42n nfin=26 nf=1 m=1}
C {lab_pin.sym} 4480 -230 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 4480 -200 0 1 {name=l127 lab=vdd}
T {replica source, 26 fins on the diode's gate: 7.4 ibn fins saturated, so the 6-fin sink takes 0.81 of it} 4490 -260 0 0 0.12 0.12 {}
N 4480 -170 4480 -140 {}
N 4480 -140 4480 -110 {}
C {asap7/pfet_lvt.sym} 4460 -80 2 1 {name=NRu l=21n nfin=9 nf=1 m=1}
C {lab_pin.sym} 4440 -80 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 4480 -80 0 1 {name=l129 lab=vdd}
T {an on up switch, 9 fins: Nup's fins per source fin (8 on 24)} 4490 -110 0 0 0.12 0.12 {}
N 4480 -50 4480 40 {}
C {lab_pin.sym} 4480 40 0 1 {name=l202 lab=vfr}
C {lab_pin.sym} 4480 130 0 1 {name=l203 lab=vfd}
C {lab_pin.sym} 4620 40 0 0 {name=l204 lab=qin}
C {asap7/nfet_lvt.sym} 4460 160 0 0 {name=NRk l=42n nfin=6 nf=1 m=1}
C {lab_pin.sym} 4480 190 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 4480 160 0 1 {name=l131 lab=vss}
T {sink, 6 ibn fins, through Rd1 + Rd2 (right): V_fast 0.529 / 0.429 / 0.521 / 0.603 V, where the pump's up current is 92.3 / 93.3 / 95.3 / 94.0% of mid-range (tt / ss / ss_cold / ff)} 4380 230 0 0 0.12 0.12 {}
N 4440 160 4420 160 {}
N 4420 160 4420 260 {}
T {--- buffer: five-transistor OTA follower (+ the replica's node, - vctrl), on only while forcing fast} 4600 -400 0 0 0.15 0.15 {}
C {asap7/pfet_lvt.sym} 4640 -200 2 1 {name=NQp1 l=42n nfin=4 nf=12 m=1}
C {lab_pin.sym} 4660 -230 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 4660 -200 0 1 {name=l133 lab=vdd}
T {mirror diode, 48 fins: low Vsg, so its drain sits near the output and the follower's offset stays under 6 mV} 4560 -320 0 0 0.12 0.12 {}
N 4620 -200 4600 -200 {}
N 4600 -200 4600 -280 {}
N 4600 -280 4720 -280 {}
N 4720 -280 4720 -200 {}
N 4720 -200 4780 -200 {}
N 4720 -200 4720 -140 {}
N 4720 -140 4660 -140 {}
N 4660 -170 4660 -140 {}
N 4660 -140 4660 10 {}
C {asap7/pfet_lvt.sym} 4800 -200 2 1 {name=NQp2 l=42n nfin=4 nf=12 m=1}
C {lab_pin.sym} 4820 -230 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 4820 -200 0 1 {name=l135 lab=vdd}
T {mirror output} 4830 -180 0 0 0.12 0.12 {}
N 4820 -170 4820 -20 {}
N 4820 -20 4820 10 {}
N 4820 -20 5000 -20 {}
C {asap7/nfet_lvt.sym} 4640 40 0 0 {name=NQ1 l=42n nfin=4 nf=8 m=1}
C {lab_pin.sym} 4660 40 0 1 {name=l136 lab=vss}
T {input pair, 32 fins each: near weak inversion, gm about 1 mS against Cloop and the node's other load} 4560 -60 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 4840 40 0 1 {name=NQ2 l=42n nfin=4 nf=8 m=1}
C {lab_pin.sym} 4820 40 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 4860 40 0 1 {name=l138 lab=vctrl}
T {- input on vctrl itself: the TG sits inside the loop, so its resistance does not slow the settling} 4870 60 0 0 0.12 0.12 {}
N 4660 70 4660 100 {}
N 4660 100 4740 100 {}
N 4740 100 4820 100 {}
N 4820 100 4820 70 {}
N 4740 100 4740 130 {}
C {asap7/nfet_lvt.sym} 4720 160 0 0 {name=NQt l=42n nfin=4 nf=4 m=1}
C {lab_pin.sym} 4740 190 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 4740 160 0 1 {name=l140 lab=vss}
T {tail, 16 ibn fins (about 110 uA at tt, 73 uA at ss_cold): vctrl within 2 mV of V_fast 2.1 to 3.8 ns after V_slow (benches/cp.sp, four corners)} 4640 290 0 0 0.12 0.12 {}
N 4700 160 4680 160 {}
N 4680 160 4680 260 {}
C {asap7/pfet_lvt.sym} 4980 -80 0 0 {name=NTfp l=21n nfin=4 nf=2 m=1}
C {lab_pin.sym} 5000 -80 0 1 {name=l107 lab=vdd}
T {TG to V_fast, PMOS half (carries it at 0.4 to 0.6 V)} 4950 -170 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 5100 -80 0 0 {name=NTfn l=21n nfin=4 nf=2 m=1}
C {lab_pin.sym} 5080 -80 0 0 {name=l108 lab=of}
C {lab_pin.sym} 5120 -80 0 1 {name=l109 lab=vss}
N 5000 -110 5000 -140 {}
N 5000 -140 5060 -140 {}
N 5060 -140 5120 -140 {}
N 5120 -140 5120 -110 {}
C {lab_pin.sym} 5060 -140 0 1 {name=l106 lab=vctrl}
N 5000 -50 5000 -20 {}
N 5000 -20 5060 -20 {}
N 5060 -20 5120 -20 {}
N 5120 -20 5120 -50 {}
T {--- slow points: a divider, powered only while forcing either slow point (its header on ns)} 5240 -400 0 0 0.15 0.15 {}
N 5280 -200 5260 -200 {}
N 5260 -200 5260 -140 {}
N 5260 -140 5260 -80 {}
N 5260 -80 5280 -80 {}
C {lab_pin.sym} 5260 -140 0 0 {name=l101 lab=fslow}
C {asap7/pfet_lvt.sym} 5300 -200 2 1 {name=NIsp l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 5320 -230 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 5320 -200 0 1 {name=l103 lab=vdd}
C {asap7/nfet_lvt.sym} 5300 -80 0 0 {name=NIsn l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 5320 -50 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 5320 -80 0 1 {name=l105 lab=vss}
T {fslow inverter (fsb: the slow TG's PMOS gate)} 5260 -20 0 0 0.12 0.12 {}
N 5320 -170 5320 -140 {}
N 5320 -140 5320 -110 {}
N 5320 -140 5380 -140 {}
N 5380 -140 5380 -200 {}
C {lab_pin.sym} 5440 -200 0 0 {name=l205 lab=ns}
N 5380 -200 5380 -300 {}
N 5380 -300 5560 -300 {}
N 5560 -300 5560 -80 {}
N 5560 -80 5580 -80 {}
C {asap7/pfet_lvt.sym} 5460 -200 2 1 {name=NHs l=21n nfin=4 nf=16 m=1}
C {lab_pin.sym} 5480 -230 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 5480 -200 0 1 {name=l99 lab=vdd}
T {divider header, 64 fins: about 120 ohm (3% of the divider), so the ratio holds over corners} 5400 -270 0 0 0.12 0.12 {}
N 5480 -170 5480 -110 {}
C {res.sym} 5480 -80 0 0 {name=R1a value='2.25k*rscale' m=1}
T {R1a + R1b (2.58k) over R2: V_slow = 0.383 vdd less the header's drop, 0.261 V at tt; vsi, 0.33k up the string, is V_islow (0.315 V at tt)} 5500 -90 0 0 0.12 0.12 {}
C {lab_pin.sym} 5480 -50 0 1 {name=l206 lab=vsi}
C {lab_pin.sym} 5480 -20 0 0 {name=l207 lab=vsl}
N 5480 -20 5480 10 {}
N 5480 -20 5620 -20 {}
C {res.sym} 5480 40 0 0 {name=R2 value='1.6k*rscale' m=1}
C {lab_pin.sym} 5480 70 0 1 {name=l100 lab=vss}
T {Thevenin about 1 kohm, 0.17 mA only while forcing either slow point} 5500 30 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 5600 -80 0 0 {name=NTsp l=21n nfin=4 nf=4 m=1}
C {lab_pin.sym} 5620 -80 0 1 {name=l111 lab=vdd}
T {TG to V_slow, PMOS half; 16 fins each half: with the divider's 1 kohm, 2 mV in under 6.4 ns on 0.69 pF (ss_cold)} 5630 -170 0 0 0.12 0.12 {}
C {asap7/nfet_lvt.sym} 5720 -80 0 0 {name=NTsn l=21n nfin=4 nf=4 m=1}
C {lab_pin.sym} 5700 -80 0 0 {name=l112 lab=fslow}
C {lab_pin.sym} 5740 -80 0 1 {name=l113 lab=vss}
T {TG to V_slow, NMOS half (carries it at 0.26 V)} 5760 -70 0 0 0.12 0.12 {}
N 5620 -110 5620 -140 {}
N 5620 -140 5680 -140 {}
N 5680 -140 5740 -140 {}
N 5740 -140 5740 -110 {}
C {lab_pin.sym} 5680 -140 0 1 {name=l110 lab=vctrl}
N 5620 -50 5620 -20 {}
N 5620 -20 5680 -20 {}
N 5680 -20 5740 -20 {}
N 5740 -20 5740 -50 {}
T {--- inner forced points (second review of the plan, case 6): fifast forces V_ifast = V_fast less the drop of the fast replica's sink current (6 ibn fins, PTAT) on Rd; fislow forces V_islow from a tap of the slow divider. Each forced point is one control high at a time} 6000 -420 0 0 0.2 0.2 {}
T {NOR of ffast and fifast, then of: the fast replica and its follower run while either fast point is forced} 6000 -380 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 6100 -300 2 1 {name=NNf1 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 6120 -330 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 6120 -300 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 6080 -300 0 0 {name=l212 lab=ffast}
C {asap7/pfet_lvt.sym} 6100 -220 2 1 {name=NNf2 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 6120 -220 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 6080 -220 0 0 {name=l214 lab=fifast}
N 6120 -270 6120 -250 {}
T {series PMOS 2 fins: a slow control, rise about as fast as the NMOS fall} 5960 -250 0 0 0.1 0.1 {}
N 6120 -190 6120 -160 {}
N 6120 -160 6120 -130 {}
N 6120 -160 6220 -160 {}
N 6220 -160 6220 -130 {}
C {asap7/nfet_lvt.sym} 6100 -100 0 0 {name=NNf3 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 6080 -100 0 0 {name=l215 lab=ffast}
C {lab_pin.sym} 6120 -70 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 6120 -100 0 1 {name=l217 lab=vss}
C {asap7/nfet_lvt.sym} 6200 -100 0 0 {name=NNf4 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 6180 -100 0 0 {name=l218 lab=fifast}
C {lab_pin.sym} 6220 -70 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 6220 -100 0 1 {name=l220 lab=vss}
N 6220 -160 6300 -160 {}
N 6320 -220 6300 -220 {}
N 6300 -220 6300 -160 {}
N 6300 -160 6300 -100 {}
N 6300 -100 6320 -100 {}
C {asap7/pfet_lvt.sym} 6340 -220 2 1 {name=NOfp l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 6360 -250 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 6360 -220 0 1 {name=l222 lab=vdd}
C {asap7/nfet_lvt.sym} 6340 -100 0 0 {name=NOfn l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 6360 -70 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 6360 -100 0 1 {name=l224 lab=vss}
N 6360 -190 6360 -160 {}
N 6360 -160 6360 -130 {}
N 6360 -160 6420 -160 {}
C {lab_pin.sym} 6420 -160 0 1 {name=l225 lab=of}
T {of = ffast or fifast: gf's pass gate, the replica's gate pull-up, the fast TG's NMOS half, and the nf inverter} 6280 -40 0 0 0.1 0.1 {}
C {asap7/pfet_lvt.sym} 6600 -220 2 1 {name=NIip l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 6620 -250 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 6620 -220 0 1 {name=l227 lab=vdd}
C {asap7/nfet_lvt.sym} 6600 -100 0 0 {name=NIin l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 6620 -70 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 6620 -100 0 1 {name=l229 lab=vss}
N 6580 -220 6560 -220 {}
N 6560 -220 6560 -160 {}
N 6560 -160 6560 -100 {}
N 6560 -100 6580 -100 {}
C {lab_pin.sym} 6560 -160 0 0 {name=l230 lab=fifast}
N 6620 -190 6620 -160 {}
N 6620 -160 6620 -130 {}
N 6620 -160 6680 -160 {}
C {lab_pin.sym} 6680 -160 0 1 {name=l231 lab=fifb}
T {fifast inverter (fifb: SWb's gate)} 6540 -40 0 0 0.1 0.1 {}
C {res.sym} 6800 -250 0 0 {name=Rd1 value='0.12k*rscale' m=1}
C {lab_pin.sym} 6800 -280 0 1 {name=l232 lab=vfr}
T {Rd1 + Rd2 carry the replica's sink current (40 uA at tt): the drop is V_fast - V_ifast, 42 / 52 / 33 / 34 mV (tt / ss / ss_cold / ff)} 6850 -330 0 0 0.1 0.1 {}
N 6800 -220 6800 -205 {}
N 6800 -205 6800 -190 {}
N 6800 -205 6860 -205 {}
C {lab_pin.sym} 6860 -205 0 1 {name=l233 lab=vft}
T {V_fast is read a tenth of the way down: the sink's drain sits lower by the drop, its current falls a little and the replica node rises 2 to 8 mV; the tap gives that back (V_fast within 3 mV of the sheet without Rd at every corner)} 6850 -250 0 0 0.1 0.1 {}
C {res.sym} 6800 -160 0 0 {name=Rd2 value='1.08k*rscale' m=1}
C {lab_pin.sym} 6800 -130 0 1 {name=l234 lab=vfd}
C {asap7/pfet_lvt.sym} 7000 -250 2 1 {name=NSWa l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 7020 -280 0 1 {name=l235 lab=vft}
C {lab_pin.sym} 6980 -250 0 0 {name=l236 lab=fifast}
C {lab_pin.sym} 7020 -250 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 7020 -220 0 1 {name=l238 lab=qin}
C {asap7/pfet_lvt.sym} 7100 -250 2 1 {name=NSWb l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 7120 -280 0 1 {name=l239 lab=vfd}
C {lab_pin.sym} 7080 -250 0 0 {name=l240 lab=fifb}
C {lab_pin.sym} 7120 -250 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 7120 -220 0 1 {name=l242 lab=qin}
T {the follower's + input: V_fast (SWa, on unless fifast) or V_ifast (SWb); PMOS switches pass 0.37 to 0.61 V, 2 fins on a gate node (no current)} 6950 -170 0 0 0.1 0.1 {}
T {NOR of fslow and fislow: the divider runs while either slow point is forced} 6000 20 0 0 0.12 0.12 {}
C {asap7/pfet_lvt.sym} 6100 80 2 1 {name=NNs1 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 6120 50 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} 6120 80 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 6080 80 0 0 {name=l252 lab=fslow}
C {asap7/pfet_lvt.sym} 6100 160 2 1 {name=NNs2 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 6120 160 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 6080 160 0 0 {name=l254 lab=fislow}
N 6120 110 6120 130 {}
N 6120 190 6120 220 {}
N 6120 220 6120 250 {}
N 6120 220 6220 220 {}
N 6220 220 6220 250 {}
N 6220 220 6300 220 {}
C {lab_pin.sym} 6300 220 0 1 {name=l255 lab=ns}
T {ns: the divider header's gate (64 fins, as fsb drove it before)} 6240 190 0 0 0.1 0.1 {}
C {asap7/nfet_lvt.sym} 6100 280 0 0 {name=NNs3 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 6080 280 0 0 {name=l256 lab=fslow}
C {lab_pin.sym} 6120 310 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 6120 280 0 1 {name=l258 lab=vss}
C {asap7/nfet_lvt.sym} 6200 280 0 0 {name=NNs4 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 6180 280 0 0 {name=l259 lab=fislow}
C {lab_pin.sym} 6220 310 0 1 {name=l260 lab=vss}
C {lab_pin.sym} 6220 280 0 1 {name=l261 lab=vss}
C {asap7/pfet_lvt.sym} 6600 160 2 1 {name=NIjp l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 6620 130 0 1 {name=l262 lab=vdd}
C {lab_pin.sym} 6620 160 0 1 {name=l263 lab=vdd}
C {asap7/nfet_lvt.sym} 6600 280 0 0 {name=NIjn l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 6620 310 0 1 {name=l264 lab=vss}
C {lab_pin.sym} 6620 280 0 1 {name=l265 lab=vss}
N 6580 160 6560 160 {}
N 6560 160 6560 220 {}
N 6560 220 6560 280 {}
N 6560 280 6580 280 {}
C {lab_pin.sym} 6560 220 0 0 {name=l266 lab=fislow}
N 6620 190 6620 220 {}
N 6620 220 6620 250 {}
N 6620 220 6680 220 {}
C {lab_pin.sym} 6680 220 0 1 {name=l267 lab=fisb}
T {fislow inverter (fisb: the inner slow TG's PMOS gate)} 6540 340 0 0 0.1 0.1 {}
C {res.sym} 6800 180 0 0 {name=R1b value='0.33k*rscale' m=1}
C {lab_pin.sym} 6800 150 0 1 {name=l268 lab=vsi}
C {lab_pin.sym} 6800 210 0 1 {name=l269 lab=vsl}
T {R1b: V_islow = V_slow x (R2 + R1b) / R2, 54 / 51 / 51 / 57 mV above V_slow (tt / ss / ss_cold / ff)} 6760 240 0 0 0.1 0.1 {}
C {asap7/pfet_lvt.sym} 7000 180 0 0 {name=NTip l=21n nfin=4 nf=4 m=1}
C {lab_pin.sym} 7020 150 0 1 {name=l270 lab=vctrl}
C {lab_pin.sym} 6980 180 0 0 {name=l271 lab=fisb}
C {lab_pin.sym} 7020 210 0 1 {name=l272 lab=vsi}
C {lab_pin.sym} 7020 180 0 1 {name=l273 lab=vdd}
C {asap7/nfet_lvt.sym} 7100 180 0 0 {name=NTin l=21n nfin=4 nf=4 m=1}
C {lab_pin.sym} 7120 150 0 1 {name=l274 lab=vctrl}
C {lab_pin.sym} 7080 180 0 0 {name=l275 lab=fislow}
C {lab_pin.sym} 7120 210 0 1 {name=l276 lab=vsi}
C {lab_pin.sym} 7120 180 0 1 {name=l277 lab=vss}
T {TG to V_islow, 16 fins a half as the V_slow gate: 2 mV from V_ifast in about 2 ns on 0.4 pF (tt)} 6960 240 0 0 0.1 0.1 {}
T {--- compliance comparators (second review of the plan, case 1): vlo while vctrl is below the pump's compliance range, vhi while above it (the range where both pump currents stay within 10% of mid-range). About 21 uA in all (15 uW at tt), always on. Trip points against the compliance ends (benches/cp.sp): vlo -3.6 / +13.0 / -20.0 / +1.5 mV, vhi +16.5 / +31.1 / +14.8 / +5.7 mV (tt / ss / ss_cold / ff); vhi 15 to 48 mV above V_fast, vlo 16 to 102 mV below V_slow} 7400 -420 0 0 0.2 0.2 {}
T {reference: a replica of the pump's dn switch and sink (1 fin each, the pump's 8 fins at its density) on ibn, held near mid-range by the PMOS diode: its current is the sink's own mid-range current, 6.6 uA at tt} 7400 -380 0 0 0.1 0.1 {}
C {asap7/pfet_lvt.sym} 7500 -250 2 1 {name=NPR l=168n nfin=9 nf=1 m=1}
C {lab_pin.sym} 7520 -280 0 1 {name=l280 lab=vdd}
C {lab_pin.sym} 7520 -250 0 1 {name=l281 lab=vdd}
N 7480 -250 7460 -250 {}
N 7460 -250 7460 -190 {}
N 7460 -190 7520 -190 {}
N 7520 -220 7520 -190 {}
N 7520 -190 7520 -130 {}
C {lab_pin.sym} 7460 -190 0 0 {name=l282 lab=rp}
T {PMOS diode, 9 fins, l=168n: long, so the copies below lose little to their other drain voltages} 7540 -300 0 0 0.1 0.1 {}
C {asap7/nfet_lvt.sym} 7500 -100 0 0 {name=NR1s l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 7480 -100 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 7520 -100 0 1 {name=l284 lab=vss}
N 7520 -70 7520 -30 {}
C {asap7/nfet_lvt.sym} 7500 0 0 0 {name=NR1 l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 7480 0 0 0 {name=l285 lab=ibn}
C {lab_pin.sym} 7520 30 0 1 {name=l286 lab=vss}
C {lab_pin.sym} 7520 0 0 1 {name=l287 lab=vss}
T {an on dn switch and a sink of one fin each: drain at rp (0.30 to 0.38 V), where the pump's current is within 1% of its mid-range value} 7540 50 0 0 0.1 0.1 {}
C {asap7/pfet_lvt.sym} 7700 -250 2 1 {name=NPH l=168n nfin=8 nf=1 m=1}
C {lab_pin.sym} 7720 -280 0 1 {name=l288 lab=vdd}
C {lab_pin.sym} 7720 -250 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 7680 -250 0 0 {name=l290 lab=rp}
N 7720 -220 7720 -160 {}
N 7720 -160 7720 -130 {}
N 7680 -100 7660 -100 {}
N 7660 -100 7660 -160 {}
N 7660 -160 7720 -160 {}
C {lab_pin.sym} 7660 -160 0 0 {name=l291 lab=gr}
C {asap7/nfet_lvt.sym} 7700 -100 0 0 {name=NNG l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 7720 -70 0 1 {name=l292 lab=vss}
C {lab_pin.sym} 7720 -100 0 1 {name=l293 lab=vss}
T {gr: the gate voltage at which one sink fin carries 8/9 of the reference; the pump's sink gate gn falls below it once the source-drive clamp has cut both currents to about 90% (the top end)} 7620 -20 0 0 0.1 0.1 {}
T {vhi: gn below gr. NMOS pair (gn and gr sit at 0.37 to 0.44 V), tail l=168n on ibn, about 2 uA} 7860 -330 0 0 0.1 0.1 {}
C {asap7/pfet_lvt.sym} 7900 -250 2 1 {name=NHp1 l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 7920 -280 0 1 {name=l294 lab=vdd}
C {lab_pin.sym} 7920 -250 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 7880 -250 0 0 {name=l296 lab=hd}
N 7920 -220 7920 -175 {}
N 7920 -175 7920 -130 {}
C {lab_pin.sym} 7920 -175 0 0 {name=l297 lab=hd}
C {asap7/pfet_lvt.sym} 8060 -250 2 1 {name=NHp2 l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 8080 -280 0 1 {name=l298 lab=vdd}
C {lab_pin.sym} 8080 -250 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 8040 -250 0 0 {name=l300 lab=hd}
N 8080 -220 8080 -175 {}
N 8080 -175 8080 -130 {}
N 8080 -175 8160 -175 {}
C {lab_pin.sym} 8160 -175 0 1 {name=l301 lab=h}
C {asap7/nfet_lvt.sym} 7900 -100 0 0 {name=NHn1 l=42n nfin=4 nf=1 m=1}
C {lab_pin.sym} 7880 -100 0 0 {name=l302 lab=gn}
C {lab_pin.sym} 7920 -100 0 1 {name=l303 lab=vss}
C {asap7/nfet_lvt.sym} 8060 -100 0 0 {name=NHn2 l=42n nfin=4 nf=1 m=1}
C {lab_pin.sym} 8040 -100 0 0 {name=l304 lab=gr}
C {lab_pin.sym} 8080 -100 0 1 {name=l305 lab=vss}
T {h low when gn < gr} 8100 -140 0 0 0.1 0.1 {}
N 7920 -70 7920 -40 {}
N 7920 -40 8000 -40 {}
N 8000 -40 8080 -40 {}
N 8080 -40 8080 -70 {}
N 8000 -40 8000 -30 {}
C {asap7/nfet_lvt.sym} 7980 0 0 0 {name=NHa1 l=168n nfin=1 nf=1 m=1}
C {lab_pin.sym} 7960 0 0 0 {name=l306 lab=ibn}
C {lab_pin.sym} 8000 30 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 8000 0 0 1 {name=l308 lab=vss}
T {vhi = not h and en: a NOR with enb, since a disabled pump holds gn at vss} 8260 -330 0 0 0.1 0.1 {}
C {asap7/pfet_lvt.sym} 8300 -250 2 1 {name=NHgp1 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 8320 -280 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 8320 -250 0 1 {name=l310 lab=vdd}
C {lab_pin.sym} 8280 -250 0 0 {name=l311 lab=h}
N 8320 -220 8320 -200 {}
C {asap7/pfet_lvt.sym} 8300 -170 2 1 {name=NHgp2 l=21n nfin=2 nf=1 m=1}
C {lab_pin.sym} 8320 -170 0 1 {name=l312 lab=vdd}
C {lab_pin.sym} 8280 -170 0 0 {name=l313 lab=enb}
N 8320 -140 8320 -110 {}
N 8320 -110 8320 -80 {}
N 8320 -110 8420 -110 {}
N 8420 -110 8420 -80 {}
N 8420 -110 8500 -110 {}
C {lab_pin.sym} 8500 -110 0 1 {name=l314 lab=vhi}
C {asap7/nfet_lvt.sym} 8300 -50 0 0 {name=NHgn1 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 8280 -50 0 0 {name=l315 lab=h}
C {lab_pin.sym} 8320 -20 0 1 {name=l316 lab=vss}
C {lab_pin.sym} 8320 -50 0 1 {name=l317 lab=vss}
C {asap7/nfet_lvt.sym} 8400 -50 0 0 {name=NHgn2 l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 8380 -50 0 0 {name=l318 lab=enb}
C {lab_pin.sym} 8420 -20 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 8420 -50 0 1 {name=l320 lab=vss}
T {vlo: vctrl below lr, the node where a replica of the dn switch and sink carries 8/9 of the reference: where the pump's sink has lost about 10% (the bottom end)} 7400 90 0 0 0.1 0.1 {}
C {asap7/pfet_lvt.sym} 7500 150 2 1 {name=NPL l=168n nfin=8 nf=1 m=1}
C {lab_pin.sym} 7520 120 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 7520 150 0 1 {name=l322 lab=vdd}
C {lab_pin.sym} 7480 150 0 0 {name=l323 lab=rp}
N 7520 180 7520 200 {}
C {asap7/pfet_lvt.sym} 7500 230 2 1 {name=NPLc l=168n nfin=8 nf=1 m=1}
C {lab_pin.sym} 7520 230 0 1 {name=l324 lab=vdd}
C {lab_pin.sym} 7480 230 0 0 {name=l325 lab=vss}
T {cascode, gate at vss: holds NPL's drain near its diode's voltage (a plain copy ran 3 to 8% high, hot most)} 7540 250 0 0 0.1 0.1 {}
N 7520 260 7520 280 {}
N 7520 280 7520 300 {}
N 7520 280 7600 280 {}
C {lab_pin.sym} 7600 280 0 1 {name=l326 lab=lr}
C {asap7/nfet_lvt.sym} 7500 330 0 0 {name=NLs l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 7480 330 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 7520 330 0 1 {name=l328 lab=vss}
N 7520 360 7520 400 {}
C {asap7/nfet_lvt.sym} 7500 430 0 0 {name=NLk l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 7480 430 0 0 {name=l329 lab=ibn}
C {lab_pin.sym} 7520 460 0 1 {name=l330 lab=vss}
C {lab_pin.sym} 7520 430 0 1 {name=l331 lab=vss}
T {an on dn switch and a sink, one fin each, as the reference} 7540 470 0 0 0.1 0.1 {}
T {PMOS pair (vctrl and lr sit near 0.15 to 0.25 V), tail 1 fin l=168n on rp (0.7 uA); o low when vctrl < lr} 7780 100 0 0 0.1 0.1 {}
C {asap7/pfet_lvt.sym} 7900 150 2 1 {name=NPT l=168n nfin=1 nf=1 m=1}
C {lab_pin.sym} 7920 120 0 1 {name=l332 lab=vdd}
C {lab_pin.sym} 7920 150 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 7880 150 0 0 {name=l334 lab=rp}
N 7920 180 7920 210 {}
N 7840 210 7920 210 {}
N 7920 210 8020 210 {}
N 7840 210 7840 230 {}
N 8020 210 8020 230 {}
C {asap7/pfet_lvt.sym} 7820 260 2 1 {name=NM1 l=42n nfin=4 nf=1 m=1}
C {lab_pin.sym} 7800 260 0 0 {name=l335 lab=vctrl}
C {lab_pin.sym} 7840 260 0 1 {name=l336 lab=vdd}
C {asap7/pfet_lvt.sym} 8000 260 2 1 {name=NM2 l=42n nfin=4 nf=1 m=1}
C {lab_pin.sym} 7980 260 0 0 {name=l337 lab=lr}
C {lab_pin.sym} 8020 260 0 1 {name=l338 lab=vdd}
N 7840 290 7840 310 {}
N 7840 310 7840 330 {}
N 7800 360 7780 360 {}
N 7780 360 7780 310 {}
N 7780 310 7840 310 {}
N 7840 310 7960 310 {}
N 7960 310 7960 360 {}
N 7960 360 7980 360 {}
C {asap7/nfet_lvt.sym} 7820 360 0 0 {name=NMm1 l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 7840 390 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 7840 360 0 1 {name=l340 lab=vss}
C {asap7/nfet_lvt.sym} 8000 360 0 0 {name=NMm2 l=42n nfin=1 nf=1 m=1}
C {lab_pin.sym} 8020 390 0 1 {name=l341 lab=vss}
C {lab_pin.sym} 8020 360 0 1 {name=l342 lab=vss}
N 8020 290 8020 310 {}
N 8020 310 8020 330 {}
N 8020 310 8160 310 {}
N 8160 250 8180 250 {}
N 8160 250 8160 310 {}
N 8160 310 8160 370 {}
N 8160 370 8180 370 {}
C {asap7/pfet_lvt.sym} 8200 250 2 1 {name=NL1p l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 8220 220 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 8220 250 0 1 {name=l344 lab=vdd}
C {asap7/nfet_lvt.sym} 8200 370 0 0 {name=NL1n l=21n nfin=1 nf=1 m=1}
C {lab_pin.sym} 8220 400 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 8220 370 0 1 {name=l346 lab=vss}
N 8220 280 8220 310 {}
N 8220 310 8220 340 {}
N 8220 310 8300 310 {}
C {lab_pin.sym} 8300 310 0 1 {name=l347 lab=vlo}
T {vlo = not o} 8240 420 0 0 0.1 0.1 {}
