"""Bench times of one signoff run, from the run folders that it leaves under build/signoff/NAME/spec."""

import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    stamps = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(stamps) < 2:
        raise SystemExit(f"run_times: {folder} holds {len(stamps)} files, too few to time the run")
    return max(stamps) - min(stamps)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="build/signoff/NAME")
    parser.add_argument("--total", type=float, required=True, help="wall time of the whole run in seconds")
    arguments = parser.parse_args()

    spec = arguments.folder / "spec"
    if not spec.is_dir():
        raise SystemExit(f"run_times: {spec} is missing, so the run left no bench folders")
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise SystemExit(f"run_times: {bench} holds no run folder")
        times = [run_seconds(run) for run in runs]
        benches[bench.name] = (len(runs), max(times), sum(times))
    if not benches:
        raise SystemExit(f"run_times: {spec} holds no bench folder")

    print(f"{'bench':<14} {'runs':>5} {'longest run (min)':>18} {'all runs (min)':>15}")
    for name, (runs, longest, total) in benches.items():
        print(f"{name:<14} {runs:>5} {longest / 60:>18.1f} {total / 60:>15.1f}")
    slowest = max(benches, key=lambda name: benches[name][1])
    print(f"slowest bench: {slowest}, {benches[slowest][1] / 60:.1f} min for its longest run")
    print(f"total time of the signoff run: {arguments.total / 60:.1f} min")


if __name__ == "__main__":
    sys.exit(main())
