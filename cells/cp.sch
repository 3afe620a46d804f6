v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: drafted from its SPICE description by tools/draft_sch.py; this sheet is the cell's source} 0 -260 0 0 0.4 0.4 {}
T {cp: current-steering charge pump, replica-feedback up/down matching, loop capacitor, force switches to V_fast / V_slow} 0 -220 0 0 0.25 0.25 {}
T {Icp = 20 uA x N, N = nf of Nsn, Nsp, Ndn, Ndd, Nup, Nud (all nf=2 now: 39 uA at tt). To retune Icp change N on those six; the replica matches by current density and stays as it is.} 0 -204 0 0 0.25 0.25 {}
T {up steers the source to vctrl (raises it), dn steers the sink to vctrl; otherwise both go to the dummy node vd, held at vctrl by the follower.} 0 -188 0 0 0.25 0.25 {}
T {Amplifiers: an NMOS-input and a PMOS-input five-transistor OTA in parallel (outputs tied), so the input range covers 0.2..0.5 V at every corner.} 0 -172 0 0 0.25 0.25 {}
T {--- enable: en low takes the sink gate to vss and the source gate to vdd (no current either way)} 0 -156 0 0 0.25 0.25 {}
T {--- sink gate: ibn through a pass device and a resistor; no DC current, so gn = ibn, unless the clamp below draws on it} 0 -140 0 0 0.25 0.25 {}
T {--- source-drive clamp: when the replica loop must drive the source more than about 1.2x harder than at mid range (no headroom left} 0 -124 0 0 0.25 0.25 {}
T {at the top of vctrl), steal from the sink gate so the sink follows the source down and the two currents leave compliance together} 0 -108 0 0 0.25 0.25 {}
T {--- main pump: sources always on, steered between vctrl and vd} 0 -92 0 0 0.25 0.25 {}
T {--- replica, 1/8 of the main branch (at N=4) at the same current density and terminal voltages (switches on)} 0 -76 0 0 0.25 0.25 {}
T {--- replica amplifier: drives vbp so that vrep = vctrl (in+ = vrep, in- = vctrl)} 0 -60 0 0 0.25 0.25 {}
T {--- follower: holds the dummy node vd at vctrl (in+ = vctrl, in- = vd)} 0 -44 0 0 0.25 0.25 {}
T {--- PMOS bias for the PMOS-pair tails} 0 -28 0 0 0.25 0.25 {}
T {--- loop capacitor} 0 -12 0 0 0.25 0.25 {}
T {--- force switches: one divider, powered only while forcing, through a transmission gate to vctrl} 0 4 0 0 0.25 0.25 {}
C {ipin.sym} -200 60 0 0 {name=p1 lab=up}
C {ipin.sym} -200 100 0 0 {name=p2 lab=upb}
C {ipin.sym} -200 140 0 0 {name=p3 lab=dn}
C {ipin.sym} -200 180 0 0 {name=p4 lab=dnb}
C {ipin.sym} -200 220 0 0 {name=p5 lab=en}
C {ipin.sym} -200 260 0 0 {name=p6 lab=ffast}
C {ipin.sym} -200 300 0 0 {name=p7 lab=fslow}
C {ipin.sym} -200 340 0 0 {name=p8 lab=ibn}
C {iopin.sym} -200 380 0 0 {name=p9 lab=vctrl}
C {iopin.sym} -200 420 0 0 {name=p10 lab=vdd}
C {iopin.sym} -200 460 0 0 {name=p11 lab=vss}
C {asap7/nfet_lvt.sym} 0 120 0 0 {name=NIen l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 90 0 0 {name=l_NIen_20_-30 lab=enb}
C {lab_pin.sym} -20 120 0 1 {name=l_NIen_-20_0 lab=en}
C {lab_pin.sym} 20 150 0 0 {name=l_NIen_20_30 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l_NIen_20_0 lab=vss}
T {en inverter, slow control, minimum size} -20 162 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 120 0 0 {name=NIep l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 90 0 0 {name=l_NIep_20_-30 lab=enb}
C {lab_pin.sym} 340 120 0 1 {name=l_NIep_-20_0 lab=en}
C {lab_pin.sym} 380 150 0 0 {name=l_NIep_20_30 lab=vdd}
C {lab_pin.sym} 380 120 0 0 {name=l_NIep_20_0 lab=vdd}
T {en inverter} 340 162 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 120 0 0 {name=Ngoff l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 90 0 0 {name=l_Ngoff_20_-30 lab=gn}
C {lab_pin.sym} 700 120 0 1 {name=l_Ngoff_-20_0 lab=enb}
C {lab_pin.sym} 740 150 0 0 {name=l_Ngoff_20_30 lab=vss}
C {lab_pin.sym} 740 120 0 0 {name=l_Ngoff_20_0 lab=vss}
T {holds the sink gates at vss while disabled} 700 162 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 120 0 0 {name=Npoff l=21n nfin=1 nf=1}
C {lab_pin.sym} 1100 90 0 0 {name=l_Npoff_20_-30 lab=vbp}
C {lab_pin.sym} 1060 120 0 1 {name=l_Npoff_-20_0 lab=en}
C {lab_pin.sym} 1100 150 0 0 {name=l_Npoff_20_30 lab=vdd}
C {lab_pin.sym} 1100 120 0 0 {name=l_Npoff_20_0 lab=vdd}
T {holds the source gate at vdd while disabled (overrides the 10 uA amp)} 1060 162 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 120 0 0 {name=Npass l=21n nfin=2 nf=1}
C {lab_pin.sym} 1460 90 0 0 {name=l_Npass_20_-30 lab=gx}
C {lab_pin.sym} 1420 120 0 1 {name=l_Npass_-20_0 lab=en}
C {lab_pin.sym} 1460 150 0 0 {name=l_Npass_20_30 lab=ibn}
C {lab_pin.sym} 1460 120 0 0 {name=l_Npass_20_0 lab=vss}
T {passes ibn while enabled; off isolates the reference when en is low} 1420 162 0 0 0.18 0.18 {}
C {res.sym} 1800 120 0 0 {name=Rg value='20k*rscale' m=1}
C {lab_pin.sym} 1800 90 0 0 {name=l_Rg_0_-30 lab=gx}
C {lab_pin.sym} 1800 150 0 0 {name=l_Rg_0_30 lab=gn}
T {lets the clamp pull gn down (2 uA = 40 mV) without a local diode} 1780 162 0 0 0.18 0.18 {}
C {capa.sym} 0 300 0 0 {name=Cg value='100f*cscale' m=1}
C {lab_pin.sym} 0 270 0 0 {name=l_Cg_0_-30 lab=gn}
C {lab_pin.sym} 0 330 0 0 {name=l_Cg_0_30 lab=vss}
T {holds gn against the switching kick through the sink's Cgd (40 mV peaks on 20 kohm without it); clamp settles in 2 ns} -20 342 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 300 0 0 {name=NCp l=42n nfin=5 nf=1}
C {lab_pin.sym} 380 270 0 0 {name=l_NCp_20_-30 lab=tr}
C {lab_pin.sym} 340 300 0 1 {name=l_NCp_-20_0 lab=vbp}
C {lab_pin.sym} 380 330 0 0 {name=l_NCp_20_30 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l_NCp_20_0 lab=vdd}
T {5/24 of the source at full Vsd (the density of the source): about 8.5 uA at mid range, so the clamp trips at about 1.2x drive} 340 342 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 300 0 0 {name=NCn l=42n nfin=2 nf=1}
C {lab_pin.sym} 740 270 0 0 {name=l_NCn_20_-30 lab=tr}
C {lab_pin.sym} 700 300 0 1 {name=l_NCn_-20_0 lab=ibn}
C {lab_pin.sym} 740 330 0 0 {name=l_NCn_20_30 lab=vss}
C {lab_pin.sym} 740 300 0 0 {name=l_NCn_20_0 lab=vss}
T {10 uA threshold: tr rises once the source copy exceeds it (a later trip, 7:3 fins, left 2.8% mismatch at ff)} 700 342 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 300 0 0 {name=NCs l=42n nfin=1 nf=1}
C {lab_pin.sym} 1100 270 0 0 {name=l_NCs_20_-30 lab=gn}
C {lab_pin.sym} 1060 300 0 1 {name=l_NCs_-20_0 lab=tr}
C {lab_pin.sym} 1100 330 0 0 {name=l_NCs_20_30 lab=cs}
C {lab_pin.sym} 1100 300 0 0 {name=l_NCs_20_0 lab=vss}
T {draws on gn through Rg as tr rises (only near the top of vctrl)} 1060 342 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 300 0 0 {name=NCs2 l=42n nfin=1 nf=1}
C {lab_pin.sym} 1460 270 0 0 {name=l_NCs2_20_-30 lab=cs}
C {lab_pin.sym} 1420 300 0 1 {name=l_NCs2_-20_0 lab=tr}
C {lab_pin.sym} 1460 330 0 0 {name=l_NCs2_20_30 lab=vss}
C {lab_pin.sym} 1460 300 0 0 {name=l_NCs2_20_0 lab=vss}
T {stacked: cuts the subthreshold draw at 125 C before the clamp is due (one device cost 3% of Icp at ss)} 1420 342 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 300 0 0 {name=Nsn l=42n nfin=4 nf=2}
C {lab_pin.sym} 1820 270 0 0 {name=l_Nsn_20_-30 lab=ns}
C {lab_pin.sym} 1780 300 0 1 {name=l_Nsn_-20_0 lab=gn}
C {lab_pin.sym} 1820 330 0 0 {name=l_Nsn_20_30 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l_Nsn_20_0 lab=vss}
T {sink: N=2 x the 20 uA reference = Icp 40 uA (g = Icp*KD*1.2/Cloop = 0.066 at the measured KD 547 ps/V, tt band 2: about 26 MHz); l=42n like the reference for ratio and output resistance} 1780 342 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 480 0 0 {name=Nsp l=42n nfin=12 nf=2}
C {lab_pin.sym} 20 450 0 0 {name=l_Nsp_20_-30 lab=ps}
C {lab_pin.sym} -20 480 0 1 {name=l_Nsp_-20_0 lab=vbp}
C {lab_pin.sym} 20 510 0 0 {name=l_Nsp_20_30 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l_Nsp_20_0 lab=vdd}
T {source: gate set by the replica loop so Iup = Idn; 24 fins at 40 uA (1.7 uA/fin, as 48 fins at 80 uA) leave Vsd,sat under 80 mV at vctrl 0.48 V, ss} -20 522 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 480 0 0 {name=Ndn l=21n nfin=4 nf=2}
C {lab_pin.sym} 380 450 0 0 {name=l_Ndn_20_-30 lab=vctrl}
C {lab_pin.sym} 340 480 0 1 {name=l_Ndn_-20_0 lab=dn}
C {lab_pin.sym} 380 510 0 0 {name=l_Ndn_20_30 lab=ns}
C {lab_pin.sym} 380 480 0 0 {name=l_Ndn_20_0 lab=vss}
T {dn steers the sink to vctrl; 8 fins at 40 uA (the density of 16 fins at 80 uA): small drop at vctrl=0.25 V (ss), a cascode near the top} 340 522 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 480 0 0 {name=Ndd l=21n nfin=4 nf=2}
C {lab_pin.sym} 740 450 0 0 {name=l_Ndd_20_-30 lab=vd}
C {lab_pin.sym} 700 480 0 1 {name=l_Ndd_-20_0 lab=dnb}
C {lab_pin.sym} 740 510 0 0 {name=l_Ndd_20_30 lab=ns}
C {lab_pin.sym} 740 480 0 0 {name=l_Ndd_20_0 lab=vss}
T {complement: sink to the dummy node, equal size so ns stays put} 700 522 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 480 0 0 {name=Nup l=21n nfin=4 nf=2}
C {lab_pin.sym} 1100 450 0 0 {name=l_Nup_20_-30 lab=vctrl}
C {lab_pin.sym} 1060 480 0 1 {name=l_Nup_-20_0 lab=upb}
C {lab_pin.sym} 1100 510 0 0 {name=l_Nup_20_30 lab=ps}
C {lab_pin.sym} 1100 480 0 0 {name=l_Nup_20_0 lab=vdd}
T {up steers the source to vctrl; 8 fins at 40 uA (the density of 16 fins at 80 uA, where 8 fins dropped 0.14 V at vctrl 0.45 V, ss)} 1060 522 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 480 0 0 {name=Nud l=21n nfin=4 nf=2}
C {lab_pin.sym} 1460 450 0 0 {name=l_Nud_20_-30 lab=vd}
C {lab_pin.sym} 1420 480 0 1 {name=l_Nud_-20_0 lab=up}
C {lab_pin.sym} 1460 510 0 0 {name=l_Nud_20_30 lab=ps}
C {lab_pin.sym} 1460 480 0 0 {name=l_Nud_20_0 lab=vdd}
T {complement: source to the dummy node} 1420 522 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 480 0 0 {name=Nsnr l=42n nfin=2 nf=1}
C {lab_pin.sym} 1820 450 0 0 {name=l_Nsnr_20_-30 lab=nr}
C {lab_pin.sym} 1780 480 0 1 {name=l_Nsnr_-20_0 lab=gn}
C {lab_pin.sym} 1820 510 0 0 {name=l_Nsnr_20_30 lab=vss}
C {lab_pin.sym} 1820 480 0 0 {name=l_Nsnr_20_0 lab=vss}
T {replica sink, 10 uA} 1780 522 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 660 0 0 {name=Ndnr l=21n nfin=2 nf=1}
C {lab_pin.sym} 20 630 0 0 {name=l_Ndnr_20_-30 lab=vrep}
C {lab_pin.sym} -20 660 0 1 {name=l_Ndnr_-20_0 lab=vdd}
C {lab_pin.sym} 20 690 0 0 {name=l_Ndnr_20_30 lab=nr}
C {lab_pin.sym} 20 660 0 0 {name=l_Ndnr_20_0 lab=vss}
T {replica of an on dn switch} -20 702 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 660 0 0 {name=Nupr l=21n nfin=2 nf=1}
C {lab_pin.sym} 380 630 0 0 {name=l_Nupr_20_-30 lab=vrep}
C {lab_pin.sym} 340 660 0 1 {name=l_Nupr_-20_0 lab=vss}
C {lab_pin.sym} 380 690 0 0 {name=l_Nupr_20_30 lab=pr}
C {lab_pin.sym} 380 660 0 0 {name=l_Nupr_20_0 lab=vdd}
T {replica of an on up switch} 340 702 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 660 0 0 {name=Nspr l=42n nfin=6 nf=1}
C {lab_pin.sym} 740 630 0 0 {name=l_Nspr_20_-30 lab=pr}
C {lab_pin.sym} 700 660 0 1 {name=l_Nspr_-20_0 lab=vbp}
C {lab_pin.sym} 740 690 0 0 {name=l_Nspr_20_30 lab=vdd}
C {lab_pin.sym} 740 660 0 0 {name=l_Nspr_20_0 lab=vdd}
T {replica source; its drain meets the sink at vrep} 700 702 0 0 0.18 0.18 {}
C {capa.sym} 1080 660 0 0 {name=Cc value='50f*cscale' m=1}
C {lab_pin.sym} 1080 630 0 0 {name=l_Cc_0_-30 lab=vbp}
C {lab_pin.sym} 1080 690 0 0 {name=l_Cc_0_30 lab=vrep}
T {Miller compensation across the replica source (two-stage loop: amp, then Nspr)} 1060 702 0 0 0.18 0.18 {}
C {capa.sym} 1440 660 0 0 {name=Cbp value='20f*cscale' m=1}
C {lab_pin.sym} 1440 630 0 0 {name=l_Cbp_0_-30 lab=vbp}
C {lab_pin.sym} 1440 690 0 0 {name=l_Cbp_0_30 lab=vdd}
T {holds Vsg of the sources against supply steps and switching kick-back} 1420 702 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 660 0 0 {name=NAnt l=42n nfin=1 nf=1}
C {lab_pin.sym} 1820 630 0 0 {name=l_NAnt_20_-30 lab=atn}
C {lab_pin.sym} 1780 660 0 1 {name=l_NAnt_-20_0 lab=ibn}
C {lab_pin.sym} 1820 690 0 0 {name=l_NAnt_20_30 lab=vss}
C {lab_pin.sym} 1820 660 0 0 {name=l_NAnt_20_0 lab=vss}
T {NMOS-pair tail, 5 uA (1/4 of the reference)} 1780 702 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 840 0 0 {name=NAn1 l=42n nfin=4 nf=1}
C {lab_pin.sym} 20 810 0 0 {name=l_NAn1_20_-30 lab=aa}
C {lab_pin.sym} -20 840 0 1 {name=l_NAn1_-20_0 lab=vrep}
C {lab_pin.sym} 20 870 0 0 {name=l_NAn1_20_30 lab=atn}
C {lab_pin.sym} 20 840 0 0 {name=l_NAn1_20_0 lab=vss}
T {NMOS pair in weak inversion: Vgs about 0.22 V, so it works down to vin of about 0.3 V} -20 882 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 840 0 0 {name=NAn2 l=42n nfin=4 nf=1}
C {lab_pin.sym} 380 810 0 0 {name=l_NAn2_20_-30 lab=vbp}
C {lab_pin.sym} 340 840 0 1 {name=l_NAn2_-20_0 lab=vctrl}
C {lab_pin.sym} 380 870 0 0 {name=l_NAn2_20_30 lab=atn}
C {lab_pin.sym} 380 840 0 0 {name=l_NAn2_20_0 lab=vss}
T {NMOS pair, inverting input} 340 882 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 840 0 0 {name=NAp3 l=42n nfin=1 nf=1}
C {lab_pin.sym} 740 810 0 0 {name=l_NAp3_20_-30 lab=aa}
C {lab_pin.sym} 700 840 0 1 {name=l_NAp3_-20_0 lab=aa}
C {lab_pin.sym} 740 870 0 0 {name=l_NAp3_20_30 lab=vdd}
C {lab_pin.sym} 740 840 0 0 {name=l_NAp3_20_0 lab=vdd}
T {PMOS mirror load (diode side)} 700 882 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 840 0 0 {name=NAp4 l=42n nfin=1 nf=1}
C {lab_pin.sym} 1100 810 0 0 {name=l_NAp4_20_-30 lab=vbp}
C {lab_pin.sym} 1060 840 0 1 {name=l_NAp4_-20_0 lab=aa}
C {lab_pin.sym} 1100 870 0 0 {name=l_NAp4_20_30 lab=vdd}
C {lab_pin.sym} 1100 840 0 0 {name=l_NAp4_20_0 lab=vdd}
T {PMOS mirror load (output side)} 1060 882 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 840 0 0 {name=NApt l=42n nfin=1 nf=1}
C {lab_pin.sym} 1460 810 0 0 {name=l_NApt_20_-30 lab=atp}
C {lab_pin.sym} 1420 840 0 1 {name=l_NApt_-20_0 lab=pb}
C {lab_pin.sym} 1460 870 0 0 {name=l_NApt_20_30 lab=vdd}
C {lab_pin.sym} 1460 840 0 0 {name=l_NApt_20_0 lab=vdd}
T {PMOS-pair tail, 5 uA} 1420 882 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 840 0 0 {name=NAp5 l=42n nfin=4 nf=1}
C {lab_pin.sym} 1820 810 0 0 {name=l_NAp5_20_-30 lab=ab}
C {lab_pin.sym} 1780 840 0 1 {name=l_NAp5_-20_0 lab=vrep}
C {lab_pin.sym} 1820 870 0 0 {name=l_NAp5_20_30 lab=atp}
C {lab_pin.sym} 1820 840 0 0 {name=l_NAp5_20_0 lab=vdd}
T {PMOS pair in weak inversion: covers vin up to about 0.4 V} 1780 882 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 1020 0 0 {name=NAp6 l=42n nfin=4 nf=1}
C {lab_pin.sym} 20 990 0 0 {name=l_NAp6_20_-30 lab=vbp}
C {lab_pin.sym} -20 1020 0 1 {name=l_NAp6_-20_0 lab=vctrl}
C {lab_pin.sym} 20 1050 0 0 {name=l_NAp6_20_30 lab=atp}
C {lab_pin.sym} 20 1020 0 0 {name=l_NAp6_20_0 lab=vdd}
T {PMOS pair, inverting input} -20 1062 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 1020 0 0 {name=NAn7 l=42n nfin=1 nf=1}
C {lab_pin.sym} 380 990 0 0 {name=l_NAn7_20_-30 lab=ab}
C {lab_pin.sym} 340 1020 0 1 {name=l_NAn7_-20_0 lab=ab}
C {lab_pin.sym} 380 1050 0 0 {name=l_NAn7_20_30 lab=vss}
C {lab_pin.sym} 380 1020 0 0 {name=l_NAn7_20_0 lab=vss}
T {NMOS mirror load (diode side)} 340 1062 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 1020 0 0 {name=NAn8 l=42n nfin=1 nf=1}
C {lab_pin.sym} 740 990 0 0 {name=l_NAn8_20_-30 lab=vbp}
C {lab_pin.sym} 700 1020 0 1 {name=l_NAn8_-20_0 lab=ab}
C {lab_pin.sym} 740 1050 0 0 {name=l_NAn8_20_30 lab=vss}
C {lab_pin.sym} 740 1020 0 0 {name=l_NAn8_20_0 lab=vss}
T {NMOS mirror load (output side)} 700 1062 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1080 1020 0 0 {name=NFnt l=42n nfin=1 nf=1}
C {lab_pin.sym} 1100 990 0 0 {name=l_NFnt_20_-30 lab=ftn}
C {lab_pin.sym} 1060 1020 0 1 {name=l_NFnt_-20_0 lab=ibn}
C {lab_pin.sym} 1100 1050 0 0 {name=l_NFnt_20_30 lab=vss}
C {lab_pin.sym} 1100 1020 0 0 {name=l_NFnt_20_0 lab=vss}
T {NMOS-pair tail, 5 uA} 1060 1062 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 1020 0 0 {name=NFn1 l=42n nfin=4 nf=1}
C {lab_pin.sym} 1460 990 0 0 {name=l_NFn1_20_-30 lab=fa}
C {lab_pin.sym} 1420 1020 0 1 {name=l_NFn1_-20_0 lab=vctrl}
C {lab_pin.sym} 1460 1050 0 0 {name=l_NFn1_20_30 lab=ftn}
C {lab_pin.sym} 1460 1020 0 0 {name=l_NFn1_20_0 lab=vss}
T {NMOS pair, weak inversion} 1420 1062 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 1020 0 0 {name=NFn2 l=42n nfin=4 nf=1}
C {lab_pin.sym} 1820 990 0 0 {name=l_NFn2_20_-30 lab=vd}
C {lab_pin.sym} 1780 1020 0 1 {name=l_NFn2_-20_0 lab=vd}
C {lab_pin.sym} 1820 1050 0 0 {name=l_NFn2_20_30 lab=ftn}
C {lab_pin.sym} 1820 1020 0 0 {name=l_NFn2_20_0 lab=vss}
T {NMOS pair, inverting input is the output} 1780 1062 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 1200 0 0 {name=NFp3 l=42n nfin=1 nf=1}
C {lab_pin.sym} 20 1170 0 0 {name=l_NFp3_20_-30 lab=fa}
C {lab_pin.sym} -20 1200 0 1 {name=l_NFp3_-20_0 lab=fa}
C {lab_pin.sym} 20 1230 0 0 {name=l_NFp3_20_30 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l_NFp3_20_0 lab=vdd}
T {PMOS mirror load} -20 1242 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 360 1200 0 0 {name=NFp4 l=42n nfin=1 nf=1}
C {lab_pin.sym} 380 1170 0 0 {name=l_NFp4_20_-30 lab=vd}
C {lab_pin.sym} 340 1200 0 1 {name=l_NFp4_-20_0 lab=fa}
C {lab_pin.sym} 380 1230 0 0 {name=l_NFp4_20_30 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l_NFp4_20_0 lab=vdd}
T {PMOS mirror load, output side} 340 1242 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 1200 0 0 {name=NFpt l=42n nfin=1 nf=1}
C {lab_pin.sym} 740 1170 0 0 {name=l_NFpt_20_-30 lab=ftp}
C {lab_pin.sym} 700 1200 0 1 {name=l_NFpt_-20_0 lab=pb}
C {lab_pin.sym} 740 1230 0 0 {name=l_NFpt_20_30 lab=vdd}
C {lab_pin.sym} 740 1200 0 0 {name=l_NFpt_20_0 lab=vdd}
T {PMOS-pair tail, 5 uA} 700 1242 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 1200 0 0 {name=NFp5 l=42n nfin=4 nf=1}
C {lab_pin.sym} 1100 1170 0 0 {name=l_NFp5_20_-30 lab=fb}
C {lab_pin.sym} 1060 1200 0 1 {name=l_NFp5_-20_0 lab=vctrl}
C {lab_pin.sym} 1100 1230 0 0 {name=l_NFp5_20_30 lab=ftp}
C {lab_pin.sym} 1100 1200 0 0 {name=l_NFp5_20_0 lab=vdd}
T {PMOS pair, weak inversion} 1060 1242 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 1200 0 0 {name=NFp6 l=42n nfin=4 nf=1}
C {lab_pin.sym} 1460 1170 0 0 {name=l_NFp6_20_-30 lab=vd}
C {lab_pin.sym} 1420 1200 0 1 {name=l_NFp6_-20_0 lab=vd}
C {lab_pin.sym} 1460 1230 0 0 {name=l_NFp6_20_30 lab=ftp}
C {lab_pin.sym} 1460 1200 0 0 {name=l_NFp6_20_0 lab=vdd}
T {PMOS pair, inverting input is the output} 1420 1242 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 1200 0 0 {name=NFn7 l=42n nfin=1 nf=1}
C {lab_pin.sym} 1820 1170 0 0 {name=l_NFn7_20_-30 lab=fb}
C {lab_pin.sym} 1780 1200 0 1 {name=l_NFn7_-20_0 lab=fb}
C {lab_pin.sym} 1820 1230 0 0 {name=l_NFn7_20_30 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=l_NFn7_20_0 lab=vss}
T {NMOS mirror load} 1780 1242 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 0 1380 0 0 {name=NFn8 l=42n nfin=1 nf=1}
C {lab_pin.sym} 20 1350 0 0 {name=l_NFn8_20_-30 lab=vd}
C {lab_pin.sym} -20 1380 0 1 {name=l_NFn8_-20_0 lab=fb}
C {lab_pin.sym} 20 1410 0 0 {name=l_NFn8_20_30 lab=vss}
C {lab_pin.sym} 20 1380 0 0 {name=l_NFn8_20_0 lab=vss}
T {NMOS mirror load, output side} -20 1422 0 0 0.18 0.18 {}
C {capa.sym} 360 1380 0 0 {name=Cd value='100f*cscale' m=1}
C {lab_pin.sym} 360 1350 0 0 {name=l_Cd_0_-30 lab=vd}
C {lab_pin.sym} 360 1410 0 0 {name=l_Cd_0_30 lab=vss}
T {dummy-node reservoir: a 40 uA x 20 ps steering imbalance moves vd by 8 mV; sets the follower's dominant pole} 340 1422 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 1380 0 0 {name=NBn l=42n nfin=1 nf=1}
C {lab_pin.sym} 740 1350 0 0 {name=l_NBn_20_-30 lab=pb}
C {lab_pin.sym} 700 1380 0 1 {name=l_NBn_-20_0 lab=ibn}
C {lab_pin.sym} 740 1410 0 0 {name=l_NBn_20_30 lab=vss}
C {lab_pin.sym} 740 1380 0 0 {name=l_NBn_20_0 lab=vss}
T {5 uA from the reference} 700 1422 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 1380 0 0 {name=NBp l=42n nfin=1 nf=1}
C {lab_pin.sym} 1100 1350 0 0 {name=l_NBp_20_-30 lab=pb}
C {lab_pin.sym} 1060 1380 0 1 {name=l_NBp_-20_0 lab=pb}
C {lab_pin.sym} 1100 1410 0 0 {name=l_NBp_20_30 lab=vdd}
C {lab_pin.sym} 1100 1380 0 0 {name=l_NBp_20_0 lab=vdd}
T {PMOS diode; the tails mirror it 1:1} 1060 1422 0 0 0.18 0.18 {}
C {capa.sym} 1440 1380 0 0 {name=Cloop value='0.4p*cscale' m=1}
C {lab_pin.sym} 1440 1350 0 0 {name=l_Cloop_0_-30 lab=vctrl}
C {lab_pin.sym} 1440 1410 0 0 {name=l_Cloop_0_30 lab=vss}
T {per-cycle loop gain g = Icp*KD/Cloop = 0.063 with 80 uA, 300 ps/V} 1420 1422 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1800 1380 0 0 {name=NIfn l=21n nfin=1 nf=1}
C {lab_pin.sym} 1820 1350 0 0 {name=l_NIfn_20_-30 lab=ffb}
C {lab_pin.sym} 1780 1380 0 1 {name=l_NIfn_-20_0 lab=ffast}
C {lab_pin.sym} 1820 1410 0 0 {name=l_NIfn_20_30 lab=vss}
C {lab_pin.sym} 1820 1380 0 0 {name=l_NIfn_20_0 lab=vss}
T {ffast inverter} 1780 1422 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 0 1560 0 0 {name=NIfp l=21n nfin=1 nf=1}
C {lab_pin.sym} 20 1530 0 0 {name=l_NIfp_20_-30 lab=ffb}
C {lab_pin.sym} -20 1560 0 1 {name=l_NIfp_-20_0 lab=ffast}
C {lab_pin.sym} 20 1590 0 0 {name=l_NIfp_20_30 lab=vdd}
C {lab_pin.sym} 20 1560 0 0 {name=l_NIfp_20_0 lab=vdd}
T {ffast inverter} -20 1602 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 360 1560 0 0 {name=NIsn l=21n nfin=1 nf=1}
C {lab_pin.sym} 380 1530 0 0 {name=l_NIsn_20_-30 lab=fsb}
C {lab_pin.sym} 340 1560 0 1 {name=l_NIsn_-20_0 lab=fslow}
C {lab_pin.sym} 380 1590 0 0 {name=l_NIsn_20_30 lab=vss}
C {lab_pin.sym} 380 1560 0 0 {name=l_NIsn_20_0 lab=vss}
T {fslow inverter} 340 1602 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 720 1560 0 0 {name=NIsp l=21n nfin=1 nf=1}
C {lab_pin.sym} 740 1530 0 0 {name=l_NIsp_20_-30 lab=fsb}
C {lab_pin.sym} 700 1560 0 1 {name=l_NIsp_-20_0 lab=fslow}
C {lab_pin.sym} 740 1590 0 0 {name=l_NIsp_20_30 lab=vdd}
C {lab_pin.sym} 740 1560 0 0 {name=l_NIsp_20_0 lab=vdd}
T {fslow inverter} 700 1602 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 1560 0 0 {name=NHf l=21n nfin=4 nf=16}
C {lab_pin.sym} 1100 1530 0 0 {name=l_NHf_20_-30 lab=dtop}
C {lab_pin.sym} 1060 1560 0 1 {name=l_NHf_-20_0 lab=ffb}
C {lab_pin.sym} 1100 1590 0 0 {name=l_NHf_20_30 lab=vdd}
C {lab_pin.sym} 1100 1560 0 0 {name=l_NHf_20_0 lab=vdd}
T {divider header while forcing fast: 64 fins, about 120 ohm (3% of the divider), so the ratio holds over corners} 1060 1602 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1440 1560 0 0 {name=NHs l=21n nfin=4 nf=16}
C {lab_pin.sym} 1460 1530 0 0 {name=l_NHs_20_-30 lab=dtop}
C {lab_pin.sym} 1420 1560 0 1 {name=l_NHs_-20_0 lab=fsb}
C {lab_pin.sym} 1460 1590 0 0 {name=l_NHs_20_30 lab=vdd}
C {lab_pin.sym} 1460 1560 0 0 {name=l_NHs_20_0 lab=vdd}
T {divider header while forcing slow} 1420 1602 0 0 0.18 0.18 {}
C {res.sym} 1800 1560 0 0 {name=R1 value='1.48k*rscale' m=1}
C {lab_pin.sym} 1800 1530 0 0 {name=l_R1_0_-30 lab=dtop}
C {lab_pin.sym} 1800 1590 0 0 {name=l_R1_0_30 lab=vfast}
T {divider: Thevenin about 1 kohm at each tap, 0.16 mA only while forcing} 1780 1602 0 0 0.18 0.18 {}
C {res.sym} 0 1740 0 0 {name=R2 value='1.1k*rscale' m=1}
C {lab_pin.sym} 0 1710 0 0 {name=l_R2_0_-30 lab=vfast}
C {lab_pin.sym} 0 1770 0 0 {name=l_R2_0_30 lab=vslow}
T {V_fast - V_slow = 0.18 V at 0.7 V} -20 1782 0 0 0.18 0.18 {}
C {res.sym} 360 1740 0 0 {name=R3 value='1.6k*rscale' m=1}
C {lab_pin.sym} 360 1710 0 0 {name=l_R3_0_-30 lab=vslow}
C {lab_pin.sym} 360 1770 0 0 {name=l_R3_0_30 lab=vss}
T {V_slow about 0.26 V} 340 1782 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 720 1740 0 0 {name=NTfn l=21n nfin=4 nf=2}
C {lab_pin.sym} 740 1710 0 0 {name=l_NTfn_20_-30 lab=vctrl}
C {lab_pin.sym} 700 1740 0 1 {name=l_NTfn_-20_0 lab=ffast}
C {lab_pin.sym} 740 1770 0 0 {name=l_NTfn_20_30 lab=vfast}
C {lab_pin.sym} 740 1740 0 0 {name=l_NTfn_20_0 lab=vss}
T {TG to V_fast: with the divider, tau about 0.8 ns on 0.46 pF} 700 1782 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1080 1740 0 0 {name=NTfp l=21n nfin=4 nf=2}
C {lab_pin.sym} 1100 1710 0 0 {name=l_NTfp_20_-30 lab=vctrl}
C {lab_pin.sym} 1060 1740 0 1 {name=l_NTfp_-20_0 lab=ffb}
C {lab_pin.sym} 1100 1770 0 0 {name=l_NTfp_20_30 lab=vfast}
C {lab_pin.sym} 1100 1740 0 0 {name=l_NTfp_20_0 lab=vdd}
T {TG to V_fast, PMOS half (carries it at 0.44 V)} 1060 1782 0 0 0.18 0.18 {}
C {asap7/nfet_lvt.sym} 1440 1740 0 0 {name=NTsn l=21n nfin=4 nf=2}
C {lab_pin.sym} 1460 1710 0 0 {name=l_NTsn_20_-30 lab=vctrl}
C {lab_pin.sym} 1420 1740 0 1 {name=l_NTsn_-20_0 lab=fslow}
C {lab_pin.sym} 1460 1770 0 0 {name=l_NTsn_20_30 lab=vslow}
C {lab_pin.sym} 1460 1740 0 0 {name=l_NTsn_20_0 lab=vss}
T {TG to V_slow, NMOS half (carries it at 0.26 V)} 1420 1782 0 0 0.18 0.18 {}
C {asap7/pfet_lvt.sym} 1800 1740 0 0 {name=NTsp l=21n nfin=4 nf=2}
C {lab_pin.sym} 1820 1710 0 0 {name=l_NTsp_20_-30 lab=vctrl}
C {lab_pin.sym} 1780 1740 0 1 {name=l_NTsp_-20_0 lab=fsb}
C {lab_pin.sym} 1820 1770 0 0 {name=l_NTsp_20_30 lab=vslow}
C {lab_pin.sym} 1820 1740 0 0 {name=l_NTsp_20_0 lab=vdd}
T {TG to V_slow, PMOS half} 1780 1782 0 0 0.18 0.18 {}
