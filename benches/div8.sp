* div8 bench: at 3.0 GHz and at 2.0 GHz input, ck8's period, duty and delay from reset release;
* div8_ok_3g = 1 when ck8 is ck/8 over four output periods from release; then power at fin (2.5 GHz).
* ck is ideal with 20 ps edges (the receiver's output); ck8 drives the logic clock root, 5 fF.
* rstb is released T/4 after a ck rising edge (ck high); the next rising edge of ck is the first counted,
* delay_ck is from that edge to ck8's first rising edge (three ripple stages).
.option method=trap
.param fck=3e9
.csparam vh='vdd/2'
.csparam fnom=fin
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 100p 20p 20p '0.5/fck-20p' '1/fck')
* release: 50% crossing at 110 ps + 4/fck + 0.25/fck
vrst rstb 0 pwl(0 0 '100p+4.25/fck' 0 '120p+4.25/fck' {vdd})
X1 ck rstb ck8 vdd 0 div8
Cl ck8 0 {5f*cscale}
* in reset with ck low, each stage's stack nodes b (under y's pull-down, x low) and c (under o's, ck and y low)
* sit between two off devices; at ss, -40 C leakage no longer defines them and the operating point fails:
* they start at 0 V, where leakage holds them at tt (b near 1 uV, c near 26 mV)
.ic v(x1.b1)=0 v(x1.c1)=0 v(x1.b2)=0 v(x1.c2)=0 v(x1.b3)=0 v(x1.c3)=0
.tran 1p '110p+4.25/fck+36/fck' 0 1p
.control
let vhh = $&vh
set runs = ( 3e9 2e9 $&fnom )
set n_per = ( period_3g_ps period_2g_ps )
set n_duty = ( duty_3g_pct duty_2g_pct )
set n_rel = ( delay_release_3g_ps delay_release_2g_ps )
set n_ck = ( delay_ck_3g_ps delay_ck_2g_ps )
set n_ok = ( div8_ok_3g div8_ok_2g )
set i = 1
foreach f $runs
  alterparam fck = $f
  reset
  run
  let tp = 1/$f
  let trel = 110e-12 + 4.25*tp
  let r1 = -1
  let r2 = -1
  let r3 = -1
  let r4 = -1
  let f1 = -1
  meas tran r1 when v(ck8)=$&vhh rise=1 td=$&trel
  meas tran f1 when v(ck8)=$&vhh fall=1 td=$&trel
  meas tran r2 when v(ck8)=$&vhh rise=2 td=$&trel
  meas tran r3 when v(ck8)=$&vhh rise=3 td=$&trel
  meas tran r4 when v(ck8)=$&vhh rise=4 td=$&trel
  let r5 = -1
  meas tran r5 when v(ck8)=$&vhh rise=5 td=$&trel
  let lo = 0
  meas tran lo max v(ck8) from=0 to=$&trel
  if $i = 3
    let ip = 0
    meas tran ip avg i(vdd) from=$&r1 to=$&r4
    if (ip lt 0) and (r1 gt 0) and (r4 gt r1)
      let x = -ip*2*vhh*1e6
      echo "power_uw = $&x"
    end
  else
    if (r1 gt 0) and (f1 gt r1) and (r2 gt f1) and (r3 gt r2) and (r4 gt r3) and (r5 gt r4)
      let per = (r5 - r1)/4*1e12
      let duty = (f1 - r1)/(r2 - r1)*100
      let drel = (r1 - trel + 10e-12)*1e12
      let dck = (r1 - (trel + 0.75*tp))*1e12
      echo "$n_per[$i] = $&per"
      echo "$n_duty[$i] = $&duty"
      echo "$n_rel[$i] = $&drel"
      echo "$n_ck[$i] = $&dck"
      let ok = (abs(r2 - r1 - 8*tp) lt 0.01*tp) and (abs(r3 - r2 - 8*tp) lt 0.01*tp) and (abs(r4 - r3 - 8*tp) lt 0.01*tp) and (abs(r5 - r4 - 8*tp) lt 0.01*tp) and (lo lt 0.1*vhh)
      if ok
        echo "$n_ok[$i] = 1"
      else
        echo "$n_ok[$i] = 0"
      end
    else
      echo "$n_ok[$i] = 0"
    end
  end
  let inext = $i + 1
  set i = "$&inext"
end
.endc
.end
