#!/usr/bin/env python3
# Power per bias code

import argparse
import csv
import math
import sys

CODES = ["000", "001", "010", "011", "100", "101"]
CORNERS = ["typical", "slow", "fast"]


class MeasurementError(Exception):
    pass


def progress(message):
    print(f"power_table: {message}", file=sys.stderr)


def read_values(paths):
    """Return {corner: {code: mW}} from signoff values.csv files."""
    power = {}
    for path in paths:
        try:
            with open(path, encoding="ascii", newline="") as handle:
                rows = list(csv.reader(handle))
        except (OSError, UnicodeDecodeError) as error:
            raise MeasurementError(f"cannot read {path}: {error}") from None
        if not rows or rows[0][:4] != ["row", "where", "value", "unit"]:
            raise MeasurementError(f"{path}: not a values.csv (header {rows[0] if rows else 'missing'})")
        for number, row in enumerate(rows[1:], start=2):
            if len(row) < 4:
                raise MeasurementError(f"{path}:{number}: expected at least 4 fields, found {len(row)}")
            name, where, value, unit = row[:4]
            if not name.startswith("power_code"):
                continue
            code = name.removeprefix("power_code")
            corner = where.split()[0] if where.split() else ""
            if code not in CODES or corner not in CORNERS:
                raise MeasurementError(f"{path}:{number}: unknown code or corner in {row[:2]}")
            if unit != "mW":
                raise MeasurementError(f"{path}:{number}: unit {unit!r}, expected mW")
            try:
                figure = float(value)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {value!r}") from None
            if not math.isfinite(figure) or figure <= 0:
                raise MeasurementError(f"{path}:{number}: power must be positive and finite, got {value}")
            table = power.setdefault(corner, {})
            if code in table and table[code] != figure:
                raise MeasurementError(f"{path}:{number}: code {code} at {corner} given twice")
            table[code] = figure
    for corner, table in power.items():
        missing = [code for code in CODES if code not in table]
        if missing:
            raise MeasurementError(f"{corner}: no power for code {', '.join(missing)}")
    if not power:
        raise MeasurementError("no power rows found")
    return power


def rst_table(power):
    corners = [corner for corner in CORNERS if corner in power]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Code"]
    lines += [f"     - {corner.capitalize()} (mW)" for corner in corners]
    for code in CODES:
        lines.append(f"   * - {code}")
        lines += [f"     - {power[corner][code]:.2f}" for corner in corners]
    return "\n".join(lines) + "\n"


def plot(power, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        if corner in power:
            axes.plot(range(len(CODES)), [power[corner][code] for code in CODES], marker="o", label=corner)
    axes.axhline(5.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(len(CODES)), CODES)
    axes.set_xlabel("bias code")
    axes.set_ylabel("power at 250 MS/s (mW)")
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="Table and plot of power against bias code")
    parser.add_argument("values", nargs="+", help="values.csv files of the power and power_sweep runs")
    parser.add_argument("--png", help="write the plot here")
    args = parser.parse_args()
    try:
        power = read_values(args.values)
    except MeasurementError as error:
        print(f"power_table: error: {error}", file=sys.stderr)
        return 1
    progress(f"power of {len(CODES)} codes at {', '.join(power)}")
    print(rst_table(power), end="")
    if args.png:
        plot(power, args.png)
        progress(f"plot written to {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
