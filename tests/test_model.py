"""Tests of the V_REF model (model/) and of its bench's reading of the block runs."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import vref_model  # noqa: E402
from model.fit import fit_junction, fit_mirror, fit_multiplier, fit_string  # noqa: E402
from model.noise import Noise, integrated, spectrum_at  # noqa: E402
from model.vref import Core, Junction, Mirror, Multiplier, Resistor, Trim, ptat, string_current, thermal_voltage  # noqa: E402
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
    low = Core(Q1, Q2, Q1, R2, R3, k3=Mirror(0.999)).vref(27.0)[0]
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


# ---- the V_BE multiplier ----------------------------------------------------------------

RB = Resistor(4.1e6, -2300e-6, 2e-6)
RA = Resistor(0.3e6, -2300e-6, 2e-6)


def test_multiplier_is_k_times_vbe_with_ra_over_rb_known():
    # no base current: V = (1 + Ra/Rb) V_BE, with V_BE at the current less V_BE/Rb
    multiplier = Multiplier(Q1, RA, RB)
    for temp_c in (-20.0, 27.0, 85.0):
        vbe = float(multiplier.vbe(1e-6, temp_c))
        assert Q1.current(vbe, temp_c) + vbe / RB.value(temp_c) == pytest.approx(1e-6, rel=1e-9)
        assert float(multiplier.voltage(1e-6, temp_c)) == pytest.approx((1 + 0.3 / 4.1) * vbe, rel=1e-9)
    # about 0.17 uA of 1 uA goes down Rb, so V_BE sits kT/q ln(1/0.83) under the diode's
    drop = float(Q1.vbe(1e-6, 27.0) - multiplier.vbe(1e-6, 27.0))
    assert drop == pytest.approx(-thermal_voltage(27.0) * np.log(1 - float(multiplier.vbe(1e-6, 27.0)) / 4.1e6 / 1e-6), rel=1e-6)
    assert 4e-3 < drop < 6e-3


def test_multiplier_base_current_adds_over_ra_and_its_inverse_holds():
    plain = Multiplier(Q1, RA, RB)
    based = Multiplier(Q1, RA, RB, base=0.01)
    vbe = float(based.vbe(1e-6, 27.0))
    added = float(based.voltage(1e-6, 27.0) - (1 + 0.3 / 4.1) * vbe)
    assert added == pytest.approx(0.3e6 * 0.01 * float(Q1.current(vbe, 27.0)), rel=1e-9)
    assert float(based.voltage(1e-6, 27.0)) > float(plain.voltage(1e-6, 27.0))
    volts = based.voltage(np.array([0.5e-6, 2e-6]), 27.0)
    assert based.current(volts, 27.0) == pytest.approx([0.5e-6, 2e-6], rel=1e-8)
    with pytest.raises(ValueError):
        plain.vbe(0.0, 27.0)


def test_core_with_a_multiplier_scales_the_ctat_part():
    diode = Core(Q1, Q2, Q1, R2, R3)
    multiplied = Core(Q1, Q2, Multiplier(Q1, RA, RB), R2, R3)
    current = diode.branch_current(27.0)
    vbe = float(multiplied.m3.vbe(current, 27.0))
    assert multiplied.vref(27.0)[0] == pytest.approx((1 + 0.3 / 4.1) * vbe + 7.5 * ptat(27.0, 8), abs=1e-9)
    # k = 1.073 lifts V_REF by about 0.073 V_BE, 40 to 60 mV
    assert 0.04 < multiplied.vref(27.0)[0] - diode.vref(27.0)[0] < 0.06


# ---- trim quantisation -----------------------------------------------------------------

LSB = 376e-6


def binary(d32, lsb=LSB, half=None):
    return Trim(d32=d32, weights=tuple(lsb * 2 ** k for k in range(6)), half=lsb / 2 if half is None else half)


def test_search_rounds_to_half_an_lsb_both_ways():
    # v2 - v1 rises with the code, so the search steps the code away from the offset's sign
    assert binary(-0.49 * LSB).search() == (32, pytest.approx(-0.49 * LSB))
    assert binary(-0.51 * LSB).search() == (33, pytest.approx(0.49 * LSB))
    assert binary(0.49 * LSB).search() == (32, pytest.approx(0.49 * LSB))
    assert binary(0.51 * LSB).search() == (31, pytest.approx(-0.49 * LSB))
    assert binary(-1.6 * LSB).search() == (34, pytest.approx(0.4 * LSB))


def test_search_leaves_at_most_half_an_lsb_until_it_saturates():
    for d32 in np.linspace(-31 * LSB, 31 * LSB, 301):
        code, residual = binary(d32).search()
        assert abs(residual) <= LSB / 2 + 1e-12
        assert code == pytest.approx(32 - d32 / LSB, abs=0.5 + 1e-9)
    assert binary(0.1).search()[0] == 0
    assert binary(-0.1).search()[0] == 63


def test_search_without_the_half_unit_truncates():
    # no half-LSB unit: the search keeps the last code below the offset, a residual of 0 to 1 LSB
    code, residual = binary(-0.7 * LSB, half=0.0).search()
    assert (code, residual) == (32, pytest.approx(-0.7 * LSB))


def test_trim_follows_temperature_and_refuses_a_bad_code():
    weights = tuple([LSB * 2 ** k, LSB * 2 ** k * 1.1] for k in range(6))
    trim = Trim(d32=[10e-6, 20e-6], weights=weights, half=[LSB / 2, LSB / 2], temps_c=[-20.0, 85.0])
    assert trim.offset(32, -20.0) == pytest.approx(10e-6)
    assert trim.offset(32, 32.5) == pytest.approx(15e-6)
    assert trim.offset(33, 85.0) - trim.offset(32, 85.0) == pytest.approx(1.1 * LSB)
    with pytest.raises(ValueError):
        trim.offset(64)


def test_one_code_moves_vref_by_one_trim_step():
    core = Core(Q1, Q2, Q1, R2, R3)
    trim = binary(-5e-6)
    code, _ = trim.search()
    vrefs = []
    for other in (code - 1, code, code + 1):
        core.vos = trim.offset(other)
        vrefs.append(core.vref(27.0)[0])
    step = vrefs[2] - vrefs[1]
    # about (R3 + r_e3) / R2 of an LSB: 2.8 to 3.0 mV at V_REF
    assert 2.6e-3 < step < 3.2e-3
    assert step == pytest.approx(core.dvref_dvos(27.0) * LSB, rel=0.01)
    assert vrefs[1] - vrefs[0] == pytest.approx(step, rel=0.01)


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


def test_string_fits_recover_known_parameters():
    temps, currents = grid()
    known = Junction(np.log(5.4e-17), 1.009, 1.0487, 0.56, np.log(6.5e-17), 1.076, 1.175)
    q2, r2 = known.scaled(8), Resistor(57.3e3, -2300e-6, 2.1e-6)
    volts = currents * r2.value(temps) + q2.vbe(currents, temps)
    junction, resistor, rms = fit_string(currents, temps, volts, known.scaled(7), 50e3)
    assert rms < 2e-6
    assert resistor.r0 == pytest.approx(57.3e3, rel=2e-3)
    assert np.max(np.abs(junction.vbe(currents, temps) - q2.vbe(currents, temps))) < 0.2e-3


def test_multiplier_fit_recovers_known_parameters():
    temps, currents = grid()
    known = Junction(np.log(5.4e-17), 1.009, 1.0487, 0.56, np.log(6.5e-17), 1.076, 1.175)
    r3 = Resistor(460e3, -2300e-6, 2.1e-6)
    multiplier = Multiplier(known.scaled(1.02), Resistor(0.33e6, -2290e-6, 2e-6), Resistor(4.4e6, -2310e-6, 2e-6),
                            base=2e-3, base_tc=-3e-3)
    bases = multiplier.vbe(currents, temps)
    collectors = multiplier.voltage(currents, temps)
    volts = collectors + currents * r3.value(temps)
    fitted, resistor, rms = fit_multiplier(currents, temps, volts, collectors, bases, known, 1.0)
    assert rms < 1e-6
    assert fitted.q3.log_is0 - known.log_is0 == pytest.approx(np.log(1.02), abs=1e-3)
    assert resistor.r0 == pytest.approx(460e3, rel=1e-5)
    assert fitted.rb.r0 == pytest.approx(4.4e6, rel=1e-3)
    assert 1 + fitted.ratio() == pytest.approx(1 + 0.33 / 4.4, rel=1e-5)
    assert fitted.base == pytest.approx(2e-3, rel=0.01)
    assert string_current(fitted, resistor, volts[:5], temps[:5]) == pytest.approx(currents[:5], rel=1e-7)
    # base and collector swapped: the upper half goes negative and the fit refuses it
    with pytest.raises(ValueError):
        fit_multiplier(currents, temps, volts, bases, collectors, known, 1.0)


def test_mirror_fit_recovers_known_parameters():
    temps, currents = grid()
    known = Mirror(0.99908, -2.7e-7, -8.8e-5)
    mirror, worst = fit_mirror(currents, temps, known.value(currents, temps))
    assert (mirror.g0, mirror.tc1, mirror.k) == pytest.approx((0.99908, -2.7e-7, -8.8e-5), rel=1e-6)
    assert worst < 1e-12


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
        fit_string(currents[:4], temps[:4], vbes[:4], Q1, 57e3)
    with pytest.raises(ValueError):
        fit_mirror(currents, temps, -np.ones_like(currents))


def test_ptat_ratio_of_seven_to_one_leaves_the_window():
    # Q2 with 56 units in place of 64: ln 7 / ln 8 = 0.936, under the row's 0.97
    assert Core(Q1, Q2, Q1, R2, R3).ptat_ratio() == pytest.approx(1.0, abs=1e-6)
    short = Junction(np.log(7e-17), 1.0, 1.12, 3.0)
    assert Core(Q1, short, Q1, R2, R3).ptat_ratio() == pytest.approx(np.log(7) / np.log(8), rel=1e-6)


# ---- noise -----------------------------------------------------------------------------

FREQS = np.logspace(1, 5, 41)


def test_integrated_noise_of_a_white_density():
    density = np.full_like(FREQS, 1e-6)
    assert integrated(FREQS, density, 10, 1e5) == pytest.approx(1e-6 * np.sqrt(1e5 - 10), rel=1e-9)
    # 1/f: power per decade is constant, 4 decades
    flicker = 1e-6 * np.sqrt(1e3 / FREQS)
    assert integrated(FREQS, flicker, 10, 1e5) == pytest.approx(1e-6 * np.sqrt(1e3 * 4 * np.log(10)), rel=0.01)
    assert spectrum_at(FREQS, flicker, 1e3) == pytest.approx(1e-6, rel=1e-9)
    with pytest.raises(ValueError):
        integrated(FREQS, density, 1, 1e5)
    with pytest.raises(ValueError):
        spectrum_at(FREQS, density, 1e6)


def spectra(**values):
    names = ("s1", "s2", "s3", "d12", "d32", "d31")
    return {name: (FREQS, np.full_like(FREQS, values.get(name, 0.0))) for name in names}


def test_noise_of_the_amplifier_is_multiplied_by_the_core_gain():
    core = Core(Q1, Q2, Q1, R2, R3)
    z3 = (FREQS, np.full_like(FREQS, R3.value(27.0) + Q1.resistance(core.branch_current(27.0), 27.0)))
    noise = Noise.of(core, 27.0, ota=(FREQS, np.full_like(FREQS, 100e-9)), terms=spectra(), z3=z3)
    assert noise.density(1e3) == pytest.approx(core.dvref_dvos(27.0) * 100e-9, rel=1e-6)
    # the strings' and the amplifier's terms add in power
    both = Noise.of(core, 27.0, ota=(FREQS, np.full_like(FREQS, 100e-9)), terms=spectra(s2=100e-9, s3=300e-9), z3=z3)
    assert both.density(1e3) == pytest.approx(np.hypot(np.sqrt(2) * core.dvref_dvos(27.0) * 100e-9, 300e-9), rel=1e-6)


def test_mirror_noise_is_split_from_the_port_differences():
    core = Core(Q1, Q2, Q1, R2, R3)
    z3 = (FREQS, np.full_like(FREQS, 450e3))
    # 1 pA/rtHz in branch 3 alone: differences 3-2 and 3-1 carry it, 1-2 does not (1 V a uA)
    noise = Noise.of(core, 27.0, ota=(FREQS, np.zeros_like(FREQS)), terms=spectra(d32=1e-6, d31=1e-6), z3=z3)
    assert noise.n3[0] == pytest.approx(1e-12, rel=1e-9)
    assert noise.n1[0] == pytest.approx(0.0, abs=1e-18)
    assert noise.density(1e3) == pytest.approx(450e3 * 1e-12, rel=1e-6)


def test_noise_refuses_spectra_on_another_grid():
    core = Core(Q1, Q2, Q1, R2, R3)
    terms = spectra()
    terms["s2"] = (FREQS[:-1], np.zeros(FREQS.size - 1))
    with pytest.raises(ValueError):
        Noise.of(core, 27.0, ota=(FREQS, np.zeros_like(FREQS)), terms=terms, z3=(FREQS, np.ones_like(FREQS)))


# ---- the bench's inputs ----------------------------------------------------------------

def wrdata(path, rows):
    """rows of values, written as ngspice's wrdata does (scale, value, scale, value ...)."""
    path.write_text("".join(" ".join(f"{row[0]:.10e} {value:.10e}" for value in row) + "\n" for row in rows))
    return path


