# rudder-bandgap

A self-calibrating bandgap voltage reference for a low-power radio SoC on IHP SG13G2: a 1.2 V
class V_REF (about 1.08 V) held within 80 ppm/C at every corner, from 1.71 to 1.89 V over
-20 to 85 C, driving a 2 pF reference-buffer input. Its error amplifier trims its own offset at
power-up with a 6-bit successive-approximation search, and it draws about 4.66 µA once
calibrated (1.8 V, 27 C). The code is held on the VDDA side, so the SoC may switch its 1.2 V
rail (VDDD) off in sleep and wake the reference without a new search. Every analog block is
transistors; the core (bg_core) and the error amplifier with its trim DAC (bg_ota) are drawn, DRC and LVS clean, and simulated extracted, while the
trim reference, the switches with their preset follower, the comparator, the start-up and the
level shifters are schematics. A Python model of V_REF (`model/`) is fitted at each corner only
from block runs of the IP's own cells, finds its own trim code and predicts V_REF over
temperature and its noise; rows hold it to the transistors. The calibration logic has its own
self-checking testbench, a reset test and a routed layout from the kit's OpenROAD flow. The
datasheet is `doc/datasheet.md`; what is still open is listed in `signoff/pending`.

## Block diagram

```
VDDA ─┬──────────┬──────────┬──────────┐
      P0(diode)  P1 x2      P2 x2      P3 x2       bg_core (drawn): npn13G2 8 : 64 : 8 units in a
      │ vg ──────┴──────────┴──────────┘           9x9 common centroid with a dummy ring, R2 8 and
      Mx ◀─ vn   │ v1       │ v2       │ vref ──▶ VREF (2 pF)   R3 64 rhigh units, Cc 8.2 pF
      │     Cc   Q1 x8      R2         R3
      │          │          Q2 x64     e3 ─ Ra ─ b3     Q3 x8 as a V_BE multiplier:
      │          │          │          Q3 x8   Rb       k = 1 + Ra/Rb = 1 + 8/128
VSSA ─┴──────────┴──────────┴──────────┴───────┘
 v1 ─ inp ─┐  SA: v2 to inn (cal = 0)   SB: inp to inn (cal = 1)
 v2 ─ inn ─┴▶ bg_ota (drawn: 5T, PMOS pair in weak inversion, tail from vg, 6-bit DAC,
              half-LSB unit on out while cal = 1) ─ out
 bg_trimref: the DAC's unit current, idac ∝ V_REF / R_D (rhigh), so the trim voltage is flat
 bg_calswitch: out ─ SO ─▶ vn (cal = 0)   vn ─ SR ─▶ vr on Cr (cal = 0)
               out ─ SP ─▶ vf, a follower of vr that runs while cal = 1 (preset before each decision)
 bg_comparator (StrongARM): out against vr, clocked by cmp_clk ─▶ q (VDDD)
 bg_startup: load with its gate on V_REF against a copy of the mirror's current: fires from
             zero, lets go with a tenfold margin; ok (VDDD) = released, P3 saturated and the
             loop in regulation (the OTA's out at its diode node d1)
             supervisor on VDDA: por (core starting), vlost (VDDD-low detector, ~1-3 nA),
             follow = cal or not valid, set and clear of valid; valid, endc back to VDDD
 bg_levelshift x12, the code register on VDDA (level shifters with latches):
             trim[5:0]  follow the logic while follow = 1, else hold; por presets 100000
             cal pre cmp_clk done  follow the logic; vlost forces them low
             valid      set by done with cal low, cleared as cal rises or by por
             endc       takes flag as valid is set (flag after a wake)
VDDD ─ bg_cal (SystemVerilog SAR, run in ngspice by d_cosim and Verilator) ◀─ q, ok, valid, endc
       clk 1 MHz, rst_n, keep ─▶ trim[5:0] cal pre cmp_clk, done, flag; restarts if ok falls;
       released with keep = 1 and valid = 1: done without a search
```

## Results

Last whole sign-off: `bash .ci/run` on a clean clone of commit 67af087 with an empty HOME on 8
cores, 2026-12-26. It finished in 1977 s, 1908 s of it `signoff run signoff/bandgap.toml`
(1626 s its rows, 281 s its faults). That is still over CI's 30-minute aim (2515 s before the
simulator settings of DR-38, 1103 s before the sleep mode and the centred core);
`signoff/pending` lists it as ci_time.

