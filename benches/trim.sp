* trim: reach and step of the trim DAC, input-referred, at codes 0, 31, 32 and 63
* bg_analog with the code held by DC sources through 1 kOhm and the loop closed (cal = 0):
* the loop sets v1 - v2 to the amplifier's whole input-referred offset, so the trim voltage
* of a code is vt(c) = (v1 - v2)(32) - (v1 - v2)(c), with the core giving vbp as in use.
* Prints range_pos_mv = vt(63), range_neg_mv = -vt(0) (a magnitude; negative if the DAC's
* sign is wrong), lsb_mv = vt(32) - vt(31), and vos_mid_uv = (v1 - v2) at 100000.
* Then, from codes 31 and 33 at -20, 27 and 85 C: vref_step_drift_uv_per_lsb, the change of
* V_REF's step per code, |step(85) - step(-20)| with step = (V_REF(33) - V_REF(31))/2, and
* trim_drift_pct = |reach(85) - reach(-20)| / reach(27), reach = 32*(vt(33) - vt(31)) (the
* DAC's whole span, input-referred). The reach is taken at mid-code because there the core
* runs at its own current; at codes 0 and 63 the untrimmed offset moves the core current by
* about 20 %, and the amplifier's g_m with it, so their span drifts with dV_BE/(dV_BE - vt).
.include $ROOT/ip/bg_analog.spice
* every op goes through gmin stepping (DR-38): no first direct iteration
.option noopiter
.param vdd=1.8 vddd=1.2 c5=0 c4=0 c3=0 c2=0 c1=0 c0=0
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vs5 s5 0 {c5*vddd}
vs4 s4 0 {c4*vddd}
vs3 s3 0 {c3*vddd}
vs2 s2 0 {c2*vddd}
vs1 s1 0 {c1*vddd}
vs0 s0 0 {c0*vddd}
r5 s5 t5 1k
r4 s4 t4 1k
r3 s3 t3 1k
r2 s2 t2 1k
r1 s1 t1 1k
r0 s0 t0 1k
rloc cal 0 1k
rlop pre 0 1k
rlok clk 0 1k
xana vdda vddd 0 vref t5 t4 t3 t2 t1 t0 cal pre clk done flag q ok valid endc bg_analog
rlod done 0 1k
rlof flag 0 1k
cq q 0 10f
cok ok 0 10f
cva valid 0 10f
cen endc 0 10f
xcl vref 0 cap_cmim w=36.5u l=36.5u
.include nodeset_xana.inc
* starting guesses for the trim DAC's reference current and its diode node
.nodeset v(xana.xa.idac)=0.45 v(xana.xa.xtr.x)=1.02 v(xana.xa.xtr.g)=0.95
.nodeset v(xana.xa.xtr.da)=1.1 v(xana.xa.xtr.sr)=1.55 v(xana.xa.xtr.so)=1.55
.control
* code 0
op
let d = v(xana.xa.v1) - v(xana.xa.v2)
set d0 = "$&d"
* code 31 = 011111
alterparam c4=1
alterparam c3=1
alterparam c2=1
alterparam c1=1
alterparam c0=1
reset
op
let d = v(xana.xa.v1) - v(xana.xa.v2)
set d31 = "$&d"
* code 63 = 111111
alterparam c5=1
reset
op
let d = v(xana.xa.v1) - v(xana.xa.v2)
set d63 = "$&d"
* code 32 = 100000
alterparam c4=0
alterparam c3=0
alterparam c2=0
alterparam c1=0
alterparam c0=0
reset
op
let d = v(xana.xa.v1) - v(xana.xa.v2)
set d32 = "$&d"
let rpos = (($d32) - ($d63))*1e3
let rneg = -(($d32) - ($d0))*1e3
let lsb = (($d31) - ($d32))*1e3
let vmid = abs($d32)*1e6
echo "range_pos_mv = $&rpos"
echo "range_neg_mv = $&rneg"
echo "lsb_mv = $&lsb"
echo "vos_mid_uv = $&vmid"

* drift of the trim over temperature, codes 31 and 33 at -20, 27 and 85 C
* reset takes the temperature back to the corner's, so option temp comes after it; the
* vectors live in the const plot, which every op's plot sees
setplot const
let s31 = vector(3)
let s33 = vector(3)
let r31 = vector(3)
let r33 = vector(3)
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
  let s31[k] = v(xana.xa.v1) - v(xana.xa.v2)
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
  let s33[k] = v(xana.xa.v1) - v(xana.xa.v2)
  let r33[k] = v(vref)
  let k = k + 1
end
let vstep = (r33 - r31)/2
let reach = 32*(s31 - s33)
let sdrift = abs(vstep[2] - vstep[0])*1e6
let tdrift = abs(reach[2] - reach[0])/reach[1]*100
echo "vref_step_drift_uv_per_lsb = $&sdrift"
echo "trim_drift_pct = $&tdrift"
.endc
.end
