# rudder-bandgap

A self-calibrating bandgap voltage reference for a low-power radio SoC on IHP SG13G2: a 1.2 V
class V_REF (about 1.02 V) held within 80 ppm/C at every corner, from 1.71 to 1.89 V over
-20 to 85 C, driving a 2 pF reference-buffer input. Its error amplifier trims its own offset at
power-up with a 6-bit successive-approximation search, and it draws about 4.5 µA once
calibrated. Every block is transistors; the core (bg_core) and the error amplifier with its
trim DAC (bg_ota) are drawn, DRC and LVS clean, and simulated extracted. The model, the
logic's own bench and flow, and the datasheet's model curves are still open (`signoff/pending`).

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
             zero, lets go with a tenfold margin; ok (VDDD) = released and VDDA - V_REF in range
 bg_levelshift x9: trim[5:0], cal, pre, cmp_clk from VDDD to VDDA; rest low without VDDD
VDDD ─ bg_cal (SystemVerilog SAR, run in ngspice by d_cosim and Verilator) ◀─ q, ok
       clk 1 MHz, rst_n ─▶ trim[5:0] cal pre cmp_clk, done, flag; restarts if ok falls
```

## Results

Last whole sign-off run: `signoff run signoff/bandgap.toml` inside `bash .ci/run` on a clean clone with an empty HOME, 2026-12-25, this tree: verdict **SIGNOFF OPEN** (every failing item is in `signoff/pending`), 733 s for the sign-off and 742 s for the whole of CI on 8 cores. Every figure comes from the **schematic** (transistor netlists with junction areas and estimated wire loads; nothing is drawn yet). Corners: tt (1.8 V, 27 C), slow_cold (ss, 1.71 V, -20 C, res/cap/hbt wcs), fast_hot (ff, 1.89 V, 85 C, bcs); 20 fixed-seed mismatch samples at tt for the residual offset. "Not measured" rows have no bench yet (the model, the logic's bench and flow); the decide row misses once at slow_cold and is open.

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| Powers up, calibrates and holds V_REF in the 1.2 V class window, typical corner | at least 1, at most 1.3 V | 1.0211 V | tt |  | met on the schematic |
| Powers up, calibrates and holds V_REF in the 1.2 V class window | at least 1, at most 1.3 V | 1.0205 V | slow_cold | 1.0205 to 1.0223 | met on the schematic |
| Temperature coefficient of V_REF, box method, -20 to 85 C, after calibration | at most 80 ppm/C | 10.125 ppm/C | tt | 3.318 to 10.125 | met on the schematic |
| Input-referred residual offset of the error amplifier after calibration, every mismatch sample | at most 1000 uV | 456.5 uV | tt sample 15 | 12.2 to 456.5 | met on the schematic |
| Calibration done and V_REF within 1 mV of its final value, from power-on release at 1.71 V | at most 100 us | 50.504 us | slow_cold vdd=1.71 |  | met on the schematic |
| PSRR from VDDA to V_REF at 10 kHz, 2 pF load | at least 30 dB | 47.452 dB | slow_cold | 47.452 to 54.085 | met on the schematic |
| Phase margin of the reference loop with the 2 pF load | at least 55 deg | 78.252 deg | fast_hot | 78.252 to 82.955 | met on the schematic |
| VDDA current after calibration, clock stopped, 1.8 V and 27 C | at most 8 uA | 4.5107 uA | tt |  | met on the schematic |
| The core starts from zero on fast and slow supply ramps, V_REF reaching the 1.2 V class window | at least 1, at most 1.3 V | 1.0211 V | tt | 1.0211 to 1.0234 | met on the schematic |
| Current drawn by the start-up circuit once the core has settled | at most 100 nA | 72.183 nA | fast_hot | 43.634 to 72.183 | met on the schematic |
| Trim DAC reach below zero, input-referred, magnitude | at least 8 mV | 10.792 mV | slow_cold | 10.792 to 15.212 | met on the schematic |
| Trim DAC reach above zero, input-referred | at least 8 mV | 11.485 mV | slow_cold | 11.485 to 16.07 | met on the schematic |
| Largest difference of the model's V_REF against the transistors' over -20 to 85 C | at most 1000 uV | — | — |  | not measured |
| Temperature coefficient of V_REF at the typical corner, after calibration | at most 30 ppm/C | 10.125 ppm/C | tt |  | met on the schematic (stretch) |
| Output noise density of V_REF at 1 kHz, estimated from .noise | at most 1.5 uV/rtHz | 1.7023 uV/rtHz | fast_hot | 1.6715 to 1.7023 | missed on the schematic (stretch) |
| Self-checking bench of the calibration logic around the model of the analog side: failed checks | at most 0  | — | — |  | not measured |
| Outputs of the calibration logic that are unknown after reset, in Icarus | at most 0  | — | — |  | not measured |
| Worst setup slack of the routed logic at the slow corner, 5% derate | at least 0 ns | — | — |  | not measured |
| Worst hold slack of the routed logic at the fast corner, 5% derate | at least 0 ns | — | — |  | not measured |
| Routing and DRC violations of the routed logic | at most 0  | — | — |  | not measured |
| Wrong decisions of the comparator after the output is preset from either rail, +-0.3 mV input residual (DR-2) | at most 0  | 1 | slow_cold | 0 to 1 | missed on the schematic |
| Tail node above the OTA output at the running point, closed loop (DR-3) | at least 0.15 V | 0.61911 V | fast_hot | 0.61911 to 0.73924 | met on the schematic |
| Calibrates, with V_REF in the 1.2 V class window, when VDDA ramps over 200 us after the logic's release (DR-7) | at least 1, at most 1.3 V | 1.0742 V | tt |  | met on the schematic |

## Two commands

On a fresh machine of this kind (Debian 13 with the kit under $PDK_ROOT, ngspice, Verilator,
Magic, KLayout and `signoff` on PATH), from the repository's root:

```
make          # builds the logic's co-simulation library and the drawn blocks from source, then the
              # main job: a power-up with calibration at typical, printing V_REF, the code and the ready time
make test     # installs pytest, numpy, scipy and klayout with pip, then the project's tests
```

`make test` runs pytest: the benches' measurements, the project's own LU.b and wide-metal
spacing measurement (`tools/layout_rules.py`) on layouts made by the tests, and the generated
netlists against their scripts. `bash .ci/run` is the whole of CI: it installs, builds, runs
the layout rules on both drawn blocks, `signoff run` on every configuration in `signoff/`,
prints `signoff/pending` and runs `make test`.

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
`ip/gen_ota.py` type out the two regular ones) · `rtl/` calibration logic · `layout/` Magic
Tcl scripts of the drawn blocks · `benches/` decks, the tc command bench and the crossing
configuration · `tools/` layout-rule measurement, plots · `tests/` pytest,
`tests/cases/`, `tests/faults/` (planted faults) · `signoff/` configurations and open items ·
`doc/` datasheet, design review table (`design_review.rst`), design failures, plots.
