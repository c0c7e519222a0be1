#!/usr/bin/env python3
"""The datasheet's plots, from the benches' run folders and the sign-off's values.csv.

    plots.py tc OUT.png CORNER=SWEEP ... [--model CORNER=FILE ...]
    plots.py psrr OUT.png CORNER=FILE ...
    plots.py noise OUT.png CORNER=FILE ...
    plots.py powerup OUT.png WAVE
    plots.py mismatch OUT.png VALUES_CSV [--corner tt]
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import results_table  # noqa: E402

# powerup_wave.txt: time, vref, cal (VDDA side), done, t5 .. t0
WAVE_COLUMNS = 10
LOGIC_HIGH = 0.6  # half of VDDD

# values.csv rows over the mismatch samples
MISMATCH_ROWS = (
    ("tc_mismatch", "ppm/C", "TC, box method (ppm/C)"),
    ("residual_offset", "uV", "residual offset (uV)"),
)


def read_curve(path):
    """Two columns of a wrdata file (x, y) as two lists."""
    rows = measure.read_wrdata(path)
    return [row[0] for row in rows], [row[1] for row in rows]


def named_files(pairs):
    """CORNER=FILE words as (corner, path), corners unique."""
    named = []
    for pair in pairs:
        corner, equals, path = pair.partition("=")
        if not equals or not corner or not path:
            raise ValueError(f"'{pair}' is not CORNER=FILE")
        if corner in dict(named):
            raise ValueError(f"corner {corner} given twice")
        named.append((corner, path))
    return named


def read_wave(path):
    """The power-up waveform: time (s), vref (V), cal and done (0/1), and the trim code."""
    rows = measure.read_wrdata(path, WAVE_COLUMNS)
    wave = {"time": [], "vref": [], "cal": [], "done": [], "code": []}
    for row in rows:
        wave["time"].append(row[0])
        wave["vref"].append(row[1])
        wave["cal"].append(int(row[2] > LOGIC_HIGH))
        wave["done"].append(int(row[3] > LOGIC_HIGH))
        wave["code"].append(measure.code_of_bits([int(bit > LOGIC_HIGH) for bit in row[4:10]]))
    return wave


def read_samples(path, row_name, unit, corner="tt"):
    """One row's values over the mismatch samples at a corner, by sample number."""
    where = re.compile(rf"{re.escape(corner)} sample (\d+)")
    found = {}
    for place, value, row_unit, _ in results_table.read_values(path).get(row_name, []):
        match = where.fullmatch(place)
        if not match:
            continue
        if row_unit != unit:
            raise ValueError(f"{path}: {row_name} in '{row_unit}', not '{unit}'")
        found[int(match.group(1))] = value
    if len(found) < 2:
        raise ValueError(f"{path}: {len(found)} samples of {row_name} at {corner}, not a histogram")
    return [found[sample] for sample in sorted(found)]


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out)


def plot_tc(out, sweeps, models):
    curves = {corner: read_curve(path) for corner, path in sweeps}
    overlays = {corner: read_curve(path) for corner, path in models}
    for corner in overlays:
        if corner not in curves:
            raise ValueError(f"model curve for {corner}, which has no sweep")
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, (temps, volts) in curves.items():
        tc = measure.box_tc_ppm(temps, volts)
        line, = axes.plot(temps, [v * 1e3 for v in volts], marker=".", label=f"{corner}: {tc:.1f} ppm/C")
        if corner in overlays:
            model_temps, model_volts = overlays[corner]
            axes.plot(model_temps, [v * 1e3 for v in model_volts], linestyle="--", color=line.get_color(),
                      label=f"{corner}: model")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("V_REF (mV)")
    axes.set_title("V_REF after calibration (tc bench, core and OTA extracted)", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out)


def plot_frequency(out, curves, ylabel, title, logy):
    data = [(corner, read_curve(path)) for corner, path in curves]
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, (freqs, values) in data:
        axes.plot(freqs, values, label=corner)
    axes.set_xscale("log")
    if logy:
        axes.set_yscale("log")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out)


def plot_powerup(out, path):
    wave = read_wave(path)
    micro = [t * 1e6 for t in wave["time"]]
    plt = pyplot()
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6, 5), dpi=100,
                                                 gridspec_kw={"height_ratios": [2, 1.2, 1]})
    top.plot(micro, wave["vref"])
    top.set_ylabel("V_REF (V)")
    top.set_title("Power-up and calibration (powerup bench, core and OTA extracted)", fontsize=10)
    middle.step(micro, wave["code"], where="post")
    middle.set_ylabel("trim code")
    middle.set_ylim(-2, 65)
    bottom.step(micro, [level + 1.5 for level in wave["cal"]], where="post", label="cal")
    bottom.step(micro, wave["done"], where="post", label="done")
    bottom.set_yticks([0, 1, 1.5, 2.5], ["0", "1", "0", "1"])
    bottom.set_ylabel("logic")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8, loc="center right")
    for axes in (top, middle, bottom):
        axes.grid(True, alpha=0.3)
    save(figure, out)


def plot_mismatch(out, path, corner):
    data = [(read_samples(path, name, unit, corner), label) for name, unit, label in MISMATCH_ROWS]
    plt = pyplot()
    figure, panels = plt.subplots(1, len(data), figsize=(7, 3), dpi=100)
    for axes, (values, label) in zip(panels, data):
        axes.hist(values, bins=10)
        axes.set_xlabel(label)
        axes.set_ylabel("samples")
        axes.set_title(f"{len(values)} samples at {corner}, worst {max(values):.4g}", fontsize=9)
        axes.grid(True, alpha=0.3)
    figure.suptitle("Mismatch samples of the whole sign-off run", fontsize=10)
    save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    plots = parser.add_subparsers(dest="plot", required=True)
    tc = plots.add_parser("tc")
    tc.add_argument("out")
    tc.add_argument("sweeps", nargs="+", metavar="CORNER=SWEEP")
    tc.add_argument("--model", action="append", default=[], metavar="CORNER=FILE")
    for name in ("psrr", "noise"):
        one = plots.add_parser(name)
        one.add_argument("out")
        one.add_argument("curves", nargs="+", metavar="CORNER=FILE")
    powerup = plots.add_parser("powerup")
    powerup.add_argument("out")
    powerup.add_argument("wave")
    mismatch = plots.add_parser("mismatch")
    mismatch.add_argument("out")
    mismatch.add_argument("values")
    mismatch.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    try:
        if args.plot == "tc":
            plot_tc(args.out, named_files(args.sweeps), named_files(args.model))
        elif args.plot == "psrr":
            plot_frequency(args.out, named_files(args.curves), "PSRR (dB)",
                           "VDDA rejection at V_REF, code 100000 (psrr bench, core and OTA extracted)", False)
        elif args.plot == "noise":
            plot_frequency(args.out, named_files(args.curves), "noise density (uV/rtHz)",
                           "Output noise of V_REF, code 100000 (noise bench, core and OTA extracted)", True)
        elif args.plot == "powerup":
            plot_powerup(args.out, args.wave)
        else:
            plot_mismatch(args.out, args.values, args.corner)
    except ValueError as error:
        print(f"plots.py {args.plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
