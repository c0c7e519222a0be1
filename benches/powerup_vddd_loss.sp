* powerup_vddd_loss: VDDD lost after calibration with VDDA up, then back with no new search
.include $ROOT/ip/bg.spice
.option method=gear abstol=1e-13 chgtol=1e-16 reltol=1e-3
.param vdd=1.8 vddd=1.2 hold=0 c5=1 c4=0 c3=0 c2=0 c1=0 c0=0
.param trel=12u tcal=100u
.param tdown=10u toff=10u
.csparam tcal={tcal}
.csparam tdown={tdown}
xcl vref 0 cap_cmim w=36.5u l=36.5u
xana vdda vddd 0 vref t5 t4 t3 t2 t1 t0 cal pre cmpclk q ok bg_analog
.if (hold == 1)
* the logic's outputs, which follow VDDD: a bit at 1 falls with it and comes back with it,
* as from a logic that kept its state (its clock stopped, rst_n high); cal = pre = cmpclk = 0
vdda vdda 0 {vdd}
vddd vddd 0 pwl 0 {vddd} {tdown} {vddd} {tdown+1u} 0 {tdown+1u+toff} 0 {tdown+2u+toff} {vddd}
vh5 s5 0 pwl 0 {c5*vddd} {tdown} {c5*vddd} {tdown+1u} 0 {tdown+1u+toff} 0 {tdown+2u+toff} {c5*vddd}
vh4 s4 0 pwl 0 {c4*vddd} {tdown} {c4*vddd} {tdown+1u} 0 {tdown+1u+toff} 0 {tdown+2u+toff} {c4*vddd}
vh3 s3 0 pwl 0 {c3*vddd} {tdown} {c3*vddd} {tdown+1u} 0 {tdown+1u+toff} 0 {tdown+2u+toff} {c3*vddd}
vh2 s2 0 pwl 0 {c2*vddd} {tdown} {c2*vddd} {tdown+1u} 0 {tdown+1u+toff} 0 {tdown+2u+toff} {c2*vddd}
vh1 s1 0 pwl 0 {c1*vddd} {tdown} {c1*vddd} {tdown+1u} 0 {tdown+1u+toff} 0 {tdown+2u+toff} {c1*vddd}
vh0 s0 0 pwl 0 {c0*vddd} {tdown} {c0*vddd} {tdown+1u} 0 {tdown+1u+toff} 0 {tdown+2u+toff} {c0*vddd}
rh5 s5 t5 1k
rh4 s4 t4 1k
rh3 s3 t3 1k
rh2 s2 t2 1k
rh1 s1 t1 1k
rh0 s0 t0 1k
rhc cal 0 1k
rhp pre 0 1k
rhk cmpclk 0 1k
chq q 0 10f
cho ok 0 10f
.include nodeset_xana.inc
.else
vdda vdda 0 pwl 0 0 0.1n 0 10u {vdd}
vddd vddd 0 pwl 0 0 10u {vddd}
xlog vddd 0 clkp rstp q ok t5 t4 t3 t2 t1 t0 cal pre cmpclk done flag bg_logic
vclk clkp 0 pulse(0 {vddd} 0.5u 1n 1n 0.499u 1u)
vrst rsts 0 pwl 0 0 {trel} 0 {trel+1n} {vddd}
rrst rsts rstp 1k
crst rstp 0 10f
.endif
.control
* calibration
save vref done v(vddd) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 20n $&tcal 0 250n
let n = length(time) - 1
let high = v(vddd)[n]/2
let dn = v(done)[n] gt high
let b5 = v(t5)[n] gt high
let b4 = v(t4)[n] gt high
let b3 = v(t3)[n] gt high
let b2 = v(t2)[n] gt high
let b1 = v(t1)[n] gt high
let b0 = v(t0)[n] gt high
let code = 32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0
let vcal = v(vref)[n]
echo "done = $&dn"
echo "trim_code = $&code"
set fc = failed
if dn
  set fc = "$&vcal"
end
echo "vref_cal_v = $fc"
alterparam hold=1
alterparam c5=$&b5
alterparam c4=$&b4
alterparam c3=$&b3
alterparam c2=$&b2
alterparam c1=$&b1
alterparam c0=$&b0

* VDDD off for each interval
set names = ( "10us" "1ms" "10ms" )
set offs = ( 10u 1m 10m )
foreach k 1 2 3
  alterparam toff=$offs[$k]
  reset
  option reltol=1e-4
  delete all
  save vref v(vdda) v(xana.xa.ta5) v(xana.xa.ta4) v(xana.xa.ta3) v(xana.xa.ta2) v(xana.xa.ta1) v(xana.xa.ta0)
  let tstop = tdown + 2u + $offs[$k] + 30u
  * the off interval is static: steps up to a four-hundredth of it
  let tmax = $offs[$k]/400
  tran 20n $&tstop 0 $&tmax
  * vectors made before the run stay in the previous plot
  let tend = tdown + 1u + $offs[$k]
  let n = length(time) - 1
  meas tran vdda_end find v(vdda) at=$&tend
  meas tran vref_off find v(vref) at=$&tend
  meas tran a5 find v(xana.xa.ta5) at=$&tend
  meas tran a4 find v(xana.xa.ta4) at=$&tend
  meas tran a3 find v(xana.xa.ta3) at=$&tend
  meas tran a2 find v(xana.xa.ta2) at=$&tend
  meas tran a1 find v(xana.xa.ta1) at=$&tend
  meas tran a0 find v(xana.xa.ta0) at=$&tend
  let half = vdda_end/2
  let coff = 32*(a5 gt half) + 16*(a4 gt half) + 8*(a3 gt half) + 4*(a2 gt half) + 2*(a1 gt half) + (a0 gt half)
  let back = 32*(v(xana.xa.ta5)[n] gt half) + 16*(v(xana.xa.ta4)[n] gt half) + 8*(v(xana.xa.ta3)[n] gt half)
  let back = back + 4*(v(xana.xa.ta2)[n] gt half) + 2*(v(xana.xa.ta1)[n] gt half) + (v(xana.xa.ta0)[n] gt half)
  let vback = v(vref)[n]
  echo "code_off_$names[$k] = $&coff"
  echo "vref_off_$names[$k]_v = $&vref_off"
  echo "code_back_$names[$k] = $&back"
  echo "vref_back_$names[$k]_v = $&vback"
end
.endc
.end
