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
  (`benches/nodeset_xana.inc`).
- Run: `trim` at tt; scratch copies of its deck with and without the guesses.

## .noise failed after an operating point (noise bench)
- Symptom: noise bench: 'Too many iterations without convergence', no noise plot.
- Cause: ngspice's noise analysis after a separate `op` in the same control block did not
  converge here; run first, it does.
- Fix: the bench runs `noise` first.
- Run: `noise` at tt; scratch copies with and without the `op`.

## Start-up load with floating inner nodes (bg_startup, third cut)
- Symptom: powerup at tt (nominal, samples 9 and 14): 'timestep too small' at 11.23 us, with
  V_REF still at 2 mV; su had risen only to 0.40 V by the end of the 10 us ramp, so the
  start-up never fired, and the inner nodes of the load stack read -0.7 and -1.07 V.
- Cause: the ~20 nA load was eight 0.3/40 um PMOS in series with their gates at vssa. While
  VDDA ramps every device but the top one is off, so the inner nodes float, and once su is low
  the lower devices see only V(node) as V_SG: the chain barely pulls su up.
- Fix: one 0.3/160 um PMOS (~40 nA at every corner, no inner node); the sense copy halved to
  1/32 of P0 and the pull-down quadrupled, so the release stays near 60 % of the running
  current.
- Run: scratch copies of the powerup decks of the whole run (all 27 with gear, max step
  200 ns: the nominal run and samples 9 and 14 stopped), one of them printing su, sub, nd and
  the stack's inner nodes.

## A mismatch sample's transient stopped (powerup bench)
- Symptom: powerup at tt: 'timestep too small' in the core's Q1 some 50 to 90 ns after a
  cmp_clk edge, as the comparator's latch regenerates; done never rose. 2 of 20 mismatch
  samples at first, then other samples after each change.
