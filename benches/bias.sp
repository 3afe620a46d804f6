* bias bench: vbn, vbp and the line's starve current over vctrl; ibn and the current a pump mirror takes from it; bias power;
* the pump reference's supply sensitivity (the mirror's current at vdd -5% and +5%, vctrl 0.35 V)
.option method=trap
.csparam vh='vdd/2'
.csparam vddv='vdd'
vdd vdd 0 {vdd}
vctl vctrl 0 0.35
vddb vddb 0 {vdd}
X1 vctrl ibn vbn vbp vddb 0 bias
* the pump's mirror of ibn (nfin=4 l=42n, drain held at vdd/2)
Nmi dmi ibn 0 0 nmos_lvt l=42n nfin=4 nf=1
vmi dmi 0 {vdd/2}
* one line half-stage per side with its switch on and its drain at vdd/2: the starve current the line gets
Nsn dn vdds sn 0 nmos_lvt l=21n nfin=8 nf=1
Nsn1 sn vbn tn 0 nmos_lvt l=42n nfin=20 nf=1
Nsn2 tn vbn 0 0 nmos_lvt l=42n nfin=20 nf=1
vdn dn 0 {vdd/2}
Nsp dp 0 sp vdd pmos_lvt l=21n nfin=8 nf=1
Nsp1 sp vbp tp vdd pmos_lvt l=42n nfin=30 nf=1
Nsp2 tp vbp vdds vdd pmos_lvt l=42n nfin=30 nf=1
vdp dp 0 {vdd/2}
vdds vdds 0 {vdd}
.dc vctl 0.25 0.45 0.1
.control
run
let k = 0
let vc = v(vctrl)
let vn = v(vbn)
let vp = v(vbp)
let vi = v(ibn)
let ib = -i(vmi)*1e6
let in = -i(vdn)*1e6
let ip = i(vdp)*1e6
let pw = -i(vddb)*$&vddv*1e6
let nm = length(vc)
if nm = 3
  let t = vn[0]
  echo "vbn_v25_v = $&t"
  let t = vn[1]
  echo "vbn_v35_v = $&t"
  let t = vn[2]
  echo "vbn_v45_v = $&t"
  let t = vp[0]
  echo "vbp_v25_v = $&t"
  let t = vp[1]
  echo "vbp_v35_v = $&t"
  let t = vp[2]
  echo "vbp_v45_v = $&t"
  let t = in[0]
  echo "istarve_n_v25_ua = $&t"
  let t = in[1]
  echo "istarve_n_v35_ua = $&t"
  let t = in[2]
  echo "istarve_n_v45_ua = $&t"
  let t = ip[0]
  echo "istarve_p_v25_ua = $&t"
  let t = ip[1]
  echo "istarve_p_v35_ua = $&t"
  let t = ip[2]
  echo "istarve_p_v45_ua = $&t"
  let t = vi[1]
  echo "ibn_v = $&t"
  let t = ib[1]
  echo "ibn_mirror_ua = $&t"
  let t = pw[1]
  echo "bias_power_uw = $&t"
end
alter vctl 0.35
let vlo = 0.95*$&vddv
let vhi = 1.05*$&vddv
let vst = 0.05*$&vddv
dc vddb $&vlo $&vhi $&vst
let ibs = -i(vmi)*1e6
if length(ibs) = 3
  let t = ibs[0]
  echo "ibn_mirror_vdd_m5pct_ua = $&t"
  let t = ibs[2]
  echo "ibn_mirror_vdd_p5pct_ua = $&t"
  let t = 100*(ibs[2] - ibs[0])/ibs[1]
  echo "ibn_supply_sens_pct_per_10pct = $&t"
end
.endc
.end
