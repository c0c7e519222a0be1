* trimref_loop: loop gain of the trim reference's amplifier (bg_trimref) in the circuit
* The loop closes inside the block, so there is no net to break for a probe: x follows the
* vref pin, T = H/(1 - H), and H is solved from two current injections (vref and vg),
* because x also follows vg.
.include $ROOT/ip/bg_analog.spice
.include held_code.inc
.nodeset v(vn)=0.77 v(xana.vg)=0.88 v(xana.v1)=0.61 v(xana.v2)=0.61 v(vref)=1.08 v(xana.xcore.e3)=0.646 v(xana.xcore.b3)=0.608
.nodeset v(xana.out)=0.77 v(xana.d1)=0.76 v(xana.xota.tail)=1.4 v(xana.xsu.su)=0 v(xana.idac)=0.48
.param vdd=1.8 vddd=1.2
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xhold vddd t5 t4 t3 t2 t1 t0 cal pre clk done flag held_code
xana vdda vddd 0 vref t5 t4 t3 t2 t1 t0 cal pre clk done flag q ok valid endc vn vn vdda bg_analog_open
cq q 0 10f
cok ok 0 10f
cva valid 0 10f
cen endc 0 10f
* valid and the end-code bit held at 0 (benches/nodeset_xana.inc gives the reason)
rhold_valid xana.xlsv.n1 vdda 1k
rhold_endc xana.xlse.n1 vdda 1k
xcl vref 0 cap_cmim w=36.5u l=36.5u

* injections, zero at DC
iref 0 vref dc 0 ac 1
ivg 0 xana.vg dc 0 ac 0

.control
ac dec 20 1 100meg
alter iref ac = 0
alter ivg ac = 1
ac dec 20 1 100meg
let hx = ac1.v(xana.xtr.x)*ac2.v(xana.vg) - ac2.v(xana.xtr.x)*ac1.v(xana.vg)
let hr = ac1.v(vref)*ac2.v(xana.vg) - ac2.v(vref)*ac1.v(xana.vg)
let h = hx/hr
let tl = h/(1 - h)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac loop_gain_db find tdb at=10
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf_hz
let pm = 180 + ph_ugf
echo "pm_deg = $&pm"
meas ac f180 when tph=-180 fall=1
meas ac gm_at find tdb at=f180
let gmd = -gm_at
echo "gm_db = $&gmd"
.endc
.end