- Tries (counts are runs that stopped; from the fourth on, each was run on all 27 power-up
  decks of the last whole run, the 20 samples, the three corners and their 1.71 V points, cut
  at 50 us, plus the slow-VDDA deck in full, as scratch copies):
  1. gear, the HBTs' self-heating off (selft = 0): 2 of 20.
  2. the same with rshunt=1e12: sample 10 finished, sample 5 stopped at the same place.
  3. trapezoidal with rshunt: samples 2 and 20; with a 20 ns step limit samples 3 and 12 and the
     1.71 V run; damped (xmu = 0.4): 6 of 22; with abstol=1e-11: 3 of 22; reltol=1e-3: 7 of 22;
     10 fF on the comparator's latch nodes: 6 of 22.
  4. self-heating on (the kit's default): trapezoidal 1 of 22, gear 0 of 26 at first, then 3 of
     27 (the nominal run among them) once the start-up was mended (next entry), and 4 of 27 with
     minbreak=1e-11.
  5. 0.5 pF on v1 and v2: 2 of 27.
  6. gear with abstol=1e-13 and chgtol=1e-16: 0 of 27, at 2.3 times the run time.
- Cause, as far as the runs show: the latch's kick reaches v1 through the OTA (the input
  pair's gate capacitance) and the kit's npn13G2 (VBIC with quasi-saturation, qco = 1e-18 C)
  fails Newton's convergence test there at the small steps the edge forces; the default current
  and charge tolerances (1 pA, 10 fC) are coarse for nA branches and fF nodes. Single-deck
  changes only moved the failure to other samples, so only counts over the whole set were taken
  as evidence.
- Fix: the power-up decks run gear with abstol=1e-13 and chgtol=1e-16; rshunt (1 pA at 1 V on
  each node) stays for every bench, and the HBTs keep the kit's self-heating. The start-up
  bench keeps trapezoidal integration (with gear and self-heating on, its 1 us ramp stopped at
  tt and fast_hot; trapezoidal: 0 of 3).
- Runs: `signoff run signoff/bandgap.toml` (the whole run, three times) and `powerup` at tt;
  scratch copies of their decks as above.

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

## Start-up that never let go at slow_cold_high (bg_startup, fourth cut)
- Symptom: `startup` at slow_cold_high (ss, 1.89 V, -20 C): 826 nA drawn by the start-up
  (limit 100), ok never rose; the tc sweep fired it again at -20 C (DR-13).
- Cause: the load was a PMOS with its gate at vssa, whose current grows with VDDA, against
  four times a 1/64 copy of the core current: the margin was 1.04 at slow_cold, 1.71 V.
- Fix: the load's gate is V_REF. With the core off it is fully on, so the zero state fires
  whatever rshunt does (DR-24); once V_REF is up it carries about a nA, so the pull-down (four
  units of a 1/48 copy of the mirror unit) wins by 14 to 450 times over the five corners. A
  hysteresis unit adds pull-down once released. ok is a VDDA-domain NOR of su and a supply
  check (V_SG = VDDA - V_REF against a copy of the core current), shifted down to VDDD by two
  inverters, so it rests low while either supply is short.
- Run: `startup` at the five corners (release_margin 13.7 to 448, i_startup_na 15.6 to 47.4).
  A first cut of this design with a 1/24 copy drew 95 nA at fast_hot, and with a 0.3/40 um
  load its margin was 6.8 there; the copy was halved and the load made 0.3/80 um.

## The operating point failed with the larger mirror (bg_core, all DC benches)
- Symptom: `loop` at tt: gmin stepping, source stepping and the transient operating point all
  failed ('timestep too small' in Q1) once P0 and Mx carried 1.5 uA in three units each.
- Cause: not found. With P0 and Mx at one unit each every corner converged; two or three units
  each failed at tt from the same starting guesses. `.option noopiter` converged at tt but not
  at slow_cold and fast_hot, and at slow_cold_high it settled at another V_REF (1.055 V).
- Fix: P0 and Mx one unit each (0.5 uA), and vg's pole kept above the crossover by a larger Cc.
- Run: scratch decks of the whole analog part at tt (operating point with the benches'
  nodesets), varying the sizes one at a time; `loop` at the five corners.

## Phase margin of 50 degrees with the larger mirror (bg_core)
- Symptom: `loop`: 50.4 deg at fast_hot_low and 51.4 deg at fast_hot (limit 55), vg's pole
  1.7 times the crossover.
- Cause: four times the gate area on vg (mirror units 6/12 um against 2/4 um) at the same P0
  current (DR-26).
- Fix: Cc from 3.5 to 8.2 pF (74 x 74 um): 64.9 to 68.5 deg. vg's pole is still only 2.8 to
  3.3 times the crossover, short of the four asked (listed in `signoff/pending`).
- Run: `loop` at the five corners.

## The decide bench judged the wrong zero after the half-LSB shift (decide bench)
- Symptom: by construction, not run: with the half-LSB unit on out during calibration, the
  zero of a decision at code 100000 is half an LSB (about 0.18 mV) from the closed-loop offset
  at that code, more than the bench's +-0.1 mV.
- Fix: the bench takes the zero as the mean of the closed-loop offsets at codes 32 and 31.
- Run: `decide` at tt: 0 wrong of 4 at +-0.1 mV.

## Layout: contact overlaps, metal areas and a notch (bg_core)
- Symptom: `signoff run signoff/bg_core.toml --only drc`: 142 Cnt.c and 90 Cnt.g2, one M2.d at
  the vg track, one M1.b at Mx's source stubs.
- Cause: tie contacts painted without their Activ and implant margin; a lone via2 under a via3
  left a 0.09 um2 Metal2 scrap; a notch against the inset tie's Metal1.
- Fix: the diffusion painted around each contact with a 0.12 um inset, the via2 removed,
  Metal1 over the whole tie.
- Run: the same command, then `signoff run signoff/bg_core.toml`.

## Layout: Cc's bottom plate open after the size change (bg_core)
- Symptom: `signoff run signoff/bg_core.toml`: LVS found a net of its own on Cc's bottom plate,
  and DRC one M3.d (0.144 um2) at Mx's gate via.
- Cause: the 74 um Cc reached past the end of the vssa bus, so its strap landed on nothing;
  with one Mx unit the gate's Metal3 stub was 0.4 um long.
- Fix: the bus runs under the strap whatever the size; the stub is at least 0.6 um long.
- Run: the same command: SIGNOFF PASS.

## Layout: first DRC and LVS of the amplifier (bg_ota)
- Symptom: `signoff run signoff/bg_ota.toml --only drc,lvs`: 26 violations in NW.e1, M1.d,
  M2.c1, M2.d, M3.d and M1.b; LVS refused the ideal wire capacitors of the schematic.
- Cause: well margin round the tie, small metal on unused gate contacts, line ends without
  their end cap, 0.3 um pads in via stacks, a notch at the load dummies; the estimated wire
  loads stand for the wiring that the drawn block now has.
- Fix: the margins and pads sized to the rules; the wire loads dropped from the drawn blocks'
  schematics.
- Run: the same command, then `signoff run signoff/bg_ota.toml`: SIGNOFF PASS.

## Spacing measurement blind between two wide lines (tools/layout_rules.py)
- Symptom: `python3 -m pytest -q tests/test_layout_rules.py`: 6 failures; two 0.31 um Metal1
  lines 0.21 um apart gave no violation.
- Cause: KLayout's separation check shields by default, and the metal's edges lie on the
  edges of its own wide part, so the measurement between two wide lines was blocked.
- Fix: the check of the metal against its wide part runs with shielding off.
- Run: the same command: 45 passed.

## Wrong decisions at slow_cold after the preset from a rail (decide bench, two-clock steps)
- Symptom: `decide` at slow_cold, +-0.1 mV: 2 wrong of 4 (+0.1 mV after the low rail read as 0,
  -0.1 mV after the high rail read as 1); slow_cold_high 1 wrong; tt, fast_hot, fast_hot_low 0.
- Cause: the preset lasted half a clock; at slow_cold the follower had not brought out back to
  vr from a rail by its end (out ended about 8 mV above vr after the low rail, 0.5 mV after the
  high one), and 1 us of integration did not outweigh it.
- Fix: three-clock SAR steps: preset for a whole clock, then 1.5 us of integration before
  cmp_clk rises (the plan's 1.5 us).
- Run: `decide` at the five corners: 0 wrong of 4 everywhere.

## 'timestep too small' in the decide bench at slow_cold
- Symptom: `decide` at slow_cold: the transient stopped at 28.6 us in an HBT of the core.
- Cause: the bench ran trapezoidal integration with the default tolerances, as the power-up
  decks did before they were mended (above).
- Fix: the power-up decks' option line (gear, abstol=1e-13, chgtol=1e-16).
- Run: `decide` at slow_cold.

## ok never rose at the crossing ss, rhigh bcs, HBT wcs, -20 C, 1.71 V (bg_startup supply check)
- Symptom: `make crossings`, startup: ok low to the end of both ramps, so the logic would never
  calibrate; every locked corner passed.
- Cause: the supply check (a 4/2 um PMOS at V_SG = VDDA - V_REF against a copy of the core
  current) needs VDDA - V_REF above about a PMOS threshold; with slow MOS at -20 C and the
  high core current of low-resistance rhigh, 0.675 V was not enough.
- Fix: the check's PMOS 20/1 um (ten times the W/L): ok rose at 14 us on the fast ramp. On the
  200 us ramp ok now rises at VDDA 1.37 V at tt and 1.24 V at fast_hot (listed in
  `signoff/pending`).
- Run: `signoff sim benches/crossings.toml startup --corner ss_resbcs_hbtwcs_cold_low`;
  `startup` at tt, slow_cold and fast_hot.

## The operating point failed with a wide output pair (bg_trimref)
- Symptom: `trim` at tt and every DC bench: 'Transient op failed', the HBTs' temperature
  limiting function received NaN; full nodesets from a converged transient did not help.
- Cause: the pass and output PMOS were 2 x 8/8 um. With their gate near ground during gmin
  stepping they push tens of uA into the DAC's diodes, and the solution diverges.
- Fix: 2 x 2/16 um each; `trim` at tt then converged in 22 s.
- Run: scratch copies of the trim deck at tt (signoff-like headers).

## Trim reach drifting 3.4 % at fast_hot with the pure V_REF/R_D law (bg_trimref)
- Symptom: trim_drift_pct 3.40 at fast_hot (limit 3).
- Cause: the OTA pair's weak-inversion slope n rises about 2.5 % from -20 to 85 C, and the
  trim voltage is I_D·n·R2/ln 8.
- Fix: one more unit (Ms) sinks about a tenth of I_D, PTAT, from idac: 0.16 to 0.95 % over
  the five corners.
- Run: `trim` at the five corners.

## Slow settling of the trim reference at power-up (bg_trimref)
- Symptom: with a 2 pF Miller capacitor, I_D took 72 us to settle within 1 % at slow_cold.
- Cause: the amplifier's output slews at its tail current (nA) into the Miller capacitor.
- Fix, partial: a 0.5/40 um pair in moderate inversion with 0.5 pF: 64 us at slow_cold, 45 us
  at tt, against V_REF's 25 to 29 us, so the first decisions can see I_D up to about 10 % high
  (listed in `signoff/pending`).
- Run: scratch power-up transient of core, amplifier and trim reference at slow_cold and tt.

## The power-up transient cost 10 CPU-minutes with the drawn blocks (CI time, DR-27)
- Symptom: the whole of CI took 3845 s on 8 cores; each extracted power-up ran about 680 s
  (24,000 accepted time steps in 114 us), 30 of them in the powerup bench alone.
- Cause: ngspice's `rusage` on the tt deck: the device load took 300 of 384 s, so the cost is
  time steps, not the matrix. The charge tolerance of 1e-16 C (kept: it is the fix above for
  the HBTs' convergence) shortens every step; on top of it, the clock reached the logic's input
  bridge through a 1 kOhm / 10 fF route, whose 10 ps time constant at each of the 228 clock
  edges cost about a quarter of the steps in a trial at tt (no analog block sees the clock).
- Tries, each on the tt deck of the last CI run, then on the 21 power-ups at tt (nominal and
  20 samples) through `signoff sim signoff/bandgap.toml powerup --corner tt`:
  1. the default charge tolerance (1e-14 C): 2.5 times fewer steps, but the run stopped at
     46.5 us ('timestep too small' in the comparator's ckb), and again with abstol 1e-13,
     itl4 = 40 or chgtol 1e-15 (at 40.0 to 46.5 us, in the core's Q3 or ckb).
  2. the clock as a digital node from a d_osc, with the default relative tolerance 1e-3:
     14,110 steps at tt (1e-4) and 6,919 (1e-3), but 3 of the first 17 runs at tt stopped
     ('timestep too small' in Q3). The logs show why: 'XSPICE time is behind vtime' after
     rejected steps, i.e. the co-simulated logic ran ahead of the analog time, which it
     cannot take back.
  3. the analog clock straight into the bridge, with relative tolerance 1e-3 in the
     transient and 1e-4 for the final operating point: see the run below.
- Fix: try 3; chgtol stays 1e-16 and abstol 1e-13.
- Run: `signoff sim signoff/bandgap.toml powerup --corner tt` (22 runs: nominal, 20 samples and
  1.71 V): none stopped, each code and residual equal to the last CI run's (9 to 256 uV), about
  250 s a run with eight side by side, against about 680 s in that CI run. Later, one of 10
  mismatch samples at slow_cold stopped with these options (below).

## ok high while the loop is out of regulation on a 1 ms VDDA ramp (bg_startup supply check)
- Symptom: `make dr-runs`, powerup_1ms_vdda at tt. On commit 494a9f7 (2 um input pair) the
  search ran with cal high from 607.5 to 627.5 us, at VDDA 1.09 to 1.13 V, and ended at code
  31 with a residual of 366 uV (code 32 and 15.7 uV at full supply). On commit 839116b (3 um
  pair) it ran from 599.5 to 619.5 us, at VDDA 1.08 to 1.12 V, and ended at code 51 with a
  residual of 6.8 mV and V_REF at 1.0758 V: past the specification's 1000 uV.
- Cause: a scratch copy of the start-up deck (2 um pair) with the logic held and VDDA ramping 0 to 1.8 V in
  1 ms: on a slow ramp the core sits at V_REF 0.66 to 0.8 V with v1 - v2 at 27 to 43 mV (the
  OTA's tail out of saturation) over a range of VDDA, and there VDDA - V_REF passes the check's
  0.4 V while the check's own reference current, a copy of the core's, is small: ok is high at
  VDDA 1.2 to 1.4 V (tt), 1.3 to 1.6 V (slow_cold; also for a spell near 0.9 V) and 1.0 to
  1.2 V (fast_hot_low) before the loop regulates (1.5, 1.7 and 1.3 V). On the 200 us ramps the
  core comes up faster than the check and every corner calibrates as at full supply.
- Fix: ok now also needs the loop in regulation. A scratch ramp with more nodes printed showed
  that out of regulation the OTA's output sits far from its diode node d1 (out - d1 of 0.3 to
  0.4 V, or d1 near 0 with the tail starved), against about 15 mV in regulation. bg_startup
  compares the two with a pair of 1/2 um NMOS (out, 1 unit; d1, 8 units) on ~5 nA; d1 is a new
  port of bg_ota, labelled on Metal3 in its layout (DRC and LVS clean). A first version of the pair,
  with a PMOS pull-up against it, let ok rise with the tail starved (tt at VDDA 1.1 V, slow_cold
  at 1.3 V); the pull-up is now a mirror of the d1 side, so a dead amplifier reads as out of
  regulation. The same scratch ramp also showed ok high for 27 us at VDDA 0.58 to 0.63 V at
  fast_hot_low (and at 0.6 to 0.8 V at tt in the old design), where the VDDA-side checks have no
  current to decide with: the VDDD-side inverter of ok now has a diode in its pull-down, so okA
  must pass about two thresholds. With the fix, ok rises once at VDDA 1.49 V (tt), 1.62 V
  (slow_cold) and 1.30 V (fast_hot_low), with v1 - v2 under 0.5 mV each time. The check adds
  7 to 25 nA to the start-up block's current (33 nA at tt, 60 nA at fast_hot; limit 100 nA).
- Run: the scratch ramp (logic held) at tt, slow_cold and fast_hot_low, before and after;
  `signoff sim signoff/bandgap.toml powerup_1ms_vdda --corner C --samples 0` at tt, slow_cold and
  fast_hot_low on the final circuit (commit 42cdd5f's): code 32 at each, residual 13.1, 11.8 and
  13.7 uV, V_REF 1.0215, 1.0237 and 1.0067 V, the search from 845, 975 and 777 us (VDDA 1.52,
  1.67 and 1.33 V on ramps to 1.8, 1.71 and 1.71 V; the scratch ramps went to 1.8 V).

## OTA gain under 60 dB at the fast corners (bg_ota, DR-3)
- Symptom: the loop bench's ota_gain row (the plan's 60 dB): 59.09 dB at fast_hot and
  59.24 dB at fast_hot_low in the last CI run, with the loads at 4/16 um (2/4 um in the first
  cut gave 52 to 54 dB).
- Cause: the output conductance of the input pair, whose 2 um channel is far shorter than the
  loads' 16 um (the gain rose by 1.1 dB when the pair alone was lengthened).
- Fix: the pair 10/3 um (four units a side, common centroid as before; the drawn block keeps its
  outline, 8,872 um2): 60.16 dB at fast_hot and 60.38 dB at fast_hot_low, 61.9 to 63.2 dB at
  the other corners; bg_ota alone at mid-code 60.7 to 63.4 dB (was 59.5 to 62.3). With it
  the trim's step drift moved to 5.2 to 66.8 uV per LSB over the five corners (2.0 to 27.3
  before; it fell at fast_hot_low and rose at the other four) and the reach drift to 0.27 to
  2.20 % (0.16 to 0.95 before), within their limits of 100 uV and 3 %; the trim reference's
  PTAT tenth was not tuned again, and why it moved was not looked into.
- Run: `loop` at the five corners and `trim` at fast_hot_low, extracted;
  `signoff run signoff/bg_ota.toml`.

## The decide bench's operating point failed at fast_hot (3 um input pair)
- Symptom: `decide` at fast_hot: gmin stepping, source stepping and the transient operating
  point failed ('timestep too small' in an HBT of Q3) once the input pair was 3 um long.
- Cause: the bench gave starting guesses for four nodes only (vn, vg, v1, V_REF), fewer than
  the other benches (benches/nodeset_xana.inc).
- Fix: the same nine guesses as the other benches, under the bench's own node names.
- Run: `decide` at the five corners: 0 wrong of 4 at each.

## A mismatch sample's power-up stopped at slow_cold (powerup bench, open)
- Symptom: `make mismatch-corners` on commit 839116b: powerup at slow_cold, sample 4, stopped
  at 54.1 us with 'timestep too small' in an HBT of the core (code 36 at the time); the other
  nine samples calibrated. The same mismatch set on commit 494a9f7 (2 um input pair, same
  transient options) ran all ten.
- Cause: not found; the same kind of stop as in 'A mismatch sample's transient stopped' above.
- Fix: none yet (listed in `signoff/pending`, mm_slow_cold_stop).
- Run: `make mismatch-corners`.

## The 200 us ramp's power-up stopped at slow_cold_high (powerup_slow_vdda record, open)
- Symptom: `make dr-runs` on commit 42cdd5f: powerup_slow_vdda at slow_cold_high stopped at
  209 us with 'timestep too small' in an HBT of the core, during the search. On commit 839116b
  it had calibrated (code 32, 12.0 uV).
- Cause: the transient's relative tolerance of 1e-3 (the power-up decks' choice for CI time): a
  copy of the same run's deck at 1e-4 ran through to code 32, 11.2 uV, ready 222.5 us after
  release. Why 1e-3 stops here and not on the other runs was not found.
- Fix: none yet; the record stays a miss in `signoff/pending` (slow_vdda_sch_stop). Setting 1e-4
  in the slow-ramp deck would add to CI's time, where that deck runs at tt.
- Run: `make dr-runs`; the copy of its run.sp with reltol=1e-4, run by ngspice alone.

## CI over 30 minutes after the regulation check (CI time, DR-27)
- Symptom: `.ci/run` on a clean clone of commit e31d842 took 1977 s (1871 to 2137 s before).
- Cause: the main sign-off is CPU-bound (14,571 CPU-s on 8 cores over 1,844 s). The regulation
  check (about 20 devices more in bg_startup) made every run dearer: the decide bench 121 to
  138 s at tt side by side with the old circuit. A profile of the tt power-up: 9,893 time
  points, 60 % of them in the 21 us of calibration, about 500 around each comparator decision
  and about 160 after each rising clock edge; 20 ns clock edges in place of 1 ns saved only
  4 %. Each operating point (13 in a tc run) takes about 900 iterations: the first Newton
  iteration meets NaN in the kit's models and ngspice falls back to gmin stepping, with or
  without a reset and with starting guesses on the latches and logic nodes. Dropping the
  core's 41 dummy HBTs from a scratch copy saved 5 % of the load time.
- Fix: two attempts here, after the power-up options of the earlier one: the start-up bench
  ends 44 and 100 us after its ramps (55.7 s against 59.2 s at tt for the old bench on the old
  circuit), and the tc search alters its code sources without a reset (80 against 104 CPU-s at
  tt, same codes and figures over its 20 samples). A longer start-up slow-ramp step limit
  (1 us) stopped on 'timestep too small'.
- Run: `.ci/run` on clean clones; `signoff sim` of decide, startup and tc at tt on the old and
  new trees side by side; the profiled power-up and operating-point decks (scratch).
- Later: on this session's machine `.ci/run` on clean clones of commits 8d57165 and ec6385f,
  with the new rows, took 1090 and 1103 s (1043 and 1054 s the main sign-off). A tt power-up
  took 109 s of CPU alone there. We changed nothing that explains the difference from the
  earlier 1977 to 2275 s, so we take those figures as their machines' own.

## The model missed the transistors by 0.6 mV at 85 C (model)
- Symptom: `model at tt`: vref_err_uv 579 uV, worst at 85 C, with a single exponential for each
  junction (86 uV rms in the junction fits).
- Cause: npn13G2's V_BE between 0.4 and 2.4 uA bends away from one exponential (-260 to
  +285 uV at 0.4 uA, with the opposite slope in temperature at 2.4 uA). With that fitted by a
  second exponential part (an empirical fit, n about 1.08, E_g about 1.17 V; 5 uV rms), 613 uV
  were still left, rising from 303 uV at -20 C: P3's drain sits at V_REF (1.02 V) and P2's near
  V_BE (0.6 V), so the mirror ratio G3 is 0.99908, not 1.
- Fix: a block run of P0, P2 and P3 with their drains held at those levels, and G3 fitted
  against temperature and current. The largest difference fell to 104.8 uV at tt and 69 to
  124 uV at the five corners (limit 1000).
- Run: `model at tt`, then at the five corners.

## The reset test never left idle, and the logic bench could run without end (logic, DR-34)
- Symptom: with the reset of the search's mask deleted from a copy of bg_cal, the reset test
  still counted 0 unknown outputs, and the Icarus bench had no limit of its own.
- Cause: the reset test sampled twice with ok low, so no search began; the bench's waits for
  pre and cal have no bound, and with the mask unknown the search never drops cal.
- Fix: the reset test raises ok and clocks one search to done, looking at every output after
  each clock edge (at most 200 clocks; a search that never ends fails the bench). The bench
  stops at 25,000 clocks as a failure. On the copy without the mask's reset the reset test now
  counts trim unknown (1xxxxx at the first trial), and the Icarus bench stops at the limit with
  608 failures in 0.2 s.
- Run: `logic` (0 failures, 0 unknown outputs); `tests/test_logic.py` on the copies.

## The trim code is lost while VDDD is off (level shifters, DR-35)
- Symptom: `make vddd-loss` at fast_hot: after calibration (code 32, V_REF 1.0229 V) the code
  seen by the trim DAC is still 32 after 10 us of VDDD off, and 000000 after 1 ms and 10 ms,
  with V_REF at 0.911 V, under the 1.2 V class window.
- Cause: with VDDD off, MND no longer holds pd low, so MPL's leakage charges it until MNR
  resets each latch to y = 0.
- Fix: bg_levelshift became a level shifter with a full latch on VDDA, opened only by follow
  (cal or no valid code), set or cleared only by por and vlost, so nothing recharges on VDDA
  while VDDD is off; the code, valid and the end-code bit stay there (sleep mode).
- Run: `make vddd-loss` (powerup_vddd_loss at fast_hot) showed the loss; the sleep bench's rows
  (10 ms of VDDD off at fast_hot, tt and slow_cold, in CI) show the fix.

## The model's amplifier ran at twice its tail current (model)
- Symptom: the first bench fitted from the cells gave an LSB of 200 uV where the trim bench
  gives 377 uV (tt).
- Cause: with the core's ports held at their running levels, each string still conducts, so a
  port's current is its P device's less its string's. Taken as the mirror's whole current, it
  put vg about 40 mV low, and the amplifier's tail (two mirror units on vbp) carried 1.9 uA.
- Fix: each P device's current is the port's plus its string's at the held level, from the
  strings fitted in the run before. LSB 377.3 uV, residual 13.0 uV (trim bench: 377.4 uV and
  13.0 uV).
- Run: `model at tt`, with an op of the amplifier's deck printing its devices' currents.

## The amplifier's servo stopped short at reltol 1e-4 (model)
- Symptom: `model at tt` gave vref_err_uv 194.5 at 85 C: the amplifier run's offset at code
  32 read +12.6 uV at 85 C against -13.7 uV at 50 C, while every bit's weight ran smooth.
- Cause: the servo that holds out at vr through inn leaves v(inn) - v(inp) within Newton's
  tolerance, reltol times 0.6 V, and each temperature starts its operating point from scratch.
- Fix: the block decks run at reltol 1e-6 (-15.4 uV at 85 C); vref_err_uv 66.0 at tt. They
  also sweep the temperature in the outer loop at four points: every outer step starts an
  operating point with gmin stepping, and with the loops the other way the mirror's deck took
  44 s in place of 2 s.
- Run: `model at tt`, and the amplifier's and mirror's decks run alone with both settings.

## Follower tail at the edge of saturation (bg_calswitch, DR-31)
- Symptom: `follower` at slow_cold: during a preset the tail's V_SD was 0.130 V against a
  saturation voltage of 0.158 V, with 0.271 uA in the tail and |vf - vr| of 0.44 and 0.14 mV at
  the two presets' ends.
- Cause: the 16/2 um pair ran in moderate inversion, its V_SG 0.78 V above vr (0.80 V). Note
  that a mirror unit carries only 0.28 uA at slow_cold (0.282 uA with 0.23 V of V_SD in a
  scratch copy), so the tail ran 4 % short of its current, not half.
- Fix: pair 48/0.7 um (lower V_SG), two tail units, NMOS mirror 3/16 um so that fd sits near
  vf. The tail keeps 0.176 V at slow_cold.
- Run: `follower` at slow_cold before and after; scratch copies of its deck with other sizes.

## Follower pair with its bulk on ftail (bg_calswitch)
- Symptom: vr rose by 85 to 130 mV as cal rose, with the pair's bulk tied to ftail (32/2 and
  48/2 um pairs).
- Cause: the pair's well follows ftail from near vr up to about 1.6 V as the tail turns on, and
  its charge reaches Cr through the gates.
- Fix: bulk back at vdda; V_SG comes down through the pair's W/L instead.
- Run: scratch copies of the `follower` deck at tt and slow_cold.

## Three follower tail units stopped decide at slow_cold (bg_calswitch)
- Symptom: `decide` at slow_cold: 'Timestep too small' at 38.6 us in an HBT of the core
  (xcore.x162), just after the third decision's clock, so the run gave no figure.
- Cause: not found. The same deck with the old follower, and with two tail units and the
  48/0.7 um pair, ran through with 0 errors.
- Fix: two tail units. The cost is the first preset's |vf - vr| at the cold corners, about
  0.21 mV where three units gave 0.16 mV.
- Run: `decide` at slow_cold; scratch copies of its deck with the old and the two-unit follower.

## The release margin's operating point fell into the zero state (startup bench, DR-29)
- Symptom: `startup` with 20 samples at slow_cold_high: sample 20 printed a release margin of
  2.4e-7 on both ramps while its V_REF was 1.040 V.
- Cause: with sub held at VDDA the start-up cannot lift vn, so the operating point that gave
  the reach has the zero state as a second solution, and sample 20's landed there (V_REF of
  the operating point -5e-70 V).
