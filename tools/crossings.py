"""Each block's shortest bench at the crossings of process, supply, temperature and passives.

Writes build/crossings/crossings.toml from signoff/culmen_count.toml, runs `signoff sim` on it for every bench
at every crossing, each run in its own folder, and prints one table of the figures.
"""

import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/culmen_count.toml")
PENDING = Path("signoff/pending")
FOLDER = Path("build/crossings")

CORNERS = [
    {"name": "ss_hot", "process": "ss", "vdd": 1.62, "temp": 85, "res": "high", "cap": "high"},
    {"name": "ff_cold", "process": "ff", "vdd": 1.98, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ff_hot_1v62", "process": "ff", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low"},
    {"name": "ss_cold_rc_low", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ff_hot_rc_high", "process": "ff", "vdd": 1.98, "temp": 85, "res": "high", "cap": "high"},
]
PARAMS = {"vref": 1.0}

# longest first, so the slow runs start together
BENCHES = ["convert", "phases", "recharge", "comparator", "ota_pm", "powerup_slow", "startup"]
COMMANDS = {"convert": "python3 benches/convert.py --clocks 64"}
ROW_KEYS = ("name", "figure", "min", "max", "unit")

FIGURE = re.compile(r"([A-Za-z_][\w.]*)=(\S+?)(?:,\s|$)")
NO_FIGURE = "no line 'name = number' was printed"
ROW = re.compile(r"^row (\S+), (met|missed|not measured)\b")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def table(name, entries):
    lines = []
    for entry in entries:
        lines += ["", f"[[{name}]]"] + [f"{key} = {toml_value(value)}" for key, value in entry.items()]
    return lines


def pending_rows(text):
    return {line.split()[0].split(":")[-1] for line in text.splitlines()
            if line.strip() and line.split()[0].startswith("culmen_count:spec:")}


def configuration(root):
    """The crossing configuration: the cells, benches and rows of signoff/culmen_count.toml at the crossings.

    The locked limits are not included. Included files add up, so they would bring back tt, ss_cold and
    ff_hot, and rows that are still pending, such as model_agree on the convert bench, which prints no
    model_diff yet. Their rows on these benches are copied instead, without their corner lists, and rows on
    the pending list are left out.
    """
    project = tomllib.loads((root / CONFIG).read_text())
    limits = tomllib.loads((root / project["include"]).read_text())
    pending = pending_rows((root / PENDING).read_text()) if (root / PENDING).is_file() else set()

    benches = []
    for name in BENCHES:
        found = [bench for bench in project.get("bench", []) if bench["name"] == name]
        if len(found) != 1:
            raise SystemExit(f"crossings: {CONFIG} has {len(found)} benches named {name}")
        bench = dict(found[0])
        if name in COMMANDS:
            bench["command"] = COMMANDS[name]
        benches.append(bench)

    rows = []
    for row in limits.get("spec", []) + project.get("spec", []):
        if row["figure"].split(".")[0] in BENCHES and row["name"] not in pending and not row.get("stretch"):
            rows.append({key: row[key] for key in ROW_KEYS if key in row})

    corners = [{**corner, "params": PARAMS} for corner in CORNERS]
    lines = [f"kind = {toml_value(limits['kind'])}", f"kit = {toml_value(limits['kit'])}", 'name = "crossings"']
    if "models" in limits:
        lines += ["", "[models]"] + [f"{key} = {toml_value(value)}" for key, value in limits["models"].items()]
    if "spice" in project:
        lines += ["", "[spice]"] + [f"{key} = {toml_value(value)}" for key, value in project["spice"].items()]
    lines += table("corner", corners) + table("cell", project.get("cell", [])) + table("bench", benches)
    lines += table("spec", rows)
    return "\n".join(lines) + "\n", rows


def run(bench, corner):
    """One `signoff sim` of one bench at one corner, with its output kept in a log beside the run folder."""
    log = ROOT / FOLDER / "logs" / f"{bench}-{corner}.log"
    command = ["signoff", "sim", str(FOLDER / "crossings.toml"), bench, "--corner", corner,
               "--out", str(FOLDER / f"{bench}-{corner}"), "-j", "1"]
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    result = parse(bench, corner, log.read_text(errors="replace"), done.returncode)
    if result["status"] == "ran":
        for name, value in printed(ROOT / FOLDER / f"{bench}-{corner}" / "spec" / bench / corner).items():
            result["figures"].setdefault(name, value)
    return result


def printed(folder):
    """Every 'name = number' line of a run's logs, since signoff's summary line stops after a few figures."""
    found = {}
    for name in ("run.log", "command.log", "post.log"):
        path = Path(folder) / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = PRINTED.match(line)
                if match:
                    found[match[1]] = match[2]
    return found


def parse(bench, corner, text, returncode):
    """Figures and row verdicts of one run.

    A run is 'failed' when signoff reported no figures for it, whatever its exit status, and 'no figure'
    when its summary line is missing.
    """
    result = {"status": "no figure", "figures": {}, "rows": {}, "message": "", "returncode": returncode}
    prefix = f"{bench} {corner}: "
    summary = [line[len(prefix):] for line in text.splitlines() if line.startswith(prefix)]
    if summary:
        pairs = FIGURE.findall(summary[0])
        if pairs and summary[0].startswith(pairs[0][0] + "="):
            result["figures"] = dict(pairs)
            result["status"] = "ran"
        else:
            result["status"] = "no figure" if NO_FIGURE in summary[0] else "failed"
            result["message"] = summary[0]
    for line in text.splitlines():
        match = ROW.match(line)
        if match:
            result["rows"][match[1]] = match[2]
    if result["status"] == "ran" and returncode != 0 and not any(v == "missed" for v in result["rows"].values()):
        result["status"] = "failed"
        result["message"] = f"signoff sim exited with {returncode}"
    return result


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def cell(result, figure, row):
    if result is None:
        return "not run"
    if result["status"] != "ran":
        return result["status"].upper()
    if figure not in result["figures"]:
        return "NO FIGURE"
    text = result["figures"][figure]
    if number(text) is None:
        return f"NOT A NUMBER ({text})"
    if row is None:
        return text
    verdict = result["rows"].get(row["name"], "no verdict")
    return f"{text} {verdict}" if verdict == "met" else f"{text} {verdict.upper()}"


def render(results, rows):
    """One markdown table: a run line for each bench, then each figure that any of its runs printed."""
    names = [corner["name"] for corner in CORNERS if any(key[1] == corner["name"] for key in results)]
    by_figure = {row["figure"]: row for row in rows}
    header = ["Figure", "Row"] + names
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for bench in [bench for bench in BENCHES if any(key[0] == bench for key in results)]:
        runs = [results.get((bench, name)) for name in names]
        status = ["not run" if result is None else result["status"].upper() if result["status"] != "ran" else "ran"
                  for result in runs]
        lines.append("| " + " | ".join([f"{bench} (run)", ""] + status) + " |")
        figures = []
        for result in runs:
            for figure in (result or {}).get("figures", {}):
                if figure not in figures:
                    figures.append(figure)
        for row in rows:
            figure = row["figure"].split(".", 1)[1]
            if row["figure"].startswith(bench + ".") and figure not in figures:
                figures.append(figure)
        for figure in figures:
            row = by_figure.get(f"{bench}.{figure}")
            lines.append("| " + " | ".join([f"{bench}.{figure}", limit(row) if row else ""]
                                          + [cell(result, figure, row) for result in runs]) + " |")
    return "\n".join(lines)


def revision(root):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True)
    commit = head.stdout.strip() or "unknown"
    return commit + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4, help="signoff sim runs at once, one thread each")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="only these benches")
    parser.add_argument("--corner", action="append", choices=[corner["name"] for corner in CORNERS],
                        help="only these crossings")
    parser.add_argument("--config-only", action="store_true", help="write the configuration and stop")
    arguments = parser.parse_args()

    folder = ROOT / FOLDER
    (folder / "logs").mkdir(parents=True, exist_ok=True)
    text, rows = configuration(ROOT)
    config = folder / "crossings.toml"
    config.write_text(text)
    checked = subprocess.run(["signoff", "validate", str(config.relative_to(ROOT))], cwd=ROOT)
    if checked.returncode != 0:
        return f"crossings: signoff validate refused {config}"
    if arguments.config_only:
        return 0

    benches = arguments.bench or BENCHES
    corners = arguments.corner or [corner["name"] for corner in CORNERS]
    jobs = [(bench, corner) for bench in BENCHES if bench in benches for corner in corners]
    commit = revision(ROOT)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = {pool.submit(run, bench, corner): (bench, corner)
                   for bench, corner in jobs}
        for future in concurrent.futures.as_completed(futures):
            bench, corner = futures[future]
            try:
                results[(bench, corner)] = future.result()
            except OSError as error:
                results[(bench, corner)] = {"status": "failed", "figures": {}, "rows": {},
                                            "message": str(error), "returncode": None}
            result = results[(bench, corner)]
            print(f"{bench} at {corner}: {result['status']} {result['message']}".rstrip(), flush=True)

    report = [f"Crossings at commit {commit}, runs in {FOLDER}/BENCH-CORNER, logs in {FOLDER}/logs", "",
              render(results, rows)]
    failures = [f"{bench} at {corner}: {result['message'] or result['status']}"
                for (bench, corner), result in sorted(results.items()) if result["status"] != "ran"]
    if failures:
        report += ["", "Runs without figures:"] + failures
    (folder / "table.md").write_text("\n".join(report) + "\n")
    print()
    print("\n".join(report))
    missed = any(verdict != "met" for result in results.values() for verdict in result["rows"].values())
    return 1 if failures or missed else 0


if __name__ == "__main__":
    sys.exit(main())
