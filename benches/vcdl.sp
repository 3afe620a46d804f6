* vcdl bench: the whole delay line (bias + vcdl) at fin
* Prints the tuning table (D = t(P8) - t(P0) per band at the fast and slow ends of the working range,
* vctrl = 0.45 V and 0.25 V; an end near 2T, whose fin pulses die in the line, is read on a single rising edge
* and printed as delay_b<k>_fast_single_ps or delay_b<k>_slow_single_ps), KD per band at mid range, the least
* band overlap, the deterministic tap error at lock (band and vctrl searched so that D = T within 0.1 ps) and
* the line's power at lock.
* D is read tap by tap (each tap's next rising edge after the tap before), from P0's fourth rising edge in the
* table and its tenth at lock: the degenerated stage's first pulses out of the rested line may die in it, so
* P8's own edge count need not match P0's.
* `in` is fed through two bench inverters (receiver-like edges); each tap drives 4 fF x cscale + cwire.
.include spice/vcdl.spice
.option method=trap
.csparam vh='vdd/2'
.csparam tper='1/fin'
.csparam vddv='vdd'
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}
vddd vddd 0 {vdd}
vctl vctrl 0 0.45
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
Xb vctrl ibn vbn vbp vddb 0 bias
* pump reference load (the pump's mirror of ibn)
Nib dib ibn 0 0 nmos_lvt l=42n nfin=4 nf=1
vib dib 0 {vdd/2}
* the input starts high: the first edge is falling, so band caps that are off start at their steady charge
vck ck 0 pulse({vdd} 0 20p 15p 15p '0.5/fin-15p' '1/fin')
Nd1n ckb ck 0 0 nmos_lvt l=21n nfin=4 nf=1
Nd1p ckb ck vddd vddd pmos_lvt l=21n nfin=4 nf=1
Nd2n in ckb 0 0 nmos_lvt l=21n nfin=4 nf=1
Nd2p in ckb vddd vddd pmos_lvt l=21n nfin=4 nf=1
Xl in vbn vbp b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 vddl 0 vcdl
Cl0 p0 0 {4f*cscale}
Cl1 p1 0 {4f*cscale}
Cl2 p2 0 {4f*cscale}
Cl3 p3 0 {4f*cscale}
Cl4 p4 0 {4f*cscale}
Cl5 p5 0 {4f*cscale}
Cl6 p6 0 {4f*cscale}
Cl7 p7 0 {4f*cscale}
Cl8 p8 0 {4f*cscale}
Cw_ck ck 0 {cwire}
Cw_ckb ckb 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_ibn ibn 0 {cwire}
.tran 0.5p 1.6n 0 1p
.control
let vhh = $&vh
let tp = $&tper
let vdv = $&vddv
let tps = tp*1e12
let pwn = tp/2 - 15e-12
let lbv = vector(2)*0 - 1
let dfast = vector(8)*0
let dslow = vector(8)*0
let ok = vector(8)*0
let dprev = vector(2)*0 + 300e-12
let st = vector(8)*0
let tt = vector(9)*0 - 1
let sg = vector(2)*0
* st: 0 va, 1 da, 2 vb, 3 db, 4 err, 5 it, 6 vx, 7 dx
* --- tuning table, first rising edge through the line (after one falling edge through it);
* each run stops shortly after P8's second edge (stop time from the previous figure)
foreach band 0 1 2 3 4 5 6 7
  let bb = $band
  let v0 = vdv*(bb%2)
  let v1 = vdv*(floor(bb/2)%2)
  let v2 = vdv*(floor(bb/4)%2)
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  foreach vc 45 25
    let vcv = $vc/100
    alter vctl dc = $&vcv
    let tstop = 3.5*tp + 150e-12 + 1.7*dprev[0]
    * a slow end expected beyond 1.85 T (fast end x the previous band's slow/fast ratio) would swallow the
    * fin pulses (the low pulse dies in the line): there the slow end is read on a single rising edge 0.8 ns
    * after the falling one and printed as delay_b<k>_slow_single_ps
    let sg[0] = 0
    if ($vc = 25) & ($band > 0)
      let bp = $band - 1
      if dfast[bp] > 0
        if dfast[$band]*dslow[bp]/dfast[bp] > 1.85*tps
          let sg[0] = 1
        end
      end
    end
    * an end that the prediction leaves on fin pulses but whose pulses die in the line all the same (P8 never
    * rises in the run: band 7 at ss, -40 C, beyond 2T at its fast end) is run again on the single edge;
    * the test reads P8's vector, so no measure fails
    let sg[1] = 1
    while sg[1] > 0
      let sg[1] = 0
      if sg[0] = 1
        alter @vck[pulse] = [ $&vdv 0 20p 15p 15p 800p 3n ]
        let tstop = 0.85e-9 + 150e-12 + 1.7*dprev[0]
      end
      tran 0.5p $&tstop 0 1p
      if sg[0] = 1
        alter @vck[pulse] = [ $&vdv 0 20p 15p 15p $&pwn $&tp ]
      else
        let hi8 = v(p8) gt vhh
        let nt = length(hi8)
        let up8 = hi8[1,nt-1] - hi8[0,nt-2]
        if vecmax(up8) < 0.5
          let sg[0] = 1
          let sg[1] = 1
        end
      end
    end
    * D is read tap by tap (each tap's next rising edge after the one before), on P0's fourth rising edge
    * with fin pulses (the first pulses leave the rested line and may die in it) and on the single edge
    let ta = -1
    let tb = -1
    if sg[0] = 1
      meas tran ta when v(p0)=$&vhh rise=1
    else
      meas tran ta when v(p0)=$&vhh rise=4
    end
    let tq = ta
    foreach k 1 2 3 4 5 6 7 8
      if tq > 0
        let tn = -1
        meas tran tn when v(p$k)=$&vhh rise=1 td=$&tq
        let tq = tn
      end
    end
    let tb = tq
    if (ta > 0) & (tb > ta)
      let d = (tb - ta)*1e12
      let dprev[0] = d*1e-12
      if $vc = 45
        if sg[0] = 1
          echo "delay_b{$band}_fast_single_ps = $&d"
        else
          echo "delay_b{$band}_fast_ps = $&d"
        end
        let dfast[$band] = d
      else
        if sg[0] = 1
          echo "delay_b{$band}_slow_single_ps = $&d"
        else
          echo "delay_b{$band}_slow_ps = $&d"
        end
        let dslow[$band] = d
      end
      let ok[$band] = ok[$band] + 1
    end
  end
  if ok[$band] = 2
    let kd = (dslow[$band] - dfast[$band])/0.2
    echo "kd_b{$band}_ps_per_v = $&kd"
  end
end
* --- least overlap of adjacent bands (D falls with vctrl: Dmax = slow end, Dmin = fast end).
* Ends read on a single edge count as any other (band 7's at ss, -40 C, both beyond 2T).
let allok = 1
let omin = 1e9
foreach band 0 1 2 3 4 5 6
  let bn = $band + 1
  if (dslow[$band] > 0) & (dfast[bn] > 0)
    let ov = 100*(dslow[$band] - dfast[bn])/dfast[bn]
    if ov < omin
      let omin = ov
    end
  else
    let allok = 0
  end
end
if allok = 1
  echo "band_overlap_pct = $&omin"
end
* --- lock at T: the band whose range holds T with T nearest its centre, then regula falsi on vctrl;
* each lock run reads edge 10, after the bias has settled from the line's switching (lock_settle_ps: D(10) - D(8))
let best = 1e9
foreach band 0 1 2 3 4 5 6 7
  if ok[$band] = 2
    if (dfast[$band] <= tps) & (dslow[$band] >= tps)
      let dist = abs(tps - (dfast[$band] + dslow[$band])/2)
      if dist < best
        let best = dist
        let lbv[0] = $band
      end
    end
  end
end
let lb = lbv[0]
if lb >= 0
  let v0 = vdv*(lb%2)
  let v1 = vdv*(floor(lb/2)%2)
  let v2 = vdv*(floor(lb/4)%2)
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  let st[0] = 0.45
  let st[1] = dfast[lb]
  let st[2] = 0.25
  let st[3] = dslow[lb]
  let st[4] = 1e9
  let st[5] = 0
  while (abs(st[4]) > 0.1) & (st[5] < 8)
    let st[6] = st[0] + (tps - st[1])*(st[2] - st[0])/(st[3] - st[1])
    let vx = st[6]
    alter vctl dc = $&vx
    let tstop = 9.5*tp + 1.35*tps*1e-12 + 100e-12
    tran 0.5p $&tstop 0 1p
    let ta = -1
    let tb = -1
    meas tran ta when v(p0)=$&vhh rise=10
    * tap by tap from P0's tenth rising edge (P8's own count may lack the first pulse)
    let tq = ta
    foreach k 1 2 3 4 5 6 7 8
      if tq > 0
        let tn = -1
        meas tran tn when v(p$k)=$&vhh rise=1 td=$&tq
        let tq = tn
        let tt[$k] = tn
      end
    end
    let tb = tq
    if (ta > 0) & (tb > ta)
      let st[7] = (tb - ta)*1e12
      let st[4] = st[7] - tps
      if st[4] < 0
        let st[0] = st[6]
        let st[1] = st[7]
      else
        let st[2] = st[6]
        let st[3] = st[7]
      end
    else
      let st[5] = 99
    end
    let st[5] = st[5] + 1
  end
  if abs(st[4]) <= 0.1
    let vx = st[6]
    let dx = st[7]
    let lbo = lbv[0]
    echo "lock_band = $&lbo"
    echo "lock_vctrl_v = $&vx"
    echo "lock_delay_ps = $&dx"
    let emax = 0
    let eok = 1
    foreach k 1 2 3 4 5 6 7
      let tk = tt[$k]
      if tk > ta
        let ek = (tk - ta)*1e12 - $k*tps/8
        echo "tap_e{$k}_ps = $&ek"
        if abs(ek) > emax
          let emax = abs(ek)
        end
      else
        let eok = 0
      end
    end
    if eok = 1
      echo "tap_error_det_ps = $&emax"
    end
    let t86 = -1
    let ta6 = -1
    meas tran ta6 when v(p0)=$&vhh rise=8
    let tq = ta6
    foreach k 1 2 3 4 5 6 7 8
      if tq > 0
        let tn = -1
        meas tran tn when v(p$k)=$&vhh rise=1 td=$&tq
        let tq = tn
      end
    end
    let t86 = tq
    if (ta6 > 0) & (t86 > ta6)
      let dset = (tb - ta)*1e12 - (t86 - ta6)*1e12
      echo "lock_settle_ps = $&dset"
    end
    * one period of P8 ending at the lock edge
    let t81 = tb - tp
    if (t81 > 0) & (tb > t81)
      meas tran il avg i(vddl) from=$&t81 to=$&tb
      let pw = -il*vdv*1e6
      echo "line_power_uw = $&pw"
    end
  end
end
.endc
.end
