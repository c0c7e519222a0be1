* Starting guesses for the operating point of a bg_analog instance named xana, near its
* running point at the typical corner. The kit's HBTs stop ngspice's operating point from
* zero ('timestep too small'); from here it converges at every corner tried.
.nodeset v(xana.vn)=0.77 v(xana.xa.vg)=0.88 v(xana.xa.v1)=0.61 v(xana.xa.v2)=0.61 v(vref)=1.02
.nodeset v(xana.xa.out)=0.77 v(xana.xa.d1)=0.76 v(xana.xa.xota.tail)=1.4 v(xana.xa.xsu.su)=0
.nodeset v(xana.xa.idac)=0.48
* valid held at 0, so that the trim latches follow the held code: the operating point falls to
* gmin stepping, which loses a .nodeset and can leave the latch at 1 (the held code lost, V_REF
* 1.108 V in a scratch op at tt). Forcing the latch's n1 to VDDA draws no current.
vvalid0 xana.xa.xlsv.n1 0 {vdd}
.nodeset v(xana.xa.xlse.n1)=1.8 v(xana.xa.xlse.n2)=0
