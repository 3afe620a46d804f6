* rx bench: the specification's forwarded clock (two ideal sources, 0.3 V pp each around vdd/2, antiphase,
* 50% duty, 30 ps edges 0-100%) into the receiver at fin, 2.0 GHz and 3.0 GHz; ck loaded with 3 fF x cscale
* (the line's input dummy stage and the divider's first TSPC stage) plus cwire.
* Prints delay from the differential crossing to ck at vdd/2, ck duty, ck 20-80% edges, power, and the
* supply sensitivity of the delay (a fourth copy at fin on vdd + 10 mV, same inputs, its ck read at its own
* vdd/2: the next stage shares that supply).

.param per='1/fin'
.param vcm='vdd/2'
.param sw=0.15
.param tedge=30p
.param vdd2='vdd+10m'
.csparam vh='vdd/2'
.csparam vhs='vdd2/2'
.csparam v20='0.2*vdd'
.csparam v80='0.8*vdd'
.csparam vddc='vdd'
.csparam per='1/fin'
.csparam per2=500p
.csparam per3='1/3e9'

* one supply per copy, so each current is that copy's power
Vdd vdd 0 {vdd}
V20 vdd20 0 {vdd}
V30 vdd30 0 {vdd}
Vdds vdds 0 {vdd2}

* inputs: pulse width 'T/2 - tedge' gives 50% duty at the mid crossings
Vp ckp 0 PULSE('vcm-sw' 'vcm+sw' 100p {tedge} {tedge} 'per/2-tedge' {per})
Vn ckn 0 PULSE('vcm+sw' 'vcm-sw' 100p {tedge} {tedge} 'per/2-tedge' {per})
Vp20 ckp20 0 PULSE('vcm-sw' 'vcm+sw' 100p {tedge} {tedge} '250p-tedge' 500p)
Vn20 ckn20 0 PULSE('vcm+sw' 'vcm-sw' 100p {tedge} {tedge} '250p-tedge' 500p)
Vp30 ckp30 0 PULSE('vcm-sw' 'vcm+sw' 100p {tedge} {tedge} '0.5/3e9-tedge' '1/3e9')
Vn30 ckn30 0 PULSE('vcm+sw' 'vcm-sw' 100p {tedge} {tedge} '0.5/3e9-tedge' '1/3e9')

X1 ckp ckn ck vdd 0 rx
X20 ckp20 ckn20 ck20 vdd20 0 rx
X30 ckp30 ckn30 ck30 vdd30 0 rx
Xs ckp ckn cks vdds 0 rx
Cl ck 0 '3f*cscale'
Cw ck 0 {cwire}
Cl20 ck20 0 '3f*cscale'
Cw20 ck20 0 {cwire}
Cl30 ck30 0 '3f*cscale'
Cw30 ck30 0 {cwire}
Cls cks 0 '3f*cscale'
Cws cks 0 {cwire}

Ed dif 0 ckp ckn 1
Ed20 dif20 0 ckp20 ckn20 1
Ed30 dif30 0 ckp30 ckn30 1

.option method=trap
.tran 0.25p 3.2n

.control
set num_threads=1
run
* at fin: cycles 4 and 5 (edges after 100 ps + 3 periods)
let t0 = 100p + 3*$&per
let t1 = t0 + 2*$&per
meas tran tdr TRIG v(dif) VAL=0 RISE=5 TARG v(ck) VAL=$&vh RISE=5
meas tran tdf TRIG v(dif) VAL=0 FALL=5 TARG v(ck) VAL=$&vh FALL=5
meas tran thi TRIG v(ck) VAL=$&vh RISE=5 TARG v(ck) VAL=$&vh FALL=5
meas tran trise TRIG v(ck) VAL=$&v20 RISE=5 TARG v(ck) VAL=$&v80 RISE=5
meas tran tfall TRIG v(ck) VAL=$&v80 FALL=5 TARG v(ck) VAL=$&v20 FALL=5
meas tran iav AVG i(Vdd) FROM=$&t0 TO=$&t1
meas tran tdrs TRIG v(dif) VAL=0 RISE=5 TARG v(cks) VAL=$&vhs RISE=5
* at 2.0 GHz and 3.0 GHz
meas tran tdr20 TRIG v(dif20) VAL=0 RISE=4 TARG v(ck20) VAL=$&vh RISE=4
meas tran thi20 TRIG v(ck20) VAL=$&vh RISE=4 TARG v(ck20) VAL=$&vh FALL=4
meas tran iav20 AVG i(V20) FROM=1.6n TO=2.6n
meas tran tdr30 TRIG v(dif30) VAL=0 RISE=6 TARG v(ck30) VAL=$&vh RISE=6
meas tran thi30 TRIG v(ck30) VAL=$&vh RISE=6 TARG v(ck30) VAL=$&vh FALL=6
meas tran iav30 AVG i(V30) FROM=1.6n TO=2.6n

* figures only from measures that succeeded
if length(tdr) > 0
  let f_tdr = 1e12*tdr
  echo rx_delay_rise_ps = $&f_tdr
end
if length(tdf) > 0
  let f_tdf = 1e12*tdf
  echo rx_delay_fall_ps = $&f_tdf
end
if length(thi) > 0
  let f_duty = 100*thi/$&per
  echo rx_duty_pct = $&f_duty
end
if length(trise) > 0
  let f_tr = 1e12*trise
  echo rx_rise_2080_ps = $&f_tr
end
if length(tfall) > 0
  let f_tf = 1e12*tfall
  echo rx_fall_8020_ps = $&f_tf
end
if length(iav) > 0
  let f_p = -1e6*iav*$&vddc
  echo rx_power_uw = $&f_p
end
if length(tdrs) > 0
  if length(tdr) > 0
    let f_ps = 1e12*(tdrs - tdr)/10
    echo rx_psens_ps_per_mv = $&f_ps
  end
end
if length(tdr20) > 0
  let f_tdr20 = 1e12*tdr20
  echo rx_delay_rise_ps_2g0 = $&f_tdr20
end
if length(thi20) > 0
  let f_duty20 = 100*thi20/500p
  echo rx_duty_pct_2g0 = $&f_duty20
end
if length(iav20) > 0
  let f_p20 = -1e6*iav20*$&vddc
  echo rx_power_uw_2g0 = $&f_p20
end
if length(tdr30) > 0
  let f_tdr30 = 1e12*tdr30
  echo rx_delay_rise_ps_3g0 = $&f_tdr30
end
if length(thi30) > 0
  let f_duty30 = 100*thi30*3e9
  echo rx_duty_pct_3g0 = $&f_duty30
end
if length(iav30) > 0
  let f_p30 = -1e6*iav30*$&vddc
  echo rx_power_uw_3g0 = $&f_p30
end
.endc
.end
