* powerup_clock_stop: the clock paused for 200 us in the middle of the search
.include powerup.sp
* 45 cycles: at tt, the fourth decision's step
.param nclk=45 tgap=200u tstop=314u
.csparam tpause0={0.5u+nclk*1u}
.csparam tpause1={0.5u+nclk*1u+tgap}
.control
setplot tran1
meas tran vref_pause0_v find v(vref) at=$&tpause0
meas tran vref_pause1_v find v(vref) at=$&tpause1
meas tran vn_pause0 find v(xana.vn) at=$&tpause0
meas tran vn_pause1 find v(xana.vn) at=$&tpause1
meas tran vr_pause0 find v(xana.xa.vr) at=$&tpause0
meas tran vr_pause1 find v(xana.xa.vr) at=$&tpause1
let vn_drift = (vn_pause1 - vn_pause0)*1e3
let vr_drift = (vr_pause1 - vr_pause0)*1e3
echo "vn_pause_drift_mv = $&vn_drift"
echo "vr_pause_drift_mv = $&vr_drift"
.endc
