#!/usr/bin/env python3
"""model: the Python model of V_REF, fitted from block runs of the IP's cells, against the transistors."""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import measure  # noqa: E402
import tc  # noqa: E402
from model.fit import fit_junction, fit_mirror, fit_multiplier, fit_string  # noqa: E402
from model.noise import Noise, integrated, spectrum_at  # noqa: E402
from model.vref import BITS, MID, Core, Trim, string_current, worst_difference  # noqa: E402

TEMPS = np.arange(-20.0, 86.0, 5.0)
BLOCK_TEMPS = np.arange(-20.0, 86.0, 35.0)      # mirror and amplifier: one sweep a temperature, each from scratch
STRING_CURRENTS = (0.3e-6, 2.4e-6, 0.3e-6)
MIRROR_CURRENTS = (0.3e-6, 2.4e-6, 0.3e-6)
NOISE_BAND = (10.0, 100e3)

# The block runs tighten reltol to 1e-6: at the sign-off's 1e-4 the amplifier's servo stopped
# with v(inn) - v(inp) up to 26 uV off, which the core multiplies by 8.

# every block deck: the sign-off's header and cells, the supply
HEAD = """.include "{header}"
.include "{netlist}"
.option reltol=1e-6
vdda vdda 0 {{vdd}}
"""

# the core's mirror off: vg at VDDA, Mx off
MIRROR_OFF = """vvg vg 0 {{vdd}}
vvn vn 0 0
"""

# The core with its mirror off (vg at VDDA, Mx off): each port sees one diode string. v1 and v2
# take one swept current; vref is driven along a line up to 0.2 V under VDDA, so P3's drain
# junction never opens. Q3's collector and base (e3, b3, labelled in the layout) are read too.
STRINGS = """* model: bg_core's diode strings, mirror off
""" + HEAD + MIRROR_OFF + """i1 0 s1 {low}
vm1 s1 v1 0
f2 0 v2 vm1 1
bv3 s3 0 v = 0.8 + ({{vdd}} - 1.0) / {high} * i(vm1)
vm3 s3 vref 0
btk tk 0 v = temper
xcore vdda 0 vn vg v1 v2 vref bg_core
.control
dc i1 {low} {high} {step} temp -20 85 15
wrdata {out} i(vm1) v(v1) v(v2) i(vm3) v(vref) v(tk) v(xcore.e3) v(xcore.b3)
.endc
.end
"""

# The core's mirror with the ports held at their running levels over temperature. Each port's
# current is its P device's less its string's, which the fitted strings give at the held level.
# A servo on vn sets P2's current to the swept value: port v2's current, out of the core, and
# the model's current of R2's branch, which its string carries at the held level.
MIRROR = """* model: bg_core's mirror, ports at their running levels
""" + HEAD + """bp1 p1 0 v = {v1}
vm1 p1 v1 0
bp2 p2 0 v = {v1}
vm2 p2 v2 0
bp3 p3 0 v = {vref}
vm3 p3 vref 0
vset set 0 1
bvn vn 0 v = 0.6 + 0.5 * tanh(2e8 * (v(set) * 1e-6 + i(vm2) - {i2}))
btk tk 0 v = temper
xcore vdda 0 vn vg v1 v2 vref bg_core
.control
set appendwrite
foreach t {block_temps}
  option temp=$t
  dc vset {low} {high} {step}
  wrdata {out} i(vm1) i(vm2) i(vm3) v(vg) v(vn) v(tk) v(v1) v(v2) v(vref)
  destroy all
end
.endc
.end
"""

