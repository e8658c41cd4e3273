#!/usr/bin/env python3
"""Plot of net battery power from the tuning sweep's CSV."""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_rows(path):
    """Rows of a sweep CSV, comment lines skipped, failed points dropped."""
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = [row for row in csv.DictReader(lines) if row["status"] == "ok"]
    if not rows:
        raise ValueError(f"{path} holds no finished point")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="CSV of the code sweep")
    parser.add_argument("capacitors", help="CSV of the tuning capacitor sweep")
    parser.add_argument("output", help="PNG to write")
    arguments = parser.parse_args(argv)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)

    # power against code, one curve for each supply
    rows = read_rows(arguments.codes)
    for vdd in sorted({float(row["vdd"]) for row in rows}):
        points = sorted((int(row["code"]), float(row["net_power_uw"])) for row in rows if float(row["vdd"]) == vdd)
        left.plot(*zip(*points), marker="o", label=f"{vdd:.1f} V")
    left.set_xlabel("on-time code TON")
    left.set_title(f"C_R {float(rows[0]['ctune_pf']):.0f} pF", fontsize=8)
    left.set_ylabel("net battery power (uW)")
    left.legend(fontsize=8)
    left.grid(alpha=0.3)

    # power against the tuning capacitor
    rows = read_rows(arguments.capacitors)
    points = sorted((float(row["ctune_pf"]), float(row["net_power_uw"])) for row in rows)
    right.plot(*zip(*points), marker="o")
    right.set_xlabel("tuning capacitor C_R (pF)")
    right.set_title(f"code {rows[0]['code']}, {float(rows[0]['vdd']):.1f} V", fontsize=8)
    right.grid(alpha=0.3)

    figure.suptitle("charge bench at tt, schematic (make sweep)", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"plot_tuning: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
