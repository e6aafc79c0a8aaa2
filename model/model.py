"""The real-number model of culmen-count in Icarus, run as a conversion or as a light and dark frame pair."""

import argparse
import dataclasses
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1e-6
NAMES = ("q", "cf", "vth", "gain", "offset", "vint_low", "vint_high", "delay", "hysteresis", "trip_centre", "leak",
         "temp")
MODEL_SOURCES = ("parameters.sv", "photodiode.sv", "leakage.sv", "packet.sv", "integrator.sv", "comparator.sv",
                 "culmen_model.sv")
RTL_SOURCES = ("ctrl_phase.sv", "ctrl_frame.sv", "control.sv")
CELL_SOURCES = ("primitives.v", "sky130_fd_sc_hd.v")

# tt with the extracted core, for a sweep by hand
TYPICAL = {
    "q": 74.3e-15, "cf": 74.3e-15 * 6.8, "vth": 0.80, "gain": 3000.0, "offset": -0.3e-3, "vint_low": 0.25,
    "vint_high": 1.45, "delay": 40e-9, "hysteresis": 2.2e-3, "trip_centre": 0.80, "leak": 0.15e-12, "temp": 27.0,
}


class ModelError(Exception):
    """The model could not be built or run, or gave no usable result."""


@dataclasses.dataclass(frozen=True)
class Conversion:
    current: float
    clocks: int
    count: int
    tally: int
    over: int
    dark: int
    vint_start: float
    vint_end: float
    residue: float
    reading: float
    count_error: float


@dataclasses.dataclass(frozen=True)
class LightDark:
    current: float
    frame: int
    light_count: int
    dark_count: int
    light_over: int
    dark_over: int
    vint_start: float
    vint_middle: float
    vint_end: float
    light_reading: float
    dark_reading: float
    err_pct: float
    dark_vint_min: float
    dark_vint_max: float


def finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is {number}")
    return number


def checked(parameters):
    """The model's parameters as finite floats, in SI units."""
    if not isinstance(parameters, dict):
        raise ModelError("the parameters must be a dict of name to value")
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ModelError(f"parameters {', '.join(missing)} missing")
    values = {name: finite(name, parameters[name]) for name in NAMES}
    for name in ("q", "cf", "gain"):
        if values[name] <= 0:
            raise ModelError(f"{name} is {values[name]}; it must be positive")
    for name in ("vth", "trip_centre"):
        if not values["vint_low"] < values[name] < values["vint_high"]:
            raise ModelError(f"{name} {values[name]} V lies outside vint_low to vint_high")
    return values


def cell_folder():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    for name in CELL_SOURCES:
        if not (folder / name).is_file():
            raise ModelError(f"{folder / name} is missing, so PDK_ROOT is wrong")
    return folder


