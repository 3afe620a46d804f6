* obuf bench: lane clock buffer into 20 fF x cscale, input through two inverters (real edges)
* prints obuf delay (rising and falling, in to out at vdd/2), 20-80% edges at out, power at fin

.param per='1/fin'
.csparam vh='vdd/2'
.csparam v20='0.2*vdd'
.csparam v80='0.8*vdd'
.csparam vddc='vdd'
.csparam per='1/fin'

* obuf supply alone, so its current is its power; drivers on their own supply
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vin src 0 PULSE(0 {vdd} 50p 10p 10p '0.5/fin-10p' '1/fin')

* two inverters shape the edge (the DTC's comparator and its predecessor stand-ins)
Nd1 a src 0 0 nmos_lvt l=21n nfin=2 nf=1
Nd2 a src vdrv vdrv pmos_lvt l=21n nfin=3 nf=1
Nd3 in a 0 0 nmos_lvt l=21n nfin=2 nf=1
Nd4 in a vdrv vdrv pmos_lvt l=21n nfin=3 nf=1
Ca a 0 {cwire}
Cin in 0 {cwire}

X1 in out vdd 0 obuf
Cl out 0 '20f*cscale'
Cwo out 0 {cwire}

.option method=trap
.tran 0.25p '6/fin'

.control
set num_threads=1
run
let t0 = 4*$&per
let t1 = 6*$&per
* fourth edges (three cycles of settling), rising and falling; power over cycles 5 and 6
meas tran tdr TRIG v(in) VAL=$&vh RISE=4 TARG v(out) VAL=$&vh RISE=4
meas tran tdf TRIG v(in) VAL=$&vh FALL=4 TARG v(out) VAL=$&vh FALL=4
meas tran trise TRIG v(out) VAL=$&v20 RISE=4 TARG v(out) VAL=$&v80 RISE=4
meas tran tfall TRIG v(out) VAL=$&v80 FALL=4 TARG v(out) VAL=$&v20 FALL=4
meas tran iav AVG i(Vdd) FROM=$&t0 TO=$&t1
* figures only from measures that succeeded
if length(tdr) > 0
  let v_obuf_delay_rise_ps = 1e12*tdr
  echo obuf_delay_rise_ps = $&v_obuf_delay_rise_ps
end
if length(tdf) > 0
  let v_obuf_delay_fall_ps = 1e12*tdf
  echo obuf_delay_fall_ps = $&v_obuf_delay_fall_ps
end
if length(trise) > 0
  let v_obuf_rise_2080_ps = 1e12*trise
  echo obuf_rise_2080_ps = $&v_obuf_rise_2080_ps
end
if length(tfall) > 0
  let v_obuf_fall_8020_ps = 1e12*tfall
  echo obuf_fall_8020_ps = $&v_obuf_fall_8020_ps
end
if length(iav) > 0
  let v_obuf_power_uw = -1e6*iav*$&vddc
  echo obuf_power_uw = $&v_obuf_power_uw
end
.endc
.end
