* powerup: the whole reference with its logic, from power-on to calibrated, 2 pF on V_REF
* VDDA and VDDD ramp in 10 us (tva, tdd; either may start late, tva0, tdd0); rst_n is released at
* 12 us (trel); 1 MHz clock; run to 114 us (tstop), 2 us past the 112 us that the ready time
* allows. The settled figures average the last 10 us.
* Then, with the code that the logic found held by DC sources (hold = 1, through the same
* 1 kOhm routes), a DC operating point gives the final V_REF; t_ready_us is the time from
* release until done is high and V_REF stays within 1 mV of that final value. A run in which
* done never rises prints vref_v, vos_res_uv and idd_ua as failed, and one in which V_REF is
* still outside the band at the end prints t_ready_us as failed.
* Prints: vref_v, t_ready_us, t_done_us, vos_res_uv, idd_ua, trim_code, flag, vr_walk_mv
* and vn_step_mv (DR-18).
.include $ROOT/ip/bg.spice
* gear integration with tight current and charge tolerances (1e-13 A, 1e-16 C, against nA
* currents and fF nodes): with ngspice's defaults, 2 to 6 power-ups in 27 stopped on 'timestep
* too small' as the comparator regenerated; with these (and reltol 1e-4), none of 27 (Design
* failures). The relative tolerance is the default 1e-3 here, not the sign-off's 1e-4: at tt it
* gave the same code, residual (15.7 uV) and ready time in less than half the time steps, and
* the 22 runs at tt the same codes and residuals; the final V_REF's operating point below is
* taken at 1e-4. One of 10 mismatch samples at slow_cold still stopped (Design failures).
.option method=gear abstol=1e-13 chgtol=1e-16 reltol=1e-3
.param vdd=1.8 vddd=1.2 keep=0 hold=0 c5=1 c4=0 c3=0 c2=0 c1=0 c0=0
.param trel=12u tstop=114u tva0=0.1n tva=10u tdd0=0 tdd=10u nclk=1e6 tgap=0
* the run's length and the window of the settled figures, for the control block
.csparam tstop={tstop}
.csparam trelease={trel}
* 2 pF load on V_REF: the kit's MIM
xcl vref 0 cap_cmim w=36.5u l=36.5u
* bg's two halves, so that the held-code run below changes only the logic half: the analog
* half is the same instance (xana) in both, and a mismatch sample draws the same devices
xana vdda vddd 0 vref t5 t4 t3 t2 t1 t0 cal pre cmpclk done flag q ok valid endc bg_analog
.if (hold == 1)
* the code found, held by DC sources through 1 kOhm; cal = pre = cmpclk = done = flag = 0
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vh5 s5 0 {c5*vddd}
vh4 s4 0 {c4*vddd}
vh3 s3 0 {c3*vddd}
vh2 s2 0 {c2*vddd}
vh1 s1 0 {c1*vddd}
vh0 s0 0 {c0*vddd}
rh5 s5 t5 1k
rh4 s4 t4 1k
rh3 s3 t3 1k
rh2 s2 t2 1k
rh1 s1 t1 1k
rh0 s0 t0 1k
rhc cal 0 1k
rhp pre 0 1k
rhk cmpclk 0 1k
rhd done 0 1k
rhf flag 0 1k
chq q 0 10f
cho ok 0 10f
chv valid 0 10f
che endc 0 10f
.include nodeset_xana.inc
.else
vdda vdda 0 pwl 0 0 {tva0} 0 {tva0+tva} {vdd}
vddd vddd 0 pwl 0 0 {tdd0} 0 {tdd0+tdd} {vddd}
xlog vddd 0 clkp rstp keepp q ok valid endc t5 t4 t3 t2 t1 t0 cal pre cmpclk done flag bg_logic
* 1 MHz clock with 1 ns edges, straight into the logic's input bridge: the analog half never
* sees the clock, and a 1 kOhm / 10 fF route here cost about a quarter of the run's time steps
* in a trial at tt (a 10 ps time constant at every edge). A digital clock (d_osc) ran ahead of
* the co-simulated logic whenever a time step was rejected ('XSPICE time is behind vtime'),
* and 3 of 17 runs stopped (Design failures). Reset through 1 kOhm, at VDDD levels.
* nclk cycles, a pause of tgap, then the clock again (the powerup_clock_stop record)
vclk clkp clkr pulse(0 {vddd} 0.5u 1n 1n 0.499u 1u {nclk})
vclkr clkr 0 pulse(0 {vddd} {0.5u+nclk*1u+tgap} 1n 1n 0.499u 1u)
vrst rsts 0 pwl 0 0 {trel} 0 {trel+1n} {vddd}
rrst rsts rstp 1k
crst rstp 0 10f
vkeep keeps 0 {keep*vddd}
rkeep keeps keepp 1k
ckeep keepp 0 10f
.endif
.control
save vref done flag v(vddd) v(xana.xa.cala) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(xana.xa.v1) v(xana.xa.v2) i(vdda)
+ v(xana.xa.vr) v(xana.vn)
let twin = tstop - 10u
* trtol 3, where ngspice lowers its default of 7 to 1 when A devices are present: at tt the
* same code, residual and ready time in 8,624 time points against 11,061 (DR-38). At 7 (6,933
* points) one of 20 mismatch samples at tt stopped in Q3 (Design failures).
set xtrtol=3
tran 20n $&tstop 0 250n
* datasheet curve: time, V_REF, cal (VDDA side), done, trim bits t5 to t0
set wr_singlescale
wrdata powerup_wave.txt v(vref) v(xana.xa.cala) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
let n = length(time) - 1
* done: the first time it is high (1 s if it never rises)
let dh = v(done) gt 0.6
let tdn = minimum(time + (1 - dh))
let dn = dh[n]
meas tran d_v1 avg v(xana.xa.v1) from=$&twin to=$&tstop
meas tran d_v2 avg v(xana.xa.v2) from=$&twin to=$&tstop
meas tran idd avg i(vdda) from=$&twin to=$&tstop
let b5 = v(t5)[n] gt 0.6
let b4 = v(t4)[n] gt 0.6
let b3 = v(t3)[n] gt 0.6
let b2 = v(t2)[n] gt 0.6
let b1 = v(t1)[n] gt 0.6
let b0 = v(t0)[n] gt 0.6
let code = 32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0
let fl = v(flag)[n] gt 0.6
let vos = abs(d_v1 - d_v2)*1e6
let iddu = -idd*1e6
let tdu = (tdn - trelease)*1e6
let vend = v(vref)[n]
* DR-6: the largest VDDA-level cal while VDDD is below 0.5 V (0 if VDDD is never that low)
let calx = maximum(v(xana.xa.cala)*(v(vddd) lt 0.5))
echo "cal_no_vddd_max_v = $&calx"
echo "t_done_us = $&tdu"
echo "trim_code = $&code"
echo "flag = $&fl"
echo "vref_end_v = $&vend"
* the figures of a calibrated part only: where done never rose they print as failed
set fv = failed
set fo = failed
set fi = failed
if dn
  set fv = "$&vend"
  set fo = "$&vos"
  set fi = "$&iddu"
