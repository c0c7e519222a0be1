# Design review table

One row for each finding of the design review of the plan (DR-1 to DR-12), and for each case
of the second review, with the run or test that shows it gone and its result now. All runs are
on the schematic; `BENCH at C` means `signoff sim signoff/bandgap.toml BENCH --corner C`.

| Finding | Run or test | Result now |
|---|---|---|
| DR-1 start-up releases at picoamps | `startup` at tt, slow_cold, fast_hot: the core's VDDA current in the 0.5 µs after ok rises, as a share of its final value, and the time from the ramp's start until V_REF stays within 1 % | 200 µs ramp: 74 % (tt), 141 % (slow_cold), 33 % (fast_hot), within 1 % at 161, 188 and 139 µs; 1 µs ramp: 104 %, 104 %, 103 %, within 1 % at 11.8, 15.0 and 9.9 µs. Shown gone: the release follows the core's current (a PMOS copy of the mirror), not a voltage |
| DR-2 the SAR cannot resolve small residuals in two clocks | `decide` at tt, slow_cold, fast_hot: the output preset to vr after 6 µs at either rail, ±0.3 mV residual, four decisions; `residual_offset` over 20 mismatch samples at tt (`powerup`) | 0 wrong decisions of 4 at each corner; residual offset: see the README's table. Once at slow_cold outside CI: not run yet |
| DR-3 the 5T's output cannot reach vg | `loop` at the three corners: v(tail) - v(out) at the operating point, the OTA's gain v(out)/(v(inp) - v(inn)) at 10 Hz, the loop gain's phase at 10 Hz | headroom 0.695 / 0.739 / 0.619 V (≥ 0.15 V met); the loop's phase starts at 0° (negative feedback); OTA gain 53.4 / 54.1 / 52.3 dB, short of the 60 dB asked: open (pending ota_gain_60db) |
| DR-4 a PTAT trim leaves a temperature drift | the flat trim law and the project's tc_mismatch row | not yet: the DAC's unit current is a PTAT copy (allowed at typical in this first cut); pending flat_trim_law |
| DR-5 trim reach at slow_cold | `trim` at the three corners, with vbp from bg_core | reach +13.2/-12.9 mV (tt), +11.5/-11.4 mV (slow_cold), +16.1/-15.2 mV (fast_hot), all ≥ ±10 mV; LSB 0.41 / 0.36 / 0.49 mV |
| DR-6 supply order | `powerup_vdda_first`: VDDA up, VDDD from 60 to 70 µs, release at 72 µs; prints the largest VDDA-level cal while VDDD < 0.5 V | see below (tt); slow_cold and fast_hot: `make dr-runs`, not run yet (pending supply_order) |
| DR-7 calibration starts on a bare timer | `powerup_slow_vdda`: VDDD and rst_n first, VDDA ramping over 200 µs after the release; the row calibrates_slow_vdda at tt in CI | see below (tt) |
| DR-8 CI time | wall time of `.ci/run` on a clean clone | see the README |
| DR-9 the TC budget counted the wrong terms | `tc` at the three corners; the crossings (res bcs with hbt wcs and back) | 10.0 / 3.6 / 5.3 ppm/C at tt / slow_cold / fast_hot, V_REF 1.0211 / 1.0234 / 1.0223 V; crossings not run yet (pending crossings) |
| DR-10 HBT mismatch was not budgeted | Q1 : Q2 : Q3 = 8 : 64 : 8 units, each its own instance, in `bg_core`; the tc_mismatch row | built; tc_mismatch not yet (pending flat_trim_law) |
| DR-11 current into vn | `startup` prints the current the start-up block drives into vn once settled (a copy of the block with its pins at the running levels) | 3e-6 nA (tt), 7.5e-4 nA (slow_cold), 4.1e-4 nA (fast_hot), against ≤ 1 nA |
| DR-12 re-calibration and clock stop | logic bench cases for a glitch, a re-calibration and a stopped clock | not yet (pending logic_bench); rst_n is released through two flops; the re-calibration is in the datasheet |
| Second review, case 1: the ready_time row could not fail on slow settling | `powerup`: the final V_REF is a DC operating point with the found code held (the same mismatch sample), the run goes to 124 µs, past the 112 µs the row allows, and t_ready_us prints as failed if V_REF is not within 1 mV of the final value at the end | fixed; at tt the DC value and the settled transient agree within 0.1 mV in every sample of the last run |