def compile_model(testbench, folder):
    """Compile the model, the product's control and the kit's cells with testbench; returns the vvp file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = cell_folder()
    target = folder / (Path(testbench).stem + ".vvp")
    sources = ([cells / name for name in CELL_SOURCES] + [ROOT / "rtl" / name for name in RTL_SOURCES]
               + [ROOT / "model" / name for name in MODEL_SOURCES] + [Path(testbench)])
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(target)] + [str(path) for path in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed") from None
    (folder / (target.stem + ".compile.log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"iverilog failed on {testbench}:\n{result.stderr.strip()[-2000:]}")
    return target


def plusargs(values):
    return [f"+{name}={values[name]:.12g}" for name in NAMES]


def simulate(compiled, arguments, log):
    """Run a compiled testbench and return its "name value" lines as a dict of strings."""
    try:
        result = subprocess.run(["vvp", "-n", str(compiled)] + arguments, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("vvp is not installed") from None
    Path(log).write_text(result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    if result.returncode != 0 or "end" not in lines:
        raise ModelError(f"{compiled.name} stopped early (exit {result.returncode}):\n"
                         f"{(result.stdout + result.stderr).strip()[-2000:]}")
    found = {}
    for line in lines:
        fields = line.split()
        if len(fields) == 2:
            found[fields[0]] = fields[1]
    return found


def field(found, name, kind=float):
    if name not in found:
        raise ModelError(f"the model printed no {name}")
    value = finite(name, found[name])
    if kind is int:
        if value != int(value):
            raise ModelError(f"{name} is {value}, not a whole number")
        return int(value)
    return value


def run_testbench(parameters, mode, current, clocks, folder):
    values = checked(parameters)
    current = finite("current", current)
    if current < 0:
        raise ModelError(f"current is {current} A; it must not be negative")
    if int(clocks) != clocks or not 2 <= clocks <= 100_000:
        raise ModelError(f"{clocks} clocks; a frame holds 2 to 100000")
    folder = Path(folder)
    compiled = compile_model(ROOT / "model/model_tb.sv", folder)
    arguments = plusargs(values) + [f"+mode={mode}", f"+current={current:.12g}", f"+clocks={int(clocks)}"]
    return values, simulate(compiled, arguments, folder / f"{mode}_{current:.6g}.log")


def conversion(parameters, current, clocks=256, folder="build/model"):
    """One frame of `clocks` counted clocks after a start from the centre of the loop interval."""
    values, found = run_testbench(parameters, "conversion", current, clocks, folder)
    count = field(found, "count", int)
    tally = field(found, "tally", int)
    counted = field(found, "counted_clocks", int)
    if counted != clocks:
        raise ModelError(f"counting was high for {counted} clocks of a {clocks}-clock frame")
    vint_start, vint_end = field(found, "vint_start"), field(found, "vint_end")
    residue = (vint_end - vint_start) * values["cf"] / values["q"]
    return Conversion(current=current, clocks=clocks, count=count, tally=tally, over=field(found, "over", int),
                      dark=field(found, "dark", int), vint_start=vint_start, vint_end=vint_end, residue=residue,
                      reading=count + residue, count_error=count - current * clocks * PERIOD / values["q"])


def window(parameters, current, clocks=256, folder="build/model"):
    """Dump pulses over `clocks` clocks from a rising edge with vint at the centre of the loop interval, no frame."""
    values, found = run_testbench(parameters, "window", current, clocks, folder)
    count = field(found, "count", int)
    vint_start, vint_end = field(found, "vint_start"), field(found, "vint_end")
    residue = (vint_end - vint_start) * values["cf"] / values["q"]
    return Conversion(current=current, clocks=clocks, count=count, tally=count, over=0, dark=0, vint_start=vint_start,
                      vint_end=vint_end, residue=residue, reading=count + residue,
                      count_error=count - current * clocks * PERIOD / values["q"])


def light_dark(parameters, current, frame=100_000, folder="build/model"):
    """A light frame at `current` and a dark frame back to back, each read as count plus residue."""
    current = finite("current", current)
    if current <= 0:
        raise ModelError(f"current is {current} A; a light frame needs light")
    values, found = run_testbench(parameters, "light_dark", current, frame, folder)
    cf_over_q = values["cf"] / values["q"]
    vint_start, vint_middle, vint_end = (field(found, name) for name in ("vint_start", "vint_middle", "vint_end"))
    light_count, dark_count = field(found, "light_count", int), field(found, "dark_count", int)
    light_reading = light_count + (vint_middle - vint_start) * cf_over_q
    dark_reading = dark_count + (vint_end - vint_middle) * cf_over_q
    measured = (light_reading - dark_reading) * values["q"] / (frame * PERIOD)
    return LightDark(current=current, frame=frame, light_count=light_count, dark_count=dark_count,
                     light_over=field(found, "light_over", int), dark_over=field(found, "dark_over", int),
                     vint_start=vint_start, vint_middle=vint_middle, vint_end=vint_end, light_reading=light_reading,
                     dark_reading=dark_reading, err_pct=(measured - current) / current * 100,
                     dark_vint_min=field(found, "dark_vint_min"), dark_vint_max=field(found, "dark_vint_max"))


def sweep(parameters, currents, clocks=256, folder="build/model"):
    return [conversion(parameters, current, clocks, Path(folder) / f"{current:.6g}") for current in currents]


def main():
    parser = argparse.ArgumentParser(description="conversions of the model at a list of currents")
    parser.add_argument("currents", nargs="*", type=float, default=[0.5e-9, 10e-9, 20e-9, 30e-9, 45e-9])
    parser.add_argument("--clocks", type=int, default=256)
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="parameter in SI units, over the typical set")
    arguments = parser.parse_args()
    parameters = dict(TYPICAL)
    for setting in arguments.set:
        name, _, value = setting.partition("=")
        if name not in NAMES:
            raise ModelError(f"--set {setting}: {name} is not a model parameter")
        parameters[name] = finite(name, value)
    print("current_na count count_err residue reading")
    for result in sweep(parameters, arguments.currents, arguments.clocks, arguments.out):
        print(f"{result.current * 1e9:.4g} {result.count} {result.count_error:.4f} {result.residue:.4f} "
              f"{result.reading:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        sys.exit(f"model: {error}")
