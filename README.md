# rudder-bandgap

A self-calibrating bandgap voltage reference for a low-power radio SoC on IHP SG13G2: a 1.2 V
class V_REF (about 1.02 V) held within 80 ppm/C at every corner, from 1.71 to 1.89 V over
-20 to 85 C, driving a 2 pF reference-buffer input. Its error amplifier trims its own offset at
power-up with a 6-bit successive-approximation search, and it draws about 4.6 µA once
calibrated. Every block is transistors; the core (bg_core) and the error amplifier with its
trim DAC (bg_ota) are drawn, DRC and LVS clean, and simulated extracted. A Python model of
V_REF over temperature (`model/`) is fitted at each corner from block runs and held to the
transistors by a row; the calibration logic has its own self-checking testbench, a reset test
and a routed layout from the kit's OpenROAD flow. What is still open is listed in
`signoff/pending`.

## Block diagram

```
VDDA ─┬──────────┬──────────┬──────────┐
      P0(diode)  P1 x2      P2 x2      P3 x2       bg_core (drawn): npn13G2 8 : 64 : 8 units in a
      │ vg ──────┴──────────┴──────────┘           9x9 common centroid with a dummy ring, R2 8 and
      Mx ◀─ vn   │ v1       │ v2       │ vref ──▶ VREF (2 pF)   R3 60 rhigh units, Cc 8.2 pF
      │     Cc   Q1 x8      R2         R3
      │          │          Q2 x64     Q3 x8
VSSA ─┴──────────┴──────────┴──────────┘
 v1 ─ inp ─┐  SA: v2 to inn (cal = 0)   SB: inp to inn (cal = 1)
 v2 ─ inn ─┴▶ bg_ota (drawn: 5T, PMOS pair in weak inversion, tail from vg, 6-bit DAC,
              half-LSB unit on out while cal = 1) ─ out
 bg_trimref: the DAC's unit current, idac ∝ V_REF / R_D (rhigh), so the trim voltage is flat
 bg_calswitch: out ─ SO ─▶ vn (cal = 0)   vn ─ SR ─▶ vr on Cr (cal = 0)
               out ─ SP ─▶ vf, a follower of vr that runs while cal = 1 (preset before each decision)
 bg_comparator (StrongARM): out against vr, clocked by cmp_clk ─▶ q (VDDD)
 bg_startup: load with its gate on V_REF against a copy of the mirror's current: fires from
             zero, lets go with a tenfold margin; ok (VDDD) = released, VDDA - V_REF in range
             and the loop in regulation (the OTA's out at its diode node d1)
 bg_levelshift x9: trim[5:0], cal, pre, cmp_clk from VDDD to VDDA; rest low without VDDD
VDDD ─ bg_cal (SystemVerilog SAR, run in ngspice by d_cosim and Verilator) ◀─ q, ok
       clk 1 MHz, rst_n ─▶ trim[5:0] cal pre cmp_clk, done, flag; restarts if ok falls
```

## Results

Last whole sign-off: `bash .ci/run` on a clean clone of commit 2b6ec31 with an empty HOME on 8
cores, 2026-12-26. It took 2237 s in all, 2168 s of it `signoff run signoff/bandgap.toml`
(2275 s on commit 889616a, with the same figures).
Against CI's 30-minute aim this is an open item (DR-27, listed in `signoff/pending`). The
figures below are those of this run; the three planted faults were each caught.

Verdicts:
- `signoff/bandgap.toml`: **SIGNOFF OPEN**. Every failing item is in `signoff/pending`.
- `signoff/bg_core.toml`: **SIGNOFF PASS**.
- `signoff/bg_ota.toml`: **SIGNOFF PASS**.

