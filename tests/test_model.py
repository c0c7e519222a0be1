"""Tests of the V_REF model (model/) and of its bench's reading of the block runs."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import vref_model  # noqa: E402
from model.fit import fit_junction, fit_mirror, fit_resistor  # noqa: E402
from model.vref import Core, Junction, Mirror, Resistor, ptat, thermal_voltage, trim  # noqa: E402
from model.vref import worst_difference  # noqa: E402

# ideal junctions, Q2 with 8 times Q1's area
Q1 = Junction(log_is0=np.log(1e-17), n=1.0, eg=1.12, xti=3.0)
Q2 = Junction(log_is0=np.log(8e-17), n=1.0, eg=1.12, xti=3.0)
R2 = Resistor(57e3, -2300e-6, 2e-6)
R3 = Resistor(7.5 * 57e3, -2300e-6, 2e-6)


# ---- PTAT ----------------------------------------------------------------------------

def test_thermal_voltage_at_27c():
    assert thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)


@pytest.mark.parametrize("temp_c", [-20.0, 27.0, 85.0])
def test_dvbe_of_an_eight_to_one_pair_is_kt_over_q_ln8(temp_c):
    kt_ln8 = 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19 * np.log(8)
    core = Core(Q1, Q2, Q1, R2, R3)
    for current in (0.5e-6, 1e-6, 2e-6):
        assert core.dvbe(current, temp_c) == pytest.approx(kt_ln8, rel=1e-9)
    assert ptat(temp_c, 8) == pytest.approx(kt_ln8, rel=1e-12)
    # 53.8 mV at 27 C: a factor of 2 or a swapped sign is far outside
    assert core.dvbe(1e-6, 27.0) == pytest.approx(53.79e-3, abs=0.05e-3)


def test_branch_current_is_dvbe_over_r2():
    core = Core(Q1, Q2, Q1, R2, R3)
    assert core.branch_current(27.0) == pytest.approx(ptat(27.0, 8) / 57e3, rel=1e-9)


# ---- the core's equation ---------------------------------------------------------------

def test_vref_is_vbe3_plus_ratio_times_dvbe():
    core = Core(Q1, Q2, Q1, R2, R3)
    current = core.branch_current(27.0)
    expected = Q1.vbe(current, 27.0) + 7.5 * ptat(27.0, 8)
    assert core.vref(27.0)[0] == pytest.approx(expected, abs=1e-9)
    assert 1.0 < expected < 1.4


def test_residual_offset_and_mirror_move_vref_the_right_way():
    base = Core(Q1, Q2, Q1, R2, R3).vref(27.0)[0]
    up = Core(Q1, Q2, Q1, R2, R3, vos=100e-6).vref(27.0)[0]
    # +100 uV of v2 - v1 adds about (R3/R2) 100 uV, plus a little V_BE3 from the larger current
    assert up - base == pytest.approx(7.5 * 100e-6, rel=0.1)
    low = Core(Q1, Q2, Q1, R2, R3, g3=Mirror(0.999)).vref(27.0)[0]
    assert base - low == pytest.approx(1e-3 * 7.5 * ptat(27.0, 8), rel=0.1)


def test_junction_with_a_non_ideal_part_solves_its_own_current():
    junction = Junction(np.log(5e-17), 1.01, 1.05, 0.6, np.log(6e-17), 1.08, 1.17)
    temps = np.array([-20.0, 27.0, 85.0])
    currents = np.array([0.4e-6, 1e-6, 2.4e-6])
    vbe = junction.vbe(currents, temps)
    assert np.allclose(sum(junction.parts(vbe, temps)), currents, rtol=1e-9)
    assert np.all(vbe > Junction(np.log(5e-17), 1.01, 1.05, 0.6).vbe(currents, temps) - 0.1)


def test_junction_refuses_no_current():
    with pytest.raises(ValueError):
        Q1.vbe(0.0, 27.0)


# ---- trim quantisation -----------------------------------------------------------------

def test_trim_rounds_to_half_an_lsb():
    lsb = 320e-6
    assert trim(0.0, lsb) == (32, 0.0)
    code, residual = trim(1.4 * lsb, lsb)
    assert (code, residual) == (33, pytest.approx(0.4 * lsb))
    code, residual = trim(1.6 * lsb, lsb)
    assert (code, residual) == (34, pytest.approx(-0.4 * lsb))
    code, residual = trim(-1.6 * lsb, lsb)
    assert (code, residual) == (30, pytest.approx(0.4 * lsb))
    for offset in np.linspace(-31 * lsb, 31 * lsb, 301):
        assert abs(trim(offset, lsb)[1]) <= lsb / 2 + 1e-12


def test_trim_saturates_and_refuses_a_bad_lsb():
    assert trim(1.0, 320e-6)[0] == 63
    assert trim(-1.0, 320e-6)[0] == 0
    with pytest.raises(ValueError):
        trim(0.0, 0.0)


def test_worst_difference_in_both_orders():
    model = [1.0200, 1.0210, 1.0190, 1.0205]
    spice = [1.0201, 1.0205, 1.0197, 1.0205]
    assert worst_difference(model, spice) == (pytest.approx(700e-6), 2)
    assert worst_difference(spice, model) == (pytest.approx(700e-6), 2)
    assert worst_difference(model[::-1], spice[::-1]) == (pytest.approx(700e-6), 1)
    with pytest.raises(ValueError):
        worst_difference(model, spice[:3])
    with pytest.raises(ValueError):
        worst_difference([np.nan], [1.0])


# ---- fits ------------------------------------------------------------------------------

def grid():
    temps, currents = np.meshgrid(np.arange(-20.0, 86.0, 5.0), np.arange(0.4e-6, 2.5e-6, 0.4e-6))
    return temps.ravel(), currents.ravel()


def test_junction_fit_recovers_known_parameters():
    known = Junction(np.log(5.4e-17), 1.009, 1.0487, 0.56, np.log(6.5e-17), 1.076, 1.175)
    temps, currents = grid()
    fitted, rms = fit_junction(currents, temps, known.vbe(currents, temps))
    assert rms < 1e-6
    assert fitted.n == pytest.approx(1.009, abs=2e-3)
    assert fitted.eg == pytest.approx(1.0487, abs=5e-3)
    assert np.max(np.abs(fitted.vbe(currents, temps) - known.vbe(currents, temps))) < 2e-6


def test_resistor_and_mirror_fits_recover_known_parameters():
    temps, currents = grid()
    resistor, worst = fit_resistor(temps, Resistor(57.3e3, -2300e-6, 2.1e-6).value(temps))
    assert (resistor.r0, resistor.tc1, resistor.tc2) == pytest.approx((57.3e3, -2300e-6, 2.1e-6), rel=1e-6)
    assert worst < 1e-9
    known = Mirror(0.99908, -2.7e-7, -8.8e-5)
    mirror, worst = fit_mirror(currents, temps, known.value(currents, temps))
    assert (mirror.g0, mirror.tc1, mirror.k) == pytest.approx((0.99908, -2.7e-7, -8.8e-5), rel=1e-6)


def test_fits_refuse_too_little_or_bad_data():
    temps, currents = grid()
    vbes = Q1.vbe(currents, temps)
    with pytest.raises(ValueError):
        fit_junction(currents[:5], temps[:5], vbes[:5])
    with pytest.raises(ValueError):
        fit_junction(np.full_like(currents, 1e-6), temps, vbes)
    bad = vbes.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        fit_junction(currents, temps, bad)
    with pytest.raises(ValueError):
        fit_resistor([27.0, 28.0, 29.0], [1e3, 1e3, 1e3])
    with pytest.raises(ValueError):
        fit_mirror(currents, temps, -np.ones_like(currents))


# ---- the bench's inputs ----------------------------------------------------------------

def block_rows(folder, rows):
    path = folder / "model_blocks.txt"
    path.write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")
    return path


def good_row(temp, current):
    values = [current, 0.65, 0.60, current * 57e3, current * 430e3, current, current * 0.999]
    return [x for value in values for x in (temp, value)]


def test_block_run_is_read(tmp_path):
    path = block_rows(tmp_path, [good_row(t, i) for i in (0.4e-6, 1.2e-6) for t in (-20.0, 27.0, 85.0)])
    temps, current, vbe1, vbe2, r2, r3, g3 = vref_model.read_blocks(path)
    assert list(temps[:3]) == [-20.0, 27.0, 85.0]
    assert r2[0] == pytest.approx(57e3)
    assert r3[0] == pytest.approx(430e3)
    assert g3[0] == pytest.approx(0.999)


def test_missing_or_garbled_block_run_fails(tmp_path):
    with pytest.raises(ValueError):
        vref_model.read_blocks(tmp_path / "model_blocks.txt")
    (tmp_path / "model_blocks.txt").write_text("")
    with pytest.raises(ValueError):
        vref_model.read_blocks(tmp_path / "model_blocks.txt")
    (tmp_path / "model_blocks.txt").write_text("-20 4e-7 -20 nan\n")
    with pytest.raises(ValueError):
        vref_model.read_blocks(tmp_path / "model_blocks.txt")
    row = good_row(27.0, 1e-6)
    path = block_rows(tmp_path, [row[:8]])
    with pytest.raises(ValueError):
        vref_model.read_blocks(path)
    row[1] = -1e-6
    path = block_rows(tmp_path, [row])
    with pytest.raises(ValueError):
        vref_model.read_blocks(path)


def test_failed_simulation_exits(tmp_path, monkeypatch):
    def failed(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, "Error on line 3\n", "")
    monkeypatch.setattr(vref_model.subprocess, "run", failed)
    deck = tmp_path / "model_blocks.sp"
    deck.write_text("* deck\n.end\n")
    with pytest.raises(SystemExit) as stop:
        vref_model.run(deck, tmp_path, "model_blocks")
    assert stop.value.code


def test_bench_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        vref_model.main()
    assert stop.value.code
