# rudder-bandgap datasheet

Self-calibrating bandgap voltage reference for a low-power radio SoC on IHP SG13G2
(ihp-sg13g2 0.3.0). At power-up its error amplifier trims its own offset with a 6-bit
successive-approximation search, then the loop closes and the logic stops its clock. Every
figure below names the run that made it and says where it comes from: **extracted** means
that bg_core and bg_ota are simulated from their drawn layouts (capacitance extracted) with the
other leaves as schematics; **schematic** means transistor netlists with junction areas and
estimated wire loads. Runs are `signoff sim signoff/bandgap.toml BENCH --corner C`, or the
whole `signoff run signoff/bandgap.toml` where this sheet says so. The Python model of V_REF
(`model/`) is fitted at each corner from block runs of the core's HBTs, rhigh strings and
mirror; in the whole run on commit 889616a it stayed within 69 to 124 µV of the extracted
transistors' V_REF over -20 to 85 C at the five corners (limit 1000 µV). **model** marks its
figures.

## Pins

| Pin | Dir | Level | Function |
|---|---|---|---|
| vdda | supply | 1.71-1.89 V | analog supply |
| vddd | supply | 1.08-1.32 V | logic supply (calibration logic, level-shifter inputs, q, ok) |
| vssa | ground | 0 | |
| vref | out | ~1.02 V | reference output, for a 2 pF reference-buffer input |
| clk | in | VDDD | 1 MHz calibration clock |
| rst_n | in | VDDD | power-on release; low resets and, when released, recalibrates |
| done | out | VDDD | calibration finished, clock gated off |
| flag | out | VDDD | the code ended at 000000 or 111111: offset beyond the trim's reach |

## Operation

Core: V_REF = V_BE3 + (R3/R2)·ΔV_BE with ΔV_BE = n_F·(kT/q)·ln(64/8) across R2, Q1 : Q2 : Q3 =
8 : 64 : 8 npn13G2 units, R3/R2 = 60 : 8 rhigh units. The error amplifier (PMOS-input 5T in
weak inversion) holds v1 = v2 through Mx and the diode P0, which set the mirror's gate vg; Cc
(8.2 pF on vn) sets the loop's dominant pole and holds the core's bias while the loop is open.
The trim DAC's unit current is a copy of V_REF/R_D with R_D of the same rhigh as R2
(bg_trimref), so the trim voltage I_D·n·R2/ln 8 hardly moves with temperature.

The start-up block fires by default: its load is a PMOS whose gate is V_REF, fully on while the
core is off. It lifts vn until a copy of the mirror's current pulls its node down, which
happens with a margin of 14 to 456 (release_margin, startup bench) over the load once V_REF is
up. ok (VDDD) rises once the start-up has let go, VDDA - V_REF is large enough for the
amplifier and the mirror, and the loop regulates: the amplifier's output sits within about
50 mV of its diode node, which a short supply pulls it away from (or starves). It rests low
while either supply is missing.

### Calibration sequence (bg_cal, 1 MHz)

```
clk      _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_ ...
rst_n    __|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
ok       ______|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
cal      ______________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|______
pre      ________________|‾‾|_____|‾‾|_____ ... ______    (1 clock each step)
cmp_clk  _____________________|‾|______|‾| ... ______    (last half of each step)
done     ______________________________________|‾‾‾‾‾
          reset  wait 16   2   6 steps x 3 clocks   16
```

1. rst_n low: cal = pre = cmp_clk = 0, trim = 100000, done = flag = 0; the core starts alone.
2. rst_n's release passes two flops; the logic waits for ok (two flops), then 16 clocks.
3. cal = 1: SO and SR open (vn holds on Cc, vr holds the closed-loop output level on Cr), SA
   opens and SB shorts the amplifier's inputs at v1; one extra DAC unit sinks from the output
   (half an LSB), so the search rounds to the nearest code. Two clocks.
4. Six steps, MSB first, three clocks each: the trial bit is set and pre presets the output to
   a follower of vr for one clock; the output then integrates the residual for 1.5 µs; cmp_clk
   rises and the StrongARM compares the output against vr; at the step's end the bit is kept
   if q = 0 and cleared if q = 1.
5. cal = 0: the loop closes with the new code. 16 clocks later done = 1 and the logic gates its
   own clock; flag marks an end code.
6. If ok falls before done, the search is abandoned and starts again from mid-code once ok is
   back. A new rst_n low restarts from mid-code: V_REF moves by up to the trim's reach (about
   ±80 mV at V_REF for ±10 mV input-referred) until done rises again, about 60 µs later.

