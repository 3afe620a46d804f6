* bias under the DTCs' vbn filters: vbn's response to a 10 mV vctrl step (the loop's bias pole)
* xa: the bias alone; xb: with the two DTC filters as built (5 kohm, 1 pF each, from cells/dtc.sch);
* xc: with the same 5 ns filters as 100 kohm, 50 fF. Prints the share of the final step reached 1 ns,
* 8 ns and 53 ns after the step, for each.
.csparam vh='vdd/2'
Vdd vdd 0 {vdd}
Vc vc 0 pwl(0 0.39 2n 0.39 2.02n 0.40)
xa vc ia vbna vbpa vdd 0 bias
xb vc ib vbnb vbpb vdd 0 bias
R1 vbnb f1 '5k*rscale'
C1 f1 0 '1p*cscale'
R2 vbnb f2 '5k*rscale'
C2 f2 0 '1p*cscale'
xc vc ic vbnc vbpc vdd 0 bias
R3 vbnc g1 '100k*rscale'
C3 g1 0 '50f*cscale'
R4 vbnc g2 '100k*rscale'
C4 g2 0 '50f*cscale'
.option method=trap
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
let dtc_filters_1ns_pct = 100*b1/ref
let dtc_filters_8ns_pct = 100*b8/ref
let dtc_filters_53ns_pct = 100*bf/ref
let light_filters_1ns_pct = 100*c1/ref
let light_filters_8ns_pct = 100*c8/ref
echo "alone_1ns_pct = $&alone_1ns_pct"
echo "alone_8ns_pct = $&alone_8ns_pct"
echo "dtc_filters_1ns_pct = $&dtc_filters_1ns_pct"
echo "dtc_filters_8ns_pct = $&dtc_filters_8ns_pct"
echo "dtc_filters_53ns_pct = $&dtc_filters_53ns_pct"
echo "light_filters_1ns_pct = $&light_filters_1ns_pct"
echo "light_filters_8ns_pct = $&light_filters_8ns_pct"
.endc
.end
