* trimref: the trim DAC's reference current bg_trimref in the reference loop, -20 to 85 C
* bg_core, bg_ota, bg_trimref and bg_startup wired as in bg_analog, without the calibration
* switches (out drives vn, inn is v2), the code held by DC sources at VDDA levels. The loop sets
* v1 - v2 to the amplifier's input-referred offset vt; the DAC's whole span is taken from codes
* 31 and 33, reach = 32*(vt(31) - vt(33)), where the core runs at its own current.
* Prints, at -20, 27 and 85 C (m20, 27, 85): id_*_ua (I_D into the DAC's unit diodes),
* iblock_*_ua (the block's VDDA current) and reach_*_mv; then trim_drift_pct =
* |reach(85) - reach(-20)| / reach(27), id_spread_pct = (I_D(85) - I_D(-20)) / I_D(27) (it
* follows rhigh, about 22 %), vref_step_drift_uv_per_lsb = |step(85) - step(-20)| with step =
* (V_REF(33) - V_REF(31))/2, and, at the corner's temperature, the response of x to a 5 mV
* step on the block's vref pin: x_overshoot_pct and x_settle_us (to 5 % of the step).
.param vdd=1.8 vddd=1.2 c5=1 c4=0 c3=0 c2=0 c1=0 c0=0
vdda vdda 0 {vdd}
vdtr vdda vddt 0

* code and its complement
vt5 t5 0 {c5*vdd}
vt4 t4 0 {c4*vdd}
vt3 t3 0 {c3*vdd}
vt2 t2 0 {c2*vdd}
vt1 t1 0 {c1*vdd}
vt0 t0 0 {c0*vdd}
vtb5 tb5 0 {(1-c5)*vdd}
vtb4 tb4 0 {(1-c4)*vdd}
vtb3 tb3 0 {(1-c3)*vdd}
vtb2 tb2 0 {(1-c2)*vdd}
vtb1 tb1 0 {(1-c1)*vdd}
vtb0 tb0 0 {(1-c0)*vdd}

* core, amplifier and the block; vid measures I_D
xcore vdda 0 vn vg v1 v2 vref bg_core
xota vdda 0 vg idacd v1 v2 vn 0 vdda t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 d1 bg_ota
vid idac idacd 0
* vstp: the step on the block's vref pin, zero at DC
vstp vrefb vref pwl(0 0 50u 0 50.1u 5m)
xtr vddt 0 vg vrefb idac bg_trimref
xcl vref 0 cap_cmim w=36.5u l=36.5u
vddd vddd 0 {vddd}
xsu vdda vddd 0 vg vref vn vn d1 0 vdda vdda 0 0 ok por vlost follow vset vclr valid endc bg_startup
cok ok 0 10f
Cw_vn vn 0 10f
Cw_vg vg 0 15f

.nodeset v(vn)=0.77 v(vg)=0.88 v(v1)=0.61 v(v2)=0.61 v(vref)=1.08 v(xcore.e3)=0.646 v(xcore.b3)=0.608
.nodeset v(d1)=0.76 v(xota.tail)=1.4 v(xsu.su)=0 v(idac)=0.45
.nodeset v(xtr.x)=1.02 v(xtr.g)={vdd-0.85} v(xtr.da)={vdd-0.7} v(xtr.sr)={vdd-0.25} v(xtr.so)={vdd-0.25}

.control
* codes 31 and 33 at -20, 27 and 85 C; reset restores the nodesets and the deck's temperature,
* so option temp comes after it
let d31 = vector(3)
let d33 = vector(3)
let r31 = vector(3)
let r33 = vector(3)
let id = vector(3)
let ib = vector(3)
let k = 0
foreach t -20 27 85
  alterparam c5=0
  alterparam c4=1
  alterparam c3=1
  alterparam c2=1
  alterparam c1=1
  alterparam c0=1
  reset
  option temp=$t
  op
  let d31[k] = v(v1) - v(v2)
  let r31[k] = v(vref)
  alterparam c5=1
  alterparam c4=0
  alterparam c3=0
  alterparam c2=0
  alterparam c1=0
  alterparam c0=1
  reset
  option temp=$t
  op
  let d33[k] = v(v1) - v(v2)
  let r33[k] = v(vref)
  let id[k] = i(vid)*1e6
  let ib[k] = i(vdtr)*1e6
  let k = k + 1
end

* reach = 64 input-referred LSBs at mid-code, where the core runs at its own current
let reach = 32*(d31 - d33)*1e3
let step = (r33 - r31)/2*1e6
let drift = abs(reach[2] - reach[0])/reach[1]*100
let idsp = (id[2] - id[0])/id[1]*100
let sdrift = abs(step[2] - step[0])
let f = id[0]
echo "id_m20_ua = $&f"
let f = id[1]
echo "id_27_ua = $&f"
let f = id[2]
echo "id_85_ua = $&f"
let f = ib[0]
echo "iblock_m20_ua = $&f"
let f = ib[1]
echo "iblock_27_ua = $&f"
let f = ib[2]
echo "iblock_85_ua = $&f"
let f = reach[0]
echo "reach_m20_mv = $&f"
let f = reach[1]
echo "reach_27_mv = $&f"
let f = reach[2]
echo "reach_85_mv = $&f"
echo "trim_drift_pct = $&drift"
echo "id_spread_pct = $&idsp"
echo "vref_step_drift_uv_per_lsb = $&sdrift"

* step response at the corner's temperature, code 33
reset
tran 0.1u 200u
meas tran x0 find v(xtr.x) at=49u
meas tran x1 find v(xtr.x) at=200u
meas tran xmax max v(xtr.x) from=50u to=200u
let over = (xmax - x1)/(x1 - x0)*100
let err = abs(v(xtr.x) - x1)/(x1 - x0)
meas tran tset when err=0.05 cross=last from=50.2u
let settle = (tset - 50e-6)*1e6
echo "x_overshoot_pct = $&over"
echo "x_settle_us = $&settle"
.endc
.end
