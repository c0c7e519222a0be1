#!/usr/bin/env python3
"""tc: temperature coefficient of V_REF after calibration, box method, -20 to 85 C.

Run by signoff as a command bench, once for each corner and sample. It writes one ngspice
deck in $SIGNOFF_DIR from $SIGNOFF_HEADER (models, corner, seed) and $SIGNOFF_NETLIST (the
leaves), with bg_analog, 2 pF on V_REF and the controls through 1 kOhm. The deck:
  1. finds the code by a DC search at the corner's temperature, as the SAR does: MSB first,
     each trial bit set, with the loop closed; the bit is cleared when the amplifier's
     input-referred offset at the trial code less half an LSB is positive (v1 - v2 < 0: with
     its inputs shorted, the output would rise, the comparator's q = 1);
  2. holds that code and sweeps the temperature from -20 to 85 C in 5 C steps.
Prints tc_ppm (box method over the sweep), vref_v (at the corner's temperature),
trim_code, and i_vn_max_na: the largest current that the start-up's Mpu drives into vn over
the sweep (DR-13: it must never fire from the running state). Exits non-zero when ngspice fails or an output is missing.
With SIGNOFF_SWEEP = 0 (a row's at = {sweep = 0}) the deck stops after the search and prints
corner_temp_c, trim_code and vref_v alone.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SWEEPS_START = "save all @n.xana.xa.xsu.xmpu.nsg13_hv_pmos[ids]\n"
FAILED = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector")

DECK = """* tc: DC trim search and temperature sweep
.include "{header}"
.include "{netlist}"
.include "{root}/ip/bg_analog.spice"
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
{sources}
rloc cal 0 1k
rlop pre 0 1k
rlok clk 0 1k
rlod done 0 1k
rlof flag 0 1k
xana vdda vddd 0 vref t5 t4 t3 t2 t1 t0 cal pre clk done flag q ok valid endc bg_analog
cq q 0 10f
cok ok 0 10f
cva valid 0 10f
cen endc 0 10f
xcl vref 0 cap_cmim w=36.5u l=36.5u
.include "{root}/benches/nodeset_xana.inc"
* every op goes through gmin stepping (DR-38): no first direct iteration, the same figures at
* tt in 28 % less CPU
.option noopiter
* the digital supply as a number for the control block (the search sets the code with it)
.csparam vdddc={{vddd}}
.control
{search}
echo "vref_at_corner_v = $vfinal"
save all @n.xana.xa.xsu.xmpu.nsg13_hv_pmos[ids]
* from {start} C down to -20 C, then up to 85 C
dc temp {start} -20 -5
wrdata {sweep}.down v(vref) @n.xana.xa.xsu.xmpu.nsg13_hv_pmos[ids]
dc temp {start} 85 5
wrdata {sweep}.up v(vref) @n.xana.xa.xsu.xmpu.nsg13_hv_pmos[ids]
.endc
.end
"""


def search_lines():
    """The SAR's six decisions as ngspice control lines, MSB first.

    During calibration the half-LSB unit makes the DAC read as code c - 1/2, so a trial code c
    is judged by the mean of the closed-loop offsets at c and at c - 1 (bit k cleared, the
    bits below it set); the bit is cleared when that mean of v1 - v2 is negative.
    The bits are set by altering the DC sources of the code (vs5..vs0) between operating points,
    without a reset: each op starts from scratch all the same (ngspice's dynamic gmin stepping,
    about 900 iterations here), and a reset would parse the whole deck again (about 2 s of the
    6 s an op costs).
    """
    def bit(k, on):
        return f"alter @vs{k}[dc] = {'vdddc' if on else 0}"
    lines = []
    for k in range(5, -1, -1):
        lines += [bit(k, 1), "op", "let d = v(xana.xa.v1) - v(xana.xa.v2)", 'set dc = "$&d"']
        lines += ["let vt = v(vref)", 'set vrc = "$&vt"']
        lines += [bit(k, 0)] + [bit(j, 1) for j in range(k)]
        lines += ["op", "let d = v(xana.xa.v1) - v(xana.xa.v2)", 'set dm = "$&d"']
        lines += ["let vt = v(vref)", 'set vrm = "$&vt"']
        lines += [bit(j, 0) for j in range(k)] + [bit(k, 1)]
        lines += ["let dh = (($dc) + ($dm))/2", "let dhu = dh*1e6", f"echo \"step_b{k}_d_uv = $&dhu\"",
                  "if dh lt 0", f"  {bit(k, 0)}", f"  echo \"b{k} = 0\"", "else", f"  echo \"b{k} = 1\"", "end"]
    # the final code is the last step's c (bit 0 kept) or c - 1 (cleared), both simulated
    lines += ["if dh lt 0", '  set vfinal = "$vrm"', "else", '  set vfinal = "$vrc"', "end"]
    return "\n".join(lines)


def sweep_start(temp):
    """The point of the 5 C grid from -20 to 85 C nearest a temperature."""
    return min(85, max(-20, -20 + 5 * round((temp + 20) / 5)))


def up_only(deck, sweep):
    """The deck with its sweep up from -20 C alone: from there the sweep down is one point."""
    down = f"dc temp -20 -20 -5\nwrdata {sweep}.down v(vref) @n.xana.xa.xsu.xmpu.nsg13_hv_pmos[ids]\n"
    if down not in deck:
        raise ValueError("the tc deck has no sweep down from -20 C to leave out")
    return deck.replace(down, "")


def search_only(deck):
    """The deck without its temperature sweeps: the search and V_REF at the corner's temperature."""
    head, sep, _ = deck.partition(SWEEPS_START)
    if not sep:
        raise ValueError("the tc deck has no sweep lines to leave out")
    return head + ".endc\n.end\n"


