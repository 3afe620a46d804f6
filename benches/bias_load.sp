* bias under its loads: vbn's (and, with the line, vbp's) response to a 10 mV vctrl step (the loop's bias pole)
* xa: the bias alone; xb: loaded by the two DTC cells as built (each takes its own bias copy of vbn;
* inputs idle, band 2, trim mid-range); xc: loaded by the first cut's filters
* (5 kohm, 1 pF each, as R and C), which put a 20 to 30 ns doublet inside the loop (doc/failures.md).
* xl: the bias driving the delay line's own gates (the line static, its input low: the starve devices of its
* ten stages on vbn and on vbp), the load that sets the loop's second pole; its vbn and vbp are read 0.4, 0.8
* and 1.6 ns after the step (one, two and four cycles at 2.5 GHz).
* Prints the share of the final step reached 1 ns, 8 ns and 53 ns after the step, for each.
.include spice/vcdl.spice
.csparam vh='vdd/2'
Vdd vdd 0 {vdd}
Vc vc 0 pwl(0 0.39 2n 0.39 2.02n 0.40)
xa vc ia vbna vbpa vdd 0 bias
xb vc ib vbnb vbpb vdd 0 bias
* dtc: in tpre tsh d0..d4 dcal t0..t5 vbn b0 b1 b2 out vdd vss
xd1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vbnb 0 vdd 0 o1 vdd 0 dtc
xd2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vbnb 0 vdd 0 o2 vdd 0 dtc
xc vc ic vbnc vbpc vdd 0 bias
R3 vbnc g1 '5k*rscale'
C3 g1 0 '1p*cscale'
R4 vbnc g2 '5k*rscale'
C4 g2 0 '1p*cscale'
xl vc il vbnl vbpl vdd 0 bias
xline 0 vbnl vbpl 0 0 0 l0 l1 l2 l3 l4 l5 l6 l7 l8 vdd 0 vcdl
.option method=trap rshunt=1e10
.tran 5p 60n 0 20p
.control
run
let da = v(vbna) - v(vbna)[0]
let db = v(vbnb) - v(vbnb)[0]
let dc = v(vbnc) - v(vbnc)[0]
meas tran a1 find da at=3n
meas tran a8 find da at=10n
meas tran af find da at=55n
meas tran b1 find db at=3n
meas tran b8 find db at=10n
meas tran bf find db at=55n
meas tran c1 find dc at=3n
meas tran c8 find dc at=10n
meas tran cf find dc at=55n
let ref = af
let alone_1ns_pct = 100*a1/ref
let alone_8ns_pct = 100*a8/ref
let dtc_loads_1ns_pct = 100*b1/ref
let dtc_loads_8ns_pct = 100*b8/ref
let dtc_loads_53ns_pct = 100*bf/ref
let old_filters_1ns_pct = 100*c1/ref
let old_filters_8ns_pct = 100*c8/ref
let old_filters_53ns_pct = 100*cf/ref
let dn = v(vbnl) - v(vbnl)[0]
let dp = v(vbpl) - v(vbpl)[0]
meas tran n04 find dn at=2.42n
meas tran n08 find dn at=2.82n
meas tran n16 find dn at=3.62n
meas tran nf find dn at=55n
meas tran p04 find dp at=2.42n
meas tran p08 find dp at=2.82n
meas tran p16 find dp at=3.62n
meas tran pf find dp at=55n
let line_vbn_0p4ns_pct = 100*n04/nf
let line_vbn_0p8ns_pct = 100*n08/nf
let line_vbn_1p6ns_pct = 100*n16/nf
let line_vbp_0p4ns_pct = 100*p04/pf
let line_vbp_0p8ns_pct = 100*p08/pf
let line_vbp_1p6ns_pct = 100*p16/pf
echo "line_vbn_0p4ns_pct = $&line_vbn_0p4ns_pct"
echo "line_vbn_0p8ns_pct = $&line_vbn_0p8ns_pct"
echo "line_vbn_1p6ns_pct = $&line_vbn_1p6ns_pct"
echo "line_vbp_0p4ns_pct = $&line_vbp_0p4ns_pct"
echo "line_vbp_0p8ns_pct = $&line_vbp_0p8ns_pct"
echo "line_vbp_1p6ns_pct = $&line_vbp_1p6ns_pct"
echo "alone_1ns_pct = $&alone_1ns_pct"
echo "alone_8ns_pct = $&alone_8ns_pct"
echo "dtc_loads_1ns_pct = $&dtc_loads_1ns_pct"
echo "dtc_loads_8ns_pct = $&dtc_loads_8ns_pct"
echo "dtc_loads_53ns_pct = $&dtc_loads_53ns_pct"
echo "old_filters_1ns_pct = $&old_filters_1ns_pct"
echo "old_filters_8ns_pct = $&old_filters_8ns_pct"
echo "old_filters_53ns_pct = $&old_filters_53ns_pct"
.endc
.end
