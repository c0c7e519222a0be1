"""tc bench: the search-only deck and its switch."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tc  # noqa: E402


def test_search_only_drops_the_sweeps():
    deck = tc.DECK.format(header="h", netlist="n", root="r", sources="", search="op", sweep="s", start=-20)
    short = tc.search_only(deck)
    assert "dc temp" not in short and "wrdata" not in short
    assert short.endswith('echo "vref_at_corner_v = $vfinal"\n.endc\n.end\n')
    assert short.count(".control") == 1 and short.count(".endc") == 1


def test_search_only_refuses_a_deck_without_sweeps():
    with pytest.raises(ValueError):
        tc.search_only("* deck\n.control\nop\n.endc\n.end\n")


@pytest.mark.parametrize("env, wanted", [({}, True), ({"SIGNOFF_SWEEP": "1"}, True), ({"SIGNOFF_SWEEP": "0"}, False),
                                         ({"SIGNOFF_SWEEP": "0.0"}, False), ({"SIGNOFF_SWEEP": "1.0"}, True)])
def test_sweep_wanted(env, wanted):
    assert tc.sweep_wanted(env) is wanted


@pytest.mark.parametrize("value", ["", "2", "no", "0.5", "nan"])
def test_sweep_wanted_refuses(value):
    with pytest.raises(ValueError):
        tc.sweep_wanted({"SIGNOFF_SWEEP": value})


def test_up_only_drops_the_one_point_sweep():
    deck = tc.DECK.format(header="h", netlist="n", root="r", sources="", search="op", sweep="s", start=-20)
    short = tc.up_only(deck, "s")
    assert "dc temp -20 -20 -5" not in short and "s.down" not in short
    assert "dc temp -20 85 5" in short and "wrdata s.up" in short


def test_up_only_refuses_another_start():
    deck = tc.DECK.format(header="h", netlist="n", root="r", sources="", search="op", sweep="s", start=25)
    with pytest.raises(ValueError):
        tc.up_only(deck, "s")
