* sleep: calibrate, sleep with VDDD off, wake with keep = 1
.include $ROOT/ip/bg.spice
* the power-up decks' integration and tolerances
.option method=gear abstol=1e-13 chgtol=1e-16 reltol=1e-3
.param vdd=1.8 vddd=1.2 trel=12u tsleep=100u toff=10m
* tsleep: rst_n falls and the clock stops; VDDD falls over 1 us from tsleep + 1 us, stays at 0 V
* for toff, comes back over 10 us; rst_n is released 2 us after VDDD is back
.param tdn={tsleep+1u} toff0={tsleep+2u} ton0={tsleep+2u+toff} ton1={tsleep+12u+toff}
.param twake={tsleep+14u+toff} tstop={tsleep+44u+toff}
.csparam tsleep={tsleep}
.csparam toff0={toff0}
.csparam ton0={ton0}
.csparam twake={twake}
.csparam tstop={tstop}
xcl vref 0 cap_cmim w=36.5u l=36.5u
xbg vdda vddd 0 clkp rstp keepp vref done flag bg
vdda vdda 0 pwl 0 0 0.1n 0 10u {vdd}
vddd vddd 0 pwl 0 0 10u {vddd} {tdn} {vddd} {toff0} 0 {ton0} 0 {ton1} {vddd}
* 1 MHz clock, stopped over the sleep (a clock of the VDDD domain)
vclk clkp clkr pulse(0 {vddd} 0.5u 1n 1n 0.499u 1u {tsleep/1u})
vclkr clkr 0 pulse(0 {vddd} {0.5u+twake} 1n 1n 0.499u 1u)
vrst rsts 0 pwl 0 0 {trel} 0 {trel+1n} {vddd} {tsleep} {vddd} {tsleep+1n} 0 {twake} 0 {twake+1n} {vddd}
rrst rsts rstp 1k
crst rstp 0 10f
* keep = 1 throughout: the first release finds no valid code and calibrates
vkeep keeps 0 pwl 0 0 10u {vddd} {tdn} {vddd} {toff0} 0 {ton0} 0 {ton1} {vddd}
rkeep keeps keepp 1k
ckeep keepp 0 10f
.control
save vref done flag v(vddd) v(vdda) i(vdda) v(xbg.xana.xa.cala) v(xbg.xana.xa.valida)
+ v(xbg.xana.xa.ta5) v(xbg.xana.xa.ta4) v(xbg.xana.xa.ta3) v(xbg.xana.xa.ta2) v(xbg.xana.xa.ta1) v(xbg.xana.xa.ta0)
* the off interval is static: steps up to 50 us there (at tt with trtol 7, the same figures
* as with 5 us in about 20 % less CPU)
tran 20n $&tstop 0 50u
let n = length(time) - 1
let half = v(vdda)[n]/2
let a5 = v(xbg.xana.xa.ta5) gt half
let a4 = v(xbg.xana.xa.ta4) gt half
let a3 = v(xbg.xana.xa.ta3) gt half
let a2 = v(xbg.xana.xa.ta2) gt half
let a1 = v(xbg.xana.xa.ta1) gt half
let a0 = v(xbg.xana.xa.ta0) gt half
let code = 32*a5 + 16*a4 + 8*a3 + 4*a2 + 2*a1 + a0

* calibrated: 1 us before the sleep
let tcal = tsleep - 1u
meas tran vcal find v(vref) at=$&tcal
meas tran dcal find v(done) at=$&tcal
meas tran ccal find code at=$&tcal
let dn = dcal gt 0.6
echo "done_cal = $&dn"
echo "code_cal = $&ccal"
echo "vref_cal_v = $&vcal"

* asleep: the code at the end of the off interval, V_REF from the sleep to then
meas tran coff find code at=$&ton0
let asleep = (time ge tsleep)*(time le ton0)
meas tran calhi max v(xbg.xana.xa.cala) from=$&toff0 to=$&ton0
let ts1 = (toff0 + ton0)/2
meas tran isl avg i(vdda) from=$&ts1 to=$&ton0
let dcs = abs(coff - ccal)
let dvs = maximum(abs(v(vref) - vcal)*asleep)*1e6
let isu = -isl*1e6
echo "cal_sleep_max_v = $&calhi"

* awake: done after the release, V_REF from VDDD's return to the end
let dw = (v(done) gt 0.6)*(time ge twake)
let tdw = minimum(time + (1 - dw))
let awake = time ge ton0
let dcw = abs(code[n] - ccal)
let dvw = maximum(abs(v(vref) - vcal)*awake)*1e6
let clk = (tdw - twake)/1u

* the figures of a calibrated part only
set f1 = failed
set f2 = failed
set f3 = failed
set f4 = failed
set f5 = failed
set f6 = failed
if dn
  set f1 = "$&dcs"
  set f2 = "$&dvs"
  set f3 = "$&isu"
  set f5 = "$&dcw"
  set f6 = "$&dvw"
  if dw[n]
    set f4 = "$&clk"
  end
end
echo "code_change_sleep = $f1"
echo "vref_sleep_dev_uv = $f2"
echo "i_sleep_ua = $f3"
echo "wake_done_clocks = $f4"
echo "code_change_wake = $f5"
echo "vref_wake_dev_uv = $f6"
.endc
.end
