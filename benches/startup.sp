* startup: the core starts from zero on a fast (1 us) and a slow (200 us) VDDA ramp
* Each runs 44 us (fast) or 100 us (slow) past the ramp's end: V_REF was within 1 % of its end
* value 24 us and 203 us from the start at the slowest corner (slow_cold); the sign-off runs this
* deck 25 times, so its length counts in CI's time.
* bg_analog_open with the logic held in reset (trim 100000, cal = pre = cmpclk = 0); VDDD is
* up first. The start-up block's VDDA pin runs through the ammeter vsu.
* Prints for each ramp (suffix _fast, _slow): V_REF at the end, the start-up block's current
* once settled (nA), the release margin (DR-24, DR-29: at least 10), the core's VDDA current
* when ok rises as a share of its final value (DR-1), and the time from the ramp's start until
* V_REF stays within 1 % of its end value. Also prints the current that the start-up block's
* Mpu drives into vn once settled (DR-11: an untrimmed offset at ~70 uV a nA).
* Release margin: the pull-down's reach (xsu's four Nsn units with su held at VDDA/2, sub at
* VDDA as when running) over the load Mld's current at the end of the ramp's transient, both
* from the block in the circuit. The reach is taken 4 us into a continuation of the same
* transient with the holds applied, so it is the running point of the same sample; an operating
* point can land in the zero state instead. Where V_REF at that point is more than 2 mV from its
* value before the holds, the margin prints as failed. vref_v and i_startup_na are printed once
* for each ramp, so both are judged.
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
xhold vddd t5 t4 t3 t2 t1 t0 cal pre clk held_code
xana vdda vddd 0 vref t5 t4 t3 t2 t1 t0 cal pre clk q ok vn vn vddsu bg_analog_open
cq q 0 10f
cok ok 0 10f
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

  * reach: the same transient continued with the holds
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
