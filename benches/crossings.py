#!/usr/bin/env python3
import argparse
import csv
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("signoff/joisar.toml")
LIMITS = Path("signoff/joisar.limits.toml")
OUT = Path("build/crossings")
SAMPLES = 5
JOBS = 2

# CROSSINGS
# vdd is vdda, and params carry vddd. Where the specification pairs a process
# with its own res and cap, the split-supply corners keep that pairing.
CORNERS = [
    {"name": "ss_hot", "process": "ss", "vdd": 1.62, "temp": 85, "params": {"vddd": 1.62}},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.62, "temp": 85, "params": {"vddd": 1.62}},
    {"name": "ff_cold_low", "process": "ff", "vdd": 1.62, "temp": -20, "params": {"vddd": 1.62}},
    {"name": "sf", "process": "sf", "vdd": 1.8, "temp": 27, "params": {"vddd": 1.8}},
    {"name": "fs", "process": "fs", "vdd": 1.8, "temp": 27, "params": {"vddd": 1.8}},
    {"name": "ss_cold_rc_low", "process": "ss", "vdd": 1.62, "temp": -20, "res": "low", "cap": "low",
     "params": {"vddd": 1.62}},
    {"name": "ff_hot_rc_high", "process": "ff", "vdd": 1.98, "temp": 85, "res": "high", "cap": "high",
     "params": {"vddd": 1.98}},
    {"name": "ff_hot_vddd_low", "process": "ff", "vdd": 1.98, "temp": 85, "res": "low", "cap": "low",
     "params": {"vddd": 1.62}},
    {"name": "ff_hot_vdda_low", "process": "ff", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low",
     "params": {"vddd": 1.98}},
    {"name": "ss_cold_vddd_low", "process": "ss", "vdd": 1.98, "temp": -20, "res": "high", "cap": "high",
     "params": {"vddd": 1.62}},
    {"name": "ss_cold_vdda_low", "process": "ss", "vdd": 1.62, "temp": -20, "res": "high", "cap": "high",
     "params": {"vddd": 1.98}},
]

BLOCK_BENCHES = ["trim", "noise", "decision", "sampling", "dac", "cmgen", "convert"]
PROCESS_CROSSINGS = ["ss_hot", "ff_hot_low", "ff_cold_low", "sf", "fs", "ss_cold_rc_low", "ff_hot_rc_high"]
HOT = ["ss_hot", "ff_hot_low", "ff_hot_rc_high", "ff_hot_vddd_low", "ff_hot_vdda_low"]
POWER = ["ff_hot_low", "ff_hot_rc_high", "ff_hot_vddd_low", "ff_hot_vdda_low"]
SPLIT = ["ss_cold_vddd_low", "ss_cold_vdda_low", "ff_hot_vddd_low", "ff_hot_vdda_low"]

# codes_typical is the codes row held at tt alone.
SKIPPED_ROWS = {"codes_typical"}


class CrossingError(Exception):
    pass


def plan():
    runs = [(bench, corner) for corner in PROCESS_CROSSINGS for bench in BLOCK_BENCHES]
    runs += [("power", corner) for corner in POWER]
    runs += [("pd", corner) for corner in HOT]
    runs += [("convert", corner) for corner in SPLIT]
    # Longest first, so the two slots finish together.
    slow = {"convert", "power", "trim", "dac", "sampling"}
    return sorted(runs, key=lambda run: run[0] not in slow)


# CONFIGURATION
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
    raise CrossingError(f"no TOML form for {value!r}")


def toml_table(header, table):
    lines = [header]
    lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def planned_benches():
    return {bench for bench, _ in plan()}


def crossing_rows(rows, benches):
    """Rows of the benches run here, held at every crossing."""
    kept = []
    for row in rows:
        if row["name"] in SKIPPED_ROWS or row["figure"].split(".")[0] not in benches:
            continue
        kept.append({key: value for key, value in row.items() if key not in ("corners", "reason")})
    return kept