The logic's own testbench (`logic` bench, Verilator and Icarus) runs 259 calibrations with
8,635 checks against a model of the amplifier, DAC and comparator, and found no failure; its
reset test leaves no output unknown. Routed by the kit's OpenROAD flow (`flow` bench,
`make flow`), bg_cal has 190 cells on about 146 × 146 µm, 198.8 ns of setup slack at the slow
corner and 0.11 ns of hold slack at the fast corner, both with a 5 % derate, and no routing,
antenna or DRC violation outside the whole-block density rules, which belong to the chip.

## Model against transistors

| Corner | tt | slow_cold | fast_hot | slow_cold_high | fast_hot_low |
|---|---|---|---|---|---|
| Largest model error over -20..85 C (µV), at 85 C | 104.8 | 124.0 | 69.0 | 113.9 | 80.8 |

The model takes V_OS,res from the transistors at the corner's temperature; it has no noise
part yet (`signoff/pending`, model).

## Figures at the five corners

From the whole `signoff run signoff/bandgap.toml` inside `bash .ci/run` on a clean clone of
commit e31d842 (2026-12-25), **extracted** (bg_core and bg_ota from their layouts, the other
leaves as schematics). The ready time comes from the runs at 1.71 V; the others from the
corner's own supply. Over 20 fixed-seed mismatch samples at tt (same run): residual offset 1.9
to 245 µV (limit 1000), V_REF 1.0036 to 1.0364 V, TC 2.7 to 70.5 ppm/C (limit 80; nine
samples above the plan's aim of 40). Over 20 samples at slow_cold_high the core started on
both ramps with V_REF 1.0016 to 1.0534 V and a release margin of 13.2 or more. The preset
follower's three rows come from `follower` at each corner on commit 7b316cf (bg_core and bg_ota
extracted, bg_calswitch as schematic), after its tail was raised to 1.5 times its current.

Line regulation (same run, final V_REF at the found code, code 32 in each): 0.15 mV from 1.89
to 1.71 V at fast_hot (0.8 mV/V), 0.07 mV at slow_cold (1.89 to 1.71 V, from slow_cold_high
and its 1.71 V point), 0.05 mV at tt (1.8 to 1.71 V); PSRR at 100 Hz 61.5 to 71.0 dB.

Outside CI (`make mismatch-corners` on commit 839116b, extracted): powerup with 10 samples at
fast_hot: residual 4.2 to 161 µV, V_REF 1.0025 to 1.0337 V; at slow_cold: residual 13 to
319 µV, V_REF 1.0076 to 1.0319 V over nine samples, the tenth's transient stopped ('timestep
too small', an open item). tc with 20 samples: 3.7 to 62.7 ppm/C at slow_cold, 1.6 to
66.4 ppm/C at fast_hot, where one sample's V_REF is 0.99997 V, 33 µV under the 1.2 V class
window's floor (an open item).

| Figure | tt | slow_cold | fast_hot | slow_cold_high | fast_hot_low | Limit | Run |
|---|---|---|---|---|---|---|---|
| V_REF after calibration (V) | 1.0215 | 1.0237 | 1.0229 | 1.0238 | 1.0067 | 1.00-1.30 | powerup |
| Trim code found | 32 | 32 | 32 | 32 | 32 |  | powerup |
| Residual offset, nominal (µV) | 13.6 | 12.3 | 17.7 | 11.6 | 14.3 | ≤ 300 (project), ≤ 1000 | powerup |
| VDDA current after calibration (µA) | 4.65 | 2.84 | 8.44 | 2.84 | 5.09 | ≤ 8 at tt only | powerup |
| vr's walk over the calibration (mV) | 4.3 | 3.0 | 6.7 | 3.3 | 5.3 |  | powerup |
| vn's step as the loop closes (mV) | 0.73 | 0.39 | 1.10 | 0.59 | 0.90 |  | powerup |
| TC, box -20..85 C, after a DC trim search (ppm/C) | 7.5 | 1.0 | 2.6 | 0.7 | 49.2 | ≤ 80 (30 stretch at tt) | tc |
| PSRR at 10 kHz (dB) | 52.9 | 58.8 | 54.4 | 48.9 | 51.7 | ≥ 30 | psrr |
| Phase margin, 2 pF load (deg) | 67.7 | 71.0 | 65.3 | 70.2 | 64.0 | ≥ 55 | loop |
| Loop crossover (kHz) | 66 | 48 | 90 | 48 | 73 |  | loop |
| vg's pole over the crossover | 3.41 | 3.96 | 3.03 | 3.93 | 2.88 | ≥ 4 (project, open) | loop |
| OTA gain at the running point (dB) | 61.9 | 63.1 | 60.2 | 63.2 | 60.4 | ≥ 60 (project) | loop |
| Trim reach above zero (mV) | 10.9 | 10.4 | 11.9 | 10.3 | 10.5 | ≥ 8 | trim |
| Trim reach below zero (mV) | 13.9 | 15.0 | 13.9 | 14.8 | 12.2 | ≥ 8 | trim |
| Trim LSB, input-referred (mV) | 0.377 | 0.369 | 0.401 | 0.366 | 0.353 |  | trim |
| V_REF step drift -20..85 C (µV/LSB) | 40.9 | 26.4 | 66.8 | 28.2 | 5.2 | ≤ 100 (project) | trim |
| Start-up current, settled (nA) | 33.2 | 20.6 | 60.4 | 22.3 | 35.1 | < 100 | startup |
| Start-up release margin | 29.6 | 456 | 14.0 | 18.7 | 25.2 | ≥ 10 (project) | startup |
| Trim reference loop phase margin (deg) | 66.7 | 69.7 | 63.5 | 69.7 | 63.2 | ≥ 55 (project) | trimref_loop |
| Preset follower, \|vf − vr\| at a preset's end (µV) | 36 | 142 | 40 | 147 | 33 | ≤ 200 (project) | follower |
| Preset follower, out within 1 mV after pre rises (ns) | 289 | 397 | 202 | 322 | 276 | ≤ 500 (project) | follower |
| Preset follower, tail V_SD (V) | 0.31 | 0.17 | 0.46 | 0.29 | 0.40 | ≥ 0.15 (project) | follower |
| Output noise at 1 kHz, .noise estimate (µV/√Hz) | 0.91 | 0.94 | 0.89 | 0.93 | 1.02 | ≤ 1.5 (stretch) | noise |