end
echo "vref_v = $fv"
echo "vos_res_uv = $fo"
echo "idd_ua = $fi"
* DR-18: the walk of the held level vr over the last calibration (cal high, VDDA levels) and
* the step of vn as the loop closes (20 ns before cal falls to 100 ns after it, before the
* loop itself moves vn); a part that never calibrated prints neither
set fw = failed
set fs = failed
if dn
  meas tran tcal1 when v(xana.xa.cala)=0.9 rise=last
  meas tran tcal0 when v(xana.xa.cala)=0.9 fall=last
  meas tran vr_hi max v(xana.xa.vr) from=$&tcal1 to=$&tcal0
  meas tran vr_lo min v(xana.xa.vr) from=$&tcal1 to=$&tcal0
  let tvn0 = tcal0 - 20n
  let tvn1 = tcal0 + 100n
  meas tran vn_b find v(xana.vn) at=$&tvn0
  meas tran vn_a find v(xana.vn) at=$&tvn1
  let vrw = (vr_hi - vr_lo)*1e3
  let vns = (vn_a - vn_b)*1e3
  set fw = "$&vrw"
  set fs = "$&vns"
end
echo "vr_walk_mv = $fw"
echo "vn_step_mv = $fs"
* the final V_REF: a DC operating point with the found code held
alterparam hold=1
alterparam c5=$&b5
alterparam c4=$&b4
alterparam c3=$&b3
alterparam c2=$&b2
alterparam c1=$&b1
alterparam c0=$&b0
reset
option reltol=1e-4
op
let vfin = v(vref)
echo "vref_final_v = $&vfin"
set vfinal = "$&vfin"
setplot tran1
let vfin = $vfinal
* the last time V_REF is outside +-1 mV of the final value
let outside = abs(v(vref) - vfin) gt 1m
let tout = maximum(time*outside)
let tlast = tout*(tout ge tdn) + tdn*(tdn gt tout)
let tready = (tlast - trelease)*1e6
set fr = failed
if dn and (outside[n] eq 0)
  set fr = "$&tready"
end
echo "t_ready_us = $fr"
.endc
.end