# bg_ota with the trim DAC's reference, biased as the core runs (vbp = vg, inputs at v1, vref),
# out held at the closed-loop level vr by a servo on inn. vsel steps through the passes (a code
# and cal each) at every temperature, so the whole run needs one operating point from scratch.
# The noise run refers out's noise to vin, in series with inn, which the servo leaves alone.
OTA = """* model: bg_ota and bg_trimref at the core's running levels
""" + HEAD + """bvbp vbp 0 v = {vg}
bvref vref 0 v = {vref}
bvin inp 0 v = {v1}
bvr vr 0 v = {vn}
bsv ns 0 v = v(inp) + 10 * (v(out) - v(vr))
vin ns inn dc 0 ac 1
vsel sel 0 0
{controls}
btk tk 0 v = temper
xota vdda 0 vbp idac inp inn out cal calb t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 d1 bg_ota
xtr vdda 0 vbp vref idac bg_trimref
.nodeset v(idac)=0.45 v(xtr.x)=1.02 v(xtr.g)=0.95 v(xtr.da)=1.1 v(xtr.sr)=1.55 v(xtr.so)=1.55
.nodeset v(out)={out} v(d1)={out} v(inn)={inn}
.control
set appendwrite
foreach t {block_temps}
  option temp=$t
  dc vsel 0 {last} 1
  let d = v(inn) - v(inp)
  wrdata {passes} d v(sel) v(tk)
  destroy all
end
option temp={temp}
noise v(out) vin dec 10 {start} {stop}
setplot previous
wrdata {spectrum} inoise_spectrum
.endc
.end
"""

# The core's noise at its running point: the strings fed by current sources (mirror off), the
# mirror's port currents with the ports and vn held. H sources turn the currents into volts
# (1 V a uA); the differences between two ports leave out what the loop cancels, the part
# common to every branch. vref carries the user's 2 pF.
CORE_NOISE = """* model: bg_core's noise terms at the running point
""" + HEAD + MIRROR_OFF + """i1 0 v1 dc {i1}
i2 0 v2 dc {i2}
i3 0 vref dc {i3} ac 1
xs vdda 0 vn vg v1 v2 vref bg_core
xl vref 0 cap_cmim w=36.5u l=36.5u
vp1 p1 0 {v1}
vm1 p1 m1 0
vp2 p2 0 {v2}
vm2 p2 m2 0
vp3 p3 0 {vref}
vm3 p3 m3 0
vmn mn 0 {vn}
xm vdda 0 mn mg m1 m2 m3 bg_core
h1 n1 0 vm1 1e6
h2 n2 0 vm2 1e6
h3 n3 0 vm3 1e6
.control
{runs}
.endc
.end
"""

NOISE_RUN = """noise v({node}) {source} dec 10 {start} {stop}
setplot previous
wrdata {out} {spectrum}"""


def run(deck, folder, name):
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=1200)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or tc.FAILED.search(text):
        sys.exit(f"model: ngspice failed on {deck.name} (exit {done.returncode}); see {folder / (name + '.log')}")
    return done.stdout


def simulate(folder, name, template, **fields):
    """Write a deck from its template, run it, and return its log's text."""
    for path in fields.pop("outputs", []):
        path.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(template.format(**fields))
    return run(deck, folder, name)


def table(temps, values):
    """A B source's expression that follows values over temperature."""
    pairs = ", ".join(f"{t:g}, {v:.7g}" for t, v in zip(temps, values))
    return f"pwl(temper, {pairs})"


def columns(path, count):
    """The value columns of a wrdata file (every second column), as arrays."""
    rows = np.array(measure.read_wrdata(path, columns=2 * count))
    return [rows[:, 2 * k + 1] for k in range(count)]


def read_strings(path):
    """Temperature, the v1 and v2 current, V1, V2, the vref current, V_REF and Q3's collector
    and base voltages of the strings run."""
    current, v1, v2, i3, v3, temps, collector, base = columns(path, 8)
    if np.any(current <= 0) or np.any(i3 <= 0):
        raise ValueError(f"{path}: a port current is not positive")
    if not np.all((0 < base) & (base < collector) & (collector < v3)):
        raise ValueError(f"{path}: Q3's base and collector are not between ground and vref")
    return temps, current, v1, v2, i3, v3, collector, base


def read_mirror(path, core):
    """Temperature, I2, I1/I2, I3/I2, vg and vn of the mirror run: each P device's current is
    its port's (out of the core) and its string's at the held level."""
    i1, i2, i3, vg, vn, temps, v1, v2, v3 = columns(path, 9)
    p1 = -i1 + core.q1.current(v1, temps)
    p2 = -i2 + string_current(core.q2, core.r2, v2, temps)
    p3 = -i3 + string_current(core.m3, core.r3, v3, temps)
    if np.any(p1 <= 0) or np.any(p2 <= 0) or np.any(p3 <= 0):
        raise ValueError(f"{path}: a mirror current is not positive")
    return temps, p2, p1 / p2, p3 / p2, vg, vn


