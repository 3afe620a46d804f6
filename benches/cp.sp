* cp bench: pump currents over vctrl, compliance, up/down mismatch, Icp, the compliance comparators' trip points
* against the compliance ends, the forced points (outer and inner) and their settling, net charge of simultaneous
* 25 ps up and dn pulses at vctrl = 0.35 V (the detector's reset overlap in lock), and the pump's power.
* X1: vctrl held by the ideal source vc (DC sweeps, with the comparators' outputs vlo1, vhi1; then the pulse
* train at 0.35 V, charge read from vc).
* X2: vctrl free on its loop capacitor, pump disabled, forced slow -> fast -> slow -> inner fast -> inner slow, on
* a supply of its own (vddf): the forced points, their settling, the fast point's margin to the compliance end,
* the inner points' inset and the current while forcing.
* The reference: the bias cell's own ibn (Xb), its vctrl tied to the pump's held vctrl as in the DLL; the
* bench prints the reference (the current of a copy of the ibn diode) beside Icp.
.option method=trap
* at ss, -40 C the replica's output vrep (where the replica source and sink meet, no leakage to speak of) leaves
* the DC sweeps singular (gmin does not reach the OSDI devices): 10 Gohm to ground on every node. It adds
* 35 pA to the held vctrl at 0.35 V (1e-6 of Icp; 0.014 aC a cycle in the net charge)
.option rshunt=1e10
.csparam vddv='vdd'
.csparam tper='1/fin'
.csparam cl='0.4p*cscale'
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
Xb vc ibn vbnb vbpb vddr 0 bias
Cw_ibn ibn 0 {cwire}
* a copy of the ibn diode (nmos_lvt nfin=4 l=42n) with its drain held: reads the reference current
Nrd rd ibn 0 0 nmos_lvt l=42n nfin=4 nf=1
vrd rd 0 0.35
* X1 commands: each is a DC part (set by the DC sweeps) in series with the pulse train of the transient.
* 25 ps wide at vdd/2 (10 ps edges, 15 ps top), up and dn together, once a cycle from 2 ns.
vupd upd 0 dc 0
vupp up upd pulse(0 {vdd} 2n 10p 10p 15p {1/fin})
vupbd upbd 0 dc {vdd}
vupbp upb upbd pulse(0 {-vdd} 2n 10p 10p 15p {1/fin})
vdnd dnd 0 dc 0
vdnp dn dnd pulse(0 {vdd} 2n 10p 10p 15p {1/fin})
vdnbd dnbd 0 dc {vdd}
vdnbp dnb dnbd pulse(0 {-vdd} 2n 10p 10p 15p {1/fin})
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
ven en 0 dc {vdd}
Cw_en en 0 {cwire}
vc vc 0 dc 0.35
X1 up upb dn dnb en 0 0 0 0 ibn vc vlo1 vhi1 vdd 0 cp
Cw_vlo1 vlo1 0 {cwire}
Cw_vhi1 vhi1 0 {cwire}
* X2: pump off, fslow 0..14 ns, ffast 14.1..28 ns, fslow 28.1..42 ns, fifast 42.1..50 ns, fislow 50.1..58 ns
* (one at a time, non-overlapping, 20 ps edges)
vfs2 fs2 0 pwl(0 {vdd} 14n {vdd} 14.02n 0 28.1n 0 28.12n {vdd} 42n {vdd} 42.02n 0)
vff2 ff2 0 pwl(0 0 14.1n 0 14.12n {vdd} 28n {vdd} 28.02n 0)
vfi2 fi2 0 pwl(0 0 42.1n 0 42.12n {vdd} 50n {vdd} 50.02n 0)
vsi2 si2 0 pwl(0 0 50.1n 0 50.12n {vdd})
Cw_fs2 fs2 0 {cwire}
Cw_ff2 ff2 0 {cwire}
Cw_fi2 fi2 0 {cwire}
Cw_si2 si2 0 {cwire}
vddf vddf 0 {vdd}
X2 0 vddr 0 vddr 0 ff2 fs2 fi2 si2 ibn vc2 vlo2 vhi2 vddf 0 cp
Cw_vc2 vc2 0 {cwire}
Cw_vlo2 vlo2 0 {cwire}
Cw_vhi2 vhi2 0 {cwire}
.tran 1p 58n 0 1p
.control
let v0 = $&vddv
let tp = $&tper
* ---- DC: up alone, then dn alone, vctrl swept over 0..vdd in 5 mV steps
alter vupd = v0
alter vupbd = 0
dc vc 0 $&vddv 0.005
let iup = i(vc)
let hiu = v(vhi1)
let lou = v(vlo1)
alter vupd = 0
alter vupbd = v0
alter vdnd = v0
alter vdnbd = 0
dc vc 0 $&vddv 0.005
let idn = -i(vc)
let hid = v(vhi1)
let lod = v(vlo1)
alter vdnd = 0
alter vdnbd = v0
let vs = dc2.v(vc)
let iu = dc1.iup
let id = dc2.idn
* mid-range: vctrl = 0.35 V (index 70), the centre of the line's 0.25..0.45 V tuning range
let km = 70
let iu0 = iu[km]
let id0 = id[km]
let icp = (iu0 + id0)/2*1e6
echo "cp_icp_ua = $&icp"
let iref = -dc1.i(vrd)
let iref0 = iref[km]*1e6
echo "cp_ref_ua = $&iref0"
let iu0u = iu0*1e6
let id0u = id0*1e6
echo "cp_iup_mid_ua = $&iu0u"
echo "cp_idn_mid_ua = $&id0u"
* compliance: the widest range around 0.35 V where both currents stay within 10% of their mid values. Each end
* is the last 5 mV point inside; an end that the sweep reaches (0 V or vdd) without a current leaving the band
* was not measured: then nothing of the compliance or its mismatch is printed and the bench fails
let n = length(vs)
let k = km
let klo = -1
while k > 0
  let k = k - 1
  let a = abs(iu[k]/iu0 - 1)
  let b = abs(id[k]/id0 - 1)
  if (a > 0.1) | (b > 0.1)
    let klo = k + 1
    break
  end
end
let k = km
let khi = -1
while k < n - 1
  let k = k + 1
  let a = abs(iu[k]/iu0 - 1)
  let b = abs(id[k]/id0 - 1)
  if (a > 0.1) | (b > 0.1)
    let khi = k - 1
    break
  end
end
if (klo < 0) | (khi < 0)
  echo "cp: a pump current stays within 10% of mid-range to the end of the sweep; no compliance printed"
  quit 1
end
let vlo = vs[klo]
let vhi = vs[khi]
echo "cp_compliance_lo_v = $&vlo"
echo "cp_compliance_hi_v = $&vhi"
* up/down mismatch over the compliance range (every 5 mV point from vlo to vhi, both ends in), where it peaks,
* and over the line's tuning range 0.25..0.45 V
let mm = 200*abs(iu - id)/(iu + id)
let mmc = mm[klo,khi]
let mmax = vecmax(mmc)
echo "cp_mismatch_max_pct = $&mmax"
let k = klo
let kx = klo
while k <= khi
  if mm[k] >= mmax
    let kx = k
  end
  let k = k + 1
end
let vx = vs[kx]
echo "cp_mismatch_max_at_v = $&vx"
* matched range: around 0.35 V, both currents within 10% of mid and mismatch within 3% (where F10 holds); inside
* the compliance, so its ends were found above
let k = km
let kml = klo
while k > klo
  let k = k - 1
  if (abs(iu[k]/iu0 - 1) > 0.1) | (abs(id[k]/id0 - 1) > 0.1) | (mm[k] > 3)
    let kml = k + 1
    break
  end
end
let k = km
let kmh = khi
while k < khi
  let k = k + 1
  if (abs(iu[k]/iu0 - 1) > 0.1) | (abs(id[k]/id0 - 1) > 0.1) | (mm[k] > 3)
    let kmh = k - 1
    break
  end
end
let vml = vs[kml]
let vmh = vs[kmh]
echo "cp_matched_lo_v = $&vml"
echo "cp_matched_hi_v = $&vmh"
let mml = mm[50,90]
let mmaxl = vecmax(mml)
echo "cp_mismatch_025_045_pct = $&mmaxl"
* the currents over vctrl, every 50 mV from 0.20 to 0.50 V
foreach kv 40 50 60 70 80 90 100
  let vv = vs[$kv]*1000
  let a = iu[$kv]*1e6
  let b = id[$kv]*1e6
  echo "cp_iup_at_{$&vv}mv_ua = $&a"
  echo "cp_idn_at_{$&vv}mv_ua = $&b"
end
* the compliance's upper end interpolated between the 5 mV points (both currents at 90% of mid-range), and
* the up current over vctrl relative to mid-range, for the fast point's margin after the transient
let vhx = vhi
if khi < n - 1
  let k1 = khi + 1
  let e0 = 0.1 - max(abs(iu[khi]/iu0 - 1), abs(id[khi]/id0 - 1))
  let e1 = 0.1 - max(abs(iu[k1]/iu0 - 1), abs(id[k1]/id0 - 1))
  let vhx = vs[khi] + (vs[k1] - vs[khi])*e0/(e0 - e1)
end
let ru = iu/iu0*100
* the compliance's lower end interpolated the same way
let vlx = vlo
if klo > 0
  let k1 = klo - 1
  let e0 = 0.1 - max(abs(iu[klo]/iu0 - 1), abs(id[klo]/id0 - 1))
  let e1 = 0.1 - max(abs(iu[k1]/iu0 - 1), abs(id[k1]/id0 - 1))
  let vlx = vs[klo] + (vs[k1] - vs[klo])*e0/(e0 - e1)
end
echo "cp_compliance_lo_interp_v = $&vlx"
echo "cp_compliance_hi_interp_v = $&vhx"
* compliance comparators: each trip point where its output crosses vdd/2 in a DC sweep (vhi rises and vlo falls
* as vctrl rises), interpolated between the 5 mV points, in both sweeps (up alone, dn alone); a comparator whose
* output crosses more or less than once in a sweep prints nothing of itself and fails the bench
let vh2 = v0/2
let hu = dc1.hiu
let lu = dc1.lou
let hd = hid
let ld = lod
let thu = 0
let thd = 0
let tlu = 0
let tld = 0
let nhu = 0
let nhd = 0
let nlu = 0
let nld = 0
let k = 0
while k < n - 1
  let k1 = k + 1
  if (hu[k] < vh2) & (hu[k1] >= vh2)
    let thu = vs[k] + (vs[k1] - vs[k])*(vh2 - hu[k])/(hu[k1] - hu[k])
  end
  if (hu[k] < vh2) <> (hu[k1] < vh2)
    let nhu = nhu + 1
  end
  if (hd[k] < vh2) & (hd[k1] >= vh2)
    let thd = vs[k] + (vs[k1] - vs[k])*(vh2 - hd[k])/(hd[k1] - hd[k])
  end
  if (hd[k] < vh2) <> (hd[k1] < vh2)
    let nhd = nhd + 1
  end
  if (lu[k] >= vh2) & (lu[k1] < vh2)
    let tlu = vs[k] + (vs[k1] - vs[k])*(lu[k] - vh2)/(lu[k] - lu[k1])
  end
  if (lu[k] < vh2) <> (lu[k1] < vh2)
    let nlu = nlu + 1
  end
  if (ld[k] >= vh2) & (ld[k1] < vh2)
    let tld = vs[k] + (vs[k1] - vs[k])*(ld[k] - vh2)/(ld[k] - ld[k1])
  end
  if (ld[k] < vh2) <> (ld[k1] < vh2)
    let nld = nld + 1
  end
  let k = k + 1
end
if (nhu <> 1) | (nhd <> 1) | (nlu <> 1) | (nld <> 1)
  echo "cp: a comparator's output crosses vdd/2 other than once over a sweep (vhi $&nhu, $&nhd; vlo $&nlu, $&nld); no trip point printed"
  quit 1
end
let tvh = (thu + thd)/2
let tvl = (tlu + tld)/2
echo "cp_vhi_trip_v = $&tvh"
echo "cp_vlo_trip_v = $&tvl"
let dth = abs(thu - thd)*1000
let dtl = abs(tlu - tld)*1000
echo "cp_vhi_trip_sweeps_diff_mv = $&dth"
echo "cp_vlo_trip_sweeps_diff_mv = $&dtl"
let eh = (tvh - vhx)*1000
let el = (tvl - vlx)*1000
echo "cp_vhi_trip_minus_compliance_hi_mv = $&eh"
echo "cp_vlo_trip_minus_compliance_lo_mv = $&el"
* the up current (% of mid-range) where each comparator trips
let dv = vs[1] - vs[0]
let kh = floor((tvh - vs[0])/dv)
let kh1 = kh + 1
let wh = (tvh - vs[kh])/dv
let rh = (1 - wh)*ru[kh] + wh*ru[kh1]
echo "cp_iup_at_vhi_trip_pct = $&rh"
let kl = floor((tvl - vs[0])/dv)
let kl1 = kl + 1
let wl = (tvl - vs[kl])/dv
let rl = (1 - wl)*ru[kl] + wl*ru[kl1]
echo "cp_iup_at_vlo_trip_pct = $&rl"
* ---- transient
run
let vhh = v0/2
let t0 = 2n
let t1 = t0 + 100*tp
let q = 1
let pw = 1
meas tran q integ i(vc) from=$&t0 to=$&t1
meas tran pw avg i(vdd) from=$&t0 to=$&t1
if q < 0.99
  let qc = q/100*1e15
  echo "cp_net_charge_per_cycle_fc = $&qc"
  let ipc = qc*1e-15/(dc2.icp*1e-6)*1e12
  echo "cp_overlap_equiv_phase_error_ps = $&ipc"
end
if pw < 0
  let p = -pw*v0*1e6
  echo "cp_power_uw = $&p"
end
* pump ripple: the charge excursion within the last cycle on the loop capacitor (vctrl moves microvolts,
* so the held node's current is what a free Cloop would integrate)
let qv = integ(i(vc))
let ta = t1 - tp
let qmx = 1
let qmn = 1
meas tran qmx max qv from=$&ta to=$&t1
meas tran qmn min qv from=$&ta to=$&t1
if (qmx < 0.99) & (qmn < 0.99)
  let r = (qmx - qmn)/$&cl*1e6
  echo "cp_ripple_pp_uv = $&r"
end
* forced points and settling (within 2 mV of the final value)
let vf = -1
let vsl = -1
meas tran vf find v(vc2) at=27.9n
meas tran vsl find v(vc2) at=41.9n
if (vf > 0) & (vsl > 0)
  echo "cp_vfast_v = $&vf"
  echo "cp_vslow_v = $&vsl"
  let ts1 = -1
  let ts2 = -1
  let lv1 = vf - 2m
  let lv2 = vsl + 2m
  meas tran ts1 when v(vc2)=$&lv1 rise=1 td=14.1n
  meas tran ts2 when v(vc2)=$&lv2 fall=1 td=28.1n
  if ts1 > 14.1n
    let s = (ts1 - 14.1n)*1e9
    echo "cp_vfast_settle_ns = $&s"
  end
  if ts2 > 28.1n
    let s = (ts2 - 28.1n)*1e9
    echo "cp_vslow_settle_ns = $&s"
  end
* the fast point's margin: the compliance's upper end minus V_fast; the up current at V_fast
  let mg = (dc2.vhx - vf)*1000
  echo "cp_vfast_margin_mv = $&mg"
  let dv = dc2.vs[1] - dc2.vs[0]
  let kf = floor((vf - dc2.vs[0])/dv)
  let kf1 = kf + 1
  let wf = (vf - dc2.vs[kf])/dv
  let ruf = (1 - wf)*dc2.ru[kf] + wf*dc2.ru[kf1]
  echo "cp_iup_at_vfast_pct = $&ruf"
* each comparator against the forced end next to it: vhi must trip above V_fast and vlo below V_slow
  let mh = (dc2.tvh - vf)*1000
  let ml = (vsl - dc2.tvl)*1000
  echo "cp_vhi_trip_above_vfast_mv = $&mh"
  echo "cp_vlo_trip_below_vslow_mv = $&ml"
* the inner points (second review of the plan, case 6): their values, their settling (V_ifast from V_slow,
* V_islow from V_ifast, within 2 mV) and their inset from the outer points as a share of V_fast - V_slow
  let vif = -1
  let vis = -1
  meas tran vif find v(vc2) at=49.9n
  meas tran vis find v(vc2) at=57.9n
  if (vif > 0) & (vis > 0)
    echo "cp_vifast_v = $&vif"
    echo "cp_vislow_v = $&vis"
    let pf = (vf - vif)/(vf - vsl)*100
    let ps = (vis - vsl)/(vf - vsl)*100
    echo "cp_vifast_inset_pct = $&pf"
    echo "cp_vislow_inset_pct = $&ps"
    let ts3 = -1
    let ts4 = -1
    let lv3 = vif - 2m
    let lv4 = vis + 2m
    meas tran ts3 when v(vc2)=$&lv3 rise=1 td=42.1n
    meas tran ts4 when v(vc2)=$&lv4 fall=1 td=50.1n
    if ts3 > 42.1n
      let s = (ts3 - 42.1n)*1e9
      echo "cp_vifast_settle_ns = $&s"
    end
    if ts4 > 50.1n
      let s = (ts4 - 50.1n)*1e9
      echo "cp_vislow_settle_ns = $&s"
    end
  end
end
* the comparators of X2 (pump disabled: vhi held low) while it forces each point: neither flag may rise
let fmx = 1
let fmy = 1
meas tran fmx max v(vlo2) from=10n to=58n
meas tran fmy max v(vhi2) from=10n to=58n
if (fmx < 0.99) & (fmy < 0.99)
  let fm = max(fmx, fmy)
  echo "cp_flags_while_forcing_max_v = $&fm"
end
* X2's supply current while forcing slow and fast (pump disabled; its amplifiers' tails included)
let ifs = 1
let iff = 1
meas tran ifs avg i(vddf) from=10n to=14n
meas tran iff avg i(vddf) from=24n to=28n
if (ifs < 0) & (iff < 0)
  let a = -ifs*1e6
  let b = -iff*1e6
  echo "cp_force_slow_supply_ua = $&a"
  echo "cp_force_fast_supply_ua = $&b"
end
let ifi = 1
let isi = 1
meas tran ifi avg i(vddf) from=46n to=50n
meas tran isi avg i(vddf) from=54n to=58n
if (ifi < 0) & (isi < 0)
  let a = -ifi*1e6
  let b = -isi*1e6
  echo "cp_force_inner_fast_supply_ua = $&a"
  echo "cp_force_inner_slow_supply_ua = $&b"
end
.endc
.end
