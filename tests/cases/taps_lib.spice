* Test input of tests/test_taps.py: a small library in the form the taps bench reads (leaf netlists as
* signoff gives them, a hand-written level above), to check its reader, flattening and mismatch.
.subckt inv a y vdd vss
N1 y a vss vss nmos_lvt l=21n nfin=2 nf=1 m=1
N2 y a vdd vdd pmos_lvt l=21n nfin=3 nf=2 m=1
Cw_y y 0 {cwire}
.ends
.subckt chain in out vdd vss
X1 in mid vdd vss inv
X2 mid out vdd vss
+ inv
R1 out vss '10k*rscale' m=1
.ends
.include taps_load.spice
.subckt top in out vdd vss
xline in out vdd vss chain
xload out vdd vss load m=3
.ends
