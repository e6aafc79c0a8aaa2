"""Register check of a whole-circuit deck whose phase logic is every cell a transistor.

The deck writes registers.txt (time, then the register nets in the order of measure.events.register_nets) and
prints its figures under names of its own. Each figure passed as DECK_NAME=NAME is printed again as NAME only if
no register output changed away from its clock edge, so a deck with such a change gives no figure.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, events, ngspice  # noqa: E402


def gated(folder, vdd, names):
    timing = events.load_timing()
    checked, wrong = events.register_check(events.table_edges(folder / "registers.txt", timing, vdd), timing)
    if wrong:
        net, time = wrong[0]
        raise MeasureError(f"{len(wrong)} register changes away from their clock edges, the first of {net} at "
                           f"{time * 1e6:.4f} us, so no figure is given")
    if checked == 0:
        raise MeasureError("no register changed in the run, so the record can't be the deck's")
    log = (folder / "run.log").read_text(errors="replace")
    found = ngspice.values(log, list(names))
    return checked, {names[name]: found[name] for name in names}


def main(argv):
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("registers: SIGNOFF_DIR or SIGNOFF_VDD is not set, so there is no run to read", file=sys.stderr)
        return 1
    names = {}
    for argument in argv:
        deck_name, _, name = argument.partition("=")
        if not deck_name or not name:
            print(f"registers: '{argument}' is not DECK_NAME=NAME", file=sys.stderr)
            return 1
        names[deck_name] = name
    if not names:
        print("registers: no figure to pass on", file=sys.stderr)
        return 1
    try:
        checked, figures = gated(Path(folder), float(vdd), names)
    except MeasureError as error:
        print(f"registers: {error}", file=sys.stderr)
        return 1
    print(f"register_changes = {checked}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
