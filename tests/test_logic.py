"""Tests of the logic bench's reading of its simulators (benches/logic.py) and of its reset test."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

# a reset assignment and what replaces it
RESET_LINES = {
    "flag": ("    if (!rst_s_n)     flag <= 1'b0;\n    else if (wake)", "    if (wake)"),
    "trim": ("      trim  <= 6'b100000;\n", ""),
}
MASK_RESET = ("      m     <= 6'b100000;\n", "")


def rtl_without(tmp_path, reset):
    """A scratch copy of bg_cal with the first occurrence of a reset assignment taken out."""
    line, replacement = reset
    text = logic.RTL.read_text()
    assert line in text
    copy = tmp_path / "bg_cal.sv"
    copy.write_text(text.replace(line, replacement, 1))
    return copy


def test_figure_known_answer():
    assert logic.figure("checks = 8635\nfailures = 3\n", "failures") == 3
    assert logic.figure("FAIL at 2.0 us: x\nunknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "",
    "checks = 10\n",
    "nfailures = 2\n",
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 1\nfailures = 0\n",
])
def test_figure_missing_or_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.figure(text, "failures")


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(logic.BenchError, match="missing simulator"):
        logic.check_tools()


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "bg_cal.sv"
    broken.write_text(logic.RTL.read_text().replace("endmodule", ""))
    with pytest.raises(logic.BenchError, match="iverilog"):
        logic.reset_test(broken, tmp_path)


def test_reset_test_passes_on_the_design(tmp_path):
    assert logic.reset_test(logic.RTL, tmp_path) == 0


# an unknown trim reaches flag at done
@pytest.mark.parametrize("output, count", [("flag", 1), ("trim", 2)])
def test_reset_test_counts_an_output_left_unknown(tmp_path, output, count):
    assert logic.reset_test(rtl_without(tmp_path, RESET_LINES[output]), tmp_path) == count


def test_reset_test_sees_the_trial_bit_left_unknown(tmp_path):
    # the mask's reset is its first assignment; without it the first trial code is 1xxxxx
    assert logic.reset_test(rtl_without(tmp_path, MASK_RESET), tmp_path) == 1
    assert "trim 1xxxxx" in (tmp_path / "reset_run.log").read_text()


# the wake's done is the first in the file, the search's the second
@pytest.mark.parametrize("which, what", [(0, "wake"), (1, "search")])
def test_reset_test_without_done_fails(tmp_path, which, what):
    parts = logic.RTL.read_text().split("done <= 1'b1;")
    assert len(parts) == 3
    stuck = tmp_path / "bg_cal.sv"
    stuck.write_text("done <= 1'b1;".join(parts[:which + 1]) + "done <= 1'b0;" + "done <= 1'b1;".join(parts[which + 1:]))
    with pytest.raises(logic.BenchError, match=f"the {what} did not reach done"):
        logic.reset_test(stuck, tmp_path)


def test_bench_passes_on_the_design_in_icarus(tmp_path):
    assert logic.icarus_bench(logic.RTL, tmp_path) == 0


def test_bench_counts_a_sar_that_keeps_the_lsb(tmp_path):
    keeps = tmp_path / "bg_cal.sv"
    keeps.write_text(logic.RTL.read_text().replace("trim <= cmp ? (trim & ~m) : trim;", "trim <= trim;", 1))
    assert keeps.read_text() != logic.RTL.read_text()
    assert logic.icarus_bench(keeps, tmp_path) > 0


def test_bench_stops_at_its_cycle_limit(tmp_path):
    # with the mask's reset deleted cal never falls, and the bench used to run without end
    assert logic.icarus_bench(rtl_without(tmp_path, MASK_RESET), tmp_path) > 0
    assert "cycle limit of 25000 clocks reached" in (tmp_path / "icarus_run.log").read_text()


# known faults of the wake and of the end of a search, each in a scratch copy
SLEEP_FAULTS = {
    "wake without valid": ("ok_q[1] && keep_q[1] && valid_q[1]", "ok_q[1] && keep_q[1]"),
    "cal falls with the last decision": ("              st   <= S_LAST;",
                                         "              st   <= S_SETTLE;\n              cal  <= 1'b0;"),
    "flag cleared with done": ("  always_ff @(posedge gclk)\n    if (!rst_s_n)     flag",
                               "  always_ff @(posedge gclk or negedge rst_s_n)\n    if (!rst_s_n)     flag"),
}


@pytest.mark.parametrize("fault", sorted(SLEEP_FAULTS))
def test_bench_counts_a_sleep_fault(tmp_path, fault):
    old, new = SLEEP_FAULTS[fault]
    text = logic.RTL.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "bg_cal.sv"
    copy.write_text(text.replace(old, new))
    assert logic.icarus_bench(copy, tmp_path) > 0
