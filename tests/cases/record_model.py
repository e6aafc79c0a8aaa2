"""Write the model parameters that model-bench runs printed as one TOML file, a section for each run.

    python3 tests/cases/record_model.py --commit HASH [--note TEXT] tt=build/model_tt ff_hot=build/model_ff_hot \
        > tests/cases/model_parameters.toml

Each CORNER=FOLDER is the --corner and --out of a `signoff sim signoff/culmen_count.toml model` run.
"""

import argparse
import math
import sys
import textwrap
from pathlib import Path


class RecordError(Exception):
    """A run folder or its log is missing or garbled."""


def printed_parameters(log):
    """The model_* lines of one bench log, as printed, in the order printed."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise RecordError(f"{log}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        if not line.startswith("model_"):
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        try:
            number = float(value)
        except ValueError:
            raise RecordError(f"{log}: {line!r} is not a number") from None
        if not equals or not name.isidentifier() or not math.isfinite(number):
            raise RecordError(f"{log}: {line!r} is not a parameter line")
        if name in found:
            raise RecordError(f"{log}: {name} is printed twice")
        found[name] = value
    if not found:
        raise RecordError(f"{log}: no model_ parameter lines")
    return found


def runs(corner, folder):
    """(label, log) of every run under one signoff sim folder: the corner, and the corner at each `at` setting."""
    base = Path(folder) / "spec" / "model"
    labels = sorted(path.name for path in base.glob("*") if path.name == corner or path.name.startswith(corner + "_"))
    if corner not in labels:
        raise RecordError(f"{base / corner} is missing")
    return [(label, base / label / "command.log") for label in labels]


def record(commit, note, sources):
    lines = ["# Model parameters as printed by the model bench, a section for each run, written by",
             "# tests/cases/record_model.py from these runs:"]
    sections = []
    for source in sources:
        corner, equals, folder = source.partition("=")
        if not equals or not corner or not folder:
            raise RecordError(f"{source!r} is not CORNER=FOLDER")
        lines.append(f"#   signoff sim signoff/culmen_count.toml model --corner {corner} --out {folder}")
        sections += runs(corner, folder)
    lines.append(f"# commit {commit}")
    lines += ["# " + part for part in textwrap.wrap(note, 100)]
    for label, log in sections:
        lines += ["", f"[{label}]"] + [f"{name} = {value}" for name, value in printed_parameters(log).items()]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--commit", required=True, help="git rev-parse --short HEAD of the runs")
    parser.add_argument("--note", default="", help="uncommitted changes at the runs, if any")
    parser.add_argument("sources", nargs="+", metavar="CORNER=FOLDER")
    arguments = parser.parse_args()
    sys.stdout.write(record(arguments.commit, arguments.note, arguments.sources))


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"record_model: {error}")