def sweep_wanted(env):
    """SIGNOFF_SWEEP, from a row's at = {sweep = 0}: 1 (the default) sweeps, 0 stops after the search."""
    value = env.get("SIGNOFF_SWEEP", "1")
    try:
        number = float(value)
    except ValueError:
        raise ValueError(f"SIGNOFF_SWEEP is {value!r}, not 0 or 1") from None
    if number not in (0, 1):
        raise ValueError(f"SIGNOFF_SWEEP is {value!r}, not 0 or 1")
    return number == 1


def signoff_run(bench):
    """The header, netlist, run folder and temperature that signoff gives a command bench."""
    env = os.environ
    try:
        return (Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_DIR"]),
                float(env["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as error:
        sys.exit(f"{bench}: needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_TEMP ({error})")


def main():
    header, netlist, folder, temp = signoff_run("tc")
    try:
        sweeping = sweep_wanted(os.environ)
    except ValueError as error:
        sys.exit(f"tc: {error}")
    sweep = folder / "tc_sweep.txt"
    sweep.unlink(missing_ok=True)
    sources = "\n".join(f"vs{k} s{k} 0 {{b{k}*vddd}}\nr{k} s{k} t{k} 1k" for k in range(5, -1, -1))
    deck = folder / "tc.sp"
    for part in ("down", "up"):
        Path(f"{sweep}.{part}").unlink(missing_ok=True)
    # From -20 C: one of 20 mismatch samples at fast_hot_low failed its first operating point
    # when the sweep started at the search's 85 C (Design failures).
    text = up_only(DECK.format(header=header, netlist=netlist, root=ROOT, sources=sources, search=search_lines(),
                               sweep=sweep, start=-20), sweep)
    deck.write_text(text if sweeping else search_only(text))
    # The header sets the corner's temperature; the search runs there, the sweeps cover -20..85 C.
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=1200)
    (folder / "tc.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILED.search(done.stdout + done.stderr):
        sys.exit(f"tc: ngspice failed (exit {done.returncode}); see {folder / 'tc.log'}")
    found = measure.values(done.stdout)
    try:
        bits = [int(found[f"b{k}"]) for k in range(5, -1, -1)]
        code = measure.code_of_bits(bits)
        vref_corner = found["vref_at_corner_v"]
    except (KeyError, ValueError) as error:
        sys.exit(f"tc: {error}; see {folder / 'tc.log'}")
    print(f"corner_temp_c = {temp:g}")
    print(f"trim_code = {code}")
    print(f"vref_v = {vref_corner:.6f}")
    if not sweeping:
        return
    try:
        rows = measure.read_wrdata(f"{sweep}.up", columns=4)
        measure.write_rows(rows, sweep)
        tc = measure.box_tc_ppm([row[0] for row in rows], [row[1] for row in rows])
        i_vn = max(abs(row[3]) for row in rows)
    except (KeyError, ValueError) as error:
        sys.exit(f"tc: {error}; see {folder / 'tc.log'}")
    if abs(rows[0][0] + 20) > 0.01 or abs(rows[-1][0] - 85) > 0.01:
        sys.exit(f"tc: the sweep ran from {rows[0][0]} to {rows[-1][0]} C, not -20 to 85 C")
    print(f"vref_min_v = {min(row[1] for row in rows):.6f}")
    print(f"vref_max_v = {max(row[1] for row in rows):.6f}")
    print(f"tc_ppm = {tc:.3f}")
    print(f"i_vn_max_na = {i_vn * 1e9:.4g}")


if __name__ == "__main__":
    main()
