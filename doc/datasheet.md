# rudder-bandgap datasheet

rudder-bandgap is a self-calibrating bandgap voltage reference for a low-power radio SoC on IHP
SG13G2 (ihp-sg13g2 0.3.0). It gives a V_REF of about 1.08 V from a 1.71 to 1.89 V supply over
-20 to 85 C into a 2 pF reference-buffer input. At power-up its error amplifier trims its own
offset with a 6-bit successive-approximation search, then the loop closes and the logic stops
its clock. Once calibrated it draws 4.66 µA at 1.8 V and 27 C. The code is held on the VDDA
side, so the SoC may switch the 1.2 V logic rail (VDDD) off in sleep and wake the reference
without a new search.

Every figure on this sheet comes from one run unless it names another: `bash .ci/run` on a
clean clone of commit 67af087 (2026-12-26), whose `signoff run signoff/bandgap.toml` we call the
whole run. It simulates bg_core and bg_ota from their drawn layouts (capacitance extracted) and
bg_trimref, bg_calswitch, bg_comparator, bg_startup and bg_levelshift as schematics with
junction areas and estimated wire loads. Figures of the Python model say so. Runs outside CI
are make targets or `signoff sim signoff/bandgap.toml BENCH --corner C`, named where used.

## Pins

| Pin | Dir | Level | Function |
|---|---|---|---|
| vdda | supply | 1.71-1.89 V | analog supply |
| vddd | supply | 1.08-1.32 V | logic supply (calibration logic, level-shifter inputs, q, ok); may be off in sleep |
| vssa | ground | 0 | |
| vref | out | ~1.08 V | reference output, for a 2 pF reference-buffer input |
| clk | in | VDDD | 1 MHz calibration clock |
| rst_n | in | VDDD | power-on release; low resets the logic; released, it calibrates or wakes |
| keep | in | VDDD | 1: on release, keep a valid code held on the VDDA side (wake); 0: calibrate |
| done | out | VDDD | calibration finished (or code kept by a wake), clock gated off |
| flag | out | VDDD | the code ended at 000000 or 111111: offset beyond the trim's reach |

## Operation

Core: V_REF = I3·R3 + k·V_BE3 with I3·R3 = (R3/R2)·ΔV_BE, ΔV_BE = n_F·(kT/q)·ln(64/8) across
R2, Q1 : Q2 : Q3 = 8 : 64 : 8 npn13G2 units and R3/R2 = 64 : 8 rhigh units. Q3 is a V_BE
multiplier: Ra (8 units) from its collector to its base and Rb (128 units) from its base to
ground give k = 1 + Ra/Rb = 1.0625, which lifts V_REF from the junction's 1.02 V to about
1.08 V, the middle of the 1.2 V class window with room for the spread of the core. Ra and Rb
are narrow 0.5 × 10 µm rhigh units, because their ratio moves V_REF by only about 0.06 of its
own error; Rb takes about 0.16 µA of P3's 1 µA (from the model's fitted Rb). The error amplifier (PMOS-input 5T in weak
inversion) holds v1 = v2 through Mx and the diode P0, which set the mirror's gate vg; Cc
(8.2 pF on vn) sets the loop's dominant pole and holds the core's bias while the loop is open.
The trim DAC's unit current is a copy of V_REF/R_D with R_D of the same rhigh as R2
(bg_trimref), so the trim voltage I_D·n·R2/ln 8 hardly moves with temperature.

The start-up block fires by default: its load is a PMOS whose gate is V_REF, fully on while the
core is off. It lifts vn until a copy of the mirror's current pulls its node down, which
happens with a margin of at least 10 over the load once V_REF is up (release_margin). ok
(VDDD) rises once the start-up has let go, P3 is saturated and the loop regulates. P3's check
is a quarter of a P3 unit with its gate on vg and its source and well on V_REF: it conducts
against a 0.6 nA sink only as V_REF - vg nears the PMOS threshold, that is as P3 nears the
edge of saturation, and trips at a V_SD of P3 of 0.32 V (slow_cold) to 0.40 V (fast_hot), where
P3's current is still within 0.01 % of saturated (DC block decks of the check, schematic,
outside CI). The loop regulates when the amplifier's
output sits within about 60 mV of its diode node, which a short supply pulls it away from (or
starves). ok rests low while either supply is missing.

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
5. One clock after the last decision cal = 0 and the loop closes with the new code; the code
   no longer changes on the clock edge where cal falls. 16 clocks later done = 1 and the logic
   gates its own clock; flag marks an end code.