def strings_rows():
    return [[i, 0.65, 0.60 + i * 57e3, i, 0.75 + i * 460e3, t, 0.75, 0.70] for i in (0.3e-6, 0.6e-6) for t in (-20.0, 85.0)]


def test_strings_run_is_read(tmp_path):
    temps, current, v1, v2, i3, v3, c3, b3 = vref_model.read_strings(wrdata(tmp_path / "s.txt", strings_rows()))
    assert list(temps) == [-20.0, 85.0, -20.0, 85.0]
    assert v2[2] == pytest.approx(0.6 + 0.6e-6 * 57e3)
    assert i3[3] == pytest.approx(0.6e-6)
    assert (c3[0], b3[0]) == (pytest.approx(0.75), pytest.approx(0.70))


def test_mirror_run_adds_each_strings_current(tmp_path):
    core = Core(Q1, Q2, Q1, R2, R3)
    t, current = 27.0, 1e-6
    v1 = float(Q1.vbe(current, t))
    v2 = float(current * R2.value(t) + Q2.vbe(current, t))
    v3 = float(current * R3.value(t) + Q1.vbe(current, t))
    # ports give out 2, 5 and -3 nA more than the strings take at the held levels
    rows = [[-2e-9, -5e-9, 3e-9, 0.77, 0.87, t, v1, v2, v3]]
    temps, i2, k1, k3, vg, vn = vref_model.read_mirror(wrdata(tmp_path / "m.txt", rows), core)
    assert i2[0] == pytest.approx(1.005e-6, rel=1e-6)
    assert k1[0] == pytest.approx(1.002e-6 / 1.005e-6, rel=1e-6)
    assert k3[0] == pytest.approx(0.997e-6 / 1.005e-6, rel=1e-6)