- Fix: no operating point. The transient stops at its end time (a corner of the hold source
  puts a time point there), the holds are altered in, and the same transient runs on for 4 us;
  the reach is read at its last point. The margin prints as failed when V_REF there is more
  than 2 mV from its value before the holds, or when the continuation stops short. Sample 20:
  margin 22.6 on both ramps, V_REF moved 11 uV. The other samples' margins moved by at most
  0.5 % against the operating point's; the check printed failed in a scratch copy with its
  bound cut to 1 uV.
- Run: `startup` with 20 samples at slow_cold_high before and after (build/su_mm, su_mm2);
  scratch copies of sample 20's deck.

## A mismatch sample's fast ramp stopped as the start-up let go (startup bench)
- Symptom: `startup` with 20 samples at slow_cold_high: sample 7's fast ramp stopped at 9.69 us
  on 'timestep too small' in the core's Q1 (x162). With the follower before DR-31 it ran
  (margin 16.3); the larger follower devices, off in this bench, shift the later draws.
- Cause, as far as the runs show: the step falls where su drops from 2.0 V and sub rises, while
  V_REF stands at 1.75 V after the start-up's overshoot (sample 20 shows the same overshoot and
  ran). The default current and charge tolerances (1 pA, 10 fC) are coarse for the nA branches
  there, as in the power-up decks.