6. If ok falls before done, the search is abandoned and starts again from mid-code once ok is
   back. A new rst_n low with keep = 0 restarts from mid-code: V_REF moves by up to the trim's
   reach (about ±85 mV at V_REF for ±10 mV input-referred) until done rises again, about 60 µs
   later.

### The code on the VDDA side

The trim code lives in twelve bg_levelshift cells on VDDA, each a level shifter with a full
latch behind it. The six trim latches follow the logic while cal = 1 or while no valid code
is held, and hold otherwise. Beside them, valid is cleared as cal rises and set only when done
rises with cal low, so an interrupted search never vouches for its code, and an end-code bit
takes flag at the same moment. The start-up block's supervisor gives two more signals on
VDDA. por is high while the core is starting; it presets the code to 100000 (the logic's reset
code, at which the first search was sized) and clears valid and the end-code bit. vlost is high
while VDDD is missing (a detector of 1.4 nA at tt and 2.7 nA at fast_hot in bg_analog sleep
decks outside CI); it forces cal, pre, cmp_clk and done low
on the VDDA side, so the loop stays closed without the logic. valid and the end-code bit go
back to the logic through VDDA-to-VDDD shifters.

| Mode | VDDA | VDDD | clk | rst_n, keep | State |
|---|---|---|---|---|---|
| Calibrate | on | on | 1 MHz | released, keep = 0 (or no valid code) | search, then done |
| Run | on | on | stopped | high | done, code held |
| Sleep | on | off | off | low (with VDDD) | code held on VDDA, cal forced low |
| Wake | on | on | 1 MHz until done | released, keep = 1, valid code held | done without a search |

### Sleep and wake

```
VDDD     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________ sleep ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
rst_n    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_________________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾
keep     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
clk      _|‾|_|‾|_ stop _____________________________________________|‾|_|‾|_|‾|_|‾|_
done     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___________________________________________________|‾‾‾‾‾‾
valid    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   (VDDA side)
vlost    ________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________________
code     ===================== held on VDDA ======================================
                                                           release  ≤ 5 clocks
```

To sleep, the SoC stops the clock, pulls rst_n low and may then switch VDDD off. The code,
valid and the end-code bit stay in their latches on VDDA, the detector forces the controls low,
and the reference runs on as before: the VDDA current in sleep is the run current (sleep_current
row). To wake, the SoC brings VDDD back with rst_n low, then releases rst_n with keep = 1. The
logic synchronises ok, keep and valid and, with all three high, raises done on the fifth clock
edge after the release without a search, with flag taken from the end-code bit, and gates its
clock again. cal never rises, so the latches never open and V_REF does not move (wake rows).
The logic's own code register stays at 100000 after a wake, because the VDDA latches hold the
code.

If VDDD is lost during a search, vlost forces cal low and the loop closes on the partial code;
valid stays 0, so the next release calibrates as at power-up, whatever keep is (vddd_cut rows).
A release with keep = 0 always calibrates; cal's rise clears valid first.

## Results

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

The typical column is the tt corner (1.8 V, 27 C). The five-corner column spans tt, slow_cold
(ss, 1.71 V, -20 C), fast_hot (ff, 1.89 V, 85 C), slow_cold_high (ss, 1.89 V, -20 C) and
fast_hot_low (ff, 1.71 V, 85 C, high-resistance rhigh against high-Is HBTs); the ready time is
taken at 1.71 V at each of them. The mismatch column gives the range over the fixed-seed samples
(20 at tt; 20 at slow_cold_high for the start-up rows, whose two ramps give two values a sample;
20 at slow_cold for ok_rises; 20 at tt and 20 at fast_hot_low for the tc bench's V_REF rows,
the latter from the search alone)
and, in parentheses, the number of values. The sleep rows run at fast_hot, tt and slow_cold, the
mid-search loss at tt. signoff calls a row "on the schematic" while any leaf
is simulated from its schematic; bg_core and bg_ota are extracted in every row. The one miss,
vg's pole against the loop's crossover, stands in `signoff/pending` after three recorded
attempts; the loop's phase margin itself is met at every corner.

### Details at the five corners

