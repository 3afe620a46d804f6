* Behavioural stand-ins of pohtap's clocked leaves (XSPICE digital with explicit delays;
* known-here: XSPICE's defaults are 1 ns). Same names and ports as the cells.

.model ab adc_bridge(in_low=0.34 in_high=0.36 rise_delay=0.1p fall_delay=0.1p)
.model da dac_bridge(out_low=0 out_high=0.7 t_rise=8p t_fall=8p)
.model dff_s d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p)
.model and_s d_and(rise_delay=10p fall_delay=10p)
.model inv_s d_inverter(rise_delay=1p fall_delay=1p)
.model one_s d_pullup(load=0)
.model zero_s d_pulldown(load=0)

* tristate detector with its start-up guard (arm sampled on ref) and a 10 ps reset delay
.subckt pfd ref fb arm up upb dn dnb vdd vss
Aad [ref fb arm] [dref dfb darm] ab
Ahi hi one_s
Alo lo zero_s
Aarm darm dref lo lo armed narmed dff_s
Arst [uq dq] rst and_s
Aor [rst narmed] rr or_s
.model or_s d_or(rise_delay=1p fall_delay=1p)
Au hi dref lo rr uq uqb dff_s
Ad hi dfb lo rr dq dqb dff_s
Ada [uq uqb dq dqb] [up upb dn dnb] da
.ends

* sampling flop
.subckt tapff d clk q vdd vss
Aad [d clk] [dd dclk] ab
Alo lo zero_s
Aff dd dclk lo lo dq dqb dff_s
Ada [dq] [q] da
.ends

* divide by 8: three toggling flops, rstb low holds ck8 low
.subckt div8 ck rstb ck8 vdd vss
Aad [ck rstb] [dck drstb] ab
Alo lo zero_s
Ainv drstb rst inv_s
A1 q1b dck lo rst q1 q1b dff_s
A2 q2b q1b lo rst q2 q2b dff_s
A3 q3b q2b lo rst q3 q3b dff_s
Ada [q3] [ck8] da
.ends
