#!/usr/bin/env python3
"""Simulated time, time points and CPU time of every simulation in signoff's run folders."""
import os
import re
import sys

NUMBER = r"([0-9.]+(?:[eE][-+]?[0-9]+)?)"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class CostError(Exception):
    pass


def seconds(word):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?", word.lower())
    if not match:
        raise CostError(f"not a time: {word}")
    return float(match.group(1)) * SCALE[match.group(2)]


def simulated_time(deck_text):
    """Sum of the stop less the start time of every transient analysis in a deck."""
    total = 0.0
    for line in deck_text.splitlines():
        words = line.split()
        if not words or words[0].lower() not in ("tran", ".tran"):
            continue
        if len(words) < 3:
            raise CostError(f"transient line without a stop time: {line.strip()}")
        start = seconds(words[3]) if len(words) > 3 else 0.0
        total += seconds(words[2]) - start
    return total


def log_figures(log_text):
    """Time points and CPU seconds that ngspice's rusage printed, summed over its analyses.

    Either may be None where the deck ran no rusage."""
    points = [int(value) for value in re.findall(r"^Transient timepoints = (\d+)", log_text, re.M)]
    cpu = [float(value) for value in re.findall(r"^Total analysis time \(seconds\) = " + NUMBER, log_text, re.M)]
    rows = [int(value) for value in re.findall(r"^No\. of Data Rows : (\d+)", log_text, re.M)]
    return {"points": sum(points) if points else None, "cpu_s": sum(cpu) if cpu else None,
            "rows": max(rows) if rows else None}


def run_folders(top):
    """Every folder under top in which signoff ran one simulation (a deck or a command bench)."""
    found = []
    for folder, _, files in os.walk(top):
        names = [name for name in ("run.log.cmd", "command.log.cmd") if name in files]
        if not names:
            continue
        with open(os.path.join(folder, names[0])) as file:
            command = file.read()
        # a planted fault's own sign-off run holds run folders of its own
        if re.search(r"\bsignoff run\b", command):
            continue
        found.append(folder)
    return sorted(found)


def run_cost(folder):
    # a deck runs as run.log, a command bench as command.log
    stem = "run" if os.path.isfile(os.path.join(folder, "run.log.cmd")) else "command"
    started = os.path.getmtime(os.path.join(folder, stem + ".log.cmd"))
    log_path = os.path.join(folder, stem + ".log")
    if not os.path.isfile(log_path):
        raise CostError(f"{folder} has no {stem}.log")
    ended = os.path.getmtime(log_path)
    decks = [name for name in sorted(os.listdir(folder)) if name.endswith(".sp")]
    logs = [log_path] + [os.path.join(folder, name[:-3] + ".log") for name in decks if name != "run.sp"]
    simulated = 0.0
    for name in decks:
        with open(os.path.join(folder, name)) as file:
            simulated += simulated_time(file.read())
    points = cpu = 0
    counted_points = counted_cpu = False
    for path in logs:
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as file:
            figures = log_figures(file.read())
        if figures["points"] is not None:
            points, counted_points = points + figures["points"], True
        elif figures["rows"] is not None:
            points, counted_points = points + figures["rows"], True
        if figures["cpu_s"] is not None:
            cpu, counted_cpu = cpu + figures["cpu_s"], True
    return {"wall_s": ended - started, "simulated_s": simulated,
            "points": points if counted_points else None, "cpu_s": cpu if counted_cpu else None}


def label(top, folder):
    """configuration, bench and run of a folder, from its path under build/signoff."""
    parts = os.path.relpath(folder, top).split(os.sep)
    if "spec" not in parts or len(parts) < parts.index("spec") + 3:
        raise CostError(f"{folder} is not a spec run folder")
    index = len(parts) - 1 - parts[::-1].index("spec")
    configuration = parts[0]
    fault = parts[parts.index("faults") + 1] if "faults" in parts else ""
    return configuration, fault, parts[index + 1], "/".join(parts[index + 2:])


def table(top):
    rows = []
    for folder in run_folders(top):
        configuration, fault, bench, run = label(top, folder)
        cost = run_cost(folder)
        rows.append((configuration, fault, bench, run, cost))
    if not rows:
        raise CostError(f"no run folders under {top}")
    return rows


def minutes(cost):
    """CPU minutes: ngspice's own analysis time where the deck printed it, else the wall time."""
    return (cost["cpu_s"] if cost["cpu_s"] is not None else cost["wall_s"]) / 60


def markdown(rows):
    lines = ["| Configuration | Fault | Bench | Run | Simulated (ns) | Time points | CPU (min) | Wall (min) |",
             "|---|---|---|---|---|---|---|---|"]
    for configuration, fault, bench, run, cost in rows:
        points = "" if cost["points"] is None else str(cost["points"])
        cpu = f"{cost['cpu_s'] / 60:.2f}" if cost["cpu_s"] is not None else ""
        lines.append(f"| {configuration} | {fault} | {bench} | {run} | {cost['simulated_s'] * 1e9:.0f} | {points} "
                     f"| {cpu} | {cost['wall_s'] / 60:.2f} |")
    lines += ["", "| Configuration | Bench | Runs | CPU or wall (min) |", "|---|---|---|---|"]
    sums = {}
    for configuration, fault, bench, run, cost in rows:
        key = (configuration, bench if not fault else f"{bench} (fault {fault})")
        count, total = sums.get(key, (0, 0.0))
        sums[key] = (count + 1, total + minutes(cost))
    for (configuration, bench), (count, total) in sorted(sums.items()):
        lines.append(f"| {configuration} | {bench} | {count} | {total:.1f} |")
    lines.append(f"| all | | {len(rows)} | {sum(minutes(cost) for *_, cost in rows):.1f} |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        raise CostError("usage: run_cost.py BUILD/SIGNOFF")
    if not os.path.isdir(arguments[0]):
        raise CostError(f"no folder {arguments[0]}")
    print(markdown(table(arguments[0])))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CostError, OSError, ValueError) as error:
        print(f"Error: run_cost: {error}", file=sys.stderr)
        sys.exit(1)