| Figure | tt | slow_cold | fast_hot | slow_cold_high | fast_hot_low | Bench |
|---|---|---|---|---|---|---|
| V_REF after calibration, final (V) | 1.08280 | 1.08417 | 1.08520 | 1.08426 | 1.06817 | powerup |
| Trim code found | 32 | 32 | 32 | 32 | 32 | powerup |
| Residual offset, no mismatch (µV) | 15.4 | 15.8 | 19.9 | 14.4 | 16.8 | powerup |
| Ready time at 1.71 V, from the release (µs) | 70.5 | 80.5 | 65.5 | 74.5 | 69.5 | powerup |
| VDDA current after calibration (µA) | 4.66 | 2.84 | 8.44 | 2.84 | 5.09 | powerup |
| vr's walk over the calibration (mV) | 8.3 | 6.4 | 12.3 | 6.4 | 10.1 | powerup |
| vn's step as the loop closes (mV) | 0.98 | 0.45 | 1.31 | 0.81 | 1.17 | powerup |
| Loop crossover (kHz) | 65 | 47 | 88 | 48 | 71 | loop |
| Trim LSB, input-referred (mV) | 0.402 | 0.393 | 0.428 | 0.390 | 0.377 | trim |
| PSRR at 100 Hz (dB) | 63.3 | 63.9 | 61.2 | 68.3 | 58.2 | psrr |
| PSRR at 1 MHz (dB) | 25.4 | 28.6 | 23.6 | 26.3 | 24.3 | psrr |
| Output noise at 100 Hz, .noise estimate (µV/√Hz) | 2.48 | 2.39 | 2.61 | 2.38 | 2.72 | noise |
| Start-up: V_REF within 1 % after a 1 µs / 200 µs ramp (µs) | 21 / 172 | 26 / 198 | 16 / 149 | 25 / 180 | 21 / 155 | startup |

The supply current exceeds 8 µA only at fast_hot (8.44 µA), where the specification sets no
limit; it is judged at tt. In sleep (VDDD off, clock stopped) the VDDA current equals the run
current: at tt it is the sleep_current row, and the same bench gave 2.84 µA at slow_cold and
8.44 µA at fast_hot. The detector draws 0.4 nA at tt while VDDD is off.

Outside CI, `signoff sim signoff/bandgap.toml tc --corner fast_hot_low --samples 20` on commit
97836d0's circuits gave V_REF 1.0391 to 1.0827 V at the calibration temperature and a TC of
5.4 to 106.8 ppm/C: one sample is over 80 ppm/C there, which no row judges (listed in
`signoff/pending`). The older `make mismatch-corners` records (commit 839116b) were taken on the
core before the V_BE multiplier and have not been run again.

## Curves

![V_REF against temperature at the five corners, transistors and model](plots/vref_tc.png)

V_REF against temperature with the code held after the tc bench's DC trim search (solid) and
the model's prediction from its block runs (dashed), at the five corners.

![PSRR against frequency](plots/psrr.png)

![Output noise density against frequency](plots/noise.png)

PSRR from VDDA and the output noise density of V_REF at the five corners. The noise is an
estimate from .noise with the loop closed: ngspice has no periodic noise analysis and its
devices are silent in transient.

![Power-up and calibration at tt](plots/powerup_tt.png)

One power-up at tt and 1.8 V: V_REF, the trim code, cal (VDDA side) and done against time. The blip of cal at 4 µs is the VDDA-side latch at a VDDA of about 0.7 V, before por holds it low (listed in `signoff/pending`).

![TC and residual offset over the mismatch samples](plots/mismatch_tt.png)

The temperature coefficient and the residual offset over the 20 mismatch samples at tt of the
whole run.

These curves come from the runs of `make plots` (`signoff sim` of tc, model, psrr and noise at
the five corners and powerup at tt) on commit 97836d0's circuits, bg_core and bg_ota extracted;
the histograms read the whole run's values.

## Model

The Python model (`model/`) predicts V_REF from the core equation,
V_REF = V_BE3 + k3·(R3/R2)·(ΔV_BE + V_OS,res). Every parameter comes from block runs of the
IP's own cells at the corner, with bg_core and bg_ota extracted. bg_core with its mirror off
gives the three diode strings; with its ports held at their running levels it gives the
mirror's current ratios. bg_ota with its trim reference gives the untrimmed offset, each bit's
weight and the half-LSB unit. The model then runs the SAR search itself and keeps the residual
at the code it finds. In the whole run it found code 32 at the five corners, as the
transistors did; its agreement with their V_REF from -20 to 85 C, its noise against their
.noise and its ΔV_BE over kT/q ln 8 are the model rows of the results table.

