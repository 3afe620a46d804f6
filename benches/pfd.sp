* pfd bench: reset pulse (ref and fb coincident), output pulses for input offsets of +-2, 5, 10, 20 ps
* (dead zone), the start-up guard, up/upb and dn/dnb edge skew, and power at fin in lock.
* ref is a clock at fin; fb carries one edge a cycle at t_k + off_k, t_k = 200 ps + k/fin, offsets
* (ps) by cycle: k = 0..3: -50 (fb first, D < T); k = 4: 0; k = 5..12: +2 -2 +5 -5 +10 -10 +20 -20
* (positive: ref first, up); k = 13..20: 0 (lock, power over k = 14..20).
* arm rises midway between ref edges 1 and 2: edge 2 samples it and must set nothing; fb(3) gives dn.
* Sources are ideal with 20 ps edges (a tap buffer's); each output carries a pump switch gate, 2 fF.
.option method=trap
.csparam vh='vdd/2'
.csparam tper='1/fin'
* the supply ramps up in 50 ps and the run starts from zero (uic): the detector's dynamic nodes
* and latches have no DC solution that the operating point finds; arm is low, so it powers up reset
vdd vdd 0 pwl(0 0 50p {vdd})
vref ref 0 pulse(0 {vdd} 190p 20p 20p '0.5/fin-20p' '1/fin')
vfb fb 0 pwl(
+ 0 0 '200p+0/fin+(-50p)-10p' 0 '200p+0/fin+(-50p)+10p' {vdd} '200p+0/fin+(-50p)+0.5/fin-10p' {vdd}
+ '200p+0/fin+(-50p)+0.5/fin+10p' 0 '200p+1/fin+(-50p)-10p' 0 '200p+1/fin+(-50p)+10p' {vdd} '200p+1/fin+(-50p)+0.5/fin-10p' {vdd}
+ '200p+1/fin+(-50p)+0.5/fin+10p' 0 '200p+2/fin+(-50p)-10p' 0 '200p+2/fin+(-50p)+10p' {vdd} '200p+2/fin+(-50p)+0.5/fin-10p' {vdd}
+ '200p+2/fin+(-50p)+0.5/fin+10p' 0 '200p+3/fin+(-50p)-10p' 0 '200p+3/fin+(-50p)+10p' {vdd} '200p+3/fin+(-50p)+0.5/fin-10p' {vdd}
+ '200p+3/fin+(-50p)+0.5/fin+10p' 0 '200p+4/fin+(0p)-10p' 0 '200p+4/fin+(0p)+10p' {vdd} '200p+4/fin+(0p)+0.5/fin-10p' {vdd}
+ '200p+4/fin+(0p)+0.5/fin+10p' 0 '200p+5/fin+(2p)-10p' 0 '200p+5/fin+(2p)+10p' {vdd} '200p+5/fin+(2p)+0.5/fin-10p' {vdd}
+ '200p+5/fin+(2p)+0.5/fin+10p' 0 '200p+6/fin+(-2p)-10p' 0 '200p+6/fin+(-2p)+10p' {vdd} '200p+6/fin+(-2p)+0.5/fin-10p' {vdd}
+ '200p+6/fin+(-2p)+0.5/fin+10p' 0 '200p+7/fin+(5p)-10p' 0 '200p+7/fin+(5p)+10p' {vdd} '200p+7/fin+(5p)+0.5/fin-10p' {vdd}
+ '200p+7/fin+(5p)+0.5/fin+10p' 0 '200p+8/fin+(-5p)-10p' 0 '200p+8/fin+(-5p)+10p' {vdd} '200p+8/fin+(-5p)+0.5/fin-10p' {vdd}
+ '200p+8/fin+(-5p)+0.5/fin+10p' 0 '200p+9/fin+(10p)-10p' 0 '200p+9/fin+(10p)+10p' {vdd} '200p+9/fin+(10p)+0.5/fin-10p' {vdd}
+ '200p+9/fin+(10p)+0.5/fin+10p' 0 '200p+10/fin+(-10p)-10p' 0 '200p+10/fin+(-10p)+10p' {vdd} '200p+10/fin+(-10p)+0.5/fin-10p' {vdd}
+ '200p+10/fin+(-10p)+0.5/fin+10p' 0 '200p+11/fin+(20p)-10p' 0 '200p+11/fin+(20p)+10p' {vdd} '200p+11/fin+(20p)+0.5/fin-10p' {vdd}
+ '200p+11/fin+(20p)+0.5/fin+10p' 0 '200p+12/fin+(-20p)-10p' 0 '200p+12/fin+(-20p)+10p' {vdd} '200p+12/fin+(-20p)+0.5/fin-10p' {vdd}
+ '200p+12/fin+(-20p)+0.5/fin+10p' 0 '200p+13/fin+(0p)-10p' 0 '200p+13/fin+(0p)+10p' {vdd} '200p+13/fin+(0p)+0.5/fin-10p' {vdd}
+ '200p+13/fin+(0p)+0.5/fin+10p' 0 '200p+14/fin+(0p)-10p' 0 '200p+14/fin+(0p)+10p' {vdd} '200p+14/fin+(0p)+0.5/fin-10p' {vdd}
+ '200p+14/fin+(0p)+0.5/fin+10p' 0 '200p+15/fin+(0p)-10p' 0 '200p+15/fin+(0p)+10p' {vdd} '200p+15/fin+(0p)+0.5/fin-10p' {vdd}
+ '200p+15/fin+(0p)+0.5/fin+10p' 0 '200p+16/fin+(0p)-10p' 0 '200p+16/fin+(0p)+10p' {vdd} '200p+16/fin+(0p)+0.5/fin-10p' {vdd}
+ '200p+16/fin+(0p)+0.5/fin+10p' 0 '200p+17/fin+(0p)-10p' 0 '200p+17/fin+(0p)+10p' {vdd} '200p+17/fin+(0p)+0.5/fin-10p' {vdd}
+ '200p+17/fin+(0p)+0.5/fin+10p' 0 '200p+18/fin+(0p)-10p' 0 '200p+18/fin+(0p)+10p' {vdd} '200p+18/fin+(0p)+0.5/fin-10p' {vdd}
+ '200p+18/fin+(0p)+0.5/fin+10p' 0 '200p+19/fin+(0p)-10p' 0 '200p+19/fin+(0p)+10p' {vdd} '200p+19/fin+(0p)+0.5/fin-10p' {vdd}
+ '200p+19/fin+(0p)+0.5/fin+10p' 0 '200p+20/fin+(0p)-10p' 0 '200p+20/fin+(0p)+10p' {vdd} '200p+20/fin+(0p)+0.5/fin-10p' {vdd}
+ '200p+20/fin+(0p)+0.5/fin+10p' 0)
varm arm 0 pwl(0 0 '200p+1.5/fin-10p' 0 '200p+1.5/fin+10p' {vdd})
X1 ref fb arm up upb dn dnb vdd 0 pfd
Cup up 0 {2f*cscale}
Cupb upb 0 {2f*cscale}
Cdn dn 0 {2f*cscale}
Cdnb dnb 0 {2f*cscale}
.tran 0.25p '200p+21/fin' 0 0.25p uic
.control
run
let vhh = $&vh
let tp = $&tper
* window of cycle k: from t_k - 60 ps to t_k + T/2 (every pulse here is over well before T/2)
* guard: nothing on up or dn after power-up and before arming (k = 0..1, from 120 ps), no up from
* ref edge 2 (the one that samples arm), and dn from fb(3)
let umax = 1
let dmax = 1
let u2max = 1
let d3max = 0
let w0 = 120e-12
let w1 = 200e-12 + 2*tp + 0.4*tp
meas tran umax max v(up) from=$&w0 to=$&w1
meas tran dmax max v(dn) from=$&w0 to=$&w1
let w2 = 200e-12 + 3*tp - 60e-12 - 50e-12
let w3 = 200e-12 + 3*tp + 0.4*tp
meas tran d3max max v(dn) from=$&w2 to=$&w3
let guard = (umax lt 0.2*vhh) and (dmax lt 0.2*vhh) and (d3max gt 1.8*vhh)
if guard
  echo "pfd_guard_ok = 1"
else
  echo "pfd_guard_ok = 0"
end
* pulse widths: per cycle, both outputs must reach 90% of vdd before their widths are read
let offs = 0*vector(13)
let offs[5] = 2
let offs[6] = -2
let offs[7] = 5
let offs[8] = -5
let offs[9] = 10
let offs[10] = -10
let offs[11] = 20
let offs[12] = -20
let wup = 0*vector(13)
let wdn = 0*vector(13)
let full = 0*vector(13)
let k = 3
while k lt 13
  let ta = 200e-12 + k*tp - 60e-12 - 50e-12
  let tb = 200e-12 + k*tp + 0.45*tp
  let mu = 0
  let md = 0
  meas tran mu max v(up) from=$&ta to=$&tb
  meas tran md max v(dn) from=$&ta to=$&tb
  let full[k] = (mu gt 1.8*vhh) and (md gt 1.8*vhh)
  if full[k]
    meas tran ur when v(up)=$&vhh rise=1 td=$&ta
    meas tran uf when v(up)=$&vhh fall=1 td=$&ta
    meas tran dr when v(dn)=$&vhh rise=1 td=$&ta
    meas tran df when v(dn)=$&vhh fall=1 td=$&ta
    let wup[k] = uf - ur
    let wdn[k] = df - dr
  end
  let k = k + 1
end
* reset pulse: cycle 4 (coincident edges)
if full[4]
  let x = wup[4]*1e12
  echo "pfd_reset_up_ps = $&x"
  let x = wdn[4]*1e12
  echo "pfd_reset_dn_ps = $&x"
  let x = (wup[4] + wdn[4])/2*1e12
  echo "pfd_reset_ps = $&x"
  let x = (wup[4] - wdn[4])*1e12
  echo "updn_width_mismatch_ps = $&x"
end
* offsets: net width (up - dn) against the offset; dead zone free when both outputs pulse full swing
* at every offset and the net width follows the offset (same sign, 0.5 to 2 times it); the gain of the
* net width at +-2 ps is printed as dz_gain
let dz = full[4]
let k = 5
while k lt 13
  if full[k]
    let net = (wup[k] - wdn[k])*1e12
    let o = offs[k]
    let gk = net/o
    if (gk lt 0.5) or (gk gt 2)
      let dz = 0
    end
  else
    let dz = 0
  end
  let k = k + 1
end
if full[5]
  let x = wup[5]*1e12
  echo "w_up_ref_lead2_ps = $&x"
  let x = wdn[5]*1e12
  echo "w_dn_ref_lead2_ps = $&x"
end
if full[6]
  let x = wup[6]*1e12
  echo "w_up_fb_lead2_ps = $&x"
  let x = wdn[6]*1e12
  echo "w_dn_fb_lead2_ps = $&x"
end
if full[7]
  let x = wup[7]*1e12
  echo "w_up_ref_lead5_ps = $&x"
  let x = wdn[7]*1e12
  echo "w_dn_ref_lead5_ps = $&x"
end
if full[8]
  let x = wup[8]*1e12
  echo "w_up_fb_lead5_ps = $&x"
  let x = wdn[8]*1e12
  echo "w_dn_fb_lead5_ps = $&x"
end
if full[9]
  let x = wup[9]*1e12
  echo "w_up_ref_lead10_ps = $&x"
  let x = wdn[9]*1e12
  echo "w_dn_ref_lead10_ps = $&x"
end
if full[10]
  let x = wup[10]*1e12
  echo "w_up_fb_lead10_ps = $&x"
  let x = wdn[10]*1e12
  echo "w_dn_fb_lead10_ps = $&x"
end
if full[11]
  let x = wup[11]*1e12
  echo "w_up_ref_lead20_ps = $&x"
  let x = wdn[11]*1e12
  echo "w_dn_ref_lead20_ps = $&x"
end
if full[12]
  let x = wup[12]*1e12
  echo "w_up_fb_lead20_ps = $&x"
  let x = wdn[12]*1e12
  echo "w_dn_fb_lead20_ps = $&x"
end
if full[5] and full[6]
  let x = (wup[5] - wdn[5] - wup[6] + wdn[6])*1e12/4
  echo "dz_gain_2ps = $&x"
end
if dz
  echo "pfd_dz_ok = 1"
else
  echo "pfd_dz_ok = 0"
end
* complementary skew, cycle 11 (ref leads by 20 ps: both outputs pulse): |t(up) - t(upb)| at vdd/2,
* worst of the leading and trailing edges; the same for dn/dnb
if full[11]
  let ta = 200e-12 + 11*tp - 110e-12
  meas tran a1 when v(up)=$&vhh rise=1 td=$&ta
  meas tran a2 when v(upb)=$&vhh fall=1 td=$&ta
  meas tran a3 when v(up)=$&vhh fall=1 td=$&ta
  meas tran a4 when v(upb)=$&vhh rise=1 td=$&ta
  let s1 = abs(a1 - a2)
  let s2 = abs(a3 - a4)
  let x = s1*1e12
  if s2 gt s1
    let x = s2*1e12
  end
  echo "skew_up_ps = $&x"
  let x = (a1 - a2)*1e12
  echo "skew_up_lead_ps = $&x"
  let x = (a3 - a4)*1e12
  echo "skew_up_trail_ps = $&x"
  meas tran b1 when v(dn)=$&vhh rise=1 td=$&ta
  meas tran b2 when v(dnb)=$&vhh fall=1 td=$&ta
  meas tran b3 when v(dn)=$&vhh fall=1 td=$&ta
  meas tran b4 when v(dnb)=$&vhh rise=1 td=$&ta
  let s1 = abs(b1 - b2)
  let s2 = abs(b3 - b4)
  let x = s1*1e12
  if s2 gt s1
    let x = s2*1e12
  end
  echo "skew_dn_ps = $&x"
end
* power in lock: cycles 14..20, coincident edges
let pa = 200e-12 + 14*tp - 0.25*tp
let pb = 200e-12 + 20*tp - 0.25*tp
let ip = 0
meas tran ip avg i(vdd) from=$&pa to=$&pb
if ip lt 0
  let x = -ip*2*vhh*1e6
  echo "power_uw = $&x"
end
.endc
.end