- Fix: the power-up decks' abstol=1e-13 and chgtol=1e-16, with trapezoidal integration kept.
  abstol=1e-13 alone ran sample 7 and all 20 samples (build/su_mm2), but once the follower and
  SP were resized the fast ramp at fast_hot stopped at 8.2 us in the same way (an HBT of Q3, x83,
  V_REF at 1.53 V); without it, or with the old follower, fast_hot ran. With both tolerances,
  scratch copies of the bench ran through at the five corners (new follower) and for samples 7
  and 20 (old follower and new). Against the default tolerances V_REF is unchanged in its
  printed digits, and the start-up current and the margin move by at most 0.2 and 0.3 %. The
  cost is about 38 s of CPU a run against 27 s (the seven decks of the new circuit). Gear alone
  also ran their fast ramps, but it stopped this bench at tt and fast_hot once before (the
  power-up bench's entry above).
- Run: `startup` with 20 samples at slow_cold_high (build/su_mm2, abstol alone, old follower);
  `startup` at the five corners (build/su5_*, abstol alone, new follower: fast_hot stopped);
  scratch copies of those decks and of samples 7 and 20 with each option set.

## The follower's offset at a preset's end at the cold corners (bg_calswitch, DR-30)
- Symptom: `follower`: |vf - vr| at the end of the first preset (out coming up from the low
  rail) 217 uV at slow_cold and 210 uV at slow_cold_high, against 200 uV.
- Cause: the OTA still puts about 2 nA into out at the preset's end as it recovers from the
  rail, and SP passes it into vf. The 5T follower's output resistance is about 1/gm of its pair
  (110 uV a nA at slow_cold), and its tail carried 0.55 uA there.
- Fix: the tail at 1.5 times its current (two 9/12 um devices in place of two 6/12 um units)
  with the NMOS mirror at 4.5/16 um so that fd stays near vf: 147 uV at slow_cold. Out then
  settled within 1 mV only after 587 ns (limit 500), because halfway through the preset the
  OTA's 10 nA dropped 0.9 mV across SP (1/0.5 um, about 85 kOhm at ss and -20 C). SP is now
  2/0.5 um and SPd 1/0.5 um (the 2:1 balance of DR-22 kept): 142 uV and 397 ns at slow_cold.
  In scratch copies at slow_cold, the larger tail with the old 3/16 um mirror lifted fd by
  42 mV and gave 261 and 115 uV on the two presets; SP 2/0.5 um alone gave 199 uV and SP
  4/0.5 um alone 204 uV.
- Run: `follower` at the five corners before and after; scratch copies of its deck at
  slow_cold printing SP's current.

## Operating points only through gmin stepping (bg_core dummies, leaf starting guesses, CI time, DR-38, open)
- Symptom: every operating point of the whole reference takes about 850 iterations (2.2 s at
  tt): the direct Newton meets NaN ('The temperature limiting function received NaN') and
  ngspice falls back to dynamic gmin stepping. A tc run at tt costs 43 CPU-s, most of it in its
  14 operating points.
- Cause, in three parts, each seen in scratch decks on the extracted core:
  1. npn13G2 (VBIC with self-heating) starts every junction at its critical voltage, about
     20 mA a unit. A unit whose terminals are all held by stiff nets and which carries no
     current in the solution cannot come back from there: its thermal node runs away to NaN,
     and with self-heating off (selft = 0) it still stalls. Every off connection we tried for
     the 41 dummies fails this way (c, b, e on vssa; e on v1, vn, vref, e2 or e3 with b and c
     on vssa; c on vdda). Tied together to vssa through 100 Ohm to 1 MOhm instead of directly,
     41 units converge in 8 to 13 iterations at 27 and 60 C, and fail again at 85 C.
  2. With pins held at the solution, bg_trimref, bg_comparator and bg_startup each fail the
     direct Newton alone (292, 178 and 247 iterations), bg_calswitch at 85 C: their nets held
     only by leakage (the comparator in reset, the follower off, the start-up's idle chain) and
     the trim reference's loop need starting guesses. These move with the corner (the idle
     follower's ft sits at 0.09 V at tt and 1.38 V at fast_hot).
  3. At 85 C the conducting Q1 to Q3 also run away from the junction start. Starting guesses
     of 0 on the HBTs' thermal nodes (xNN.t of the extracted instances) cure the core alone at
     fast_hot (21 iterations); starting guesses on v1, v2, e2 or e3 make it worse.
- Fix (open): the dummies' collector-base net tied to vssa through one of the core's dummy
  rhigh units, and starting guesses for the leaves' idle nets. In a scratch copy of the tc deck
  at tt (extracted netlist edited by hand, 47 guesses) the operating points converged directly
  (33 iterations each) with the same codes, search steps and figures (tc_ppm 7.506, V_REF
  1.021155 to 1.021960 V), in 9.9 CPU-s against 42.9. The same edit with tt's guesses still
  fell to gmin stepping at the other four corners; with each corner's own solution as guesses,
  plus the thermal nodes, slow_cold and fast_hot converged in 15 and 22 iterations.
- Run: `tc` at tt (43 CPU-s); scratch decks of one HBT, of each leaf with its pins held at the
  whole reference's solution, and of the tc deck, at the five corners' models.

## The model bench hung under the Q2 fault at fast_hot (model)
- Symptom: in the whole run the planted fault core_q2_units_short held the model bench at
  fast_hot for over 25 minutes in its mirror deck, against about 1 s for that deck without the
  fault.
- Cause: the deck swept vset inside a temperature sweep (`dc vset ... temp -20 85 35`). At the
  fourth temperature ngspice continued from the last point of the third, the operating point
  failed (dynamic and true gmin stepping, then source stepping) and the sweep crawled on. Each
  temperature alone converged in under 0.5 s.
- Fix: the mirror and amplifier decks loop over the four temperatures in the control block,
  one sweep each from its own operating point, and set the corner's temperature back before the
  amplifier's noise run. Same figures at tt and fast_hot to every printed digit (77.5 and
  64.5 uV); under the fault at fast_hot the bench ran through and model_ptat_ratio caught it
  (0.958).
- Run: the whole run's fault folder; the mirror deck alone at each temperature and looped;
  `model` at tt and fast_hot, and at fast_hot with the fault applied in a scratch clone.

## flag lost on the way to the end-code latch (bg_cal, first cut of the wake)
- Symptom: logic bench, Icarus: every wake after a calibration that ended at 000000 or 111111
  reported flag = 0, with the VDDA side's endc at 0 (15 failures); Verilator passed the same
  bench until the model's vset gate was given its 1 ns.
- Cause: rst_n cleared done and flag asynchronously, together. The end-code latch follows flag
  while vset (done and not cal) is high, and vset comes through one more gate than flag, so
  the latch closed after flag had already fallen.
- Fix: flag has no asynchronous reset. It is cleared on the first clock edge in reset, so it is
  steady while done falls, and it is set only on the edge that raises done.
- Run: `logic` (Icarus and Verilator), with the VDDA model's vset delayed by 1 ns.

## A mismatch sample's operating point did not converge with the V_BE multiplier (bg_core, DR-37)
- Symptom: tc with 20 samples at tt, sample 5: from the code trial of bit 1 on, each operating
  point stopped on 'timestep too small' in one of Q3's units, after gmin and source stepping
  failed; the row had no value. The other 19 samples and the five corners ran.
- Cause: with Q3 as a V_BE multiplier its collector (e3) and base (b3) sit on 4.4 MOhm of Ra
  and Rb, and the starting guesses still held V_REF at the old 1.02 V with nothing on e3 or b3,
  so the search from the kit's defaults wandered with Q3's self-heating node.
- Fix: starting guesses for V_REF, e3 and b3 at their running levels at tt in
  `benches/nodeset_xana.inc` (1.08, 0.646 and 0.608 V with k = 1.0625).
- Run: `signoff sim signoff/bandgap.toml tc --corner tt --samples 20` with k = 1.074 (sample 5
  failed), then a copy of sample 5's deck with guesses of 1.09, 0.653 and 0.608 V: the search
  ends at code 28, V_REF 1.1059 V, 36.1 ppm/C over -20 to 85 C. The 20 samples at fast_hot_low
  then all ran with the guesses.

## V_REF moved at every VDDD edge (bg_startup VDDD-low detector)
- Symptom: a scratch sleep deck of bg_analog at tt (calibrated code 101011 held, VDDD switched
  off and on in 1 us and 10 us): V_REF fell 1.2 mV as VDDD went and rose 2.5 mV as it came
  back, each settling over about 10 us.
- Cause: the detector's pull-up was a 0.3/120 um PMOS with its gate on vg. Its drain dl swings
  rail to rail, and the long channel's charge moved vg by about 0.4 mV each time.
- Fix: the pull-up is a 1:1 mirror of its own nA branch (four 1/16 um NMOS in series from Nd
  into a PMOS diode), so vg no longer sees dl. In the same deck V_REF moved 1.4 uV at the wake.
- Run: scratch sleep deck of bg_analog at tt and fast_hot (extracted core and OTA).

## The start-up bench stopped at tt with a whole P3 unit as the supply check (bg_startup)
- Symptom: `startup` at tt, fast ramp: 'timestep too small' at vg at 8.59 us, as V_REF
  overshot to 1.35 V; slow_cold and fast_hot had run through.
- Cause: in the overshoot vg sits 0.7 V below V_REF, so the sense copy (6/12 um, source and
  well on V_REF) turns fully on and charges vsa towards V_REF. Removing Csu did not help.
- Fix: a smaller sense copy with its sink scaled to keep the ratio of 200. A half unit against
  1.2 nA ran through (ok at 16.0 us at tt), but with Mpv it lowered vg's pole (below); a quarter
  unit (1.5/12 um) against 0.6 nA runs through with ok at 18.5 us at tt. A quarter unit against
  0.3 nA left vsa 22 us to come down after the overshoot.
- Run: scratch copies of the startup deck at tt with each size; `startup` at tt and slow_cold.

## vg's pole lowered by the supply check (bg_startup, DR-26)
- Symptom: `loop` at tt through a scratch copy with the new ports: vg_pole_ratio 2.83 and phase
  margin 64.9 deg, against 3.16 and 66.5 deg for the previous cells (vg's pole 181 against
  206 kHz).
- Cause: two new gates on vg, the half-unit sense copy (3/12 um) and the check's pull-up Mpv
  (0.5/48 um, in triode with vok at VDDA, so its whole channel loads vg).
- Fix: Mpv at 0.3/30 um (same current, 9 against 24 um2 of gate) and the sense copy at a
  quarter unit: vg_pole_ratio 3.00 and phase margin 65.6 deg at tt. Mpv as a copy of the
  detector's nA mirror instead gave 2.94 at tt but held ok back 12 us at slow_cold while that
  mirror settled.
- Run: `loop` at tt through a scratch configuration, for the previous cells on a worktree of
  their commit and for each change here; `startup` at slow_cold.

## por rose only at VDDA 1.35 V (bg_startup)
- Symptom: scratch sleep deck at tt, VDDA ramping in 10 us: su read -50 mV at VDDA 0.9 V,
  and por rose only at VDDA 1.35 V; below that the latches came up in any state.
- Cause: su is held up only by Mld (0.3/80 um), and sub rising with VDDA pulled su down through
  the inverter's gate-drain capacitance.
- Fix: Csu, a 3x3 um MIM from vdda to su. por now rises at VDDA 0.8 V on that ramp, and the
  start-up rows are unchanged (release margin 29.8 at tt).
- Run: scratch sleep deck at tt; `startup` at the five corners.

## ok stayed low in a mismatch sample at slow_cold (bg_startup regulation check)
- Symptom: `startup` at slow_cold with 20 mismatch samples, with a scratch core whose R3 has
  13 more units (V_REF 1.098 V nominal): in sample 12 (V_REF 1.093 V) ok never rose on either
  ramp. The supply check passed (vsn low); urg was high with rg at 0.56 V and out - d1 at
  16.3 mV. The same sample with the present core (V_REF 1.003 V) gave out - d1 of 15.2 mV and
  ok high.
- Cause: the regulation check's threshold, nominally nVt ln 4.8 (~45 mV at -20 C), spreads from
  30 to 64 mV over 20 samples of the check alone (pair, mirror and If), against the ~15 mV of
  out - d1 in regulation, which itself moves with the OTA's mismatch and the trim DAC's current.
- Fix: Mdb has 16 units in place of 8, so the threshold is nVt ln 9.6: 62.5 mV nominal and 50
  to 73 mV over the 20 samples of the check at slow_cold. Later the same ratio came from Mda at
  half width against the 8 units, because the 16 units' load on d1 failed decide (The follower
  missed 500 ns at slow_cold, below).