Where the figures come from:
- bg_core and bg_ota are simulated from their drawn layouts (**extracted**, capacitance only). bg_trimref, bg_calswitch, bg_comparator, bg_startup and bg_levelshift are **schematic**, with junction areas and estimated wire loads.
- The residual_offset, function_mismatch and tc_mismatch rows run 20 fixed-seed mismatch samples at tt; the start-up mismatch rows run 20 at slow_cold_high.
- The model_agreement row compares the Python model (fitted at each corner from block runs) with the extracted-core transistors; the logic rows come from Verilator and Icarus, the flow rows from the routed bg_cal (OpenROAD, slow and fast Liberty corners, 5 % derate).

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| Powers up, calibrates and holds V_REF in the 1.2 V class window, typical corner | at least 1 V, at most 1.3 V | 1.02154 V | tt |  | met |
| Powers up, calibrates and holds V_REF in the 1.2 V class window | at least 1 V, at most 1.3 V | 1.00671 V | fast_hot_low | 1.0067 to 1.0238 | met |
| Temperature coefficient of V_REF, box method, -20 to 85 C, after calibration | at most 80 ppm/C | 49.219 ppm/C | fast_hot_low | 0.661 to 49.219 | met |
| Input-referred residual offset of the error amplifier after calibration, every mismatch sample | at most 1000 uV | 244.8 uV | tt sample 9 | 1.9 to 244.8 | met |
| Calibration done and V_REF within 1 mV of its final value, from power-on release at 1.71 V | at most 100 us | 71.5036 us | slow_cold vdd=1.71 | 59.504 to 71.504 | met |
| PSRR from VDDA to V_REF at 10 kHz, 2 pF load | at least 30 dB | 48.90275 dB | slow_cold_high | 48.903 to 58.823 | met |
| Phase margin of the reference loop with the 2 pF load | at least 55 deg | 63.9827 deg | fast_hot_low | 63.983 to 71 | met |
| VDDA current after calibration, clock stopped, 1.8 V and 27 C | at most 8 uA | 4.65127 uA | tt |  | met |
| The core starts from zero on fast and slow supply ramps, V_REF reaching the 1.2 V class window | at least 1 V, at most 1.3 V | 1.00671 V | fast_hot_low | 1.0067 to 1.0239 | met |
| Current drawn by the start-up circuit once the core has settled | at most 100 nA | 60.3998 nA | fast_hot | 20.609 to 60.4 | met |
| Trim DAC reach below zero, input-referred, magnitude | at least 8 mV | 12.2332 mV | fast_hot_low | 12.233 to 15.037 | met |
| Trim DAC reach above zero, input-referred | at least 8 mV | 10.3034 mV | slow_cold_high | 10.303 to 11.912 | met |
| Largest difference of the model's V_REF against the transistors' over -20 to 85 C | at most 1000 uV | 124 uV | slow_cold | 69 to 124 | met |
| Self-checking bench of the calibration logic around the model of the analog side: failed checks | at most 0 | 0 | tt |  | met |
| Outputs of the calibration logic that are unknown after reset, in Icarus | at most 0 | 0 | tt |  | met |
| Worst setup slack of the routed logic at the slow corner, 5% derate | at least 0 ns | 198.756 ns | tt |  | met |
| Worst hold slack of the routed logic at the fast corner, 5% derate | at least 0 ns | 0.113 ns | tt |  | met |
| Routing and DRC violations of the routed logic | at most 0 | 0 | tt |  | met |
| Wrong decisions of the comparator after the output is preset from either rail, +-0.1 mV input residual (DR-2, DR-21, DR-25) | at most 0 | 0 | tt | 0 to 0 | met |
| Tail node above the OTA output at the running point, closed loop (DR-3) | at least 0.15 V | 0.541951 V | fast_hot_low | 0.54195 to 0.75934 | met |
| Calibrates, with V_REF in the 1.2 V class window, when VDDA ramps over 200 us after the logic's release (DR-7) | at least 1 V, at most 1.3 V | 1.02155 V | tt |  | met |
| Input-referred residual offset after calibration when VDDA ramps over 200 us after the logic's release (DR-19) | at most 1000 uV | 13.3 uV | tt |  | met |
| Input-referred residual offset after calibration when rst_n is released at 1 us, before VDDA rises (DR-14) | at most 1000 uV | 12 uV | slow_cold |  | met |
| V_REF in the 1.2 V class window after calibration when rst_n is released at 1 us, before VDDA rises (DR-14) | at least 1 V, at most 1.3 V | 1.02372 V | slow_cold |  | met |
| Input-referred residual offset after calibration without mismatch: at most half the largest LSB (0.2 mV, fast_hot) plus 0.1 mV (DR-16) | at most 300 uV | 17.7 uV | fast_hot | 11.6 to 17.7 | met |
| V_REF after power-up and calibration in the 1.2 V class window, every mismatch sample (DR-15) | at least 1 V, at most 1.3 V | 1.00356 V | tt sample 7 | 1.0036 to 1.0364 | met |
| Temperature coefficient of V_REF, box method, -20 to 85 C, after calibration, every mismatch sample (DR-20) | at most 80 ppm/C | 70.491 ppm/C | tt sample 6 | 2.673 to 70.491 | met |
| V_REF at the calibration temperature in the tc bench, every mismatch sample (DR-15, DR-20) | at least 1 V, at most 1.3 V | 1.00309 V | tt sample 6 | 1.0031 to 1.0417 | met |
| Largest current that the start-up drives into vn over -20 to 85 C from the running state (DR-13) | at most 1 nA | 0.0002283 nA | fast_hot | 4.319e-05 to 0.0002283 | met |
| Start-up release margin: the pull-down's reach over the always-on load's current at the running point, both ramps (DR-24) | at least 10 | 13.737 | fast_hot | 13.737 to 451.27 | met |
| The core starts from zero on both ramps with V_REF in the 1.2 V class window, every mismatch sample, at the slow, cold, high-supply crossing (DR-13) | at least 1 V, at most 1.3 V | 1.00156 V | slow_cold_high sample 1 | 1.0016 to 1.0534 | met |
| Start-up release margin, every mismatch sample, at the slow, cold, high-supply crossing (DR-13, DR-24) | at least 10 | 13.1874 | slow_cold_high sample 1 | 13.187 to 27.85 | met |
| Change of V_REF's step per trim code between -20 and 85 C (DR-4, DR-28) | at most 100 uV | 66.8429 uV | fast_hot | 5.2029 to 66.843 | met |
| Change of the trim DAC's input-referred span between -20 and 85 C, share of its span at 27 C (DR-4, DR-28) | at most 3 % | 2.20503 % | fast_hot | 0.27247 to 2.205 | met |
| Pole of the mirror gate vg over the loop's unity-gain frequency (DR-26) | at least 4 | 2.88024 | fast_hot_low | 2.8802 to 3.9601 | missed (listed) |
| Open-loop gain of the error amplifier at the running point, closed loop (DR-3) | at least 60 dB | 60.15544 dB | fast_hot | 60.155 to 63.173 | met |