def read_passes(path):
    """{pass: v(inn) - v(inp) over BLOCK_TEMPS} of the amplifier run."""
    offsets, index, temps = columns(path, 3)
    if offsets.size != len(PASSES) * BLOCK_TEMPS.size or not np.allclose(index, np.tile(np.arange(len(PASSES)), BLOCK_TEMPS.size)) \
            or not np.allclose(temps, np.repeat(BLOCK_TEMPS, len(PASSES)), atol=1e-6):
        raise ValueError(f"{path}: not {len(PASSES)} passes at each of {BLOCK_TEMPS.size} temperatures")
    grid = offsets.reshape(BLOCK_TEMPS.size, len(PASSES))
    return {name: grid[:, k] for k, (name, _, _) in enumerate(PASSES)}


def read_spectrum(path):
    rows = np.array(measure.read_wrdata(path, columns=2))
    if np.any(rows[:, 0] <= 0) or np.any(rows[:, 1] < 0):
        raise ValueError(f"{path}: not a noise spectrum")
    return rows[:, 0], rows[:, 1]


def control_lines():
    """A B source for each control of the amplifier, high or low along vsel as PASSES set it."""
    lines = []
    for name in [f"t{k}" for k in range(BITS)] + [f"tb{k}" for k in range(BITS)] + ["cal", "calb"]:
        points = []
        for index, (_, code, cal) in enumerate(PASSES):
            if name.startswith("cal"):
                high = cal if name == "cal" else 1 - cal
            else:
                high = (code >> int(name.lstrip("tb"))) & 1
                high = high if name.startswith("t") and not name.startswith("tb") else 1 - high
            points.append(f"{index}, {high}")
        lines.append(f"b{name} {name} 0 v = {{vdd}} * pwl(v(sel), {', '.join(points)})")
    return "\n".join(lines)


# Passes of the amplifier run: code 32 with cal = 0, and with cal = 1 (the half-LSB unit's
# share), then each bit's weight: bits 0 to 4 set above 32, bit 5 from 31 = 011111.
PASSES = [("mid", MID, 0), ("cal", MID, 1)] + [(f"bit{k}", MID | (1 << k), 0) for k in range(BITS - 1)] + [("low", MID - 1, 0)]


def fit_trim(offsets):
    """The DAC's Trim from the passes' offsets over temperature."""
    mid = offsets["mid"]
    weights = [offsets[f"bit{k}"] - mid for k in range(BITS - 1)]
    weights.append(mid - offsets["low"] + sum(weights))
    trim = Trim(d32=mid, weights=tuple(weights), half=mid - offsets["cal"], temps_c=BLOCK_TEMPS)
    lsb = weights[0]
    if not np.all(lsb > 0) or not np.all(weights[-1] > 16 * lsb):
        raise ValueError("the trim DAC's weights are not those of a working DAC")
    return trim


