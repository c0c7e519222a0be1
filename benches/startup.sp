* startup: the core starts from zero on a fast (1 us) and a slow (200 us) VDDA ramp
.include $ROOT/ip/bg_analog.spice
.include held_code.inc
* The power-up decks' current and charge tolerances, still trapezoidal: with the current one alone,
* 'timestep too small' in a core HBT as the start-up lets go moved from a mismatch sample to
* fast_hot (Design failures).
.option abstol=1e-13 chgtol=1e-16
.param vdd=1.8 vddd=1.2 tramp=1u tend=45u rhold=1e15
vdda vdda 0 pwl 0 0 {tramp} {vdd}
vddd vddd 0 {vddd}
vsu vdda vddsu 0
xhold vddd t5 t4 t3 t2 t1 t0 cal pre clk done flag held_code
xana vdda vddd 0 vref t5 t4 t3 t2 t1 t0 cal pre clk done flag q ok valid endc vn vn vddsu bg_analog_open
cq q 0 10f
cok ok 0 10f
cva valid 0 10f
cen endc 0 10f
xcl vref 0 cap_cmim w=36.5u l=36.5u
* su and sub held for the reach; open (1 POhm) until then
* corner at tend: the transient lands on it, as on its end before the holds
vhsu hsu 0 pwl 0 {vdd/2} {tend} {vdd/2}
rhsu hsu xana.xsu.su {rhold}
vhsb hsb 0 {vdd}
rhsb hsb xana.xsu.sub {rhold}
.control
set ramps = ( fast slow )
set tramps = ( 1u 200u )
* 44 and 100 us past the ramps: V_REF was within 1 % by 24 and 203 us at slow_cold
set tends = ( 45u 300u )
set tholds = ( 49u 304u )
foreach k 1 2
  if $k eq 2
    alterparam tramp=200u
    alterparam tend=300u
    reset
  end
  * again after reset, which drops the saved device currents
  save vref ok i(vdda) i(vsu) @n.xana.xsu.xmld.nsg13_hv_pmos[ids] @n.xana.xsu.xmpu.nsg13_hv_pmos[ide]
  save @n.xana.xsu.xmnsn1.nsg13_hv_nmos[ids] @n.xana.xsu.xmnsn2.nsg13_hv_nmos[ids]
  save @n.xana.xsu.xmnsn3.nsg13_hv_nmos[ids] @n.xana.xsu.xmnsn4.nsg13_hv_nmos[ids]
  stop when time ge $tends[$k]
  tran 50n $tholds[$k] 0 200n
  * the transient stops one step past tend: figures up to tend
  let upto = time le ($tends[$k] + 1n)
  let n = mean(upto)*length(upto) - 1
  let tr = $tramps[$k]
  let vend = v(vref)[n]
  * currents are averages over the last 5 us: trapezoidal integration rings the capacitive
  * currents at the ideal sources from step to step (+-50 nA seen), the node voltages do not
  let last = (time ge (time[n] - 5u)) and upto
  let isu = mean(i(vsu)*last)/mean(last)*1e9
  let ivn = abs(mean(@n.xana.xsu.xmpu.nsg13_hv_pmos[ide]*last)/mean(last))*1e9
  let icore = -(i(vdda) - i(vsu))
  let ifin = mean(icore*last)/mean(last)
  * release: the last time ok is low (it may be high at the start, before VDDA rises)
  let okh = v(ok) gt 0.6
  let tok = maximum(time*(1 - okh)*upto)
  * the core's current averaged over the 0.5 us after ok rises, as a share of its final value
  let pastok = (time ge tok) and (time le tok + 0.5u)
  let irel = mean(icore*pastok)/mean(pastok)
  let pct = irel/ifin*100
  let tokus = tok*1e6
  echo "t_ok_$ramps[$k]_us = $&tokus"
  let outside = (abs(v(vref) - vend) gt 0.01*vend) and upto
  let t1pct = maximum(time*outside)*1e6
  echo "vref_$ramps[$k]_v = $&vend"
  echo "i_startup_$ramps[$k]_na = $&isu"
  echo "i_into_vn_$ramps[$k]_na = $&ivn"
  echo "i_release_$ramps[$k]_pct = $&pct"
  echo "t_1pct_$ramps[$k]_us = $&t1pct"
  set vr$k = "$&vend"
  set is$k = "$&isu"
  let ild = mean(abs(@n.xana.xsu.xmld.nsg13_hv_pmos[ids])*last)/mean(last)
  set iload = "$&ild"

  * reach of the four Nsn units: the same transient continued with su and sub held. An
  * operating point can land in the zero state instead, so a V_REF that moves over 2 mV
  * under the holds fails the margin.
  alter rhsu = 1
  alter rhsb = 1
  delete all
  resume
  let m = length(time) - 1
  let ipd = abs(@n.xana.xsu.xmnsn1.nsg13_hv_nmos[ids][m]) + abs(@n.xana.xsu.xmnsn2.nsg13_hv_nmos[ids][m])
  let ipd = ipd + abs(@n.xana.xsu.xmnsn3.nsg13_hv_nmos[ids][m]) + abs(@n.xana.xsu.xmnsn4.nsg13_hv_nmos[ids][m])
  let mrg = ipd/$iload
  let vheld = v(vref)[m]
  let dvh = abs(vheld - vend)*1e3
  echo "vref_hold_shift_$ramps[$k]_mv = $&dvh"
  set margin = failed
  if (dvh le 2) and (time[m] ge $tholds[$k] - 1n)
    set margin = "$&mrg"
  end
  echo "release_margin_$ramps[$k] = $margin"
  set mg$k = $margin
end
let vlo = $vr1
let vhi = $vr2
let ilo = $is1
let ihi = $is2
echo "vref_v = $&vlo"
echo "vref_v = $&vhi"
echo "i_startup_na = $&ilo"
echo "i_startup_na = $&ihi"
echo "release_margin = $mg1"
echo "release_margin = $mg2"
.endc
.end