- Run: the 20-sample startup run above through a scratch configuration; a copy of sample 12's
  deck with the R3 chain put back; a DC block deck of the check at slow_cold, 20 seeds.

## Latches came up high before por (bg_levelshift)
- Symptom: `powerup` at tt through a scratch copy with the new ports: cal on the VDDA side
  reached 0.59 V at VDDA 0.72 V while VDDD was below 0.5 V (DR-6's figure); a block deck of
  one cell on a 10 us VDDA ramp without VDDD had y at VDDA in 4 of 18 ramps (tt, slow_cold,
  fast_hot, mismatch seeds).
- Cause: the cross-coupled latch was symmetric, so below the VDDA at which por rises (~0.8 V)
  each cell took any state.
- Fix: MP2 weaker (0.5/2 um), MK2 stronger (1/0.45 um), MK1 longer (0.5/1 um) and y's NMOS
  1 um wide, so the cell leans to y = 0: y stayed under 0.15 V on 1, 10 and 200 us ramps at
  slow_cold, tt and fast_hot over 4 to 9 seeds, with the delay at 1.0 to 4.3 ns. The powerup
  copy then gave 0.34 V (1.8 V) and 0.29 V (1.71 V). MP2 later went back to 0.5/1 um for the
  follower, which weakens the lean (The follower missed 500 ns at slow_cold, below).
- Run: block deck of the cell; `powerup` at tt through a scratch configuration.

## The follower missed 500 ns at slow_cold with the retention latch (bg_levelshift)
- Symptom: the whole run of commit ee60771: follower_settle 572 ns at slow_cold and 536 ns at
  slow_cold_high (limit 500 ns, 397 ns before the revision); decide_errors 1 at slow_cold.
- Cause (follower): the latch's MP2 at 0.5/2 um (for the power-up lean) let n2 rise slowly, so
  yb fell 4.1 ns after the input against 2.7 ns with the old cell, and the MSB's late edge at
  the preset raised the ringing of out at 0.5 us by about 0.5 mV, just outside the 1 mV band.
  The waveforms of out, vr and vf otherwise matched the old cell's to 0.5 mV. With the old cell
  wired in (same ports) the follower gave 399 ns; removing the supply check's devices or the
  extra regulation units did not help.
- Cause (decide): the regulation check's 16 units on d1 (80 fF) slowed the amplifier's mirror
  node; with 8 units decide gave no error at slow_cold.
- Fix: MP2 at 0.5/1 um, which weakens the cell's lean to y = 0 at power-up (in the next whole
  run cal reached 0.74 V at a VDDA of about 0.75 V before por, listed as cal_low_vdda); the check's ratio of
  16 from Mda at 0.5/2 um against 8 units on d1. follower 396 ns and decide 0 errors at
  slow_cold, ok rising in 20 of 20 samples at slow_cold (okrise).