Drawn blocks (`signoff run signoff/bg_core.toml` and `signoff/bg_ota.toml` in the same CI run, three corners, extracted):

| Block | DRC | LVS | Area | Row on the block alone |
|---|---|---|---|---|
| bg_core | 0 errors | match | 18,118 µm² | ΔV_BE / (kT/q ln 8) at equal branch currents: 1.015 to 1.033 (0.97 to 1.05) |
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
make test     # installs pytest, numpy, scipy and klayout with pip, then the project's tests
```

`make test` runs pytest: the benches' measurements, the model's equations and fits, the logic
bench's and the flow's report parsing, the project's own LU.b and wide-metal
spacing measurement (`tools/layout_rules.py`) on layouts made by the tests, and the generated
netlists against their scripts. `bash .ci/run` is the whole of CI: it installs, builds, runs
the layout rules on both drawn blocks, `signoff run` on every configuration in `signoff/`,
prints `signoff/pending` and runs `make test`.

Longer runs stay outside CI as make targets, with their results (misses too) in
`doc/design_review.rst`: `make -j4 dr-runs` (supply order, slow VDDA ramps at every corner, a
1 ms ramp, an early release, the start-up without rshunt), `make mismatch-corners` (mismatch at
slow_cold and fast_hot), `make crossings` (the short benches at a crossing of the ranges) and
`make plots` (the datasheet's curves). `make flow` runs the logic's flow alone.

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
configuration, the model and logic command benches · `tools/` layout-rule measurement, plots ·
`tests/` pytest, `tests/logic/` the logic's testbench and reset test,
`tests/cases/`, `tests/faults/` (planted faults) · `signoff/` configurations and open items ·
`doc/` datasheet, design review table (`design_review.rst`), design failures, plots.
