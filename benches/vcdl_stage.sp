* vcdl_stage bench: stage delay (rising in to rising out, at vdd/2) over vctrl for the fastest and slowest band
* The stage under test sits between a driving stage and a loading stage, each node with its tap buffer and tap
* load, as in the line; vbn, vbp come from the bias cell. The first stage is fed from two bench inverters.
.option method=trap
.csparam vh='vdd/2'
.csparam tper='1/fin'
.csparam vddv='vdd'
vdd vdd 0 {vdd}
vctl vctrl 0 0.35
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
Xb vctrl ibn vbn vbp vdd 0 bias
* the input starts high: the first edge is falling, so band caps that are off start at their steady charge
vck ck 0 pulse({vdd} 0 20p 15p 15p '0.5/fin-15p' '1/fin')
* bench drivers: two inverters (full-swing edges as from the receiver)
Nd1n ckb ck 0 0 nmos_lvt l=21n nfin=4 nf=1
Nd1p ckb ck vdd vdd pmos_lvt l=21n nfin=4 nf=1
Nd2n in ckb 0 0 nmos_lvt l=21n nfin=4 nf=1
Nd2p in ckb vdd vdd pmos_lvt l=21n nfin=4 nf=1
Xa in n0 vbn vbp b0 b1 b2 vdd 0 vcdl_stage
X1 n0 n1 vbn vbp b0 b1 b2 vdd 0 vcdl_stage
Xc n1 n2 vbn vbp b0 b1 b2 vdd 0 vcdl_stage
Xt0 n0 p0 vdd 0 tapbuf
Xt1 n1 p1 vdd 0 tapbuf
Cl0 p0 0 {4f*cscale}
Cl1 p1 0 {4f*cscale}
* wiring between cells
Cw_ckb ckb 0 {cwire}
Cw_in in 0 {cwire}
Cw_n0 n0 0 {cwire}
Cw_n1 n1 0 {cwire}
Cw_n2 n2 0 {cwire}
Cw_p0 p0 0 {cwire}
Cw_p1 p1 0 {cwire}
Cw_vbn vbn 0 {cwire}
Cw_vbp vbp 0 {cwire}
Cw_b0 b0 0 {cwire}
Cw_b1 b1 0 {cwire}
Cw_b2 b2 0 {cwire}
.tran 0.5p 1n 0 0.5p
.control
let vhh = $&vh
let tp = $&tper
foreach band 0 7
  let vbb = 0
  if $band = 7
    let vbb = $&vddv
  end
  alter vb0 dc = $&vbb
  alter vb1 dc = $&vbb
  alter vb2 dc = $&vbb
  foreach vc 25 35 45
    let vcv = $vc/100
    alter vctl dc = $&vcv
    run
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(n0)=$&vhh rise=1 td=$&tp
    if t1 > 0
      meas tran t2 when v(n1)=$&vhh rise=1 td=$&t1
      if t2 > t1
        let d = (t2 - t1)*1e12
        echo "stage_delay_b{$band}_v{$vc}_ps = $&d"
      end
    end
  end
end
.endc
.end