- Run: `follower` and `decide` at slow_cold on scratch copies, one change each; `okrise` with
  20 samples at slow_cold.

## The planted Q2 fault stopped the model's reference sweep at fast_hot (tc, model)
- Symptom: whole run of commit ee60771: under core_q2_units_short the model bench's reference
  deck failed at fast_hot ('timestep too small' at -20 C, after gmin and source stepping), so
  model_ptat_ratio gave no value there and the fault counted as not caught.
- Cause: tc's deck (which the model's reference copies) swept temperature from -20 C, so its
  first operating point was a fresh one at -20 C with fast_hot's models, 105 C from any point
  the search had reached.
- Fix: the model's reference deck sweeps from the 5 C grid point nearest the corner's
  temperature, down to -20 C and up to 85 C (`measure.join_sweeps` joins the two), so its first
  operating point is one the search has solved. Under the fault at fast_hot the model then gave
  model_ptat_ratio 0.958. The tc bench first took the same sweeps (13.17 ppm/C at tt, 16.66 at
  fast_hot), but in the next whole run (commit c8ac1cf) one of its 20 samples at fast_hot_low
  failed the first operating point at 85 C, so tc keeps its sweep from -20 C, which had run
  every sample there, through the same two-part deck.
- Run: `model` at fast_hot on a scratch clone with the fault; `tc` at tt and fast_hot; the whole
  run of commit c8ac1cf (tc at fast_hot_low, sample 3); `tc` with 20 samples at fast_hot_low.

