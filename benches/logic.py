"""Self-checking frame cases of the control logic around the real-number model, and the reset test, in Icarus."""

import argparse
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from measure.realnumber import model

ROOT = Path(__file__).resolve().parents[1]

RECORDED = ROOT / "tests/cases/model_parameters.toml"

# model parameter, the name that the model bench prints it under, and the unit it is printed in
PRINTED = {
    "q": ("model_q_fc", 1e-15), "cf": ("model_cf_ff", 1e-15), "vth": ("model_vth_v", 1.0),
    "gain": ("model_gain", 1.0), "offset": ("model_offset_uv", 1e-6), "vint_low": ("model_vint_low_v", 1.0),
    "vint_high": ("model_vint_high_v", 1.0), "delay": ("model_delay_ns", 1e-9),
    "hysteresis": ("model_hysteresis_mv", 1e-3), "trip_centre": ("model_trip_centre_v", 1.0),
    "leak": ("model_leak_pa", 1e-12), "temp": ("model_temp_c", 1.0),
}

# recorded model-bench run of each case
# The 45 nA restart uses ff_hot, the lowest Q, where the rail and the photodiode take longest to drain.
CASES = {
    "frame_0p5na": "tt",
    "frame_10na": "tt",
    "frame_20na": "tt",
    "frame_45na": "tt",
    "back_to_back": "tt",
    "after_reset": "tt",
    "power_up": "tt",
    "long_dark_85c": "tt_temp_85",
    "dark_timeout": "tt_temp_85",
    "steady_100na": "tt",
    "clock_stop_20na": "tt",
    "restart_45na": "ff_hot",
    "short_frames_80na": "tt",
    "light_step": "tt",
    "counting_window": "tt",
    "reset_mid_frame": "tt",
    "frame_zero": "tt",
    "frame_zero_queued": "tt",
}

# failures of rtl/ctrl_frame.sv that the bench still shows, with the cause
KNOWN_MISSES = {}

# outputs of the reset test, with the range register, which no output shows
OUTPUT_WIDTHS = {"dump": 1, "guard": 1, "phi1": 1, "drive": 1, "drive_b": 1, "phi1_low": 1, "drive_low": 1,
                 "drive_low_b": 1, "low_range": 1, "count": 17, "done": 1, "over": 1, "dark": 1, "counting": 1}
RESET_INSTANTS = tuple(f"{instant}_{level}" for level in ("low", "high")
                       for instant in ("in_reset", "after_dump", "after_frame"))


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


def recorded_parameters(path, runs):
    """The model's parameters in SI units for each named run of the recorded file."""
    try:
        with open(path, "rb") as handle:
            recorded = tomllib.load(handle)
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path} is garbled: {error}") from None
    parameters = {}
    for run_name in sorted(set(runs)):
        section = recorded.get(run_name)
        if not isinstance(section, dict):
            raise BenchError(f"{path} has no run {run_name}")
        values = {}
        for name in model.NAMES:
            if name not in PRINTED:
                raise BenchError(f"the model takes {name}, which the recorded runs do not hold")
            printed, unit = PRINTED[name]
            value = section.get(printed)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"{path}: run {run_name} gives {printed} as {value!r}")
            values[name] = value * unit
        parameters[run_name] = model.checked(values)
    return parameters


def logic_cases(folder):
    """(failures, lines) over every case."""
    compiled = model.compile_model(ROOT / "benches/logic_tb.sv", folder)
    parameters = recorded_parameters(RECORDED, CASES.values())
    failures = 0
    lines = [f"recorded {run_name}: q {values['q'] * 1e15:.4f} fC, Cf/Q {values['cf'] / values['q']:.4f}, "
             f"temp {values['temp']:g} C" for run_name, values in parameters.items()]
    for name, run_name in CASES.items():
        found = [line for line in run(["vvp", "-n", str(compiled)] + model.plusargs(parameters[run_name])
                                      + [f"+case={name}"], folder / f"{name}.log") if line.startswith("result ")]
        if len(found) != 1:
            raise BenchError(f"case {name} printed {len(found)} result lines")
        verdict, _, numbers = found[0].removeprefix("result ").partition(" ")
        if verdict not in ("pass", "fail"):
            raise BenchError(f"case {name} printed {found[0]!r}")
        if verdict == "fail":
            failures += 1
        miss = f" (known miss: {KNOWN_MISSES[name]})" if name in KNOWN_MISSES else ""
        lines.append(f"{name} ({run_name}) {verdict}{miss}: {numbers}")
    return failures, lines


def reset_test(folder):
    """Unknown output bits of the control alone, summed over its reports in reset and after it."""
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
    return reset_reports(run(["vvp", "-n", str(target)], folder / "reset_tb.log"))


def reset_reports(lines):
    """(unknown bits summed over the reports, one line a report) from the reset test's output."""
    found = [line.split() for line in lines if line.startswith("unknown ")]
    instants = [fields[1] if len(fields) > 1 else "" for fields in found]
    if sorted(instants) != sorted(RESET_INSTANTS):
        raise BenchError(f"the reset test reported at {', '.join(instants) or 'no instant'}, "
                         f"not once at each of {', '.join(RESET_INSTANTS)}")
    total, reports = 0, []
    for fields in found:
        values = dict(zip(fields[3::2], fields[4::2]))
        if len(fields) != 3 + 2 * len(OUTPUT_WIDTHS) or sorted(values) != sorted(OUTPUT_WIDTHS) or not fields[2].isdigit():
            raise BenchError(f"the reset test printed {' '.join(fields)!r}")
        unknown = 0
        for name, width in OUTPUT_WIDTHS.items():
            bits = values[name].lower()
            if len(bits) != width or any(bit not in "01xz" for bit in bits):
                raise BenchError(f"the reset test printed {name} as {values[name]!r}")
            unknown += sum(bit in "xz" for bit in bits)
        if unknown != int(fields[2]):
            raise BenchError(f"the reset test counted {fields[2]} unknown bits at {fields[1]} where it printed {unknown}")
        total += unknown
        reports.append(f"reset {fields[1]} unknown bits {unknown}: {' '.join(fields[3:])}")
    return total, reports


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