def main():
    header, netlist, folder, temp = tc.signoff_run("model")
    common = dict(header=header, netlist=netlist, block_temps=" ".join(f"{t:g}" for t in BLOCK_TEMPS), temp=f"{temp:g}")

    # ---- core: strings ----
    path = folder / "model_strings.txt"
    low, high, step = STRING_CURRENTS
    simulate(folder, "model_strings", STRINGS, outputs=[path], out=path, low=low, high=high, step=step, **common)
    try:
        temps, current, v1, v2, i3, v3, c3, b3 = read_strings(path)
        q1, rms1 = fit_junction(current, temps, v1)
        q2, r2, rms2 = fit_string(current, temps, v2, q1.scaled(8), v2.mean() / current.mean())
        m3, r3, rms3 = fit_multiplier(i3, temps, v3, c3, b3, q1, 1.0)
    except ValueError as error:
        sys.exit(f"model: {error}")
    core = Core(q1=q1, q2=q2, m3=m3, r2=r2, r3=r3)

    # ---- core: mirror ----
    try:
        levels = np.array([core.levels(t) for t in TEMPS])
    except ValueError as error:
        sys.exit(f"model: {error}")
    path = folder / "model_mirror.txt"
    low, high, step = MIRROR_CURRENTS
    simulate(folder, "model_mirror", MIRROR, outputs=[path], out=path, low=low * 1e6, high=high * 1e6, step=step * 1e6,
             v1=table(TEMPS, levels[:, 1]), vref=table(TEMPS, levels[:, 2]), i2=table(TEMPS, levels[:, 0]), **common)
    try:
        m_temps, m_current, k1, k3, m_vg, m_vn = read_mirror(path, core)
        core.k1, worst_k1 = fit_mirror(m_current, m_temps, k1)
        core.k3, worst_k3 = fit_mirror(m_current, m_temps, k3)
        levels = np.array([core.levels(t) for t in TEMPS])
        vg, vn = running_gates(m_temps, m_current, m_vg, m_vn, levels[:, 0])
    except ValueError as error:
        sys.exit(f"model: {error}")

    # ---- amplifier: offset and DAC ----
    path, spectrum_path = folder / "model_ota.txt", folder / "model_ota_noise.txt"
    simulate(folder, "model_ota", OTA, outputs=[path, spectrum_path], controls=control_lines(), last=len(PASSES) - 1,
             passes=path, spectrum=spectrum_path, start=NOISE_BAND[0], stop=NOISE_BAND[1],
             vg=table(TEMPS, vg), vref=table(TEMPS, levels[:, 2]), v1=table(TEMPS, levels[:, 1]), vn=table(TEMPS, vn),
             out=f"{np.interp(temp, TEMPS, vn):.4f}", inn=f"{np.interp(temp, TEMPS, levels[:, 1]):.4f}", **common)
    try:
        trim = fit_trim(read_passes(path))
        ota_f, ota_noise = read_spectrum(spectrum_path)
    except ValueError as error:
        sys.exit(f"model: {error}")

    # ---- prediction ----
    code, residual = trim.search(temp)
    core.vos = lambda t: trim.offset(code, t)
    try:
        v_model = core.vref(TEMPS)
    except ValueError as error:
        sys.exit(f"model: {error}")
    np.savetxt(folder / "vref_model.txt", np.column_stack([TEMPS, v_model]), fmt="%.6g %.9f")

    # ---- core: noise terms ----
    current, v1_run, vref_run = core.levels(temp)
    k1_run, k3_run = core.k1.value(current, temp), core.k3.value(current, temp)
    nodes = {"s1": "v1", "s2": "v2", "s3": "vref", "d12": "n1,n2", "d32": "n3,n2", "d31": "n3,n1"}
    spectra = {name: folder / f"model_noise_{name}.txt" for name in nodes}
    z3_path = folder / "model_noise_z3.txt"
    runs = []
    for name, node in nodes.items():
        runs.append(NOISE_RUN.format(node=node, source="i3", start=NOISE_BAND[0], stop=NOISE_BAND[1],
                                     out=spectra[name], spectrum="onoise_spectrum"))
    runs.append(f"ac dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}\nlet z3 = mag(v(vref))\nwrdata {z3_path} z3")
    simulate(folder, "model_core_noise", CORE_NOISE, outputs=[*spectra.values(), z3_path], runs="\n".join(runs),
             i1=k1_run * current, i2=current, i3=k3_run * current, v1=v1_run, v2=v1_run + residual, vref=vref_run,
             vn=float(np.interp(temp, TEMPS, vn)), **common)
    try:
        terms = {name: read_spectrum(path) for name, path in spectra.items()}
        noise = Noise.of(core, temp, ota=(ota_f, ota_noise), terms=terms, z3=read_spectrum(z3_path))
    except ValueError as error:
        sys.exit(f"model: {error}")

    # ---- transistors: tc's deck and noise.sp's ----
    sweep = folder / "model_sweep.txt"
    deck = folder / "model_reference.sp"
    sweep.unlink(missing_ok=True)
    for part in ("down", "up"):
        Path(f"{sweep}.{part}").unlink(missing_ok=True)
    deck.write_text(reference_deck(header, netlist, sweep, temp))
    found = measure.values(run(deck, folder, "model_reference"))
    try:
        spice_code = measure.code_of_bits([int(found[f"b{k}"]) for k in range(BITS - 1, -1, -1)])
        rows = np.array(measure.join_sweeps(f"{sweep}.down", f"{sweep}.up", sweep, columns=2))
    except (KeyError, ValueError) as error:
        sys.exit(f"model: {error}; see {folder / 'model_reference.log'}")
    t_ref, v_ref = rows[:, 0], rows[:, 1]
    if t_ref.shape != TEMPS.shape or not np.allclose(t_ref, TEMPS):
        sys.exit(f"model: the sweep ran from {t_ref[0]} to {t_ref[-1]} C, not -20 to 85 C in 5 C steps")
    spectrum = folder / "model_vref_noise.txt"
    spectrum.unlink(missing_ok=True)
    deck = folder / "model_vref_noise.sp"
    deck.write_text(noise_deck(header, netlist, spectrum))
    run(deck, folder, "model_vref_noise")
    try:
        f_spice, n_spice = read_spectrum(spectrum)
    except ValueError as error:
        sys.exit(f"model: {error}")

    # ---- figures ----
    try:
        gap, worst = worst_difference(v_model, v_ref)
    except ValueError as error:
        sys.exit(f"model: {error}")
    n_model_1k = noise.density(1e3)
    n_spice_1k = spectrum_at(f_spice, n_spice, 1e3)
    int_model = noise.integrated(*NOISE_BAND)
    int_spice = integrated(f_spice, n_spice, *NOISE_BAND)
    print(f"vref_err_uv = {gap * 1e6:.1f}")
    print(f"vref_err_at_c = {TEMPS[worst]:g}")
    print(f"model_code = {code}")
    print(f"spice_code = {spice_code}")
    print(f"vos_res_model_uv = {abs(residual) * 1e6:.2f}")
    print(f"vos_untrimmed_uv = {abs(trim.offset(MID, temp)) * 1e6:.2f}")
    print(f"lsb_uv = {trim.lsb(temp) * 1e6:.2f}")
    print(f"half_lsb_unit_uv = {trim._at(trim.half, temp) * 1e6:.2f}")
    print(f"vref_step_mv = {(core_at(core, trim, code + 1, temp) - core_at(core, trim, code, temp)) * 1e3:.4f}")
    print(f"vref_model_v = {core.levels(temp)[2]:.6f}")
    print(f"vref_spice_v = {np.interp(temp, t_ref, v_ref):.6f}")
    print(f"vref_model_27c_v = {core.levels(27.0)[2]:.6f}")
    print(f"tc_model_ppm = {measure.box_tc_ppm(TEMPS, v_model):.3f}")
    print(f"tc_spice_ppm = {measure.box_tc_ppm(t_ref, v_ref):.3f}")
    print(f"ptat_ratio = {core.ptat_ratio(27.0):.5f}")
    print(f"noise_1k_model_uv = {n_model_1k * 1e6:.4f}")
    print(f"noise_1k_spice_uv = {n_spice_1k * 1e6:.4f}")
    print(f"noise_1k_ratio = {n_model_1k / n_spice_1k:.4f}")
    print(f"noise_err_pct = {abs(n_model_1k / n_spice_1k - 1) * 100:.2f}")
    print(f"noise_int_model_uv = {int_model * 1e6:.3f}")
    print(f"noise_int_spice_uv = {int_spice * 1e6:.3f}")
    print(f"noise_int_ratio = {int_model / int_spice:.4f}")
    for name, value in noise.shares(1e3).items():
        print(f"noise_1k_{name}_uv = {value * 1e6:.4f}")
    print(f"i_branch_ua = {current * 1e6:.4f}")
    for name, junction, rms in (("q1", q1, rms1), ("q2", q2, rms2), ("q3", m3.q3, rms3)):
        print(f"{name}_is0_a = {np.exp(junction.log_is0):.4e}")
        print(f"{name}_n = {junction.n:.5f}")
        print(f"{name}_eg_v = {junction.eg:.5f}")
        print(f"{name}_fit_rms_uv = {rms * 1e6:.2f}")
    for name, resistor in (("r2", r2), ("r3", r3)):
        print(f"{name}_kohm = {resistor.r0 / 1e3:.4f}")
        print(f"{name}_tc1_ppm = {resistor.tc1 * 1e6:.2f}")
    print(f"r_ratio = {r3.r0 / r2.r0:.5f}")
    print(f"ra_kohm = {m3.ra.r0 / 1e3:.4f}")
    print(f"rb_kohm = {m3.rb.r0 / 1e3:.4f}")
    print(f"k_mult = {1 + m3.ratio():.5f}")
    print(f"base_fraction = {m3.base:.4e}")
    for name, mirror, worst_fit in (("k1", core.k1, worst_k1), ("k3", core.k3, worst_k3)):
        print(f"{name} = {mirror.g0:.6f}")
        print(f"{name}_fit_err_ppm = {worst_fit * 1e6:.2f}")