## The held-code operating point lost the code (benches with the code held by sources)
- Symptom: `powerup` at tt on the first merge of the sleep mode: the final V_REF at the held
  code came out 1.1079 V against 1.0215 V at the end of the transient, so t_ready_us printed
  failed; the VDDA side showed valid at 1.75 V and follow low in a scratch copy of that
  operating point.
- Cause: the valid latch is bistable and, in a DC operating point, undriven (vset and vclr
  low). The operating point falls to gmin stepping, which drops a .nodeset, and landed at
  valid = 1, so the trim latches held whatever they found instead of following the sources.
- Fix: every bench that holds the code by sources holds valid and the end-code bit at 0 through
  1 kOhm from each latch's n1 to vdda (benches/nodeset_xana.inc, and the open benches' own
  lines); no current flows in that state. The scratch operating point then gave 1.0215 V.
- Run: `powerup` at tt (signoff sim) and a scratch copy of its held-code operating point.

## CI over 30 minutes with the sleep mode (CI time, DR-38)
- Symptom: `.ci/run` on clean clones of commits 97836d0 and 4c11a77 took 2581 and 2515 s, with
  16,400 s of run time in the main configuration's rows: 7,265 s in 30 power-ups, 3,343 s in
  45 tc runs, 1,772 s in 25 start-ups.
