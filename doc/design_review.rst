Design review table
===================

One row for each finding of the design reviews: the plan (DR-1 to DR-12), the first cut as
built (the second review's case 1 and DR-13 to DR-23), the revised plan (DR-24 to DR-28), the
drawn core with the model and the logic (DR-29 to DR-38), and the revision for a centred V_REF
and a sleep mode (DR-39 to DR-43). `BENCH at C` means
``signoff sim signoff/bandgap.toml BENCH --corner C``; "the whole run" is the
``signoff run signoff/bandgap.toml`` of the CI run that the README names. Figures of the
whole run have bg_core and bg_ota extracted and the other leaves as schematics.

.. list-table::
   :header-rows: 1
   :widths: 8 22 7 22 18 23

   * - Finding
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Test or run
     - Result now
   * - DR-1
     - Start-up released at picoamps: no v1 threshold fits every corner.
     - high
     - Release follows the core's own current against a load on V_REF (fourth cut, DR-13, DR-24).
     - `startup` at the five corners: release margin, time to 1 %.
     - Met: V_REF 1.0682 to 1.0852 V on both ramps at the five corners, release margin 20.1 to 2453 (whole run); the crossing ss/rhigh bcs/HBT wcs/-20 C/1.71 V: 1.0348 V on both ramps, margin 971 (`make crossings` on commit 839116b).
   * - DR-2
     - Two-clock SAR steps could not resolve small residuals (1.2 to 1.5 mV left).
     - high
     - Output preset before each decision (now from a follower of vr, DR-25).
     - `decide` at the five corners at +-0.1 mV; residual_offset over 20 samples at tt.
     - Met: 0 wrong of 4 at +-0.1 mV at the five corners (decide, three-clock steps, whole run); residual offset 14 to 384 uV over the 20 samples at tt (limit 1000); with 10 samples (`make mismatch-corners` on commit 839116b) 4.2 to 161 uV at fast_hot and 13 to 319 uV at slow_cold, where sample 4's transient stopped ('timestep too small', listed in `signoff/pending`, mm_slow_cold_stop).
   * - DR-3
     - The 5T's output could not reach vg; gain at the running point.
     - high
     - The OTA drives Mx into the diode P0; loads grown to 4/16 um and the input pair to 10/3 um for the gain.
     - `loop`: ota_headroom and ota_gain rows at the five corners.
     - Met: headroom 0.54 to 0.76 V (limit 0.15), gain 60.2 to 63.2 dB (limit 60), extracted. Line regulation 0.15 mV from 1.89 to 1.71 V at fast_hot, 0.06 mV at slow_cold (final V_REF at code 32).
   * - DR-4
     - A PTAT trim leaves ~45 ppm/C on a 2 mV part.
     - high
     - Flat law: unit current from V_REF/R_D (bg_trimref, R_D of 2 um rhigh like R2) with a PTAT trim of a tenth for the pair's slope.
     - trim bench drift figures; tc_mismatch row.
     - Met: trim step drift 5.2 to 66.8 uV per LSB (limit 100), reach drift 0.27 to 2.20 % (limit 3) over the five corners, with the 3 um input pair (2.0 to 27.3 and 0.16 to 0.95 % with the 2 um pair; the PTAT tenth was not tuned again); tc_mismatch 2.7 to 70.5 ppm/C over the 20 samples at tt (limit 80, met).
   * - DR-5
     - Trim reach at slow_cold under 8 mV with the PTAT law.
     - medium
     - Reach set for every corner; trim bench takes vbp from bg_core.
     - `trim` at the five corners (trim_neg, trim_pos rows).
     - Met: reach +10.3 to +11.9 / -12.2 to -15.0 mV over the five corners (limit 8), LSB 0.35 to 0.40 mV.
   * - DR-6
     - VDDA before VDDD left the level shifters random; cal could open the loop.
     - medium
     - Shifters rest low without VDDD.
     - `make dr-runs`: powerup_vdda_first and powerup_vddd_first at slow_cold and fast_hot.
     - Met (`make dr-runs` on commit 42cdd5f): VDDA first and VDDD first at slow_cold and fast_hot each calibrated to code 32 with a residual of 12.0 to 17.6 uV and V_REF 1.0229 to 1.0237 V; while VDDD was below 0.5 V, cal (VDDA levels) stayed at 0.23 V at most (VDDA first, slow_cold), under the switches' threshold. With the retention latch of the sleep mode, the whole run's power-ups show cal up to 0.74 V at VDDA of about 0.7 to 0.8 V before por holds it (listed as cal_low_vdda; not run again in `make dr-runs`).
   * - DR-7
     - Calibration started on a bare timer with VDDA still ramping.
     - high
     - ok gates the wait; ok now also needs VDDA - V_REF in range and the loop in regulation (DR-19).
     - `powerup_slow_vdda` at tt in CI (calibrates_slow_vdda, residual_slow_vdda).
     - Met: at tt in CI (the whole run); at four corners (`make dr-runs` on commit 42cdd5f) code 32, residual 12.0 to 17.5 uV, ready 191.5 to 246.5 us after release, and on 1 ms ramps (DR-19). At slow_cold_high the record's transient stopped at 209 us on 'timestep too small' in an HBT of the core; a copy of its deck at a relative tolerance of 1e-4 calibrated (code 32, 11.2 uV); listed in `signoff/pending` (slow_vdda_sch_stop).
   * - DR-8
     - CI time was not budgeted.
     - medium
     - Power-up runs cut to what the rows need; long sweeps are make targets.
     - Wall time of `.ci/run` on a clean clone.
     - Missed: 2275 s for the whole of CI on a clean clone of commit 889616a (2207 s the main sign-off, with the model, logic and flow benches and three faults; 1977 s on commit e31d842 before them), against the 30-minute aim (1871 to 2137 s for the circuits before the regulation check; 3845 s before the power-up transient was made cheaper); listed in `signoff/pending` (ci_time).
   * - DR-9
     - The TC budget counted the wrong terms; crossings not run.
     - medium
     - Budget rewritten; the two failing crossings are locked corners; the third is `make crossings`.
     - `tc` at the five corners; `make crossings`.
     - TC 0.7 to 49.2 ppm/C at the five corners; crossing ss/rhigh bcs/HBT wcs/-20 C/1.71 V: 44.1 ppm/C, trim +12.0/-17.4 mV (step drift 77.6 uV per LSB, reach drift 2.46 %), phase margin 74.2 deg, PSRR 68.7 dB at 10 kHz, OTA gain 63.3 dB, start-up 1.0348 V (`make crossings` on commit 839116b, extracted core and OTA).
   * - DR-10
     - HBT mismatch unbudgeted: one Q1 unit against eight Q2 gives 10.6 % ratio sigma.
     - high
     - Q1 : Q2 : Q3 = 8 : 64 : 8 units in a 9 x 9 common-centroid array with a dummy ring, drawn.
     - tc_mismatch and function_mismatch rows; bg_core LVS.
     - bg_core drawn: LVS match; function_mismatch Met: V_REF 1.0036 to 1.0364 V over the 20 samples at tt (powerup), 1.0031 to 1.0417 V in the tc bench; tc_mismatch 2.7 to 70.5 ppm/C over the 20 samples at tt (limit 80, met).
   * - DR-11
     - Current into vn is an untrimmed offset (~70 uV a nA).
     - low
     - Start-up's Mpu off once released; leakage only.
     - `startup` (i_into_vn) and `tc` (vn_current_tc row).
     - Met: 0.0008 nA into vn once settled (startup, tt); at most 0.0002 nA over the tc sweeps (vn_current_tc).
   * - DR-12
     - A rst_n glitch recalibrates with the loop closed; a stopped clock leaves cal = 1.
     - low
     - rst_n through two flops; the search restarts when ok falls; a clock-stop guard is not built.
     - The `logic` bench (logic_bench row, Verilator and Icarus): rst_n glitches of 0.2 to 5 clocks mid-search, re-calibration after done, the clock stopped for 40 clocks high and low, ok dropped in each phase; the planted fault sar_lsb_kept; `make clock-stop`.
     - Met in the bench: 0 failed checks of 8,635 in each simulator (`logic at tt`); the glitches reset at once and calibrate to the right code, a stopped clock holds cal = 1 and the search completes when the clock returns, a drop of ok restarts from 100000. On the transistors (`make clock-stop` at tt) a 200 us pause mid-search moved V_REF by about -0.1 mV and the search then ended at code 32 with 14.2 uV. No clock-stop guard is built (pending clock_stop_guard).
   * - Case 1
     - The ready_time row could not fail on slow settling.
     - medium
     - Final V_REF from a DC operating point with the found code held; t_ready_us fails if V_REF is off by 1 mV at the end; run to 114 us.
     - `powerup` at the five corners at 1.71 V.
     - Met: t_ready_us 59.5 to 71.5 us at 1.71 V; the run ends at 114 us, past the 112 us the row allows, and t_ready_us fails if V_REF is off by 1 mV at the end.
   * - DR-13
     - The start-up never let go at slow_cold_high (826 nA), and fired again at -20 C in the tc sweep.
     - high
     - Load on V_REF's gate, pull-down from a 1/48 copy of the mirror, hysteresis unit.
     - `startup` at the five corners (startup, startup_current, startup_margin rows) and with 20 samples at slow_cold_high (startup_mismatch, startup_margin_mismatch rows); `tc` (vn_current_tc).
     - Met: start-up current 20.6 to 60.4 nA (limit 100; the regulation check of DR-19 adds 5 to 13 nA), release margin 14.0 to 456 (limit 10), at most 0.0002 nA into vn over the tc sweeps; over 20 samples at slow_cold_high V_REF 1.0016 to 1.0534 V on both ramps, release margin 13.4 to 32.5 (margins from the block in the circuit since DR-29).
   * - DR-14
     - ok glitched while VDDD ramped with VDDA absent; the logic calibrated at VDDA = 0.044 V.
     - high
     - ok made in the VDDA domain and shifted down by two inverters; the logic restarts when ok falls before done.
     - `powerup_early_release` at slow_cold in CI; early release at tt and 1 ms ramps at tt, slow_cold and fast_hot_low (`make dr-runs`).
     - Met: at slow_cold in CI (the whole run); at tt (`make dr-runs` on commit 42cdd5f: code 32, residual 13.4 uV); on 1 ms ramps with rst_n at 12 us, code 32 at tt, slow_cold and fast_hot_low (DR-19; the first cut calibrated at 0.85 V).
   * - DR-15
     - V_REF's spread over mismatch reached the window's floor (0.994 V).
     - high
     - Mirror units four times larger (6/12 um) (V_REF not raised).
     - function_mismatch and tc_mismatch_vref rows (20 samples at tt).
     - Met at tt: V_REF 1.0036 to 1.0364 V over the 20 samples (powerup), 1.0031 to 1.0417 V in the tc bench. Missed at fast_hot (`make mismatch-corners` on commit 839116b): one tc sample at 0.99997 V, 33 uV under the floor (powerup's 10 samples there 1.0025 to 1.0337 V; slow_cold 1.0075 to 1.0411 V); listed in `signoff/pending` (mm_fast_hot_vref).
   * - DR-16
     - The search truncated: residual 0 to a whole LSB.
     - medium
     - One half-LSB unit sinks from the output during calibration, so the search rounds.
     - residual_nominal row (powerup at the five corners).
     - Met: nominal residual 13.0 to 18.5 uV at the five corners (limit 300 uV: half the largest LSB, 0.40 mV at fast_hot, plus 0.1 mV).
   * - DR-17
     - Kickback and preset charge on the integrating output (~-55 uV threshold).
     - medium
     - No separate fix: the follower preset and SP at twice SPd; judged by decide at +-0.1 mV.
     - `decide` at the five corners.
     - Met as judged by decide at +-0.1 mV (0 wrong at the five corners); the kick itself was not measured again.
   * - DR-18
     - vr walked 47 to 72 mV during calibration.
     - medium
     - Preset from a follower of vr; Cr carries only gates.
     - `powerup` at the five corners prints vr_walk_mv and vn_step_mv.
     - Met: vr walks 2.9 to 6.7 mV over the calibration (47 to 72 mV in the first cut) and vn steps 0.38 to 1.09 mV as the loop closes.
   * - DR-19
     - Calibration at partial VDDA (code 48 against 32).
     - high
     - ok also needs VDDA - V_REF above ~0.45 V and the loop in regulation: bg_startup compares the OTA's output with its diode node d1 (a new port of bg_ota), and ok's VDDD-side input needs about two thresholds (Design failures).
     - `powerup_slow_vdda` at tt in CI (residual_slow_vdda row); 200 us ramps at the five corners and 1 ms ramps at tt, slow_cold and fast_hot_low (`make dr-runs`).
     - Met: 200 us ramps at tt in CI (the whole run) and at four corners (`make dr-runs` on commit 42cdd5f; code 32, 12.0 to 17.5 uV; slow_cold_high stopped, see DR-7). 1 ms ramps with rst_n at 12 us (`signoff sim` of powerup_1ms_vdda on commit 42cdd5f's circuit): code 32 at tt, slow_cold and fast_hot_low, residual 11.8 to 13.7 uV, V_REF 1.0067 to 1.0237 V, the search starting at VDDA 1.52, 1.67 and 1.33 V (code 51 and 6.8 mV at tt before the fix).
   * - DR-20
     - TC over mismatch: 5 of 9 samples over 80 ppm/C.
     - high
     - Flat trim law (DR-4) and mirror units four times larger; DR-13 fixed.
     - tc_mismatch row (20 samples at tt); `make mismatch-corners` (20 samples at slow_cold and fast_hot).
     - 2.7 to 70.5 ppm/C over the 20 samples at tt (limit 80, met; nine above the aim of 40 ppm/C, listed); 3.7 to 62.7 ppm/C at slow_cold and 1.6 to 66.4 ppm/C at fast_hot over 20 samples each (`make mismatch-corners` on commit 839116b).
   * - DR-21
     - The decide bench ramped its residual with the loop closed.
     - low
     - Residual held until 10 us, then stepped; judged at +-0.1 mV about the calibration's zero.
     - `decide` at the five corners.
     - Met: 0 wrong of 4 at +-0.1 mV at the five corners.
   * - DR-22
     - SP's dummy was full size (+6 mV on out at each preset).
     - low
     - SP twice SPd: 2/0.5 um against 1/0.5 um since the follower's offset fix (DR-30), 1/0.5 um before.
     - `decide`.
     - Met as judged by decide (0 wrong at +-0.1 mV), at tt and slow_cold with SP 2/0.5 um.
   * - DR-23
     - Noise 1.69 uV/rtHz at 1 kHz, 53 % from the OTA's loads.
     - stretch
     - Loads 2/4 to 4/16 um, mirror 2/4 to 6/12 um.
     - `noise` at the five corners (noise_1k).
     - Met: 0.89 to 1.02 uV/rtHz at 1 kHz (stretch 1.5).
   * - DR-24
     - Two copies of the core current cannot see the zero state; rshunt can fake a start.
     - high
     - The load's gate is V_REF: fully on at zero, so the zero state always fires.
     - `startup` at the five corners; `startup_no_rshunt` at slow_cold_high (`make dr-runs`).
     - Met: the zero state fires at every corner; with rshunt at 1e15 at slow_cold_high V_REF reached 1.0238 V on both ramps, release margin 18.4 (startup_no_rshunt, `make dr-runs` on commit 42cdd5f).
   * - DR-25
     - A preset from its own capacitor leaves the last decision's level.
     - medium
     - PMOS-input follower of vr (16/2 um pair), enabled during calibration.
     - `decide` at the five corners.
     - Met as judged by decide (0 wrong at +-0.1 mV); the follower's own offset was not measured.
   * - DR-26
     - Larger mirror units lower vg's pole about threefold.
     - medium
     - Cc 3.5 to 8.2 pF (P0 at two or three units failed the operating point).
     - `loop` at the five corners: vg_pole_ratio and phase_margin rows.
     - Missed: ratio 2.54 to 3.48 (limit 4), phase margin 62.0 to 69.2 deg (limit 55), whole run; 2.68 to 3.66 before the sleep mode's supply check loaded vg, 2.88 to 3.96 before the follower's resize (DR-31). Listed with three attempts.
   * - DR-27
     - CI time at five corners with extracted blocks.
     - medium
     - Power-up to 114 us with a 250 ns step limit; one extracted powerup timed first; the clock straight into the logic's bridge and the default relative tolerance in the transient; the start-up bench 44 and 100 us past its ramps; the tc search without a reset between operating points (Design failures).
     - Wall time of `.ci/run`.
     - Met: 1103 s on a clean clone of commit ec6385f and 1090 s on commit 8d57165 (this session's machine); 1946 to 2275 s in the runs of earlier sessions.
   * - DR-28
     - A trim voltage flat only within 10 % leaves up to 29 ppm/C.
     - medium
     - Flat within 3 %: the trim reference's PTAT tenth (Ms) cancels the pair's slope.
     - `trim` at the five corners (drift figures).
     - Met: 5.2 to 66.8 uV per LSB (limit 100), 0.27 to 2.20 % (limit 3) with the 3 um input pair.
   * - DR-29
     - The start-up margin rows judged a copy of bg_startup driven by controlled sources.
     - high
     - Load current and pull-down reach from the block in the circuit; the reach 4 us into the same transient with su and sub held, failed if V_REF moves over 2 mV.
     - `startup` at the five corners and with 20 samples at slow_cold_high.
     - Met: margin 20.1 to 2453, and 26.6 to 61.0 over the 20 samples (whole run).
   * - DR-30
     - No stability run for the trim reference's loop or the preset follower.
     - high
     - `trimref_loop` (loop gain from two current injections) and `follower` (presets from either rail with out's load), with rows trimref_pm, follower_settle and follower_offset.
     - Both benches at the five corners.
     - Met: trimref phase margin 63.5 to 69.9 deg (55); settling 164 to 396 ns (500); vf - vr 5 to 146 uV (200), whole run.
   * - DR-31
     - The follower's tail in triode at slow_cold and 1.71 V.
     - medium
     - Pair 48/0.7 um, tail two 9/12 um, mirror 4.5/16 um, SP 2/0.5 um; row follower_tail_vsd.
     - `follower` at the five corners; `decide`.
     - Met: tail V_SD 0.166 to 0.456 V (0.15); decide 0 wrong (whole run).
   * - DR-32
     - The model copied its residual and LSB from the run it is judged against.
     - high
     - Fitted only from block runs of bg_core and bg_ota at the corner; its own SAR search and rounding; noise from block .noise runs.
     - `model` at the five corners; the pytest case of a code off by one (one trim step, 2.8 to 3.2 mV).
     - Met: within 71.2 to 88.5 uV (1000), code 32 as the transistors', noise within 0.62 to 1.46 % (whole run).
   * - DR-33
     - Faults were one in a circuit and two in the layout.
     - high
     - core_q2_units_short (Q2 at 56 units in netlist and layout alike) caught by model_ptat_ratio; core_r2_units_short kept as the layout fault, caught by tc.
     - The whole run's faults; bg_core's LVS with the Q2 patch in a scratch clone.
     - Met: all four caught in the whole run; with the Q2 patch bg_core's LVS still matched and its own ratio row fell to 0.950.
   * - DR-34
     - The reset test never left idle; the logic bench could hang.
     - high
     - The reset test clocks a whole search with ok high and checks every edge; the bench stops at 25,000 clocks as a failure.
     - `logic`; tests/test_logic.py with the mask's reset deleted.
     - Met: 0 failures and 0 unknown outputs; the copy without the mask's reset shows trim unknown.
   * - DR-35
     - VDDD gated after calibration loses the trim.
     - high
     - bg_levelshift is a level shifter with a full latch on VDDA (twelve cells): the trim latches follow the logic only while cal = 1 or no valid code is held; only por and vlost set or clear them. A VDDD-low detector (vlost, 1.4 nA at tt, 2.7 nA at fast_hot) forces cal, pre, cmp_clk and done low on the VDDA side. New input keep: a wake raises done without a search.
     - `sleep` at fast_hot, tt and slow_cold (10 ms of VDDD off, then a wake with keep = 1); `vddd_cut` at tt; latch block decks at slow_cold, tt and fast_hot (10 ms hold).
     - Met: after 10 ms of VDDD off the code is unchanged at fast_hot, tt and slow_cold and V_REF stays within 13.8 to 52.2 uV of its calibrated value; the wake with keep = 1 raises done 4.5 clocks after the release with V_REF within 52.2 uV; 4.654 uA in sleep at tt (whole run). A latch held y at 1.890 V for 10 ms at fast_hot with VDDD at 0 V (block deck).
   * - DR-36
     - The datasheet left out the ready time and the logic's area; figures from four runs.
     - medium
     - Datasheet and README from one whole run (tools/results_table.py), with the ready time, the whole area and measured integration rules.
     - doc/datasheet.md; `make plots`, `make clock-stop` at tt.
     - Met.
   * - DR-37
     - V_REF sits at the floor of its window (1.0067 V at fast_hot_low).
     - high
     - Q3 as a V_BE multiplier under R3: Ra 8 and Rb 128 rhigh units of 0.5 x 10 um (k = 1.0625; narrow units because Ra/Rb moves V_REF by only about 0.06 of its error), R3 64 units for zero TC. k = 1.074 gave 1.7 ppm/C at tt but 45 ppm/C at fast_hot_low (wcs rhigh with bcs HBTs steepens the CTAT slope there), so k was set to balance the corners; VDDA - V_REF at slow_cold and 1.71 V is 0.626 V. bg_core redrawn (Ra/Rb as a second interleaved row), 21,328 um2.
     - function, function_mismatch, vref_centre_function (tt, 20 samples), vref_centre_tc (tt, 20 samples) and vref_centre_tc_low (fast_hot_low, 20 samples, the tc bench stopping after its search), tc at the five corners; `signoff run signoff/bg_core.toml`.
     - Met: V_REF 1.0681 to 1.0852 V at the five corners, 1.0653 to 1.1003 V over 20 power-up samples at tt, 1.0579 to 1.0951 V (tt) and 1.0391 to 1.0827 V (fast_hot_low) over 20 tc samples each, so every sample is at least 39 mV inside the window; tc 13.2 to 29.7 ppm/C at the corners and 1.1 to 62.7 ppm/C over the samples at tt (whole run). One tc sample at fast_hot_low reaches 106.8 ppm/C (listed in signoff/pending). bg_core DRC and LVS clean, 21,328 um2.
   * - DR-38
     - CI took 37 minutes.
     - medium
     - With the logic's A devices in a deck ngspice lowers trtol from 7 to 1: the power-up and vddd_cut decks set it to 3 (`set xtrtol=3`, 8,624 time points at tt against 11,061, the same code, residual and ready time; at 7 one mismatch sample stopped, and at 3 the sleep deck's tt run stopped, so the sleep keeps 1). tc and trim skip the direct Newton iteration that every operating point fails (`noopiter`), and tc runs two operating points fewer; the sleep steps through its static 10 ms at up to 50 us; core_dvbe sweeps in 2 mV steps; okrise runs at reltol 1e-3; the tc runs of the 20 samples at fast_hot_low stop after the search (their row takes V_REF alone); each logic driver is one inverter. KLU was tried and dropped (two power-up samples stopped, singular matrices in operating points). The operating points still take gmin stepping (Design failures).
     - Wall time of `.ci/run`.
     - Open: 1977 s for the whole of CI on a clean clone of commit 67af087 (1626 s the main configuration's rows, 281 s its faults), from 2515 s on commit 4c11a77 and 2649 s on commit c8ac1cf; still over 30 minutes (ci_time in signoff/pending). The operating points still take gmin stepping.
   * - DR-39
     - At V_REF 1.10 to 1.15 V, ok would never rise at slow_cold and 1.71 V.
     - high
     - The supply check is a quarter of a P3 unit with its gate on vg and its source and well on V_REF, against a 0.6 nA sink: it conducts only as P3 nears the edge of saturation, and trips at a V_SD of P3 of 0.32 V (slow_cold) to 0.40 V (fast_hot), where P3 is within 0.01 % of saturated. The regulation check's d1 side grew to 16 units after a slow_cold sample kept ok low.
     - ok_rises: startup with 20 samples at slow_cold (1.71 V), both ramps; startup at the five corners.
     - Met: ok high 44 us after a 1 us ramp in 20 of 20 samples at slow_cold and 1.71 V (okrise; V_REF 1.066 to 1.105 V), start-up rows met at the five corners; VDDA - V_REF at slow_cold and 1.71 V is 0.626 V (whole run).
   * - DR-40
     - The last trim bit races cal into a VDDA latch.
     - high
     - cal falls one clock after the last decision (bg_cal); the trim latches also stay open until valid is set from done, 17 clocks after the last update.
     - `logic` (cal high 21 clocks, falling one clock after the last decision with no trim change in that clock).
     - Met: 0 failures in Verilator and Icarus (whole run).
   * - DR-41
     - valid can vouch for an unfinished code.
     - high
     - valid is cleared while cal_a is high or by por and set only by done_a with cal_a low; vlost forces done_a low, so a search cut by a VDDD loss leaves valid at 0. The logic wakes only with keep, ok and valid synchronised high.
     - `vddd_cut` at tt; `logic` (VDDD lost at 23 points of a search from a power-on and from a valid code, each followed by a wake).
     - Met: with VDDD lost during the search at tt, cal and valid stay at 0 V on the VDDA side, V_REF holds 1.0828 V, and the release with keep = 1 searches again (done 57.5 clocks after it, 15.5 uV left); the logic bench counts no failure (whole run).
   * - DR-42
     - A power-on code of 000000 skews the first search.
     - high
     - por (the start-up's su, buffered) presets the trim latches to 100000 and clears valid from VDDA of about 0.8 V; with no valid code the latches follow the logic's reset code 100000 until the search.
     - `powerup` and `sleep` (from zero), latch block decks on 1, 10 and 200 us VDDA ramps without VDDD.
     - Met: every power-up from zero calibrates at code 32 at the five corners; por presets 100000 and clears valid from VDDA of about 0.8 V (bg_analog sleep decks outside CI).
   * - DR-43
     - flag is wrong after a wake.
     - medium
     - An end-code latch on VDDA takes flag while valid is set; a wake returns it as flag. flag is cleared on a clock edge, not at once by rst_n, so the latch sees it steady while done falls.
     - `logic` (wakes after calibrations that ended at 000000 and 111111).
     - Met in the logic bench (0 failures, whole run). On transistors the sleep bench ends at code 32 with flag = 0; a sleep after an end code runs only in the logic bench (listed in signoff/pending).
