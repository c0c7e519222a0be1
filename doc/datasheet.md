# rudder-bandgap datasheet (first cut, schematic)

Self-calibrating bandgap voltage reference for a low-power radio SoC on IHP SG13G2
(ihp-sg13g2 0.3.0). Every figure below names the run that made it and comes from the
**schematic** (transistor netlists with junction areas and estimated wire loads; nothing is
drawn or extracted yet). Runs are `signoff sim signoff/bandgap.toml BENCH --corner C`, or the
whole `signoff run signoff/bandgap.toml` where the README says so.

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
8 : 64 : 8 npn13G2 units, R3/R2 = 60 : 8 rhigh units. The error amplifier (PMOS-input 5T, weak
inversion) holds v1 = v2 through Mx and the diode P0, which set the mirror's gate vg. The
start-up block lifts vn until the mirror carries about a third of its running current, then
lets go; ok (VDDD) rises once it has let go and V_REF is above ~0.5 V.

### Calibration sequence (bg_cal, 1 MHz)

1. rst_n low: cal = pre = cmp_clk = 0, trim = 100000, done = flag = 0; the core starts alone.
2. rst_n's release passes two flops; the logic waits for ok (two flops), then 16 clocks.
3. cal = 1: SO and SR open (vn holds on Cc, vr holds the closed-loop output level on Cr), SA
   opens and SB shorts the amplifier's inputs at v1. Two clocks.
4. Six steps, MSB first, two clocks each: the trial bit is set and pre presets the output to vr
   for half a clock; the output then integrates the residual for one clock (1 µs); cmp_clk
   rises and the StrongARM compares the output against vr; at the next rising edge the bit is
   kept if q = 0 and cleared if q = 1.
5. cal = 0: the loop closes with the new code. 16 clocks later done = 1 and the logic gates its
   own clock; flag marks an end code.
6. A new rst_n low restarts from mid-code: V_REF moves by up to the trim's reach (about ±100 mV
   at V_REF for ±13 mV input-referred) until done rises again, about 53 µs after the release.

Timeline at tt (powerup, tt): done 52.5 µs after rst_n's release, V_REF within 1 mV of its
final value by then.
The integration time is 1 µs, not the 1.5 µs of the plan's first outline: the logic presets for
the first half of a step's first clock and decides half a clock before the step ends.

## Figures at the three corners (schematic)

From the last whole `signoff run signoff/bandgap.toml` (2026-12-25) unless the run column
names another; `startup` from `signoff sim ... startup` after its currents were averaged.

| Figure | tt | slow_cold | fast_hot | Limit | Run |
|---|---|---|---|---|---|
| V_REF after calibration | 1.0211 V | 1.0205 V | 1.0223 V | 1.00-1.30 V | powerup |
| Trim code found | 32 | 31 | 32 | | powerup |
| Residual offset, nominal / worst of 20 samples (tt) | 30.5 / 456.5 µV | 384 µV | 42.7 µV | ≤ 1000 µV | powerup |
| Ready time from release at 1.71 V | 50.5 µs | 50.5 µs | 50.5 µs | ≤ 100 µs | powerup |
| VDDA current after calibration | 4.51 µA | 2.71 µA | 8.22 µA | ≤ 8 µA at tt only | powerup |
| TC, box -20..85 C, after a DC trim search | 10.1 ppm/C | 3.3 ppm/C | 5.1 ppm/C | ≤ 80 (30 stretch at tt) | tc |
| PSRR at 10 kHz | 51.5 dB | 47.5 dB | 54.1 dB | ≥ 30 dB | psrr |
| Phase margin, 2 pF load | 79.7° | 83.0° | 78.3° | ≥ 55° | loop |
| OTA gain at the running point | 53.4 dB | 54.1 dB | 52.3 dB | DR-3 asks 60 dB (open) | loop (an earlier run) |
| Trim reach +/- (input-referred) | +13.2/-12.9 mV | +11.5/-10.8 mV | +16.1/-15.2 mV | ≥ ±8 mV | trim |
| Start-up current, settled | 55.5 nA | 43.6 nA | 72.2 nA | < 100 nA | startup |
| Output noise at 1 kHz (.noise estimate) | 1.69 µV/√Hz | 1.67 µV/√Hz | 1.70 µV/√Hz | 1.5 (stretch) | noise |

![V_REF against temperature at the three corners](plots/vref_tc.png)

The curve: `make plots` (the tc bench at each corner, code held after its DC trim search).

The noise is an estimate from .noise with the loop closed: ngspice has no periodic noise
analysis and its devices are silent in transient. The trim law is a copy of the core's PTAT
current in this first cut, so the trim voltage grows with temperature (DR-4, open).

## Area (estimate, not drawn)

Sum of device areas from the netlists, before routing and spacing: Cc 1600 µm² (40×40 µm
MIM), Cr 1296 µm², the 2 pF load is the user's; 120 npn13G2 units (80 active, 40 dummies),
68 rhigh units of 2×10 µm (1360 µm²), the OTA pair 2×80 µm². A drawn area will be reported with
the layout; it is not built yet.