## Logic

The logic's own testbench (`logic` bench, Verilator and Icarus) runs 315 calibrations and 45
wakes with 35,435 checks in Icarus against a model of the amplifier, DAC and comparator and of
the VDDA side (the latches, valid, the end-code bit, por and the detector). It covers both modes,
keep = 1 with no valid code, ok falling during a search and during a wake, VDDD lost at 23
points of a search followed by a wake, and keep changing at nine times around the release.
In the logic bench of commit c5ff397 (`signoff sim signoff/bandgap.toml logic`) it counted no
failure, and the planted LSB fault gave 305 failures in each simulator. Its reset test in
Icarus clocks a whole search and a wake after reset and found no unknown output on any clock
edge. Routed by the kit's OpenROAD flow (`flow` bench), bg_cal has 198.6 ns of setup slack at
the slow corner and 0.11 ns of hold slack at the fast corner, both with a 5 % derate, on a die
of 153.3 × 153.3 µm, with no routing, antenna or DRC violation outside the whole-block density
rules, which belong to the chip.

## Area

| Block | Area (µm²) | Source |
|---|---|---|
| bg_core | 21,328 (175.3 × 122 µm) | drawn (`signoff run signoff/bg_core.toml`, bg_core.area_um2) |
| bg_ota | 8,872 (107 × 83 µm) | drawn (`signoff run signoff/bg_ota.toml`, bg_ota.area_um2) |
| bg_trimref | ~24,000 | estimate: R_D's 57 rhigh units of 2 × 200 µm with spacing, 0.5 pF MIM, 14 MOS |
| bg_calswitch | ~1,800 | estimate: Cr 36 × 36 µm MIM, follower 48/0.7 µm pair and two 9/12 µm tail devices |
| bg_comparator, bg_startup, 12 × bg_levelshift | ~2,000 | estimate from device areas, twice for routing |
| bg_cal (routed logic) | 23,489 (153.3 × 153.3 µm) | `flow` bench, die_area_um2 |
| Whole | ~81,500 | sum, before top-level routing; the 2 pF load is the user's |

## Integration

- Supply order is free. With VDDD absent, vlost holds cal, pre, cmp_clk and done low on the
  VDDA side, so the loop stays closed; por presets the code to 100000 while the core starts.
  ok stays low until the core has let go of its start-up, P3 is saturated and the loop
  regulates, and with VDDA absent ok is held low on the VDDD side.
- Release rst_n at any time; the logic waits for ok before it searches.
- V_REF is valid once done is high (the ready time in the results table). Before that it
  overshoots as the start-up lets go (1.60 V at tt in an earlier power-up curve, about 1.75 V
  at slow_cold_high in scratch runs of the startup bench), so a buffer on V_REF must tolerate
  up to VDDA until done.
- Keep the clock running until done. A clock stopped during the search leaves cal = 1: vn and
  vr hold on their capacitors and V_REF drifts slowly. With the clock paused for 200 µs after
  45 cycles at tt, V_REF moved by about -0.1 mV and the search then ended at code 32 as
  without the pause (`make clock-stop` on commit 8d57165's circuits, before this revision).
- VDDD may be switched off once done is high: stop the clock and pull rst_n low first, keep
  rst_n low until VDDD is back, then release it with keep = 1 to wake without a search. If
  VDDD goes during a search, the next release calibrates.
- To recalibrate (for example after a large temperature change), release rst_n with keep = 0.
  The search starts again from mid-code, so V_REF moves by up to the trim's reach (about
  ±85 mV at V_REF for ±10 mV input-referred) until done rises again, about 60 µs later.
- A dip of VDDA that restarts the core (por) presets the code and clears valid on the VDDA
  side, but the logic, with its clock stopped, keeps done high: after a VDDA brown-out, pulse
  rst_n with keep = 0.
- Load V_REF with a gate only (2 pF): any DC current from V_REF adds to R3's branch.
- A part whose offset lies beyond the trim's reach ends the search at code 0 or 63 with
  flag = 1.
