* Starting guesses for the operating point of a bg_analog instance named xana, near its
* running point at the typical corner. The kit's HBTs stop ngspice's operating point from
* zero ('timestep too small'); from here it converges at every corner tried.
.nodeset v(xana.vn)=0.77 v(xana.xa.vg)=0.88 v(xana.xa.v1)=0.61 v(xana.xa.v2)=0.61 v(vref)=1.08
.nodeset v(xana.xa.out)=0.77 v(xana.xa.d1)=0.76 v(xana.xa.xota.tail)=1.4 v(xana.xa.xsu.su)=0
.nodeset v(xana.xa.idac)=0.48 v(xana.xa.xcore.e3)=0.646 v(xana.xa.xcore.b3)=0.608
* valid and the end-code bit held at 0 (each latch's n1 at vdda through 1 kOhm, no current in
* that state), so that the trim latches follow the held code. Starting guesses on these latches
* were lost to gmin stepping: the powerup bench's held-code point at tt landed at valid = 1 and
* code 111111 (V_REF 1.108 V).
rhold_valid xana.xa.xlsv.n1 vdda 1k
rhold_endc xana.xa.xlse.n1 vdda 1k
