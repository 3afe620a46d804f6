* pfdcp bench: the detector and the pump together, their static offset (the architecture's budget for the
* static phase error: path asymmetry in the detector, pump mismatch times the reset overlap, charge sharing
* at the pump's switches). ref and fb are ideal edges, each through one tap buffer (the edge a tap gives),
* equal loads; vctrl is held at 0.35 V (mid-range of the lock points) and the pump's net charge per cycle is
* read from the source that holds it. fb is moved against ref in steps (skew = t(fb) - t(ref) at the pins,
* positive: fb late, as e > 0 in the loop), four cycles a step, the charge read over the last two.
* Prints the charge at each skew, the pump's gain (charge per ps), and offset_ps: the skew at which the net
* charge is zero, which is the static phase error the detector and pump add to the loop's.
* The pump's reference comes from a bias cell at the same vctrl, as in the loop.
.option method=trap
* the pump's off branches have nodes that only leakage defines, too little at -40 C for the solver
.option rshunt=1e10
.csparam vh='vdd/2'
.csparam tper='1/fin'
.param vhold=0.35
vdd vdd 0 {vdd}
* ref: a clock at fin with 20 ps edges, first edge at 200 ps; fb: the same, its edges moved by the skew of
* their step: cycles 0-2 0 ps (arming), 3-6 -2 ps, 7-10 0 ps, 11-14 +2 ps, 15-18 +4 ps
vsr sr 0 pulse(0 {vdd} 190p 20p 20p '0.5/fin-20p' '1/fin')
vsf sf 0 pwl(
+ 0 0 '200p+0/fin-10p' 0 '200p+0/fin+10p' {vdd} '200p+0.5/fin-10p' {vdd} '200p+0.5/fin+10p' 0
+ '200p+1/fin-10p' 0 '200p+1/fin+10p' {vdd} '200p+1.5/fin-10p' {vdd} '200p+1.5/fin+10p' 0
+ '200p+2/fin-10p' 0 '200p+2/fin+10p' {vdd} '200p+2.5/fin-10p' {vdd} '200p+2.5/fin+10p' 0
+ '200p+3/fin-2p-10p' 0 '200p+3/fin-2p+10p' {vdd} '200p+3.5/fin-2p-10p' {vdd} '200p+3.5/fin-2p+10p' 0
+ '200p+4/fin-2p-10p' 0 '200p+4/fin-2p+10p' {vdd} '200p+4.5/fin-2p-10p' {vdd} '200p+4.5/fin-2p+10p' 0
+ '200p+5/fin-2p-10p' 0 '200p+5/fin-2p+10p' {vdd} '200p+5.5/fin-2p-10p' {vdd} '200p+5.5/fin-2p+10p' 0
+ '200p+6/fin-2p-10p' 0 '200p+6/fin-2p+10p' {vdd} '200p+6.5/fin-2p-10p' {vdd} '200p+6.5/fin-2p+10p' 0
+ '200p+7/fin-10p' 0 '200p+7/fin+10p' {vdd} '200p+7.5/fin-10p' {vdd} '200p+7.5/fin+10p' 0
+ '200p+8/fin-10p' 0 '200p+8/fin+10p' {vdd} '200p+8.5/fin-10p' {vdd} '200p+8.5/fin+10p' 0
+ '200p+9/fin-10p' 0 '200p+9/fin+10p' {vdd} '200p+9.5/fin-10p' {vdd} '200p+9.5/fin+10p' 0
+ '200p+10/fin-10p' 0 '200p+10/fin+10p' {vdd} '200p+10.5/fin-10p' {vdd} '200p+10.5/fin+10p' 0
+ '200p+11/fin+2p-10p' 0 '200p+11/fin+2p+10p' {vdd} '200p+11.5/fin+2p-10p' {vdd} '200p+11.5/fin+2p+10p' 0
+ '200p+12/fin+2p-10p' 0 '200p+12/fin+2p+10p' {vdd} '200p+12.5/fin+2p-10p' {vdd} '200p+12.5/fin+2p+10p' 0
+ '200p+13/fin+2p-10p' 0 '200p+13/fin+2p+10p' {vdd} '200p+13.5/fin+2p-10p' {vdd} '200p+13.5/fin+2p+10p' 0
+ '200p+14/fin+2p-10p' 0 '200p+14/fin+2p+10p' {vdd} '200p+14.5/fin+2p-10p' {vdd} '200p+14.5/fin+2p+10p' 0
+ '200p+15/fin+4p-10p' 0 '200p+15/fin+4p+10p' {vdd} '200p+15.5/fin+4p-10p' {vdd} '200p+15.5/fin+4p+10p' 0
+ '200p+16/fin+4p-10p' 0 '200p+16/fin+4p+10p' {vdd} '200p+16.5/fin+4p-10p' {vdd} '200p+16.5/fin+4p+10p' 0
+ '200p+17/fin+4p-10p' 0 '200p+17/fin+4p+10p' {vdd} '200p+17.5/fin+4p-10p' {vdd} '200p+17.5/fin+4p+10p' 0
+ '200p+18/fin+4p-10p' 0 '200p+18/fin+4p+10p' {vdd} '200p+18.5/fin+4p-10p' {vdd} '200p+18.5/fin+4p+10p' 0)
xbr sr ref vdd 0 tapbuf
xbf sf fb vdd 0 tapbuf
* arm rises between ref edges 0 and 1: edge 1 samples it and is not compared
varm arm 0 pwl(0 0 '200p+0.5/fin-10p' 0 '200p+0.5/fin+10p' {vdd})
ven en 0 {vdd}
X1 ref fb arm up upb dn dnb vdd 0 pfd
vc vc 0 {vhold}
xb vc ibn vbn vbp vdd 0 bias
xcp up upb dn dnb en 0 0 0 0 ibn vc vlo vhi vdd 0 cp
Cw_ref ref 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_ibn ibn 0 {cwire}
Cw_vc vc 0 {cwire}
.tran 0.25p '200p+19/fin' 0 0.25p
.control
run
let vhh = $&vh
let tp = $&tper
* net charge into vctrl per cycle (current into the holding source: positive raises vctrl, as up does),
* over the last two cycles of each step, from T/2 before an edge
let skews = vector(4)
let skews[0] = -2
let skews[1] = 0
let skews[2] = 2
let skews[3] = 4
let qs = vector(4)
* the run must reach its stop time (an integral past the last point reads 0 without failing)
let ok = 1
let tend = time[length(time) - 1]
if tend lt (200e-12 + 19*tp - 1e-12)
  let ok = 0
end
let j = 0
while j lt 4
  let k1 = 3 + 4*j + 2
  let ta = 200e-12 + k1*tp - tp/2
  let tb = ta + 2*tp
  let q = 1e30
  meas tran q integ i(vc) from=$&ta to=$&tb
  if q gt 1e29
    let ok = 0
  end
  let qs[j] = q/2*1e18
  let j = j + 1
end
* the skews as they arrive at the pins (the tap buffers are equal, so as at the sources); read the last
* cycle of each step
let j = 0
while j lt 4
  let tk = 200e-12 + (3 + 4*j + 3)*tp - 60e-12
  let sr1 = -1
  let sf1 = -1
  meas tran sr1 when v(ref)=$&vhh rise=1 td=$&tk
  meas tran sf1 when v(fb)=$&vhh rise=1 td=$&tk
  if (sr1 lt 0) or (sf1 lt 0)
    let ok = 0
  end
  let skews[j] = (sf1 - sr1)*1e12
  let j = j + 1
end
* gain and offset: least-squares line through the four points (nothing printed if a measure failed)
if ok eq 0
  echo "pfdcp: a charge or edge measure failed; no figure printed"
  quit 1
end
let xm = mean(skews)
let ym = mean(qs)
let sxy = mean((skews - xm)*(qs - ym))
let sxx = mean((skews - xm)*(skews - xm))
let g = sxy/sxx
let off = xm - ym/g
let j = 0
while j lt 4
  let x = skews[j]
  let y = qs[j]
  echo "skew $&x ps: net charge $&y aC a cycle"
  let j = j + 1
end
echo "pfdcp_gain_aC_per_ps = $&g"
echo "offset_ps = $&off"
* timing at equal edges (step 0 ps, last cycle): input to output, widths, complement skews
let tk = 200e-12 + 10*tp - 60e-12
let tr = -1
let tf = -1
let ur = -1
let uf = -1
let ubf = -1
let ubr = -1
let dr = -1
let df = -1
let dbf = -1
let dbr = -1
meas tran tr when v(ref)=$&vhh rise=1 td=$&tk
meas tran tf when v(fb)=$&vhh rise=1 td=$&tk
meas tran ur when v(up)=$&vhh rise=1 td=$&tk
meas tran uf when v(up)=$&vhh fall=1 td=$&tk
meas tran ubf when v(upb)=$&vhh fall=1 td=$&tk
meas tran ubr when v(upb)=$&vhh rise=1 td=$&tk
meas tran dr when v(dn)=$&vhh rise=1 td=$&tk
meas tran df when v(dn)=$&vhh fall=1 td=$&tk
meas tran dbf when v(dnb)=$&vhh fall=1 td=$&tk
meas tran dbr when v(dnb)=$&vhh rise=1 td=$&tk
let bad = (tr lt 0) or (tf lt 0) or (ur lt 0) or (uf lt 0) or (ubf lt 0) or (ubr lt 0)
let bad = bad or (dr lt 0) or (df lt 0) or (dbf lt 0) or (dbr lt 0)
if bad
  echo "pfdcp: an edge of the timing cycle was not found; no timing printed"
  quit 1
end
let x = (ur - tr)*1e12
echo "ref_to_up_ps = $&x"
let x = (dr - tf)*1e12
echo "fb_to_dn_ps = $&x"
let x = (uf - ur)*1e12
echo "reset_up_ps = $&x"
let x = (df - dr)*1e12
echo "reset_dn_ps = $&x"
let x = (ubr - ubf - df + dr)*1e12
echo "width_upb_minus_dn_ps = $&x"
let x = (ubf - ur)*1e12
echo "upb_after_up_lead_ps = $&x"
let x = (ubr - uf)*1e12
echo "upb_after_up_trail_ps = $&x"
let x = (dbf - dr)*1e12
echo "dnb_after_dn_lead_ps = $&x"
let x = (dbr - df)*1e12
echo "dnb_after_dn_trail_ps = $&x"
.endc
.end