Verdicts:
- `signoff/bandgap.toml`: **SIGNOFF OPEN**, 58 of 59 spec items met. The one failing item,
  vg_pole_ratio, is in `signoff/pending` after three recorded attempts. The four planted faults
  were each caught: two in circuits (trim_msb_inverted by trim_neg, core_q2_units_short by the
  model's model_ptat_ratio), one in the layout (core_r2_units_short by tc) and one in the logic
  (sar_lsb_kept by logic_bench).
- `signoff/bg_core.toml`: **SIGNOFF PASS**, with its own fault core_v1_via_open caught by LVS.
- `signoff/bg_ota.toml`: **SIGNOFF PASS**.

bg_core and bg_ota are simulated from their drawn layouts (capacitance extracted) in every row;
the other leaves are schematics with junction areas and estimated wire loads. signoff calls
such a row "on the schematic" because some leaves are. The residual_offset, function_mismatch,
vref_centre_function and tc_mismatch rows run 20 fixed-seed mismatch samples at tt,
vref_centre_tc 20 at tt, vref_centre_tc_low 20 at fast_hot_low (the tc bench stopping after its
search), ok_rises 20 at slow_cold and the start-up mismatch rows 20 at slow_cold_high (two
ramps a sample). The table is typed out by `tools/results_table.py` from the run's `values.csv`
and `table.md`.

| Row | Limit | Typical (tt) | Five corners | Mismatch samples | Source | Status |
|---|---|---|---|---|---|---|
| Powers up, calibrates and holds V_REF in the 1.2 V class window, typical corner | at least 1, at most 1.3 V | 1.0828 | 1.0828 |  | core and OTA extracted | met on the schematic |
| Powers up, calibrates and holds V_REF in the 1.2 V class window | at least 1, at most 1.3 V | 1.0828 | 1.0681 to 1.0852 |  | core and OTA extracted | met on the schematic |
| Temperature coefficient of V_REF, box method, -20 to 85 C, after calibration | at most 80 ppm/C | 13.167 | 13.167 to 29.736 |  | core and OTA extracted | met on the schematic |
| Input-referred residual offset of the error amplifier after calibration, every mismatch sample | at most 1000 uV |  |  | 13.9 to 384 (20) | core and OTA extracted | met on the schematic |
| Calibration done and V_REF within 1 mV of its final value, from power-on release at 1.71 V | at most 100 us | 70.527 | 65.527 to 80.527 |  | core and OTA extracted | met on the schematic |
| PSRR from VDDA to V_REF at 10 kHz, 2 pF load | at least 30 dB | 58.715 | 52.102 to 58.866 |  | core and OTA extracted | met on the schematic |
| Phase margin of the reference loop with the 2 pF load | at least 55 deg | 65.801 | 62.01 to 69.244 |  | core and OTA extracted | met on the schematic |
| VDDA current after calibration, clock stopped, 1.8 V and 27 C | at most 8 uA | 4.6552 | 4.6552 |  | core and OTA extracted | met on the schematic |
| The core starts from zero on fast and slow supply ramps, V_REF reaching the 1.2 V class window | at least 1, at most 1.3 V | 1.0828 to 1.0828 | 1.0682 to 1.0852 |  | core and OTA extracted | met on the schematic |
| Current drawn by the start-up circuit once the core has settled | at most 100 nA | 21.551 to 21.553 | 13.438 to 40.133 |  | core and OTA extracted | met on the schematic |
| Trim DAC reach below zero, input-referred, magnitude | at least 8 mV | 15.008 | 13.131 to 16.415 |  | core and OTA extracted | met on the schematic |
| Trim DAC reach above zero, input-referred | at least 8 mV | 11.609 | 10.941 to 12.713 |  | core and OTA extracted | met on the schematic |
| Largest difference of the model's V_REF against the transistors' over -20 to 85 C | at most 1000 uV | 87.9 | 71.2 to 88.5 |  | model, core and OTA extracted | met on the schematic |
| Temperature coefficient of V_REF at the typical corner, after calibration | at most 30 ppm/C | 13.167 | 13.167 |  | core and OTA extracted | met on the schematic (stretch) |
| Output noise density of V_REF at 1 kHz, estimated from .noise | at most 1.5 uV/rtHz | 0.98518 | 0.95796 to 1.0948 |  | core and OTA extracted | met on the schematic (stretch) |
| Self-checking bench of the calibration logic around the model of the analog side: failed checks | at most 0 | 0 | 0 |  | logic simulation | met |
| Outputs of the calibration logic that are unknown after reset, in Icarus | at most 0 | 0 | 0 |  | logic simulation | met |
| Worst setup slack of the routed logic at the slow corner, 5% derate | at least 0 ns | 198.62 | 198.62 |  | routed logic | met |
| Worst hold slack of the routed logic at the fast corner, 5% derate | at least 0 ns | 0.113 | 0.113 |  | routed logic | met |
| Routing and DRC violations of the routed logic | at most 0 | 0 | 0 |  | routed logic | met |
| Change of the trim code on the VDDA side after 10 ms of VDDD off with VDDA up, clock stopped (DR-35) | at most 0 | 0 | 0 |  | core and OTA extracted | met on the schematic |
| Largest move of V_REF from its calibrated value over the sleep, VDDD off for 10 ms (DR-35) | at most 1000 uV | 19.098 | 13.82 to 52.182 |  | core and OTA extracted | met on the schematic |
| Clocks from the release of rst_n with keep = 1 to done, after the sleep, with no search (DR-35, DR-41) | at most 10 | 4.5031 | 4.503 to 4.5031 |  | core and OTA extracted | met on the schematic |
| Largest move of V_REF from its calibrated value from VDDD's return to 30 us after the release with keep = 1 (DR-35) | at most 1000 uV | 19.107 | 12.939 to 52.186 |  | core and OTA extracted | met on the schematic |
| VDDA current in sleep: VDDD off, clock stopped, averaged over the second half of the 10 ms | at most 8 uA | 4.6543 | 4.6543 |  | core and OTA extracted | met on the schematic |
| The VDDD loss of the vddd_cut bench falls inside the search (cal high on the VDDA side 0.5 us before it) | at least 1 | 1 | 1 |  | core and OTA extracted | met on the schematic |
| cal on the VDDA side while VDDD is off after a loss in the middle of the search: the loop closes (DR-35) | at most 0.2 V | 4.7591e-10 | 4.7591e-10 |  | core and OTA extracted | met on the schematic |
| valid on the VDDA side while VDDD is off after a loss in the middle of the search: an unfinished code is never vouched for (DR-41) | at most 0.2 V | -2.6273e-10 | -2.6273e-10 |  | core and OTA extracted | met on the schematic |
| V_REF in the 1.2 V class window while VDDD is off after a loss in the middle of the search | at least 1, at most 1.3 V | 1.0828 | 1.0828 |  | core and OTA extracted | met on the schematic |
| After a loss in the middle of the search, a release with keep = 1 searches again: clocks from the release to done (DR-41) | at least 30 | 57.503 | 57.503 |  | core and OTA extracted | met on the schematic |
| Input-referred residual offset after the search that follows a loss in the middle of the first | at most 1000 uV | 15.4 | 15.4 |  | core and OTA extracted | met on the schematic |
| ok high 44 us after a 1 us VDDA ramp from zero, every mismatch sample, at slow_cold and 1.71 V, where P3 has the least headroom (DR-39) | at least 1 |  |  | 1 (20) | core and OTA extracted | met on the schematic |
| V_REF after power-up and calibration at least 30 mV inside the 1.2 V class window, every mismatch sample (DR-37) | at least 1.03, at most 1.27 V |  |  | 1.0653 to 1.1003 (20) | core and OTA extracted | met on the schematic |
| V_REF at the calibration temperature in the tc bench at least 30 mV inside the 1.2 V class window, every mismatch sample (DR-37) | at least 1.03, at most 1.27 V |  |  | 1.0579 to 1.0951 (20) | core and OTA extracted | met on the schematic |
| V_REF at the calibration temperature in the tc bench at least 30 mV inside the 1.2 V class window, every mismatch sample, at the corner of the lowest V_REF; the bench stops after its search (DR-37) | at least 1.03, at most 1.27 V |  |  | 1.0391 to 1.0827 (20) | core and OTA extracted | met on the schematic |
| Wrong decisions of the comparator after the output is preset from either rail, +-0.1 mV input residual (DR-2, DR-21, DR-25) | at most 0 | 0 | 0 |  | core and OTA extracted | met on the schematic |
| Tail node above the OTA output at the running point, closed loop (DR-3) | at least 0.15 V | 0.64767 | 0.54195 to 0.75934 |  | core and OTA extracted | met on the schematic |
| Calibrates, with V_REF in the 1.2 V class window, when VDDA ramps over 200 us after the logic's release (DR-7) | at least 1, at most 1.3 V | 1.0828 | 1.0828 |  | core and OTA extracted | met on the schematic |
| Input-referred residual offset after calibration when VDDA ramps over 200 us after the logic's release (DR-19) | at most 1000 uV | 14.5 | 14.5 |  | core and OTA extracted | met on the schematic |
| Input-referred residual offset after calibration when rst_n is released at 1 us, before VDDA rises (DR-14) | at most 1000 uV |  | 14.5 |  | core and OTA extracted | met on the schematic |
| V_REF in the 1.2 V class window after calibration when rst_n is released at 1 us, before VDDA rises (DR-14) | at least 1, at most 1.3 V |  | 1.0842 |  | core and OTA extracted | met on the schematic |
| Input-referred residual offset after calibration without mismatch: at most half the largest LSB (0.2 mV, fast_hot) plus 0.1 mV (DR-16) | at most 300 uV | 15.4 | 14.4 to 19.9 |  | core and OTA extracted | met on the schematic |
| V_REF after power-up and calibration in the 1.2 V class window, every mismatch sample (DR-15) | at least 1, at most 1.3 V |  |  | 1.0653 to 1.1003 (20) | core and OTA extracted | met on the schematic |
| Temperature coefficient of V_REF, box method, -20 to 85 C, after calibration, every mismatch sample (DR-20) | at most 80 ppm/C |  |  | 1.131 to 62.691 (20) | core and OTA extracted | met on the schematic |
| V_REF at the calibration temperature in the tc bench, every mismatch sample (DR-15, DR-20) | at least 1, at most 1.3 V |  |  | 1.0579 to 1.0951 (20) | core and OTA extracted | met on the schematic |
| Largest current that the start-up drives into vn over -20 to 85 C from the running state (DR-13) | at most 1 nA | 9.915e-05 | 4.319e-05 to 0.0002283 |  | core and OTA extracted | met on the schematic |
| Start-up release margin: the pull-down's reach over the always-on load's current at the running point, both ramps (DR-24) | at least 10 | 60.305 to 60.318 | 20.116 to 2453.2 |  | core and OTA extracted | met on the schematic |
| The core starts from zero on both ramps with V_REF in the 1.2 V class window, every mismatch sample, at the slow, cold, high-supply crossing (DR-13) | at least 1, at most 1.3 V |  |  | 1.0664 to 1.1047 (40) | core and OTA extracted | met on the schematic |
| Start-up release margin, every mismatch sample, at the slow, cold, high-supply crossing (DR-13, DR-24) | at least 10 |  |  | 26.625 to 61.032 (40) | core and OTA extracted | met on the schematic |
| Change of V_REF's step per trim code between -20 and 85 C (DR-4, DR-28) | at most 100 uV | 35.047 | 6.3846 to 63.073 |  | core and OTA extracted | met on the schematic |
| Change of the trim DAC's input-referred span between -20 and 85 C, share of its span at 27 C (DR-4, DR-28) | at most 3 % | 1.8322 | 0.6449 to 2.5769 |  | core and OTA extracted | met on the schematic |
| Pole of the mirror gate vg over the loop's unity-gain frequency (DR-26) | at least 4 | 3.0011 | 2.5397 to 3.4797 |  | core and OTA extracted | missed on the schematic |
| Open-loop gain of the error amplifier at the running point, closed loop (DR-3) | at least 60 dB | 61.871 | 60.116 to 63.107 |  | core and OTA extracted | met on the schematic |
| The model's dV_BE at equal branch currents over kT/q ln 8, from the junctions fitted to bg_core at the corner, at 27 C (DR-33) | at least 0.97, at most 1.05 | 1.0242 | 1.024 to 1.0242 |  | model, core and OTA extracted | met on the schematic |
| The model's box temperature coefficient of V_REF over -20 to 85 C, with its own code and residual (DR-32) | at most 80 ppm/C | 13.216 | 13.216 to 29.69 |  | model, core and OTA extracted | met on the schematic |
| The model's V_REF at 27 C, with its own code and residual, in the 1.2 V class window (DR-32) | at least 1, at most 1.3 V | 1.0828 | 1.07 to 1.0854 |  | model, core and OTA extracted | met on the schematic |
| The model's output noise density at 1 kHz against the transistors' .noise, difference in percent | at most 20 % | 0.78 | 0.62 to 1.46 |  | model, core and OTA extracted | met on the schematic |
| Phase margin of the trim reference's amplifier loop (bg_trimref) at the running point, in the circuit (DR-30) | at least 55 deg | 66.974 | 63.536 to 69.935 |  | core and OTA extracted | met on the schematic |
| Time for out to settle within 1 mV once pre rises, the follower of vr pulling it back from either rail through SP (DR-30) | at most 500 ns | 249.51 to 284.39 | 164.07 to 395.78 |  | core and OTA extracted | met on the schematic |
| \|vf - vr\| at the end of a 1 us preset from either rail, without mismatch (DR-30, DR-31) | at most 200 uV | 20.874 to 42.958 | 5.1784 to 146.36 |  | core and OTA extracted | met on the schematic |
| V_SD of the follower's tail during a preset (DR-31) | at least 0.15 V | 0.31456 to 0.31459 | 0.16582 to 0.45597 |  | core and OTA extracted | met on the schematic |

Drawn blocks (`signoff run signoff/bg_core.toml` and `signoff/bg_ota.toml` in the same CI run, three corners, extracted):

| Block | DRC | LVS | Area | Row on the block alone |
|---|---|---|---|---|
| bg_core | 0 errors | match | 21,328 µm² | ΔV_BE / (kT/q ln 8) at equal branch currents: 1.015 to 1.033 (0.97 to 1.05) |
| bg_ota | 0 errors | match | 8,872 µm² | open-loop gain at mid-code: 60.7 to 63.4 dB (at least 55) |

The project's own LU.b and wide-metal spacing measurement (`make layout-rules`, in CI) reports 0
violations on both layouts.

## Two commands

On a fresh machine of this kind (Debian 13 with the kit under $PDK_ROOT, ngspice, Verilator,
Icarus Verilog, Magic, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME and
`signoff` on PATH), from the repository's root:

```
make          # builds the logic's co-simulation library and the drawn blocks from source, then the
              # main job: a power-up with calibration at typical, printing V_REF, the code and the ready time
make test     # installs pytest, numpy, scipy, klayout and matplotlib with pip, then the project's tests
```

`make test` runs pytest: the benches' measurements, the model's equations, fits and search, the
logic bench's and the flow's report parsing with the reset test on a copy of the logic without
its mask's reset, the plots and the results table on known inputs, the project's own LU.b and
wide-metal spacing measurement (`tools/layout_rules.py`) on layouts made by the tests, and the
generated netlists against their scripts. `bash .ci/run` is the whole of CI: it installs, builds, runs
the layout rules on both drawn blocks, `signoff run` on every configuration in `signoff/`,
prints `signoff/pending` and runs `make test`.

Longer runs stay outside CI as make targets, with their results (misses too) in
`doc/design_review.rst`: `make -j4 dr-runs` (supply order, slow VDDA ramps at every corner, a
1 ms ramp, an early release, the start-up without rshunt), `make mismatch-corners` (mismatch at
slow_cold and fast_hot), `make crossings` (the short benches at a crossing of the ranges),
`make clock-stop` (the clock paused in the middle of the search) and `make plots` (the
datasheet's curves, after `make signoff` for the mismatch histograms). `make flow` runs the logic's flow
alone.

## Sign-off

The project needs the `signoff` command (`signoff help`), the project's tested sign-off tool;
the project writes no check of its own in its place. Its configurations are
`signoff/bandgap.toml` (the whole reference, every row of the specification; it includes the
locked `signoff/bandgap.limits.toml`), and `signoff/bg_core.toml` and `signoff/bg_ota.toml`
(the drawn blocks: DRC, LVS, extraction and one row each, with their locked limits).
Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending` with its reason.

## Files

`ip/` circuits (one leaf a file; `bg_analog` and `bg` wire them; `ip/gen_core.py` and
`ip/gen_ota.py` type out the two regular ones) · `rtl/` calibration logic · `model/` the
Python model of V_REF · `flow/` the logic's OpenROAD flow script and constraints · `layout/` Magic
Tcl scripts of the drawn blocks · `benches/` decks, the tc command bench and the crossing
configuration, the model and logic command benches · `tools/` layout-rule measurement, plots,
results table ·
`tests/` pytest, `tests/logic/` the logic's testbench and reset test,
`tests/cases/`, `tests/faults/` (planted faults) · `signoff/` configurations and open items ·
`doc/` datasheet, design review table (`design_review.rst`), design failures, plots.
