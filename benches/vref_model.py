#!/usr/bin/env python3
"""model: the Python model of V_REF against the transistors' V_REF over -20 to 85 C."""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "ip")]
import gen_core  # noqa: E402
import measure  # noqa: E402
import tc  # noqa: E402
from model.fit import fit_junction, fit_mirror, fit_resistor  # noqa: E402
from model.vref import Core, worst_difference  # noqa: E402

TEMPS = "-20 85 5"
CURRENTS = "0.4u 2.4u 0.4u"
MIRROR_UNITS = 2                # P1..P3, two units each in ip/gen_core.py

# Block runs at the corner, with the core's unit counts: Q1 and Q2 at equal currents, the R2 and
# R3 strings, and P0 with P2 and P3. The strings' low ends are held where e2 and e3 sit (0.55 and
# 0.6 V), and P2's and P3's drains at v2 and V_REF, so each device sees its own bias.
BLOCKS = """* model: block runs of the core's HBTs and rhigh strings
.include "{header}"
i1 0 m1 1u
vm1 m1 b1 0
{q1}
f2 0 b2 vm1 1
{q2}
f3 0 a2 vm1 1
{r2}
vl2 l2 0 0.55
f4 0 a3 vm1 1
{r3}
vl3 l3 0 0.6
vp vp 0 {{vdd}}
f5 pg 0 vm1 {p0_share}
{p0}
{p2}
vd2 d2 0 0.6
{p3}
vd3 d3 0 1.02
.control
dc temp {temps} i1 {currents}
wrdata {out} i(vm1) v(b1) v(b2) v(a2,l2) v(a3,l3) i(vd2) i(vd3)
.endc
.end
"""


def hbt_lines(name, count, node):
    return "\n".join(f"x{name}_{k} {node} {node} 0 0 npn13G2 {gen_core.HBT}" for k in range(count))


def pmos_lines(name, count, drain):
    size = f"w={gen_core.PW} l={gen_core.PL} ng=1 {gen_core.junctions(gen_core.um(gen_core.PW))}"
    return "\n".join(f"x{name}_{k} {drain} pg vp vp sg13_hv_pmos {size}" for k in range(count))


def string_lines(name, count, top, bottom):
    nodes = [top] + [f"{name}_{k}" for k in range(1, count)] + [bottom]
    return "\n".join(f"x{name}_{k} {nodes[k]} {nodes[k + 1]} 0 rhigh w={gen_core.R_W} l={gen_core.R_L}"
                     for k in range(count))


def run(deck, folder, name):
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=1200)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or tc.FAILED.search(text):
        sys.exit(f"model: ngspice failed on {deck.name} (exit {done.returncode}); see {folder / (name + '.log')}")
    return done.stdout


def read_blocks(path):
    """Columns temperature, current, V_BE1, V_BE2, R2, R3, G3 of the block runs' wrdata file."""
    rows = np.array(measure.read_wrdata(path, columns=14))
    temps, current = rows[:, 0], rows[:, 1]
    if np.any(current <= 0) or np.any(rows[:, 11] <= 0):
        raise ValueError(f"{path}: a block current is not positive")
    return temps, current, rows[:, 3], rows[:, 5], rows[:, 7] / current, rows[:, 9] / current, rows[:, 13] / rows[:, 11]


def reference_deck(header, netlist, sweep):
    """tc's deck with the residual and the last decision's offsets echoed, and v1, v2 saved."""
    sources = "\n".join(f"vs{k} s{k} 0 {{b{k}*vddd}}\nr{k} s{k} t{k} 1k" for k in range(5, -1, -1))
    search = tc.search_lines() + "\n" + "\n".join([
        "let res = v(xana.xa.v2) - v(xana.xa.v1)", 'echo "vos_res_v = $&res"',
        'echo "last_dc_v = $dc"', 'echo "last_dm_v = $dm"'])
    deck = tc.DECK.format(header=header, netlist=netlist, root=ROOT, sources=sources, search=search, sweep=sweep)
    old = "wrdata {} v(vref) @n.xana.xa.xsu.xmpu.nsg13_hv_pmos[ids]".format(sweep)
    if old not in deck:
        raise ValueError("the tc bench's deck has changed: its sweep line is not found")
    deck = deck.replace("save all @n.xana.xa.xsu.xmpu.nsg13_hv_pmos[ids]", "save vref xana.xa.v1 xana.xa.v2")
    return deck.replace(old, f"wrdata {sweep} v(vref) v(xana.xa.v2,xana.xa.v1)")


