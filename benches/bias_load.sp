* bias under the DTCs' vbn filters: vbn's response to a 10 mV vctrl step (the loop's bias pole)
* xa: the bias alone; xb: loaded by the two DTC cells as built (each copies vbn through its own
* 100 kohm, 50 fF filter; inputs idle, band 2, trim mid-range); xc: loaded by the first cut's filters
* (5 kohm, 1 pF each, as R and C), which put a 20 to 30 ns doublet inside the loop (doc/failures.md).
* Prints the share of the final step reached 1 ns, 8 ns and 53 ns after the step, for each.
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