- Cause: four, each timed on one run at tt.
  1. With the logic's A devices in a deck, ngspice lowers trtol from its default of 7 to 1 for
     the whole circuit ('Reducing trtol to 1 for xspice 'A' devices'). The power-up took 11,061
     time points, about 300 at each clock edge of the search, in steps of 5 to 10 ps.
  2. Each of tc's 15 operating points first tries a direct Newton iteration that meets NaN
     before gmin stepping (the note above).
  3. The sleep bench stepped through its static 10 ms at 5 us at most.
  4. core_dvbe swept vn in 2,001 steps of 0.5 mV.
- Fix: `set xtrtol=3` in the power-up and vddd_cut decks (8,624 points at tt, the same
  code, residual and ready time); `noopiter` in tc and trim, and two operating points fewer in
  tc (the final code's V_REF is kept from the search's last step, and the sweep down from
  -20 C, one point, is gone); 50 us steps in the sleep; 2 mV in core_dvbe; the okrise deck at
  the power-up decks' reltol of 1e-3; the tc runs of the 20 samples at fast_hot_low stop after
  the search, since their row takes V_REF alone (vref_centre_tc_low); one inverter in place of
  two in each of the logic's eleven drivers.
- First tried: trtol 7 (6,933 points at tt). In the whole run of commit f0b17b1 (1993 s, 1636 s
  of rows) mismatch sample 17 of the power-up at tt stopped at 60.1 us on 'timestep too small'
  in a Q3 unit of the extracted core; the same run at trtol 2, 3 and 5 ran through (code 34,
  45.5 uV, as at trtol 1). In the whole run of commit 17535fe, trtol 3 in the sleep deck
  stopped its tt run at 64.1 us, in the same Q3 unit (X227, collector e3, base b3), during the
  search; the sleep deck went back to ngspice's trtol of 1 and ran at its three corners.
- Tried and dropped: KLU. It took 15 % off the power-up, but stopped 2 of 20 samples at tt on
  'timestep too small' (sparse with trtol 7 ran both), met singular matrices in the held-code
  operating point at fast_hot_low, in decide's operating points at tt and in tc's at fast_hot,
  and made the start-up bench over five times slower. The start-up bench at reltol 1e-3 took
  40 % less CPU but stopped 3 of 20 samples at slow_cold_high.
- Run: `signoff sim` of powerup, tc, trim, sleep, vddd_cut, startup and core_dvbe at tt,
  single runs side by side against the old decks; powerup at four more corners and over 20
  samples at tt with KLU and trtol 7 (the two stops), the two stopped samples again with trtol
  7 alone; tc and trim at fast_hot; startup over 20 samples at slow_cold_high and okrise over
  20 at slow_cold at reltol 1e-3; `.ci/run` on clean clones: 1993 s on commit f0b17b1 (a
  power-up sample stopped), 1892 s on 17535fe (the sleep at tt stopped), 1977 s on 67af087
  (every row ran; 1626 s of rows, 281 s of faults). Still over 30 minutes (ci_time).

## Transients stop in a Q3 unit as the step sequence changes (bg_core, open)
- Symptom: 'timestep too small' in X227, one of Q3's eight units (collector e3, base b3), during
  the search: power-up sample 17 at tt with trtol 7 (60.1 us), the sleep at tt with trtol 3
  (64.1 us), and with KLU samples 4 and 13 at tt. The same runs with another trtol ran through,
  with the codes and residuals of the whole runs before.
- Cause: not found. b3 is the V_BE multiplier's base, held only by Rb (about 3.5 MOhm) and Ra;
  the stop follows the time steps, not the circuit's state. The earlier stops in core HBTs
  (slow_vdda_sch_stop, mm_slow_cold_stop in signoff/pending) may share it.
- Fix: none yet. Each deck keeps a trtol under which its whole-run cases ran through (power-up
  and vddd_cut 3, sleep 1).
- Run: the whole runs of commits f0b17b1 and 17535fe; the stopped runs' decks again at trtol 2,
  3 and 5, and the sleep at its three corners at trtol 1.