def amplifier_rows(lsb=376e-6, d32=-13e-6, temps=(-20.0, 15.0, 50.0, 85.0)):
    codes = [code for _, code, _ in vref_model.PASSES]
    cals = [cal for _, _, cal in vref_model.PASSES]
    return [[index, d32 + (code - 32) * lsb - cal * lsb / 2, index, t]
            for t in temps for index, (code, cal) in enumerate(zip(codes, cals))]


def test_amplifier_run_gives_the_dac(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("".join(f"{r[0]:g} {r[1]:.10e} {r[2]:g} {r[2]:g} {r[0]:g} {r[3]:g}\n" for r in amplifier_rows()))
    trim = vref_model.fit_trim(vref_model.read_passes(path))
    assert trim.lsb(27.0) == pytest.approx(376e-6)
    assert trim.weights[5] == pytest.approx(32 * 376e-6, rel=1e-9)
    assert trim._at(trim.half, 27.0) == pytest.approx(188e-6)
    assert trim.search(27.0) == (32, pytest.approx(-13e-6))


def test_missing_or_garbled_block_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        vref_model.read_strings(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError):
        vref_model.read_strings(tmp_path / "empty.txt")
    (tmp_path / "nan.txt").write_text("-20 4e-7 -20 nan\n")
    with pytest.raises(ValueError):
        vref_model.read_strings(tmp_path / "nan.txt")
    rows = strings_rows()
    rows[0][0] = -0.3e-6
    with pytest.raises(ValueError):
        vref_model.read_strings(wrdata(tmp_path / "negative.txt", rows))
    # Q3's base above its collector (the two columns swapped)
    rows = [row[:6] + [row[7], row[6]] for row in strings_rows()]
    with pytest.raises(ValueError):
        vref_model.read_strings(wrdata(tmp_path / "swapped.txt", rows))
    # the base and collector columns left out
    rows = [row[:6] for row in strings_rows()]
    with pytest.raises(ValueError):
        vref_model.read_strings(wrdata(tmp_path / "short.txt", rows))
    # an amplifier run that lost its last pass, or whose DAC runs backwards
    rows = amplifier_rows()
    path = tmp_path / "short.txt"
    path.write_text("".join(f"{r[0]:g} {r[1]:.10e} {r[2]:g} {r[2]:g} {r[0]:g} {r[3]:g}\n" for r in rows[:-1]))
    with pytest.raises(ValueError):
        vref_model.read_passes(path)
    path = tmp_path / "backwards.txt"
    path.write_text("".join(f"{r[0]:g} {r[1]:.10e} {r[2]:g} {r[2]:g} {r[0]:g} {r[3]:g}\n" for r in amplifier_rows(lsb=-376e-6)))
    with pytest.raises(ValueError):
        vref_model.fit_trim(vref_model.read_passes(path))
    path = tmp_path / "spectrum.txt"
    path.write_text("10 1e-7\n100 -1e-7\n")
    with pytest.raises(ValueError):
        vref_model.read_spectrum(path)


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