def main():
    header, netlist, folder, temp = tc.signoff_run("model")

    # block runs
    blocks = folder / "model_blocks.txt"
    blocks.unlink(missing_ok=True)
    deck = folder / "model_blocks.sp"
    deck.write_text(BLOCKS.format(
        header=header, temps=TEMPS, currents=CURRENTS, out=blocks,
        q1=hbt_lines("q1", gen_core.N_Q1, "b1"), q2=hbt_lines("q2", gen_core.N_Q2, "b2"),
        r2=string_lines("r2", gen_core.N_R2, "a2", "l2"), r3=string_lines("r3", gen_core.N_R3, "a3", "l3"),
        p0=pmos_lines("p0", gen_core.N_P0, "pg"), p2=pmos_lines("p2", MIRROR_UNITS, "d2"), p3=pmos_lines("p3", MIRROR_UNITS, "d3"),
        p0_share=gen_core.N_P0 / MIRROR_UNITS))
    run(deck, folder, "model_blocks")

    # fits
    try:
        temps, current, vbe1, vbe2, r2, r3, g3 = read_blocks(blocks)
        q1, rms1 = fit_junction(current, temps, vbe1)
        q2, rms2 = fit_junction(current, temps, vbe2)
        near = current[np.argmin(np.abs(current - 1e-6))]
        middle = np.isclose(current, near, rtol=0.01)
        res2, worst2 = fit_resistor(temps[middle], r2[middle])
        res3, worst3 = fit_resistor(temps[middle], r3[middle])
        mirror, worst_g3 = fit_mirror(current, temps, g3)
    except ValueError as error:
        sys.exit(f"model: {error}")

    # The whole reference as the tc bench runs it: the residual v2 - v1 at the corner's
    # temperature is the model's V_OS,res, and the last decision's two offsets give the LSB.
    sweep = folder / "model_sweep.txt"
    sweep.unlink(missing_ok=True)
    deck = folder / "model_reference.sp"
    deck.write_text(reference_deck(header, netlist, sweep))
    found = measure.values(run(deck, folder, "model_reference"))
    try:
        bits = [int(found[f"b{k}"]) for k in range(5, -1, -1)]
        code = measure.code_of_bits(bits)
        vos = found["vos_res_v"]
        lsb = abs(found["last_dc_v"] - found["last_dm_v"])
        rows = np.array(measure.read_wrdata(sweep, columns=4))
    except (KeyError, ValueError) as error:
        sys.exit(f"model: {error}; see {folder / 'model_reference.log'}")
    t_ref, v_ref, vos_t = rows[:, 0], rows[:, 1], rows[:, 3]
    if abs(t_ref[0] + 20) > 0.01 or abs(t_ref[-1] - 85) > 0.01:
        sys.exit(f"model: the sweep ran from {t_ref[0]} to {t_ref[-1]} C, not -20 to 85 C")

    # prediction
    core = Core(q1=q1, q2=q2, q3=q1, r2=res2, r3=res3, g3=mirror, vos=vos)
    try:
        v_model = core.vref(t_ref)
        gap, worst = worst_difference(v_model, v_ref)
    except ValueError as error:
        sys.exit(f"model: {error}")

    print(f"vref_err_uv = {gap * 1e6:.1f}")
    print(f"vref_err_at_c = {t_ref[worst]:g}")
    print(f"vref_model_v = {core.vref(temp)[0]:.6f}")
    print(f"vref_spice_v = {np.interp(temp, t_ref, v_ref):.6f}")
    print(f"tc_model_ppm = {measure.box_tc_ppm(t_ref, v_model):.3f}")
    print(f"tc_spice_ppm = {measure.box_tc_ppm(t_ref, v_ref):.3f}")
    print(f"trim_code = {code}")
    print(f"vos_res_uv = {abs(vos) * 1e6:.2f}")
    print(f"vos_drift_uv = {np.ptp(vos_t) * 1e6:.2f}")
    print(f"lsb_uv = {lsb * 1e6:.2f}")
    print(f"vref_half_lsb_uv = {mirror.g0 * res3.r0 / res2.r0 * lsb / 2 * 1e6:.1f}")
    print(f"i_branch_ua = {core.branch_current(temp) * 1e6:.4f}")
    for name, junction, rms in (("q1", q1, rms1), ("q2", q2, rms2)):
        print(f"{name}_is0_a = {np.exp(junction.log_is0):.4e}")
        print(f"{name}_n = {junction.n:.5f}")
        print(f"{name}_eg_v = {junction.eg:.5f}")
        print(f"{name}_xti = {junction.xti:.4f}")
        print(f"{name}_ise0_a = {np.exp(junction.log_ise0):.4e}")
        print(f"{name}_n_e = {junction.n_e:.5f}")
        print(f"{name}_eg_e_v = {junction.eg_e:.5f}")
        print(f"{name}_fit_rms_uv = {rms * 1e6:.2f}")
    for name, resistor, worst in (("r2", res2, worst2), ("r3", res3, worst3)):
        print(f"{name}_kohm = {resistor.r0 / 1e3:.4f}")
        print(f"{name}_tc1_ppm = {resistor.tc1 * 1e6:.2f}")
        print(f"{name}_tc2_ppm = {resistor.tc2 * 1e6:.4f}")
        print(f"{name}_fit_err_ppm = {worst * 1e6:.2f}")
    print(f"r_ratio = {res3.r0 / res2.r0:.5f}")
    print(f"g3 = {mirror.g0:.6f}")
    print(f"g3_tc1_ppm = {mirror.tc1 * 1e6:.3f}")
    print(f"g3_k_ppm = {mirror.k * 1e6:.2f}")
    print(f"g3_fit_err_ppm = {worst_g3 * 1e6:.2f}")


if __name__ == "__main__":
    main()
