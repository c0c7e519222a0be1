"""tools/results_table.py: the README's results table from a sign-off run."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "results"


def cells(text, about):
    for line in text.splitlines():
        parts = [cell.strip() for cell in line.strip("|").split("|")]
        if parts[0] == about:
            return parts
    raise AssertionError(f"no row {about!r}")


def test_known_rows():
    text = results_table.table(CASES / "bandgap.toml", CASES)
    vref = cells(text, "V_REF in its window")
    assert vref[1] == "at least 1, at most 1.3 V"
    assert vref[2] == "1.02"
    assert vref[3] == "1.006 to 1.03"
    assert vref[4] == "1.003 to 1.04 (2)"
    assert vref[5] == "core and OTA extracted, extracted"
    assert vref[6] == "met"
    agree = cells(text, "Model against transistors")
    assert agree[3] == "69 to 124"
    assert agree[4] == ""
    assert agree[5] == "model, core and OTA extracted"


def test_span_either_order():
    assert results_table.span([3.0, 1.0, 2.0]) == "1 to 3"
    assert results_table.span([1.0, 3.0, 2.0]) == "1 to 3"
    assert results_table.span([2.5]) == "2.5"


def garble(name, old, new):
    def change(folder):
        path = folder / name
        path.write_text(path.read_text().replace(old, new) if old else new)
    return change


def remove(name):
    return lambda folder: (folder / name).unlink()


@pytest.mark.parametrize("change, message", [
    (remove("values.csv"), "no such file"),
    (garble("values.csv", "1.006", "1.0o6"), "not a number"),
    (garble("values.csv", "slow_cold,1.03", "nocorner,1.03"), "not the five"),
    (garble("table.md", "", "| Row | Limit |\n|---|---|\n"), "not a sign-off table"),
])
def test_bad_run_fails(tmp_path, change, message):
    for name in ("values.csv", "table.md"):
        shutil.copy(CASES / name, tmp_path / name)
    change(tmp_path)
    with pytest.raises(ValueError, match=message):
        results_table.table(CASES / "bandgap.toml", tmp_path)


def test_escaped_pipe_stays_in_its_cell():
    assert results_table.split_row(r"| \|vf - vr\| at the end | at most 200 | met |") == [
        "|vf - vr| at the end", "at most 200", "met"]
