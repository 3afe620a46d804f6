* pohtap behavioural model, analog part (the architecture's section Model): the phase-domain line,
* detector and pump on the loop capacitor, the observables the logic reads, and the DTC's calibration
* decision. Included by model/loop.cir (the logic through d_cosim) and model/open.cir (ideal sources
* in the logic's place). Every {name} is a .param line of params.inc, written by pohtap/model.py with
* the fits of this corner and fin (pohtap/fit.py); units in model/*.va.
*
* Nodes driven from outside: the logic's settings ffast fslow fifast fislow arm cp_en b0 b1 b2 t0..t5 dcal chop
* and the lane's DTC code code0..code4 (pos<4:0>) (0 or vdd), the pairing kh kr (0 or vdd), the stimulus's error
* estim (ps), and ks, the line's slowing (a fraction; a warm die). fifast, fislow and ks are held at 0 by 1 Mohm
* where a deck leaves them undriven.
* Nodes out: vctrl (V), d = D (ps), tq0..tq7 pq vlo vhi calq (0 or vdd), fs = DTC full scale (ps).

* line: D(vctrl, band) through the bias's pole
Nline vctrl b0 b1 b2 ks d mline
Rks ks 0 1meg
.model mline pohtap_line vdd={vdd} tau_b={tau_b} vm={line_vm} vlo={line_vlo} vhi={line_vhi}
+ a0_0={a0_0} a1_0={a1_0} a2_0={a2_0} a3_0={a3_0} a0_1={a0_1} a1_1={a1_1} a2_1={a2_1} a3_1={a3_1}
+ a0_2={a0_2} a1_2={a1_2} a2_2={a2_2} a3_2={a3_2} a0_3={a0_3} a1_3={a1_3} a2_3={a2_3} a3_3={a3_3}
+ a0_4={a0_4} a1_4={a1_4} a2_4={a2_4} a3_4={a3_4} a0_5={a0_5} a1_5={a1_5} a2_5={a2_5} a3_5={a3_5}
+ a0_6={a0_6} a1_6={a1_6} a2_6={a2_6} a3_6={a3_6} a0_7={a0_7} a1_7={a1_7} a2_7={a2_7} a3_7={a3_7}

* detector and pump, averaged over a cycle, into the loop capacitor (the cp cell's Cloop x cscale, read by pohtap/fit.py)
Npump vctrl d kh kr estim arm cp_en ffast fslow fifast fislow mpump
Rfif fifast 0 1meg
Rfis fislow 0 1meg
.model mpump pohtap_pump vdd={vdd} tper={tper} kpd={kpd} kpdn={kpdn} eknee={eknee} eoff={eoff}
+ vfast={vfast} vslow={vslow} vifast={vifast} vislow={vislow}
+ rsw={rsw} hv=0.05
+ iu_0={iu_0} iu_1={iu_1} iu_2={iu_2} iu_3={iu_3} iu_4={iu_4} iu_5={iu_5} iu_6={iu_6} iu_7={iu_7}
+ iu_8={iu_8} iu_9={iu_9} iu_10={iu_10} iu_11={iu_11} iu_12={iu_12} iu_13={iu_13} iu_14={iu_14} iu_15={iu_15}
+ id_0={id_0} id_1={id_1} id_2={id_2} id_3={id_3} id_4={id_4} id_5={id_5} id_6={id_6} id_7={id_7}
+ id_8={id_8} id_9={id_9} id_10={id_10} id_11={id_11} id_12={id_12} id_13={id_13} id_14={id_14} id_15={id_15}
Cloop vctrl 0 {cloop}

* observables: the sampled taps' word, pq, and the pump cell's comparators at their fitted trip points
Nobs d vctrl tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 pq vlo vhi mobs
.model mobs pohtap_observe vdd={vdd} tper={tper} tsoff={tsoff} vcl={vtrip_lo} vch={vtrip_hi} pqmode={pqmode}

* DTC full scale against trim and the arbiter's decision in calibration: the lane at code0..code4 with dcal
* against the replica at code 0 (model/dtc.va)
Ndtc t0 t1 t2 t3 t4 t5 code0 code1 code2 code3 code4 dcal chop d calq fs mdtc
.model mdtc pohtap_dtc vdd={vdd} c0={dtc_c0} c1={dtc_c1} c2={dtc_c2} lsb_scale={dtc_lsb_scale}
+ oarb={oarb}