def write_config(path):
    limits = tomllib.loads(LIMITS.read_text())
    config = tomllib.loads(CONFIG.read_text())
    if config.get("include") != str(LIMITS):
        raise CrossingError(f"{CONFIG} no longer includes {LIMITS}")

    # Every table of the configuration but the include and the planted faults,
    # whose rows may be left out here.
    kept = {key: value for key, value in config.items() if key not in ("include", "fault", "spec")}
    scalars = {key: value for key, value in kept.items() if not isinstance(value, (dict, list))}
    parts = [toml_table(f'kind = "{limits["kind"]}"\nkit = "{limits["kit"]}"', scalars)]
    parts.append(toml_table("[models]", limits["models"]))
    parts += [toml_table("[[corner]]", corner) for corner in CORNERS]
    for key, value in kept.items():
        if isinstance(value, dict):
            parts.append(toml_table(f"[{key}]", value))
        elif isinstance(value, list) and all(isinstance(item, dict) for item in value):
            parts += [toml_table(f"[[{key}]]", item) for item in value]
        elif key not in scalars:
            raise CrossingError(f"{CONFIG}: no TOML form for {key}")
    benches = planned_benches()
    parts += [toml_table("[[spec]]", row) for row in crossing_rows(limits["spec"], benches)]
    parts += [toml_table("[[spec]]", row) for row in crossing_rows(config.get("spec", []), benches)]

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))
    result = subprocess.run(["signoff", "validate", str(path)], capture_output=True, text=True)
    if result.returncode != 0:
        raise CrossingError(f"signoff validate {path} failed:\n{result.stdout}{result.stderr}")


# RUNS
def command(config_path, bench, corner):
    folder = OUT / "runs" / f"{bench}.{corner}"
    line = ["signoff", "sim", str(config_path), bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    if bench == "trim":
        line += ["--samples", str(SAMPLES)]
    return line, folder


def run(config_path, bench, corner):
    line, folder = command(config_path, bench, corner)
    log = OUT / "logs" / f"{bench}.{corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.time()
    with open(log, "w") as stream:
        result = subprocess.run(line, stdout=stream, stderr=subprocess.STDOUT)
    print(f"{bench} at {corner}: exit {result.returncode} after {time.time() - start:.0f} s", flush=True)
    return " ".join(line), result.returncode, log.read_text()


# READING
FIGURES = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?: mismatch)?: (?P<figures>.*)$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<value>\S+) (?P<unit>.*?) "
                 r"\((?P<limit>[^)]*)\) at (?P<where>.*)$")


def read_figures(text, bench, corner):
    """Every figure that the bench printed, as {name: text}; raises when the line is missing or garbled."""
    for line in text.splitlines():
        match = FIGURES.match(line)
        if match and match["bench"] == bench and match["corner"] == corner:
            figures = {}
            for item in match["figures"].split(", "):
                name, equals, value = item.partition("=")
                if not equals or not re.fullmatch(r"\w+", name):
                    raise CrossingError(f"{bench} at {corner} printed no figures: {match['figures']}")
                figures[name] = value
            return figures
    raise CrossingError(f"{bench} at {corner} printed no line of figures")


def read_rows(text, bench, corner, rows):
    """Each expected row's verdict as signoff printed it; raises when a row is missing or was not measured."""
    verdicts = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        name = line[4:].split(",")[0]
        match = ROW.match(line)
        if not match or not match["status"].startswith(("met", "missed")):
            raise CrossingError(f"{bench} at {corner}: {line}")
        if not (match["where"] == corner or match["where"].startswith((corner + " ", corner + ","))):
            raise CrossingError(f"{bench} at {corner} judged another corner: {line}")
        value = float(match["value"])
        if not math.isfinite(value):
            raise CrossingError(f"{bench} at {corner}: {line}")
        verdicts[name] = {"value": value, "unit": match["unit"], "limit": match["limit"],
                          "met": match["status"].startswith("met"), "status": match["status"],
                          "where": match["where"]}
    missing = [row["name"] for row in rows if row["name"] not in verdicts]
    if missing:
        raise CrossingError(f"{bench} at {corner} gave no verdict for {', '.join(missing)}")
    return verdicts


