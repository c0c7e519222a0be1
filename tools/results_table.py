#!/usr/bin/env python3
"""Results table of a whole sign-off run, typed out for the README and the datasheet.

    python3 tools/results_table.py CONFIG SPEC_DIR > table.md

CONFIG is signoff/bandgap.toml; SPEC_DIR holds the run's values.csv and table.md.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow_cold", "fast_hot", "slow_cold_high", "fast_hot_low"]
# signoff marks a row "schematic" while any leaf is simulated from its schematic; bg_core and
# bg_ota always carry their layouts, so such a row ran them extracted
SOURCES = {"layout": "extracted", "schematic": "core and OTA extracted"}


def rows_of(config):
    """[(name, about, figure)] of every [[spec]] row, the included files first."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += rows_of(ROOT / data["include"])
    for spec in data.get("spec", []):
        rows.append((spec["name"], spec.get("about", spec["name"]), spec["figure"]))
    return rows


def read_values(path):
    """{row: [(where, value, unit, netlist)]} from a sign-off values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with path.open(newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ValueError(f"{path}: not a sign-off values.csv")
    found = {}
    for number, line in enumerate(table[1:], 2):
        if len(line) != 5:
            raise ValueError(f"{path}:{number}: needs five fields")
        row, where, value, unit, netlist = line
        try:
            number_value = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {value!r}") from None
        found.setdefault(row, []).append((where, number_value, unit, netlist))
    return found


def read_status(path):
    """{about: (limit, status)} from a sign-off table.md."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or "Status" not in lines[0]:
        raise ValueError(f"{path}: not a sign-off table")
    header = split_row(lines[0])
    found = {}
    for line in lines[2:]:
        cells = split_row(line)
        if len(cells) != len(header):
            raise ValueError(f"{path}: a row has {len(cells)} cells, not {len(header)}")
        cell = dict(zip(header, cells))
        found[cell["Row"]] = (cell["Limit"], cell["Status"])
    return found


def split_row(line):
    """The cells of a markdown table row; a pipe escaped as \\| stays in its cell."""
    cells = re.split(r"(?<!\\)\|", line.strip()[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def corner_of(where):
    return where.split()[0]


def span(values):
    """'a' or 'a to b', least first."""
    if not values:
        return ""
    low, high = min(values), max(values)
    return f"{low:.5g}" if low == high else f"{low:.5g} to {high:.5g}"


def source_of(figure, netlists):
    bench = figure.split(".")[0]
    if bench == "model":
        return "model, core and OTA extracted"
    if bench == "logic":
        return "logic simulation"
    if bench == "flow":
        return "routed logic"
    return ", ".join(sorted({SOURCES.get(netlist, netlist) for netlist in netlists}))


def table(config, spec_dir):
    spec_dir = Path(spec_dir)
    values = read_values(spec_dir / "values.csv")
    status = read_status(spec_dir / "table.md")
    lines = ["| Row | Limit | Typical (tt) | Five corners | Mismatch samples | Source | Status |",
             "|---|---|---|---|---|---|---|"]
    for name, about, figure in rows_of(config):
        points = values.get(name, [])
        unit = points[0][2] if points else ""
        nominal = [(where, value) for where, value, _, _ in points if "sample" not in where]
        samples = [value for where, value, _, _ in points if "sample" in where]
        typical = [value for where, value in nominal if corner_of(where) == "tt"]
        unknown = {corner_of(where) for where, _ in nominal} - set(CORNERS)
        if unknown:
            raise ValueError(f"row {name}: corners {sorted(unknown)} are not the five")
        limit, state = status.get(about, ("", "not run"))
        mismatch = f"{span(samples)} ({len(samples)})" if samples else ""
        cells = [about, f"{limit} {unit}".strip(), span(typical), span([value for _, value in nominal]), mismatch,
                 source_of(figure, {netlist for _, _, _, netlist in points}), state]
        lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit(__doc__)
    try:
        print(table(argv[0], argv[1]))
    except (ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"results_table: {error}")


if __name__ == "__main__":
    main()
