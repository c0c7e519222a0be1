* decide: one calibration decision after the OTA output has sat at either rail (DR-2)
* The leaves wired as bg_analog_open, except that the OTA's inp comes from v1 through the
* stimulus source vdel, so the bench can set the residual that the amplifier sees while its
* inputs are shorted (SB joins inn to v1). Code held at 100000. First closed-loop operating
* points give the amplifier's own offset at the calibration's zero (vos = v2 - v1); then, with cal = 1,
* four decisions: residual +0.1 mV and -0.1 mV, each after 6 us at the opposite rail
* (residual -+20 mV). Each, as the logic does it: pre for 1 us (out to vr's follower), 1.5 us
* of integration, cmpclk rises, q is read 0.4 us later. q must be 1 for +0.1 mV (out rises) and 0 for -0.1 mV.
* Prints errors (wrong decisions of 4) and q_k for each decision.
* gear with tight current and charge tolerances, as in the power-up decks (Design failures:
* 'timestep too small' in an HBT as the comparator regenerates)
.option method=gear abstol=1e-13 chgtol=1e-16
.param vdd=1.8 vddd=1.2 vos=0 dres=0.1m dbig=20m c5=1 c4=0 c3=0 c2=0 c1=0 c0=0
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* trim through 1 kOhm (100000 in the transient); cal, pre and cmpclk from pulse sources through 1 kOhm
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
* cal: 0 until 10 us, then 1
vcal cals 0 pwl 0 0 10u 0 10.001u {vddd}
rcal cals cal 1k
* decisions every 10 us: pre 16.0-17.0 us etc., cmpclk 18.5-19.0 us, q read at 18.9 us
vpre pres 0 pulse(0 {vddd} 16u 1n 1n 1u 10u)
rpre pres pre 1k
vclk clks 0 pulse(0 {vddd} 18.5u 1n 1n 0.5u 10u)
rclk clks clk 1k
* residual: held at the amplifier's own offset until 10 us (loop closed), then before each
* decision 6 us at the opposite rail, then the residual itself; steps, never ramps (DR-21)
vdel inpx v1 pwl 0 {-vos} 10u {-vos}
+ 10.001u {-vos-dbig} 16u {-vos-dbig} 16.001u {-vos+dres}
+ 20u {-vos+dres} 20.001u {-vos+dbig} 26u {-vos+dbig} 26.001u {-vos+dres}
+ 30u {-vos+dres} 30.001u {-vos+dbig} 36u {-vos+dbig} 36.001u {-vos-dres}
+ 40u {-vos-dres} 40.001u {-vos-dbig} 46u {-vos-dbig} 46.001u {-vos-dres}
xcore vdda 0 vn vg v1 v2 vref bg_core
xota vdda 0 vg idac inpx inn out cala calab ta5 ta4 ta3 ta2 ta1 ta0 tab5 tab4 tab3 tab2 tab1 tab0 d1 bg_ota
xtr vdda 0 vg vref idac bg_trimref
xsw vdda 0 vg cala calab prea preab v2 v1 inn out vn vr bg_calswitch
xcmp vdda vddd 0 out vr clka q bg_comparator
xsu vdda vddd 0 vg vref vn out d1 cala calab doneab valida endca ok por vlost follow vset vclr valid endc bg_startup
xls5 vddd vdda 0 t5 follow por 0 ta5 tab5 bg_levelshift
xls4 vddd vdda 0 t4 follow 0 por ta4 tab4 bg_levelshift
xls3 vddd vdda 0 t3 follow 0 por ta3 tab3 bg_levelshift
xls2 vddd vdda 0 t2 follow 0 por ta2 tab2 bg_levelshift
xls1 vddd vdda 0 t1 follow 0 por ta1 tab1 bg_levelshift
xls0 vddd vdda 0 t0 follow 0 por ta0 tab0 bg_levelshift
xlsc vddd vdda 0 cal vdda 0 vlost cala calab bg_levelshift
xlsp vddd vdda 0 pre vdda 0 vlost prea preab bg_levelshift
xlsk vddd vdda 0 clk vdda 0 vlost clka clkab bg_levelshift
xlsd vddd vdda 0 done vdda 0 vlost donea doneab bg_levelshift
xlsv vddd vdda 0 0 0 vset vclr valida validab bg_levelshift
xlse vddd vdda 0 flag vset 0 por endca endcab bg_levelshift
* done and flag low, as the logic holds them during a search
rlod done 0 1k
rlof flag 0 1k
* valid and the end-code bit held at 0 (benches/nodeset_xana.inc gives the reason)
rhold_valid xlsv.n1 vdda 1k
rhold_endc xlse.n1 vdda 1k
* loads as in bg_analog: wire loads, the logic's input routes, 2 pF on V_REF
cw_vn vn 0 10f
cw_vg vg 0 15f
cw_v1 v1 0 10f
cw_v2 v2 0 10f
cw_inn inn 0 5f
cw_out out 0 10f
cw_vr vr 0 5f
cw_clka clka 0 5f
cw_por por 0 10f
cw_follow follow 0 10f
cw_vlost vlost 0 8f
cw_cala cala 0 5f
cw_calab calab 0 5f
cw_doneab doneab 0 5f
cw_vset vset 0 5f
cw_vclr vclr 0 5f
cw_valida valida 0 5f
cw_endca endca 0 5f
cq q 0 10f
cok ok 0 10f
cva valid 0 10f
cen endc 0 10f
xcl vref 0 cap_cmim w=36.5u l=36.5u
* starting guesses near the running point, as benches/nodeset_xana.inc gives bg_analog (with
* four of them only, the operating point at fast_hot failed once the input pair was 3 um long)
.nodeset v(vn)=0.77 v(vg)=0.88 v(v1)=0.61 v(v2)=0.61 v(vref)=1.08 v(xcore.e3)=0.646 v(xcore.b3)=0.608
.nodeset v(out)=0.77 v(d1)=0.76 v(xota.tail)=1.4 v(xsu.su)=0 v(idac)=0.48
.control
* the zero of a decision at code 100000: during calibration the half-LSB unit makes the DAC
* read as code 31.5, so the amplifier's offset there is the mean of codes 32 and 31, closed loop
op
let vos32 = v(v2) - v(v1)
set d32 = "$&vos32"
alterparam c5=0
alterparam c4=1
alterparam c3=1
alterparam c2=1
alterparam c1=1
alterparam c0=1
reset
op
let vos31 = v(v2) - v(v1)
let vosm = (($d32) + vos31)/2
let vosu = vosm*1e6
let lsbu = abs(($d32) - vos31)*1e6
echo "lsb_uv = $&lsbu"
alterparam c5=1
alterparam c4=0
alterparam c3=0
alterparam c2=0
alterparam c1=0
alterparam c0=0
echo "vos_mid_uv = $&vosu"
alterparam vos=$&vosm
reset
save q out vr
tran 10n 50u 0 50n
meas tran q_1 find v(q) at=18.9u
meas tran q_2 find v(q) at=28.9u
meas tran q_3 find v(q) at=38.9u
meas tran q_4 find v(q) at=48.9u
let e1 = q_1 lt 0.6
let e2 = q_2 lt 0.6
let e3 = q_3 gt 0.6
let e4 = q_4 gt 0.6
let errs = e1 + e2 + e3 + e4
echo "errors = $&errs"
.endc
.end
