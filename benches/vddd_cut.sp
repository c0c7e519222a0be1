* vddd_cut: VDDD lost in the middle of the search, then a wake with keep = 1
.include $ROOT/ip/bg.spice
* the power-up decks' integration and tolerances
.option method=gear abstol=1e-13 chgtol=1e-16 reltol=1e-3
.param vdd=1.8 vddd=1.2 trel=12u tcut=46u toff=50u
* tcut: rst_n falls and the clock stops (at tt in the MSB's step); VDDD falls over 1 us
* from tcut + 1 us, stays at 0 V for toff and comes back over 10 us; rst_n is released 2 us later
.param tdn={tcut+1u} toff0={tcut+2u} ton0={tcut+2u+toff} ton1={tcut+12u+toff}
.param twake={tcut+14u+toff} tstop={tcut+104u+toff}
.csparam tcut={tcut}
.csparam toff0={toff0}
.csparam ton0={ton0}
.csparam twake={twake}
.csparam tstop={tstop}
xcl vref 0 cap_cmim w=36.5u l=36.5u
xbg vdda vddd 0 clkp rstp keepp vref done flag bg
vdda vdda 0 pwl 0 0 0.1n 0 10u {vdd}
vddd vddd 0 pwl 0 0 10u {vddd} {tdn} {vddd} {toff0} 0 {ton0} 0 {ton1} {vddd}
vclk clkp clkr pulse(0 {vddd} 0.5u 1n 1n 0.499u 1u {tcut/1u})
vclkr clkr 0 pulse(0 {vddd} {0.5u+twake} 1n 1n 0.499u 1u)
vrst rsts 0 pwl 0 0 {trel} 0 {trel+1n} {vddd} {tcut} {vddd} {tcut+1n} 0 {twake} 0 {twake+1n} {vddd}
rrst rsts rstp 1k
crst rstp 0 10f
vkeep keeps 0 pwl 0 0 10u {vddd} {tdn} {vddd} {toff0} 0 {ton0} 0 {ton1} {vddd}
rkeep keeps keepp 1k
ckeep keepp 0 10f
.control
save vref done v(vdda) v(xbg.xana.xa.cala) v(xbg.xana.xa.valida) v(xbg.xana.xa.v1) v(xbg.xana.xa.v2)
* the power-up decks' trtol
set xtrtol=3
tran 20n $&tstop 0 250n
let n = length(time) - 1

* the cut falls inside the search: cal high on the VDDA side 0.5 us before it
let tc = tcut - 0.5u
meas tran calcut find v(xbg.xana.xa.cala) at=$&tc
let incut = calcut gt v(vdda)[n]/2
echo "cut_in_search = $&incut"

* VDDD off: cal and valid low on the VDDA side (5 us for the detector), V_REF regulated
let tq = toff0 + 5u
meas tran calhi max v(xbg.xana.xa.cala) from=$&tq to=$&ton0
meas tran valhi max v(xbg.xana.xa.valida) from=$&tq to=$&ton0
meas tran voff find v(vref) at=$&ton0
echo "cal_off_max_v = $&calhi"
echo "valid_off_max_v = $&valhi"
echo "vref_off_v = $&voff"

* the wake calibrates: done a search's length after the release
let dw = (v(done) gt 0.6)*(time ge twake)
let tdw = minimum(time + (1 - dw))
let twin = tstop - 10u
meas tran d_v1 avg v(xbg.xana.xa.v1) from=$&twin to=$&tstop
meas tran d_v2 avg v(xbg.xana.xa.v2) from=$&twin to=$&tstop
let clk = (tdw - twake)/1u
let vos = abs(d_v1 - d_v2)*1e6
let vend = v(vref)[n]
set f1 = failed
set f2 = failed
set f3 = failed
if dw[n]
  set f1 = "$&clk"
  set f2 = "$&vos"
  set f3 = "$&vend"
end
echo "wake_done_clocks = $f1"
echo "vos_res_uv = $f2"
echo "vref_v = $f3"
.endc
.end