![V_REF against temperature at the five corners](plots/vref_tc.png)

The curves are the tc bench at each corner (code held after its DC trim search), drawn by
`make plots` on the circuits of commit 839116b, extracted; their TCs equal the whole run's. The noise is an estimate from .noise with the loop closed: ngspice has
no periodic noise analysis and its devices are silent in transient.

## Area

| Block | Area | Source |
|---|---|---|
| bg_core | 18,118 µm² (164 × 110 µm) | drawn, `signoff run signoff/bg_core.toml` (bg_core.area_um2) |
| bg_ota | 8,872 µm² (107 × 83 µm) | drawn, `signoff run signoff/bg_ota.toml` (bg_ota.area_um2) |
| bg_trimref | ~24,000 µm² | estimate: R_D's 57 rhigh units of 2 × 200 µm with spacing, 0.5 pF MIM, 14 MOS |
| bg_calswitch | ~1,500 µm² | estimate: Cr 36 × 36 µm MIM, follower 48/0.7 µm pair and two 9/12 µm tail devices |
| bg_comparator, bg_startup, 9 × bg_levelshift | ~1,500 µm² | estimate from device areas, twice for routing |
| Whole (estimate) | ~54,000 µm² | sum, before top-level routing; the 2 pF load is the user's |

## Integration

- Supply order is free: with VDDD absent the level shifters rest low, so the loop stays closed,
  and ok stays low until VDDA is in range; with VDDA absent ok is held low in the VDDD domain.
- Release rst_n at any time; the logic waits for ok, and ok rises only once the reference loop
  regulates (the error amplifier's output at its diode node, VDDA - V_REF in range). On 1 ms
  VDDA ramps with rst_n released at 12 µs the search started at VDDA 1.52 V (tt), 1.67 V
  (slow_cold) and 1.33 V (fast_hot_low) and ended at code 32 with 11.8 to 13.7 µV left, as at
  full supply (`signoff sim … powerup_1ms_vdda`, schematic leaves with bg_core and bg_ota
  extracted). Keep the clock running until done.
- A clock stopped during the search leaves cal = 1 and vn drifting on Cc until the clock
  returns or rst_n is pulsed (no guard is built).
- To recalibrate (for example after a large temperature change), pulse rst_n: V_REF is not
  valid until done rises again.
- Load V_REF with a gate only (2 pF): any DC current from V_REF adds to R3's branch.
- A part whose offset lies beyond the trim's reach ends the search at code 0 or 63 with
  flag = 1. At code 0 a part without offset sits at 0.918 V (tt), 0.911 V (slow_cold) and
  0.916 V (fast_hot_low), below the 1.2 V class window, on both the 1 us and the 200 us VDDA
  ramps (scratch copy of the startup deck with the code held at 000000, schematic leaves); it
  did not fall to the 0.71 V operating point that a DC search once found there.
