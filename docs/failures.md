# Design failures

Each entry: symptom, cause, fix, and the run that showed it. Runs are `signoff sim
signoff/bandgap.toml BENCH --corner tt` on the schematic unless a scratch bench is named;
scratch benches were block decks run by hand with the kit's models and are not kept.

## Start-up that pulled vg down and sensed vn (bg_startup, first cut)
- Symptom: startup bench, 1 us ramp: V_REF went to 1.73 V and stayed there; the start-up's
  pull-down stayed on.
- Cause: the sense device copied Mx through vn. While the pull-down held vg low the core ran
  far above its current, so the OTA drove vn to 0, Mx and the sense copy turned off, and the
  start-up never let go.
- Fix: sense the mirror's own current (a PMOS copy from vg) instead of vn.
- Run: `startup` at tt.

## Start-up relaxing for tens of microseconds (bg_startup, second cut)
- Symptom: startup bench, 1 us ramp: V_REF swung between 0.69 and 0.80 V for 60 us and was
  0.74 V at the end of the run; the 200 us ramp came up.
- Cause: pulling vg down forces the core far above its running current, so the OTA pulls vn
  (and Mx) down; at release P0 turns off, the current collapses and the start-up fires again.
  vn climbed only a few mV a microsecond between the kicks.
- Fix: the start-up lifts vn (the gate of Mx) through a small PMOS instead of pulling vg, so
  the current is set through Mx and P0 as in operation and the OTA takes over from there.
- Run: `startup` at tt, then a scratch copy of its deck printing vref, vn and vg.

## ok before VDDA (bg_startup)
- Symptom: startup bench: ok was high at t = 0, with VDDD up and VDDA still at 0.
- Cause: ok was only the inverse of su, and su cannot rise while VDDA is below a threshold.
- Fix: ok = NOR(su, vl), where vl is high while vref is below ~0.5 V (DR-7).
- Run: `startup` at tt (t_ok_fast_us was 0).

## The operating point did not converge (all DC benches)
- Symptom: trim bench at tt: 'timestep too small' in the core's Q1, gmin and source stepping
  failed, at code 000000.
- Cause: from the kit's defaults the HBTs' self-heating nodes and the floating OTA nodes
  diverge.
- Fix: starting guesses for vn, vg, v1, v2, V_REF, the OTA's out, d1 and tail, and su
  (`benches/nodeset_xana.inc`); the HBTs' self-heating is off (selft = 0: under 0.1 K at these
  currents).
- Run: `trim` at tt; scratch copies of its deck with and without the guesses.

## .noise failed after an operating point (noise bench)
- Symptom: noise bench: 'Too many iterations without convergence', no noise plot.
- Cause: ngspice's noise analysis after a separate `op` in the same control block did not
  converge here; run first, it does.
- Fix: the bench runs `noise` first.
- Run: `noise` at tt; scratch copies with and without the `op`.

## A mismatch sample's transient stopped (powerup bench)
- Symptom: powerup, 2 of 20 mismatch samples at tt: 'timestep too small' in Q1 at the sixth
  decision (48.05 us, as the comparator regenerates); done never rose.
- Cause: with gear integration the step was cut to 1e-19 s at that fast event; the device
  named is the one with the largest error estimate, not a fault of Q1.
- First fix: `rshunt=1e12` (1 pA at 1 V on each node). Sample 10 then finished, but in the next
  run sample 5 stopped at the same place.
- Second fix: trapezoidal integration with rshunt. Samples 5 and 10 finished; in the next run
  samples 2 and 20 stopped at the same kind of place, and with a 20 ns step limit samples 3 and
  12 and the 1.71 V run.
- Cause, as far as the runs show: each npn13G2 has an epitaxial-charge node (qco = 1e-18 C)
  with a time constant near 10 ps; when an edge elsewhere (the comparator's latch) forces small
  steps, undamped trapezoidal integration rings on it and the error control cuts the step
  without end. Any small change of tolerance moved the failure to other samples.
- Fix: trapezoidal integration damped with xmu = 0.4 (ngspice's default 0.5 is undamped),
  with rshunt, for every bench.
- Runs: `powerup` at tt, samples 10, 5, 2, 20, 3, 12 and the 1.71 V point; scratch copies of
  sample 5 with gear plus maxord=2, gmin=1e-11 or trtol=3 (stopped), gear with abstol=1e-13
  and chgtol=1e-16 (finished, 2.7 times the steps), trapezoidal (finished); of sample 3 with
  trtol=7 (stopped), chgtol=1e-16 (finished, twice the steps), xmu=0.4 (finished, no more
  steps); of sample 12 and the 1.71 V point with xmu=0.4 (finished).

## The held-code operating point was another mismatch sample (powerup bench)
- Symptom: powerup, mismatch samples: V_REF from the DC operating point with the found code
  held differed from the transient's settled value by 5 to 40 mV, so t_ready_us failed.
- Cause: the DC circuit had another hierarchy (xana rather than xdut.xana), so ngspice drew
  the devices' mismatch in another order: another sample.
- Fix: the held-code circuit is a subcircuit bg_hold instantiated as xdut, with bg_analog as
  its first instance, as in bg.
- Run: `powerup` at tt, samples 1 to 20.

## Comparator first cut (bg_comparator)
- Symptom: q = 1 for every input, -50 mV too (scratch comparator bench, tt, common mode 0.45 V).
- Cause: at the clock edge inp (behind 50 kOhm) jumped +31 mV, inn (2 pF) +2.3 mV, and the latch
  decided in ~2 ns, before inp recovered (5 ns).
- Fix: a long tail (0.3/10 um) that slows the decision to 45 to 130 ns, PMOS cascodes with
  their gates at vssa.
- Run: scratch comparator bench at tt.

## Comparator memory (bg_comparator)
- Symptom: +-1 mV decisions followed the previous decision; -1 mV after +50 mV read as 1.
- Cause: a NOR SR latch loading x1 and x2 by its own state; the cascode sources d1/d2 floating in
  reset and keeping the last imbalance. Grounding d1/d2 instead kicked inp by ~3 mV a cycle.
- Fix: an inverter on each of x1/x2 before a NAND SR latch; one NMOS shorting d1 to d2 in reset.
- Run: scratch comparator bench at tt.

## Comparator kick offset (bg_comparator)
- Symptom: -1 mV read as 1 at fast_hot 0.45 V and at tt 0.45 V with 20 ns clock edges.
- Cause: a ~3 mV common-mode kick on inp from the channel charge of a 2 um2 input pair as the
  tail rose.
- Fix: pair 1/1 um, tail 0.3/10 um, three-inverter clock buffer, changed together (each one's
  share was not separated).
- Run: scratch comparator benches at fast_hot and tt.

## Level shifter on a fast ramp (bg_levelshift)
- Symptom: 1 us VDDA ramp at mos_sf with fast_hot's supply and temperature, VDDD absent: y rose
  to 0.098 VDDA at VDDA ~0.6 V (0.14 VDDA after re-ratioing the y inverter).
- Cause: n1 is pulled up only by the weak MP1 and lagged the ramp.
- Fix: Cn1, a 3x3 um MIM from vdda to n1.
- Run: scratch level-shifter ramp bench, mos_sf at 1.89 V and 85 C.
