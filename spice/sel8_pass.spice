* sel8_pass: what one tap sees of a phase selector (cells/sel8.sch) that passes it: the load of the taps
* bench's deck (pohtap/taps.py) in place of the whole selector. Hand-written; copies sel8's devices, sizes
* unchanged, and its wire load on the nets kept.
*
* Why it stands for the load: of a sel8 only the data pair of each input has its gate on a tap. In the
* passed input the enables are on, so the data pair's drains follow the selector's bus, which swings rail
* to rail with the tap; the bus is loaded by the seven other inputs' enable devices (off) and the output
* inverter. The Miller charge the tap supplies through the data pair's gate-drain capacitance follows that
* swing, so the bus and everything on it are kept. The other seven inputs' data pairs sit on other taps:
* each is in a sel8_idle on its own tap. Their drain nodes, which the off enables join to the bus, are
* held here at the rail their data device holds them at while its tap is high (the nmos side at vss, the
* pmos side at vdd; they float near it while the tap is low). The output drives only its wire here (in the
* product a DTC input or, for the dummy selector, its wire): it is one inverter away from the tap.
.subckt sel8_pass p out vdd vss
* passed input: sel8 N1..N4 (input 0's leg; every leg is alike)
N1 nd p vss vss nmos_lvt l=21n nfin=3 nf=1 m=1
* data nmos: pulls the bus low while the tap is high (sel8 N1)
N2 bus vdd nd vss nmos_lvt l=21n nfin=3 nf=1 m=1
* its enable, on: e<g> at vdd (sel8 N2)
N3 pd p vdd vdd pmos_lvt l=21n nfin=3 nf=1 m=1
* data pmos: pulls the bus high while the tap is low (sel8 N3)
N4 bus vss pd vdd pmos_lvt l=21n nfin=3 nf=1 m=1
* its enable, on: eb<g> at vss (sel8 N4)
* the seven idle inputs' enables on the bus: sel8 N6, N10, ... N30 (nmos) and N8, N12, ... N32 (pmos),
* gates off, merged as m=7; their other side held at the rail (above)
N6 bus vss vss vss nmos_lvt l=21n nfin=3 nf=1 m=7
N8 bus vdd vdd vdd pmos_lvt l=21n nfin=3 nf=1 m=7
* output inverter: sel8 N33, N34
N33 out bus vss vss nmos_lvt l=21n nfin=2 nf=1 m=1
N34 out bus vdd vdd pmos_lvt l=21n nfin=3 nf=1 m=1
* wire load as the leaf's netlist carries it (tools/wireload.py): the input port, the leg's two inner nets,
* the bus and the output
Cw_p p 0 {cwire}
Cw_nd nd 0 {cwire}
Cw_pd pd 0 {cwire}
Cw_bus bus 0 {cwire}
Cw_out out 0 {cwire}
.ends sel8_pass
