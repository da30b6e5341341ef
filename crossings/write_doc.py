#!/usr/bin/env python3
"""Writes doc/crossings.md from the logs that `make crossings` leaves in build/crossings."""
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc"))
from datatable import run_stamp  # noqa: E402

CONFIGURATION = "crossings/crossings.toml"

# limits of the rows that bound the same figure in signoff/mixer.toml, shown beside the figures
LIMITS = {
    ("loop", "pm_dm_deg"): "at least 55",
    ("loop", "pm_cm_deg"): "at least 45",
    ("loop", "t_dm_short_peak_db"): "at most -6",
    ("loop", "pm_cm_short_deg"): "at least 45",
    ("gain", "cg_db"): "at least 12",
    ("noise", "nf_dsb_db"): "at most 14 (stretch)",
    ("pdcur", "ivcc_ua"): "at most 2",
    ("headroom", "vce_max_v"): "at most 1.5",
    ("headroom", "pair_rf10_v"): "at most 1.5",
    ("headroom", "quad_wake_v"): "at most 1.5",
}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")
VIEWS = re.compile(r"^Not a sign-off\. (.+?); runs in ")


class RecordError(Exception):
    pass


def read_run(folder, bench, corner):
    """Figures of one run, or the reason it gave none."""
    path = os.path.join(folder, f"{bench}.{corner}.log")
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError:
        return None, "no log: the run did not finish"
    status = [line for line in lines if line.startswith("exit status ")]
    head = f"{bench} {corner}: "
    result = [line[len(head):] for line in lines if line.startswith(head)]
    if not result:
        return None, "; ".join(lines[:3]) or "empty log"
    figures = {}
    for part in result[0].split(", "):
        match = FIGURE.match(part)
        if not match:
            return None, result[0]
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            return None, result[0]
    if not status or status[-1] != "exit status 0":
        return figures, status[-1] if status else "no exit status"
    return figures, None


def views(folder, bench, names):
    """Each statement of simulated views among the runs of one bench, with the corners whose log gives it.

    signoff closes every run with 'Not a sign-off.' and the cells that it simulated as schematics."""
    found = {}
    for name in names:
        statement = "no statement of the simulated views in the log"
        try:
            with open(os.path.join(folder, f"{bench}.{name}.log")) as file:
                for line in file:
                    match = VIEWS.match(line)
                    if match:
                        statement = match.group(1)
        except OSError:
            statement = "no log"
        found.setdefault(statement, []).append(name)
    return found


def views_text(found):
    lines = []
    for statement, names in found.items():
        where = "every run" if len(found) == 1 else ", ".join(names)
        line = f"- {statement} ({where})"
        if re.search(r"\bmixer_core\b", statement) and statement.startswith("Schematic of"):
            line += ", so mixer_core ran as a schematic there and not from its extracted layout"
        lines.append(line)
    return ["Simulated views, as signoff states them:", ""] + lines + [""]


def corner_table(corners):
    lines = ["| Corner | MOS | Resistors | MIM | HBT | VCC (V) | Temperature (C) |", "|---|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner.get('res', 'typ')} | {corner.get('cap', 'typ')} "
                     f"| {corner.get('hbt', 'typ')} | {corner['vdd']:g} | {corner['temp']:g} |")
    return lines


def bench_table(bench, names, runs):
    figures = []
    for name in names:
        found = runs[name][0] or {}
        figures += [figure for figure in found if figure not in figures]
    lines = ["| Figure | Row limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for figure in figures:
        cells = []
        for name in names:
            value = (runs[name][0] or {}).get(figure)
            cells.append("" if value is None else f"{value:.4g}")
        lines.append(f"| {figure} | {LIMITS.get((bench, figure), '')} | " + " | ".join(cells) + " |")
    return lines


def main(arguments):
    if len(arguments) != 2:
        raise RecordError("usage: write_doc.py RESULTS_FOLDER OUTPUT")
    folder, output = arguments
    with open(CONFIGURATION, "rb") as file:
        configuration = tomllib.load(file)
    corners = configuration["corner"]
    benches = [bench["name"] for bench in configuration["bench"]]
    try:
        date, commit = run_stamp(folder)
    except OSError as error:
        raise RecordError(f"the run left no date or commit: {error}") from None

    ran = {}
    for bench in benches:
        names = [corner["name"] for corner in corners if os.path.exists(os.path.join(folder, f"{bench}.{corner['name']}.log"))]
        if names:
            ran[bench] = {name: read_run(folder, bench, name) for name in names}
    if not ran:
        raise RecordError(f"no run logs in {folder}")

    text = ["# Crossed corners", "",
            f"This file is generated by crossings/write_doc.py from the run of `make crossings` on {date}, commit {commit}. "
            "Each figure comes from `signoff sim crossings/crossings.toml BENCH --corner CORNER`. The drawn mixer_core "
            "is simulated from its extracted layout, and the other cells as schematics with estimated wire loads. Each "
            "bench's section quotes the views that signoff states for its runs, because the benches differ in the cells "
            "they simulate (pdcur also runs the routed sequencer's standard cells). The crossings are records and gate "
            "nothing. A row limit is that of the row of signoff/mixer.toml on the same figure, which CI holds at the "
            "locked corners only.", "",
            "## Corners", ""]
    text += corner_table(corners)
    failures = []
    for bench, runs in ran.items():
        text += ["", f"## {bench}", ""]
        text += views_text(views(folder, bench, list(runs)))
        text += bench_table(bench, list(runs), runs)
        failures += [(bench, name, reason) for name, (_, reason) in runs.items() if reason]
    text += ["", "## Runs that gave no figure or failed", ""]
    if failures:
        text += ["| Bench | Corner | Message |", "|---|---|---|"]
        text += [f"| {bench} | {name} | {reason.replace('|', '/')} |" for bench, name, reason in failures]
    else:
        text.append("Every run printed its figures and ended with exit status 0.")
    with open(output, "w") as file:
        file.write("\n".join(text) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as error:
        print(f"Error: write_doc: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
