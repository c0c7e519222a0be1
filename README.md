# rudder-bandgap

A self-calibrating bandgap voltage reference for a low-power radio SoC on IHP SG13G2: a 1.2 V
class V_REF (about 1.02 V) held within 80 ppm/C at every corner, from 1.71 to 1.89 V over
-20 to 85 C, driving a 2 pF reference-buffer input. Its error amplifier trims its own offset at
power-up with a 6-bit successive-approximation search, and it draws about 4.5 µA once
calibrated. This is the first cut: every block is transistors (schematic), calibrating at
every corner; the model, the logic's own bench and flow, and the layout are still open
(`signoff/pending`).

## Block diagram

```
VDDA ─┬──────────┬──────────┬──────────┐
      P0(diode)  P1         P2         P3          bg_core: npn13G2 8 : 64 : 8 units,
      │ vg ──────┴──────────┴──────────┘           R2 (8 rhigh units), R3 (60 units), Cc
      Mx ◀─ vn   │ v1       │ v2       │ vref ──▶ VREF (2 pF)
      │     Cc   Q1 x8      R2         R3
      │          │          Q2 x64     Q3 x8
VSSA ─┴──────────┴──────────┴──────────┘
 v1 ─ inp ─┐  SA: v2 to inn (cal = 0)   SB: inp to inn (cal = 1)
 v2 ─ inn ─┴▶ bg_ota (5T, PMOS pair, tail and 6-bit DAC from vg) ─ out
              out ─ SO ─▶ vn (cal = 0)     out ─ SP ─▶ vr on Cr (pre)   vn ─ SR ─▶ vr (cal = 0)
 bg_comparator (StrongARM): out against vr, clocked by cmp_clk ─▶ q (VDDD)
 bg_startup: lifts vn until the mirror carries ~1/3 of its current; ok (VDDD) = released and V_REF up
 bg_levelshift x9: trim[5:0], cal, pre, cmp_clk from VDDD to VDDA; rest low without VDDD
VDDD ─ bg_cal (SystemVerilog SAR, run in ngspice by d_cosim and Verilator) ◀─ q, ok
       clk 1 MHz, rst_n ─▶ trim[5:0] cal pre cmp_clk, done, flag
```

## Results

RESULTS_TABLE

## Two commands

On a fresh machine of this kind (Debian 13 with the kit under $PDK_ROOT, ngspice, Verilator
and `signoff` on PATH), from the repository's root:

```
make          # builds the logic's co-simulation library from source and runs the main job:
              # a power-up with calibration at typical, printing V_REF, the trim code and the ready time
bash .ci/run  # installs what the tests use, builds, runs the whole sign-off and the tests (make test)
```

`make test` alone runs the project's own tests (pytest: the benches' measurements; the
generated netlists against their scripts).

## Sign-off

The project needs the `signoff` command (`signoff help`), the project's tested sign-off tool;
the project writes no check of its own in its place. Its configuration is
`signoff/bandgap.toml`, which includes the locked limits `signoff/bandgap.limits.toml`.
Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending` with its reason.

## Files

`ip/` circuits (one leaf a file; `bg_analog` and `bg` wire them) · `rtl/` calibration logic ·
`benches/` decks and the tc command bench · `tools/` netlist generators · `tests/` pytest,
`tests/cases/` · `signoff/` configuration and open items · `docs/` datasheet, design review
table, design failures.
