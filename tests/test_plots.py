"""Tests of the datasheet's plots (tools/plots.py)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_curve_known_answer():
    freqs, values = plots.read_curve(CASES / "psrr_curve_ok.txt")
    assert freqs == [10.0, 1e3, 1e5]
    assert values == [66.0, 59.0, 22.0]


def test_wave_known_answer():
    wave = plots.read_wave(CASES / "powerup_wave_ok.txt")
    assert wave["time"] == [0.0, 40e-6, 60e-6, 90e-6]
    assert wave["vref"][-1] == 1.0215
    # t5 first: 101011 is 43, and read the other way round it would be 53
    assert wave["code"] == [0, 32, 43, 43]
    assert wave["cal"] == [0, 1, 1, 0]
    assert wave["done"] == [0, 0, 0, 1]


def test_samples_known_answer():
    # by sample number, tt only, the nominal row left out
    assert plots.read_samples(CASES / "values_ok.csv", "tc_mismatch", "ppm/C") == [55.468, 40.991, 13.132]
    assert plots.read_samples(CASES / "values_ok.csv", "residual_offset", "uV") == [15.7, 210.0]


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_wrong_unit.csv", "values_no_header.csv",
                                  "no_such_file.csv"])
def test_samples_refuse_bad_values(name):
    with pytest.raises(ValueError):
        plots.read_samples(CASES / name, "residual_offset", "uV")


def test_samples_refuse_a_single_sample():
    with pytest.raises(ValueError, match="1 samples"):
        plots.read_samples(CASES / "values_ok.csv", "tc_mismatch", "ppm/C", "fast_hot")


@pytest.mark.parametrize("argv", [
    ["tc", "out.png", "tt=" + str(CASES / "tc_sweep_garbled.txt")],
    ["tc", "out.png", "tt=" + str(CASES / "tc_sweep_ok.txt"), "--model", "tt=" + str(CASES / "tc_sweep_empty.txt")],
    ["tc", "out.png", "tt=" + str(CASES / "tc_sweep_ok.txt"), "--model", "fast_hot=" + str(CASES / "tc_sweep_ok.txt")],
    ["tc", "out.png", str(CASES / "tc_sweep_ok.txt")],
    ["psrr", "out.png", "tt=" + str(CASES / "no_such_file.txt")],
    ["noise", "out.png", "tt=" + str(CASES / "psrr_curve_ok.txt"), "tt=" + str(CASES / "psrr_curve_ok.txt")],
    ["powerup", "out.png", str(CASES / "powerup_wave_short.txt")],
    ["mismatch", "out.png", str(CASES / "no_such_file.csv")],
])
def test_missing_or_garbled_input_fails(tmp_path, monkeypatch, argv):
    monkeypatch.chdir(tmp_path)
    assert plots.main(argv) == 1
    assert not (tmp_path / "out.png").exists()


def test_plots_are_drawn(tmp_path):
    runs = [
        ["tc", "tc.png", "tt=" + str(CASES / "tc_sweep_ok.txt"), "--model", "tt=" + str(CASES / "tc_sweep_ok.txt")],
        ["psrr", "psrr.png", "tt=" + str(CASES / "psrr_curve_ok.txt")],
        ["powerup", "powerup.png", str(CASES / "powerup_wave_ok.txt")],
        ["mismatch", "mismatch.png", str(CASES / "values_ok.csv")],
    ]
    for argv in runs:
        argv[1] = str(tmp_path / argv[1])
        assert plots.main(argv) == 0
        assert Path(argv[1]).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
