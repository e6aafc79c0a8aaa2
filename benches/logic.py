"""Self-checking frame cases of the control logic around the real-number model, and the reset test, in Icarus."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from measure.realnumber import model

ROOT = Path(__file__).resolve().parents[1]

# typical parameters, extracted core at tt
TYPICAL = {
    "q": 74.3e-15, "cf": 74.3e-15 * 6.8, "vth": 0.80, "gain": 3000.0, "offset": -0.3e-3, "vint_low": 0.25,
    "vint_high": 1.45, "delay": 40e-9, "hysteresis": 2.2e-3, "leak": 0.15e-12, "temp": 27.0,
}

# The 45 nA restart uses the packet of ff_hot, the lowest Q, where the rail and the photodiode take longest
# to drain.
CASES = {
    "frame_0p5na": {},
    "frame_10na": {},
    "frame_20na": {},
    "frame_45na": {},
    "back_to_back": {},
    "after_reset": {},
    "power_up": {},
    "long_dark_85c": {"temp": 85.0},
    "dark_timeout": {"temp": 85.0},
    "steady_100na": {},
    "clock_stop_20na": {},
    "restart_45na": {"q": 65.3e-15, "cf": 65.3e-15 * 6.8, "temp": 85.0},
    "short_frames_80na": {},
    "light_step": {},
    "counting_window": {},
    "reset_mid_frame": {},
    "frame_zero": {},
    "frame_zero_queued": {},
}

# failures of rtl/ctrl_frame.sv that the bench still shows, with the cause
KNOWN_MISSES = {}

OUTPUT_WIDTHS = {"phi1": 1, "phi1_b": 1, "dump": 1, "dump_b": 1, "guard": 1, "count": 17, "done": 1, "over": 1,
                 "dark": 1, "counting": 1}
RESET_INSTANTS = ("in_reset", "released_high", "released_low")


class BenchError(Exception):
    """The bench could not run."""


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    log.write_text(result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    if result.returncode != 0 or "end" not in lines:
        raise BenchError(f"{log.name}: the run stopped early (exit {result.returncode}):\n"
                         f"{(result.stdout + result.stderr).strip()[-1500:]}")
    return lines


def logic_cases(folder):
    """(failures, lines) over every case."""
    compiled = model.compile_model(ROOT / "benches/logic_tb.sv", folder)
    failures, lines = 0, []
    for name, changes in CASES.items():
        parameters = dict(TYPICAL, **changes)
        found = [line for line in run(["vvp", "-n", str(compiled)] + model.plusargs(parameters) + [f"+case={name}"],
                                      folder / f"{name}.log") if line.startswith("result ")]
        if len(found) != 1:
            raise BenchError(f"case {name} printed {len(found)} result lines")
        verdict, _, numbers = found[0].removeprefix("result ").partition(" ")
        if verdict not in ("pass", "fail"):
            raise BenchError(f"case {name} printed {found[0]!r}")
        if verdict == "fail":
            failures += 1
        miss = f" (known miss: {KNOWN_MISSES[name]})" if name in KNOWN_MISSES else ""
        lines.append(f"{name} {verdict}{miss}: {numbers}")
    return failures, lines


def reset_test(folder):
    """Output bits of the control alone that are unknown in reset or after it, each bit counted once."""
    cells = model.cell_folder()
    target = folder / "reset_tb.vvp"
    sources = ([cells / "primitives.v", cells / "sky130_fd_sc_hd.v"]
               + [ROOT / "rtl" / name for name in ("ctrl_phase.sv", "ctrl_frame.sv", "control.sv")]
               + [ROOT / "benches/reset_tb.sv"])
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(target)] + [str(path) for path in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    (folder / "reset_tb.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on reset_tb.sv:\n{result.stderr.strip()[-1500:]}")
    found = [line.split() for line in run(["vvp", "-n", str(target)], folder / "reset_tb.log")
             if line.startswith("unknown ")]
    if len(found) != len(RESET_INSTANTS):
        raise BenchError(f"the reset test printed {len(found)} of {len(RESET_INSTANTS)} readings")
    unknown, lines = set(), []
    for fields in found:
        values = dict(zip(fields[3::2], fields[4::2]))
        if fields[1] not in RESET_INSTANTS or sorted(values) != sorted(OUTPUT_WIDTHS) or not fields[2].isdigit():
            raise BenchError(f"the reset test printed {' '.join(fields)!r}")
        for name, width in OUTPUT_WIDTHS.items():
            if len(values[name]) != width or any(bit not in "01xz" for bit in values[name].lower()):
                raise BenchError(f"the reset test printed {name} as {values[name]!r}")
            unknown.update((name, index) for index, bit in enumerate(values[name].lower()) if bit in "xz")
        lines.append(f"reset {fields[1]} unknown bits {fields[2]}: {' '.join(fields[3:])}")
    return len(unknown), lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", help="run folder when run by hand; signoff gives SIGNOFF_DIR")
    arguments = parser.parse_args()
    folder = arguments.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder: give --out or run through signoff")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    failures, case_lines = logic_cases(folder)
    unknown, reset_lines = reset_test(folder)
    for line in case_lines + reset_lines:
        print(line)
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as error:
        sys.exit(f"logic: {error}")
