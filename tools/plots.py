#!/usr/bin/env python3
"""Plots for the datasheet, from the tc bench's sweeps (V_REF against temperature, code held
after the DC trim search), one file a corner: `python3 tools/plots.py OUT.png CORNER=FILE ...`.
Each FILE is the tc_sweep.txt that `signoff sim signoff/bandgap.toml tc --corner CORNER` wrote.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for argument in sys.argv[2:]:
        corner, _, path = argument.partition("=")
        rows = measure.read_wrdata(path)
        temps, volts = [row[0] for row in rows], [row[1] for row in rows]
        tc = measure.box_tc_ppm(temps, volts)
        axes.plot(temps, [v * 1e3 for v in volts], marker=".", label=f"{corner}: {tc:.1f} ppm/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("V_REF (mV)")
    axes.set_title("V_REF after calibration, core and OTA extracted (tc bench)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[1])


if __name__ == "__main__":
    main()
