# Design review table

One row for each finding of the design review of the plan (DR-1 to DR-12), and for each case
of the second review, with the run or test that shows it gone and its result now. All runs are
on the schematic; `BENCH at C` means `signoff sim signoff/bandgap.toml BENCH --corner C`.

| Finding | Run or test | Result now |
|---|---|---|
| DR-1 start-up releases at picoamps | `startup` at tt, slow_cold, fast_hot: the core's VDDA current averaged over the 0.5 µs after ok rises, as a share of its final value, and the time from the ramp's start until V_REF stays within 1 % | 200 µs ramp: 105 % (tt), 277 % (slow_cold), 52 % (fast_hot), within 1 % at 161, 188 and 138 µs; 1 µs ramp: 135 %, 207 %, 126 %, within 1 % at 7.7, 10.4 and 5.8 µs; ≥ 30 % everywhere. The release follows the core's current (a PMOS copy of the mirror), not a voltage |
| DR-2 the SAR cannot resolve small residuals in two clocks | `decide` at tt, slow_cold, fast_hot: the output preset to vr after 6 µs at either rail, ±0.3 mV residual, four decisions; `residual_offset` over 20 mismatch samples at tt (`powerup`) | decide: 0 wrong of 4 at tt and fast_hot, **1 wrong of 4 at slow_cold** (-0.3 mV after the low rail read as q = 1): open, listed in `signoff/pending`; residual offset 12.2 to 456.5 µV over the 20 samples (limit 1000 µV), 384 µV at slow_cold nominal. Once at slow_cold with mismatch outside CI: not run yet |
| DR-3 the 5T's output cannot reach vg | `loop` at the three corners: v(tail) - v(out) at the operating point, the OTA's gain v(out)/(v(inp) - v(inn)) at 10 Hz, the loop gain's phase at 10 Hz | headroom 0.695 / 0.739 / 0.619 V (≥ 0.15 V met); the loop's phase starts at 0° (negative feedback); OTA gain 53.4 / 54.1 / 52.3 dB, short of the 60 dB asked: open (pending ota_gain_60db) |
| DR-4 a PTAT trim leaves a temperature drift | the flat trim law and the project's tc_mismatch row | not yet: the DAC's unit current is a PTAT copy (allowed at typical in this first cut); pending flat_trim_law |
| DR-5 trim reach at slow_cold | `trim` at the three corners, with vbp from bg_core | reach +13.2/-12.9 mV (tt), +11.5/-10.8 mV (slow_cold), +16.1/-15.2 mV (fast_hot) in the last whole run, all ≥ ±10 mV; LSB 0.41 / 0.36 / 0.49 mV |
| DR-6 supply order | `powerup_vdda_first` at tt: VDDA up in 10 µs, VDDD from 60 to 70 µs, release at 72 µs; prints the largest VDDA-level cal while VDDD < 0.5 V | tt: cal at most 0.194 V while VDDD was absent (an NMOS switch needs ~0.6 V), code 32, V_REF 1.0211 V, done 50.5 µs after the release. VDDD first is the ordinary powerup and `powerup_slow_vdda`. slow_cold and fast_hot: not run yet (`make dr-runs`; pending supply_order) |
| DR-7 calibration starts on a bare timer | `powerup_slow_vdda` at tt: VDDD and rst_n first, VDDA ramping over 200 µs after the release; the row calibrates_slow_vdda in CI | the logic waited for ok and calibrated (done 150.5 µs after the release), V_REF 1.0742 V, in the window; but the code found was 48 against 32 at a full supply, since ok rose with VDDA near 1.4 V: V_REF sits 53 mV high. Open: ok must also wait for VDDA near its final value (pending dr7_code) |
| DR-8 CI time | wall time of `.ci/run` on a clean clone with an empty HOME | 742 s on 8 cores (733 s of it the sign-off), against the 30 min aim; the power-up decks run gear with tight tolerances, 2.3 times the time of the defaults |
| DR-9 the TC budget counted the wrong terms | `tc` at the three corners; the crossings (res bcs with hbt wcs and back) | 10.1 / 3.3 / 5.1 ppm/C at tt / slow_cold / fast_hot (last whole run); crossings not run yet (pending crossings) |
| DR-1 start-up releases at picoamps | `startup` at tt, slow_cold, fast_hot: the core's VDDA current averaged over the 0.5 µs after ok rises, as a share of its final value, and the time from the ramp's start until V_REF stays within 1 % | 200 µs ramp: 105 % (tt), 277 % (slow_cold), 52 % (fast_hot), within 1 % at 161, 188 and 138 µs; 1 µs ramp: 135 %, 207 %, 126 %, within 1 % at 7.7, 10.4 and 5.8 µs; ≥ 30 % everywhere. The release follows the core's current (a PMOS copy of the mirror), not a voltage |
| DR-1 start-up releases at picoamps | `startup` at tt, slow_cold, fast_hot: the core's VDDA current averaged over the 0.5 µs after ok rises, as a share of its final value, and the time from the ramp's start until V_REF stays within 1 % | 200 µs ramp: 105 % (tt), 277 % (slow_cold), 52 % (fast_hot), within 1 % at 161, 188 and 138 µs; 1 µs ramp: 135 %, 207 %, 126 %, within 1 % at 7.7, 10.4 and 5.8 µs; ≥ 30 % everywhere. The release follows the core's current (a PMOS copy of the mirror), not a voltage |
| DR-1 start-up releases at picoamps | `startup` at tt, slow_cold, fast_hot: the core's VDDA current averaged over the 0.5 µs after ok rises, as a share of its final value, and the time from the ramp's start until V_REF stays within 1 % | 200 µs ramp: 105 % (tt), 277 % (slow_cold), 52 % (fast_hot), within 1 % at 161, 188 and 138 µs; 1 µs ramp: 135 %, 207 %, 126 %, within 1 % at 7.7, 10.4 and 5.8 µs; ≥ 30 % everywhere. The release follows the core's current (a PMOS copy of the mirror), not a voltage |
| Second review, case 1: the ready_time row could not fail on slow settling | `powerup`: the final V_REF is a DC operating point with the found code held (same hierarchy, so the same mismatch sample), the run goes to 124 µs, past the 112 µs that the row allows, and t_ready_us prints as failed if V_REF is not within 1 mV of the final value at the end | fixed; the last whole run printed t_ready_us = 50.5 µs at each corner at 1.71 V |
