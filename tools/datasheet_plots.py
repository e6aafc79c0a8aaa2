"""Draw the datasheet's plots into doc/ from a signoff run's bench logs and the recorded model sweep.

Every PNG that this script writes says in its corner that tools/datasheet_plots.py made it, and from what.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CURRENTS = {"0p5na": 0.5e-9, "10na": 10e-9, "20na": 20e-9, "30na": 30e-9, "45na": 45e-9}
PERIOD = 1e-6
CLOCKS = 256
NOMINAL_Q = 60e-15
RESET = 1e-6
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def figures(log):
    """{name: value} of the 'name = number' lines of a command bench's log."""
    if not log.is_file():
        raise SystemExit(f"datasheet_plots: {log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def need(found, name, log):
    if name not in found:
        raise SystemExit(f"datasheet_plots: {log} prints no {name}")
    return found[name]


def sweep(path):
    rows = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    table = list(csv.DictReader(rows))
    if not table:
        raise SystemExit(f"datasheet_plots: {path} holds no points")
    by_corner = {}
    for row in table:
        by_corner.setdefault(row["corner"], []).append(row)
    return by_corner


def stamp(figure, source):
    figure.text(0.99, 0.005, f"tools/datasheet_plots.py, {source}", ha="right", va="bottom", fontsize=6, color="0.4")


def transfer_and_inl(spec, model, out, run):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for corner in CORNERS:
        log = spec / "inl" / corner / "command.log"
        found = figures(log)
        currents = list(CURRENTS.values())
        readings = [need(found, f"{label}_reading", log) for label in CURRENTS]
        deviations = [need(found, f"{label}_deviation_pct", log) for label in CURRENTS]
        rows = [row for row in model.get(corner, []) if row["deviation_pct"]]
        upper.plot([float(row["current_a"]) * 1e9 for row in rows], [float(row["reading"]) for row in rows],
                   color=COLOURS[corner], linewidth=0.8, label=f"{corner}, model")
        upper.plot([current * 1e9 for current in currents], readings, "o", color=COLOURS[corner],
                   label=f"{corner}, extracted core")
        lower.plot([float(row["current_a"]) * 1e9 for row in rows], [float(row["deviation_pct"]) for row in rows],
                   color=COLOURS[corner], linewidth=0.8)
        lower.plot([current * 1e9 for current in currents], deviations, "o", color=COLOURS[corner])
    upper.set_ylabel("count + residue, 256 clocks")
    upper.legend(fontsize=7)
    upper.grid(alpha=0.3)
    lower.axhline(0.25, color="0.5", linestyle="--", linewidth=0.8)
    lower.axhline(-0.25, color="0.5", linestyle="--", linewidth=0.8)
    lower.set_ylabel("INL (% of full scale)")
    lower.set_xlabel("photocurrent (nA)")
    lower.grid(alpha=0.3)
    stamp(figure, f"inl bench and make sweep, {run}")
    figure.tight_layout()
    figure.savefig(out / "transfer-inl.png", dpi=110)


def dynamic_range(spec, out, run):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        log = spec / "inl" / corner / "command.log"
        found = figures(log)
        q = need(found, "q_fc", log) * 1e-15
        currents = list(CURRENTS.values())
        errors = [100 * (need(found, f"{label}_reading", log) * q / (CLOCKS * PERIOD) - current) / current
                  for label, current in CURRENTS.items()]
        axis.plot([current * 1e9 for current in currents], errors, "o-", color=COLOURS[corner],
                  label=f"{corner}, extracted core, 256 clocks")
        log = spec / "model" / f"{corner}_temp_85" / "command.log"
        found = figures(log)
        low = [45e-12, 11e-12]
        errors = [need(found, "err45_signed_pct", log), need(found, "err11_signed_pct", log)]
        axis.plot([current * 1e9 for current in low], errors, "s", color=COLOURS[corner], fillstyle="none",
                  label=f"{corner} at 85 C, model, 100 ms less a dark frame")
    axis.axhline(5, color="0.5", linestyle="--", linewidth=0.8)
    axis.axhline(-5, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xscale("log")
    axis.set_xlabel("photocurrent (nA)")
    axis.set_ylabel("reading error (%)")
    axis.legend(fontsize=6)
    axis.grid(alpha=0.3)
    stamp(figure, f"inl and model benches, {run}")
    figure.tight_layout()
    figure.savefig(out / "range.png", dpi=110)


def gain_error(spec, out, run):
    figure, axis = plt.subplots(figsize=(5, 3))
    errors = []
    for corner in CORNERS:
        log = spec / "inl" / corner / "command.log"
        errors.append(100 * (need(figures(log), "q_fc", log) * 1e-15 - NOMINAL_Q) / NOMINAL_Q)
    bars = axis.bar(CORNERS, errors, color=[COLOURS[corner] for corner in CORNERS])
    for bar, error in zip(bars, errors):
        axis.text(bar.get_x() + bar.get_width() / 2, error, f"{error:+.1f}%", ha="center", va="bottom", fontsize=8)
    axis.axhline(0, color="0.3", linewidth=0.8)
    axis.set_ylim(min(0, min(errors)) * 1.2, max(0, max(errors)) * 1.2)
    axis.set_ylabel("Q against 60 fC (%)")
    axis.grid(alpha=0.3, axis="y")
    stamp(figure, f"packet measurement of the inl bench, {run}")
    figure.tight_layout()
    figure.savefig(out / "gain-error.png", dpi=110)


def reset_converter(model, out, run):
    """The model's readings at tt beside a reset light-to-frequency converter with the same packet and a 1 us reset."""
    figure, axis = plt.subplots(figsize=(6, 3.4))
    rows = [row for row in model["tt"] if float(row["current_a"]) >= 0.5e-9]
    currents = [float(row["current_a"]) for row in rows]
    readings = [float(row["reading"]) for row in rows]
    # the sweep's own Q, from its highest current, where count plus residue is exact to a small fraction
    q = currents[-1] * CLOCKS * PERIOD / readings[-1]
    balanced = [100 * (reading * q - current * CLOCKS * PERIOD) / (current * CLOCKS * PERIOD)
                for current, reading in zip(currents, readings)]
    lost = [100 * (1 / (1 + current * RESET / q) - 1) for current in currents]
    axis.plot([current * 1e9 for current in currents], balanced, color="tab:blue", label="charge balancing, model, tt")
    axis.plot([current * 1e9 for current in currents], lost, color="tab:orange",
              label="integrate and reset, same Q and Cf, 1 us reset")
    axis.set_xlabel("photocurrent (nA)")
    axis.set_ylabel("transfer error (%)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    stamp(figure, f"make sweep at tt and the reset converter's formula, {run}")
    figure.tight_layout()
    figure.savefig(out / "reset-converter.png", dpi=110)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="a signoff run's spec folder, with inl/ and model/")
    parser.add_argument("--sweep", default="doc/model-sweep.csv")
    parser.add_argument("--run", required=True, help="the run's name, such as 'CI of commit abc1234'")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    spec, out = Path(arguments.spec), Path(arguments.out)
    model = sweep(arguments.sweep)
    transfer_and_inl(spec, model, out, arguments.run)
    dynamic_range(spec, out, arguments.run)
    gain_error(spec, out, arguments.run)
    reset_converter(model, out, arguments.run)


if __name__ == "__main__":
    sys.exit(main())
