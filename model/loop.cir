* pohtap behavioural loop: the fitted analog model (model/analog.cir) closed around the logic
* (rtl/*.sv, the wrapper pohtap_ctrl_cosim) through d_cosim (the architecture's section Model).
* pohtap/model.py writes in the run's folder: params.inc (the fits: .param lines of this corner and fin),
* stimulus.inc (reset, the stimulus's error estim, runt and harmonic pulses, vctrl's start), regs.txt
* (register writes, d_source states) and run.inc (the transient); it compiles model/*.va there
* (OpenVAF, loaded from .spiceinit) and builds the logic there with Icarus Verilog (file ctrl).
*
* Every XSPICE delay is set (their default is 1 ns): bridges 1 ps, gates 1 ps, the logic 10 ps,
* analog edges 10 ps.
.include params.inc
.include analog.cir
.include stimulus.inc
* the model's nodes span ps (D, 1 V = 1 ps) and microvolts (vctrl): tight tolerances
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

* ---- logic clock ckl = fin/8 (the divider's output in the product), a digital clock from t = 0
Vckc ckc 0 0
Ackl ckc ckl_d mckl
.model mckl d_osc(cntl_array=[-1 1] freq_array=[{fin/8} {fin/8}] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-12 fall_delay=1e-12)

* ---- analog to the logic: reset, the comparators, the arbiter, pq and the word (threshold vdd/2)
Ain [rstb vhi vlo calq pq tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0]
+ [rstb_d vhi_d vlo_d calq_d pq_d tq7_d tq6_d tq5_d tq4_d tq3_d tq2_d tq1_d tq0_d] madc
.model madc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* ---- register port: writes as digital stimulus (regs.txt: time, we, wdata[7:0], addr[3:0])
Aregs [we_d wd7_d wd6_d wd5_d wd4_d wd3_d wd2_d wd1_d wd0_d a3_d a2_d a1_d a0_d] mregs
.model mregs d_source(input_file="regs.txt")

* ---- the logic: one input vector din[26:0], one output vector dout[41:0], most significant bit first
Actrl [we_d wd7_d wd6_d wd5_d wd4_d wd3_d wd2_d wd1_d wd0_d a3_d a2_d a1_d a0_d vhi_d vlo_d calq_d pq_d
+ tq7_d tq6_d tq5_d tq4_d tq3_d tq2_d tq1_d tq0_d rstb_d ckl_d]
+ [fislow_d fifast_d st3_d st2_d st1_d st0_d rd7_d rd6_d rd5_d rd4_d rd3_d rd2_d rd1_d rd0_d calfail_d harm_d locked_d
+ chop_d calen_d dcal_d t5_d t4_d t3_d t2_d t1_d t0_d ld_d pos7_d pos6_d pos5_d pos4_d pos3_d pos2_d
+ pos1_d pos0_d b2_d b1_d b0_d cpen_d arm_d fslow_d ffast_d] mctrl
* delay: the logic's outputs 10 ps after the ckl edge that sets them (d_cosim's default puts them
* 1000 ps late, two and a half cycles of the line at 2.5 GHz); kept on the card's one line
.model mctrl d_cosim simulation="ivlng" sim_args=["ctrl"] delay=10p

* ---- logic to the analog: settings, and the status for the trace (0 / vdd, 10 ps edges)
Aout [ffast_d fslow_d fifast_d fislow_d arm_d cpen_d b0_d b1_d b2_d t0_d t1_d t2_d t3_d t4_d t5_d dcal_d calen_d chop_d
+ locked_d harm_d calfail_d st0_d st1_d st2_d st3_d rd0_d rd1_d rd2_d rd3_d rd4_d rd5_d rd6_d rd7_d]
+ [ffast fslow fifast fislow arm cp_en b0 b1 b2 t0 t1 t2 t3 t4 t5 dcal cal_en chop locked harmonic cal_fail st0 st1
+ st2 st3 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7] mdac
* the lane's DTC code pos<4:0> to the DTC's decision (model/dtc.va: code 31 with dcal in calibration)
Acode [pos4_d pos3_d pos2_d pos1_d pos0_d] [code4 code3 code2 code1 code0] mdac
.model mdac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=10e-12
+ t_fall=10e-12)

* ---- the detector's pairing k = kh - kr (digital; the Verilog-A stays continuous)
* runt that dies in stage 1 (k = -1, design review F7): set by the stimulus's pulse on node runt,
* cleared while arm is low, so that arm's rising edge starts at k = 0
* harmonic (k = +1): set by the stimulus's pulse on node harm (cleared as the runt's), or by D > T
* when arm rises (the first fb edge then pairs with the second ref edge after it)
Astim [runt harm] [runt_d harm_d0] madc
Adgt [d] [dgt_d] mdgt
.model mdgt adc_bridge(in_low={tper*1e12} in_high={tper*1e12} rise_delay=1e-12 fall_delay=1e-12)
Apu one_d mpu
.model mpu d_pullup
Ainv arm_d armb_d minv
.model minv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
Akr one_d runt_d NULL armb_d kr_d krb_d mdff
Akh1 one_d harm_d0 NULL armb_d kh1_d kh1b_d mdff
Akh2 dgt_d arm_d NULL NULL kh2_d kh2b_d mdff
.model mdff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
Aor [kh1_d kh2_d] kh_d mor
.model mor d_or(rise_delay=1e-12 fall_delay=1e-12)
Ak [kh_d kr_d] [kh kr] mdac

.include run.inc
.end
