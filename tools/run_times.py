"""CPU and wall time of each bench of one signoff run, from the ngspice_cpu.txt that tools/timed/ngspice leaves in each run folder."""

import argparse
import sys
from pathlib import Path

LOG = "ngspice_cpu.txt"


class TimesError(Exception):
    pass


def simulations(folder):
    """(cpu seconds, wall seconds) of every ngspice run recorded in one run folder."""
    log = folder / LOG
    if not log.is_file():
        raise TimesError(f"{log} is missing, so the runs of {folder} were not timed")
    runs = []
    for number, line in enumerate(log.read_text().splitlines(), 1):
        words = line.split()
        try:
            cpu, wall = (float(word) for word in words)
        except ValueError:
            raise TimesError(f"{log}, line {number}: '{line.strip()[:60]}' is not two numbers") from None
        if cpu < 0 or wall < 0:
            raise TimesError(f"{log}, line {number}: a negative time")
        runs.append((cpu, wall))
    if not runs:
        raise TimesError(f"{log} records no run")
    return runs


def run_wall(folder):
    stamps = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(stamps) < 2:
        raise TimesError(f"{folder} holds {len(stamps)} files, too few to time the run")
    return max(stamps) - min(stamps)


def bench_times(spec, unsimulated=()):
    """{bench: (runs, cpu of the longest run, cpu of all runs, wall of the longest run)} in seconds.

    The benches named in unsimulated run no ngspice, so their CPU is None. One of them that did record an
    ngspice run is an error, since then the list is wrong.
    """
    if not spec.is_dir():
        raise TimesError(f"{spec} is missing, so the run left no bench folders")
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise TimesError(f"{bench} holds no run folder")
        wall = [run_wall(run) for run in runs]
        if bench.name in unsimulated:
            recorded = [run for run in runs if (run / LOG).exists()]
            if recorded:
                raise TimesError(f"{recorded[0] / LOG} exists, but {bench.name} is listed as running no ngspice")
            benches[bench.name] = (len(runs), None, None, max(wall))
            continue
        cpu = [sum(seconds for seconds, _ in simulations(run)) for run in runs]
        benches[bench.name] = (len(runs), max(cpu), sum(cpu), max(wall))
    if not benches:
        raise TimesError(f"{spec} holds no bench folder")
    return benches


def table(benches, wall, cpu):
    lines = [f"{'bench':<14} {'runs':>5} {'CPU, longest run (min)':>23} {'CPU, all runs (min)':>20} {'wall, longest run (min)':>24}"]
    for name, (runs, longest, total, slowest) in benches.items():
        if longest is None:
            lines.append(f"{name:<14} {runs:>5} {'no ngspice':>23} {'no ngspice':>20} {slowest / 60:>24.2f}")
            continue
        lines.append(f"{name:<14} {runs:>5} {longest / 60:>23.2f} {total / 60:>20.2f} {slowest / 60:>24.2f}")
    simulated = [name for name in benches if benches[name][1] is not None]
    if not simulated:
        raise TimesError("no bench ran ngspice")
    costliest = max(simulated, key=lambda name: benches[name][1])
    lines.append(f"costliest run: {costliest}, {benches[costliest][1] / 60:.2f} CPU-min")
    lines.append(f"ngspice CPU of all benches: {sum(benches[name][2] for name in simulated) / 60:.1f} min")
    lines.append(f"signoff run: {wall / 60:.1f} min wall, {cpu / 60:.1f} CPU-min with every process that it started")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="build/signoff/NAME")
    parser.add_argument("--wall", type=float, required=True, help="wall time of the whole signoff run in seconds")
    parser.add_argument("--cpu", type=float, required=True, help="CPU time of the signoff run and its children in seconds")
    parser.add_argument("--unsimulated", nargs="*", default=[], help="benches that run no ngspice")
    arguments = parser.parse_args(argv)
    try:
        print(table(bench_times(arguments.folder / "spec", arguments.unsimulated), arguments.wall, arguments.cpu))
    except TimesError as error:
        sys.exit(f"run_times: {error}")


if __name__ == "__main__":
    main()
