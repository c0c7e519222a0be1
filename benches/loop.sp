* loop: loop gain of the reference with the 2 pF load, Tian probe between SO and vn
* bg_analog_open with its two halves of vn joined through the probe: x = vns (the switch
* side, where the OTA drives; current injected there), y = vn (the core side, Cc and Mx).
* Code held at 100000 (the logic's reset code), cal = pre = cmpclk = 0, all through 1 kOhm.
* Prints pm_deg, ugf_hz, loop_gain_db, gm_db (where the phase reaches -180 deg below
* 100 MHz), vg_pole_hz and vg_pole_ratio (vg's pole over the unity-gain frequency, DR-26), and at
* the operating point headroom_v = v(tail) - v(out) and the OTA's own
* low-frequency gain ota_gain_db = v(out)/(v(inp) - v(inn)) (DR-3).
.include $ROOT/ip/bg_analog.spice
.include held_code.inc
.nodeset v(vn)=0.77 v(xana.vg)=0.88 v(xana.v1)=0.61 v(xana.v2)=0.61 v(vref)=1.08 v(xana.xcore.e3)=0.646 v(xana.xcore.b3)=0.608
.nodeset v(xana.out)=0.77 v(xana.d1)=0.76 v(xana.xota.tail)=1.4 v(xana.xsu.su)=0 v(xana.idac)=0.48
.param vdd=1.8 vddd=1.2
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xhold vddd t5 t4 t3 t2 t1 t0 cal pre clk done flag held_code
xana vdda vddd 0 vref t5 t4 t3 t2 t1 t0 cal pre clk done flag q ok valid endc vn vns vdda bg_analog_open
* q and ok load: the logic's input routes, 10 fF each
cq q 0 10f
cok ok 0 10f
cva valid 0 10f
cen endc 0 10f
* valid and the end-code bit held at 0 (benches/nodeset_xana.inc gives the reason)
rhold_valid xana.xlsv.n1 vdda 1k
rhold_endc xana.xlse.n1 vdda 1k
* 2 pF load on V_REF: the kit's MIM
xcl vref 0 cap_cmim w=36.5u l=36.5u
* Tian probe
vprb vns vn dc 0 ac 1
iprb 0 vns dc 0 ac 0
.control
op
let headroom = v(xana.xota.tail) - v(xana.out)
echo "headroom_v = $&headroom"
let vrefop = v(vref)
echo "vref_op_v = $&vrefop"
ac dec 20 1 100meg
let ag = db(v(xana.out)/(v(xana.v1) - v(xana.inn)))
meas ac ota_gain_db find ag at=10
alter vprb ac = 0
alter iprb ac = 1
ac dec 20 1 100meg
let tl = -1/(1-1/(2*(ac1.vprb#branch*ac2.v(vns)-ac1.v(vns)*ac2.vprb#branch)+ac1.v(vns)+ac2.vprb#branch))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac loop_gain_db find tdb at=10
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf_hz
let pm = 180 + ph_ugf
echo "pm_deg = $&pm"
* vg's pole (DR-26): where |vg/vn| of the first run falls 3 dB below its value at 1 Hz
let hvg = abs(ac1.v(xana.vg)/ac1.v(vn))
let hvglim = hvg[0]/sqrt(2)
meas ac vg_pole_hz when hvg=$&hvglim fall=1
let prat = vg_pole_hz/ugf_hz
echo "vg_pole_ratio = $&prat"
meas ac f180 when tph=-180 fall=1
meas ac gm_at find tdb at=f180
let gmd = -gm_at
echo "gm_db = $&gmd"
.endc
.end