def core_at(core, trim, code, temp):
    """The model's V_REF at one temperature with the code held at code."""
    code = min(max(code, 0), (1 << BITS) - 1)
    other = Core(core.q1, core.q2, core.m3, core.r2, core.r3, core.k1, core.k3, vos=trim.offset(code, temp))
    return other.levels(temp)[2]


def running_gates(temps, currents, vg, vn, running):
    """vg and vn where R2's branch carries the model's current, at each temperature of TEMPS."""
    at = {}
    for name, values in (("vg", vg), ("vn", vn)):
        points = []
        for t in np.unique(temps):
            here = np.isclose(temps, t)
            order = np.argsort(currents[here])
            points.append((t, currents[here][order], values[here][order]))
        grid = []
        for t, target in zip(TEMPS, running):
            per = [np.interp(target, c, v) for _, c, v in points]
            grid.append(np.interp(t, [p[0] for p in points], per))
        at[name] = np.array(grid)
    return at["vg"], at["vn"]


def reference_deck(header, netlist, sweep, temp):
    """tc's deck, saving V_REF alone, its sweeps starting from the corner's grid point: from
    -20 C the planted Q2 fault stopped the first operating point at fast_hot (Design failures)."""
    sources = "\n".join(f"vs{k} s{k} 0 {{b{k}*vddd}}\nr{k} s{k} t{k} 1k" for k in range(BITS - 1, -1, -1))
    deck = tc.DECK.format(header=header, netlist=netlist, root=ROOT, sources=sources, search=tc.search_lines(),
                          sweep=sweep, start=tc.sweep_start(temp))
    for part in ("down", "up"):
        old = f"wrdata {sweep}.{part} v(vref) @n.xana.xa.xsu.xmpu.nsg13_hv_pmos[ids]"
        if old not in deck:
            raise ValueError("the tc bench's deck has changed: its sweep lines are not found")
        deck = deck.replace(old, f"wrdata {sweep}.{part} v(vref)")
    return deck.replace("save all @n.xana.xa.xsu.xmpu.nsg13_hv_pmos[ids]", "save vref")


def noise_deck(header, netlist, spectrum):
    """noise.sp with the sign-off's header and cells, writing its spectrum."""
    text = (ROOT / "benches" / "noise.sp").read_text()
    marker = "setplot noise1\n"
    if marker not in text or ".param vdd=1.8 vddd=1.2\n" not in text:
        raise ValueError("the noise bench's deck has changed")
    text = text.replace("$ROOT", str(ROOT)).replace(".param vdd=1.8 vddd=1.2\n", "")
    text = text.replace(".include held_code.inc", f'.include "{ROOT}/benches/held_code.inc"')
    text = text.replace(".include nodeset_xana.inc", f'.include "{ROOT}/benches/nodeset_xana.inc"')
    text = text.replace(marker, marker + f"wrdata {spectrum} onoise_spectrum\n")
    title, rest = text.split("\n", 1)
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{rest}'


if __name__ == "__main__":
    main()
