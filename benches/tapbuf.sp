* tapbuf bench: delay (in to out, rising and falling) into the tap load, and input capacitance
* The tap buffer drives 4 fF x cscale (four sel8 gate pairs, one tapff, the detector or its dummy) + cwire.
* Its input is a delay-line node; here it is fed through two inverters of the bench (real edges).
.option method=trap
.csparam vh='vdd/2'
.csparam tper='1/fin'
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 50p 15p 15p '0.5/fin-15p' '1/fin')
* bench drivers: two inverters, the size of a line stage's output (nfin=2)
Nd1n ckb ck 0 0 nmos_lvt l=21n nfin=2 nf=1
Nd1p ckb ck vdd vdd pmos_lvt l=21n nfin=2 nf=1
Nd2n in ckb 0 0 nmos_lvt l=21n nfin=2 nf=1
Nd2p in ckb vdd vdd pmos_lvt l=21n nfin=2 nf=1
Cw_ckb ckb 0 {cwire}
Cw_in in 0 {cwire}
X1 in out vdd 0 tapbuf
Cl out 0 {4f*cscale}
Cw_out out 0 {cwire}
* input capacitance: a second tapbuf driven by an ideal ramp; Cin = charge drawn over the ramp / vdd
vr inr 0 pwl(0 0 100p 0 150p {vdd} 400p {vdd} 450p 0)
X2 inr outr vdd 0 tapbuf
Cl2 outr 0 {4f*cscale}
Cw_outr outr 0 {cwire}
.tran 0.5p 1.2n 0 0.5p
.control
run
let vhh = $&vh
* a failed meas keeps its old value: preset every figure to -1 and print only what was measured
let tr = -1
let tor = -1
let tf = -1
let tof = -1
let qr = 0
let qf = 0
meas tran tr when v(in)=vhh rise=1 td=0.1n
meas tran tor when v(out)=vhh rise=1 td=0.1n
meas tran tf when v(in)=vhh fall=1 td=0.1n
meas tran tof when v(out)=vhh fall=1 td=0.1n
meas tran qr integ i(vr) from=90p to=250p
meas tran qf integ i(vr) from=390p to=550p
if (tr > 0) & (tor > tr)
  let d = (tor - tr)*1e12
  echo "delay_rise_ps = $&d"
end
if (tf > 0) & (tof > tf)
  let d = (tof - tf)*1e12
  echo "delay_fall_ps = $&d"
end
if qr < 0
  let c = -qr/vhh/2*1e15
  echo "cin_rise_ff = $&c"
end
if qf > 0
  let c = qf/vhh/2*1e15
  echo "cin_fall_ff = $&c"
end
.endc
.end
