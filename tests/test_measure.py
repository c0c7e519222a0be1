"""Tests of the measurements that the command benches make (benches/measure.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_box_tc_known_answer():
    # 1.000 V to 1.0105 V over 105 C: 10.5 mV / (1.00525 V * 105 C) = 99.48 ppm/C
    temps = [-20 + 5 * k for k in range(22)]
    volts = [1.0 + 0.0105 * (t + 20) / 105 for t in temps]
    assert measure.box_tc_ppm(temps, volts) == pytest.approx(99.478, abs=0.01)


def test_box_tc_takes_max_and_min_in_either_order():
    # a bowl: the worst is inside the range, and reversing the sweep changes nothing
    temps = [-20, 10, 30, 60, 85]
    volts = [1.0010, 1.0002, 1.0000, 1.0004, 1.0012]
    forward = measure.box_tc_ppm(temps, volts)
    backward = measure.box_tc_ppm(temps[::-1], volts[::-1])
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(0.0012 / (sum(volts) / 5 * 105) * 1e6, rel=1e-9)
    # a falling line gives the same magnitude as a rising one (no sign slip)
    assert measure.box_tc_ppm([-20, 85], [1.01, 1.0]) == pytest.approx(measure.box_tc_ppm([-20, 85], [1.0, 1.01]))


@pytest.mark.parametrize("temps, volts", [([27], [1.0]), ([27, 27], [1.0, 1.1]), ([0, 1], [1.0]), ([0, 1], [1.0, float("nan")])])
def test_box_tc_refuses_bad_input(temps, volts):
    with pytest.raises(ValueError):
        measure.box_tc_ppm(temps, volts)


def test_read_wrdata_case():
    rows = measure.read_wrdata(CASES / "tc_sweep_ok.txt")
    assert rows[0] == [-20.0, 1.0203] and rows[-1] == [85.0, 1.0211]


@pytest.mark.parametrize("name", ["tc_sweep_garbled.txt", "tc_sweep_empty.txt", "no_such_file.txt"])
def test_read_wrdata_refuses(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name)


def test_code_of_bits():
    assert measure.code_of_bits([1, 0, 0, 0, 0, 0]) == 32
    assert measure.code_of_bits([0, 0, 0, 0, 0, 1]) == 1
    assert measure.code_of_bits([1, 0, 0, 1, 0, 1]) == 37
    with pytest.raises(ValueError):
        measure.code_of_bits([1, 0, 1])
    with pytest.raises(ValueError):
        measure.code_of_bits([2, 0, 0, 0, 0, 0])


def test_values_reads_echoed_lines():
    text = "Note: x\nb5 = 1\nvref_at_corner_v = 1.0213\nnoise = failed\nb5 = 0\n"
    assert measure.values(text) == {"b5": 0.0, "vref_at_corner_v": 1.0213}


def test_tc_bench_fails_without_its_inputs(tmp_path):
    # the command bench must exit non-zero, printing no figure, when signoff's inputs are missing
    import os
    import subprocess
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(Path(__file__).resolve().parent.parent / "benches" / "tc.py")],
                          env=env, capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0 and "tc_ppm" not in done.stdout


def test_tc_bench_fails_on_a_broken_netlist(tmp_path):
    # a netlist that ngspice cannot read: the bench exits non-zero, with no figure
    import os
    import subprocess
    (tmp_path / "header.spice").write_text("* empty header\n")
    (tmp_path / "cells.spice").write_text(".subckt bg_core a b\nthis is not spice\n.ends\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, str(Path(__file__).resolve().parent.parent / "benches" / "tc.py")],
                          env=env, capture_output=True, text=True, timeout=300)
    assert done.returncode != 0 and "tc_ppm" not in done.stdout


def write_rows(path, rows):
    path.write_text("".join(" ".join(str(v) for v in row) + "\n" for row in rows))
    return path


def test_join_sweeps_known(tmp_path):
    down = write_rows(tmp_path / "down", [[25, 1.2], [20, 1.1], [15, 1.0]])
    up = write_rows(tmp_path / "up", [[25, 1.2], [30, 1.3]])
    rows = measure.join_sweeps(down, up, tmp_path / "out")
    assert rows == [[15, 1.0], [20, 1.1], [25, 1.2], [30, 1.3]]
    assert measure.read_wrdata(tmp_path / "out") == rows


def test_join_sweeps_one_point_each_way(tmp_path):
    down = write_rows(tmp_path / "down", [[-20, 1.0]])
    up = write_rows(tmp_path / "up", [[-20, 1.0], [-15, 2.0]])
    assert measure.join_sweeps(down, up, tmp_path / "out") == [[-20, 1.0], [-15, 2.0]]


@pytest.mark.parametrize("down_rows, up_rows", [
    ([[25, 1.2], [20, 1.1]], [[30, 1.3], [35, 1.4]]),   # no shared start
    ([[15, 1.0], [20, 1.1]], [[15, 1.0], [30, 1.3]]),   # down runs upward
])
def test_join_sweeps_refuses(tmp_path, down_rows, up_rows):
    down = write_rows(tmp_path / "down", down_rows)
    up = write_rows(tmp_path / "up", up_rows)
    with pytest.raises(ValueError):
        measure.join_sweeps(down, up, tmp_path / "out")


def test_join_sweeps_missing_or_garbled(tmp_path):
    up = write_rows(tmp_path / "up", [[25, 1.2], [30, 1.3]])
    with pytest.raises(ValueError):
        measure.join_sweeps(tmp_path / "none", up, tmp_path / "out")
    with pytest.raises(ValueError):
        measure.join_sweeps(CASES / "tc_sweep_garbled.txt", up, tmp_path / "out")