def read_netlists(text):
    """Which views were simulated, as signoff's closing line names them."""
    match = re.search(r"^Not a sign-off\. (.*?); runs in ", text, re.MULTILINE)
    if not match:
        raise CrossingError("signoff named no netlists")
    return match[1]


def outcome(bench, corner, command_line, exit_code, text, rows):
    expected = [row for row in rows if row["figure"].split(".")[0] == bench]
    netlists = read_netlists(text)
    figures = read_figures(text, bench, corner)
    verdicts = read_rows(text, bench, corner, expected)
    missed = any(not verdict["met"] and not row.get("stretch") for row, verdict in
                 ((row, verdicts[row["name"]]) for row in expected))
    if exit_code not in (0, 1) or (exit_code == 1) != missed:
        raise CrossingError(f"{bench} at {corner}: signoff exited {exit_code} with "
                            f"{'a' if missed else 'no'} missed row")
    results = []
    for row in expected:
        verdict = verdicts[row["name"]]
        results.append({"crossing": corner, "bench": bench, "row": row["name"], "figure": row["figure"],
                        "value": verdict["value"], "unit": verdict["unit"], "limit": verdict["limit"],
                        "status": verdict["status"] + (" (stretch)" if row.get("stretch") else ""),
                        "where": verdict["where"], "netlists": netlists, "command": command_line})
    return figures, results


# SUMMARY
def list_table(results):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - crossing", "     - figure", "     - value", "     - limit", "     - status", "     - command"]
    for result in results:
        cells = [result["crossing"], f"``{result['figure']}``", f"{result['value']:.4g} {result['unit']}",
                 result["limit"], result["status"], f"``{result['command']}``"]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def write_summary(results, figures, errors, prefix=""):
    fields = ["crossing", "bench", "row", "figure", "value", "unit", "limit", "status", "where", "netlists",
              "command"]
    with open(OUT / f"{prefix}summary.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=fields)
        writer.writeheader()
        writer.writerows(results)
    with open(OUT / f"{prefix}figures.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["crossing", "bench", "figure", "value", "command"])
        for (bench, corner, command_line), printed in figures.items():
            for name, value in printed.items():
                writer.writerow([corner, bench, name, value, command_line])
    (OUT / f"{prefix}summary.rst").write_text(list_table(results))
    (OUT / f"{prefix}errors.txt").write_text("".join(f"{error}\n" for error in errors))


def main():
    parser = argparse.ArgumentParser(description="run the benches at the crossings of the corners")
    parser.add_argument("--only", nargs="*", metavar="BENCH.CROSSING", help="a few runs of the plan")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"runs at a time (default {JOBS})")
    args = parser.parse_args()
    if args.jobs < 1:
        raise CrossingError("--jobs must be at least 1")

    config_path = OUT / "joisar_crossings.toml"
    write_config(config_path)
    rows = tomllib.loads(config_path.read_text())["spec"]
    runs = plan()
    if args.only:
        runs = [run for run in runs if f"{run[0]}.{run[1]}" in args.only]
        if len(runs) != len(args.only):
            raise CrossingError(f"not in the plan: {sorted(set(args.only) - {f'{b}.{c}' for b, c in runs})}")

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda item: (item, run(config_path, *item)), runs))

    results, figures, errors = [], {}, []
    for (bench, corner), (command_line, exit_code, text) in done:
        try:
            printed, judged = outcome(bench, corner, command_line, exit_code, text, rows)
        except CrossingError as error:
            errors.append(f"{error} ({command_line})")
            continue
        figures[(bench, corner, command_line)] = printed
        results += judged
    # A partial run keeps its summary apart from the whole plan's.
    prefix = "only." if args.only else ""
    write_summary(results, figures, errors, prefix)

    misses = [result for result in results if not result["status"].startswith("met")]
    print(f"{len(results)} figures, {len(misses)} missed, {len(errors)} runs unread; see {OUT}/{prefix}summary.csv")
    for miss in misses:
        print(f"MISS {miss['row']} at {miss['crossing']}: {miss['value']:.4g} {miss['unit']} ({miss['limit']})")
    for error in errors:
        print(f"ERROR {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
