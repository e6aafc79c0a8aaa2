"""Gather the sweep.csv of each corner's sweep run into one CSV under doc/, with the script's name in its first line."""

import argparse
import csv
import sys
from pathlib import Path

HEADER = ["corner", "current_a", "count", "count_err", "reading", "deviation_pct", "fails"]


def gather(runs, corners):
    rows = []
    for corner in corners:
        found = list(Path(runs).glob(f"{corner}/spec/sweep/{corner}/sweep.csv"))
        if len(found) != 1:
            raise SystemExit(f"sweep_record: {len(found)} sweep.csv files for {corner} under {runs}")
        with open(found[0], newline="") as stream:
            table = list(csv.reader(stream))
        if not table or table[0] != HEADER or len(table) < 101:
            raise SystemExit(f"sweep_record: {found[0]} does not hold a header and 100 or more currents")
        rows += table[1:]
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs")
    parser.add_argument("out")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--commit", required=True)
    arguments = parser.parse_args()
    rows = gather(arguments.runs, arguments.corners)
    with open(arguments.out, "w", newline="") as stream:
        stream.write(f"# written by tools/sweep_record.py from `make sweep` at commit {arguments.commit}\n")
        writer = csv.writer(stream)
        writer.writerow(HEADER)
        writer.writerows(rows)
    failures = sum(int(row[-1]) for row in rows)
    print(f"{len(rows)} points, {failures} failing, written to {arguments.out}")


if __name__ == "__main__":
    sys.exit(main())
