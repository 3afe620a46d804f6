* sel8_idle: what one tap sees of a phase selector input (cells/sel8.sch) whose enable is off: the load of
* the taps bench's deck (pohtap/taps.py) in place of the whole selector. Hand-written; copies sel8's data
* pair of one input (N1 and N3 for input 0; every leg is alike), sizes unchanged, with the leaf's wire load
* on the port and the two inner nets.
*
* Why it stands for the load: these two devices are all of an idle input that has its gate or channel on
* the tap. Their sources sit on the rails as in the product; their drains are the leg's inner nets, which
* in the product meet only the off enable devices (e<g> at vss, eb<g> at vdd), so they see no swing from
* the bus; here they carry their wire alone. A tap's idle inputs (up to six: one on each selector, less
* the ones that pass it) are alike, so the deck merges them in one instance with m = their count.
.subckt sel8_idle p vdd vss
N1 nd p vss vss nmos_lvt l=21n nfin=3 nf=1 m=1
* data nmos (sel8 N1); its enable N2 off
N3 pd p vdd vdd pmos_lvt l=21n nfin=3 nf=1 m=1
* data pmos (sel8 N3); its enable N4 off
Cw_p p 0 {cwire}
Cw_nd nd 0 {cwire}
Cw_pd pd 0 {cwire}
.ends sel8_idle
