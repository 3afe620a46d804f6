* Test input of tests/test_taps.py: a load cell included by taps_lib.spice.
.subckt load a vdd vss
N1 nd a vss vss nmos_lvt l=21n nfin=4 nf=1 m=1
Cw_nd nd 0 {cwire}
.ends load
