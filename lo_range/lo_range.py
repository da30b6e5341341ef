#!/usr/bin/env python3
"""Runs one point of `make lo-range`, and writes doc/lo_range.md and doc/data/lo_range.csv from the logs."""
import math
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "doc"))
from datatable import run_stamp, write_table  # noqa: E402

CONFIGURATION = "signoff/core.toml"
CORNERS = ("typical", "slow", "fast")
SWEEP_DBM = (-16.0, -13.0, -10.0, -7.0, -4.0)  # LO_POWERS of the Makefile
KINDS = ("gain", "vce")
NEEDED = {"gain": "cg_db", "vce": "vce_max_v"}
REFERENCE_DBM = -10.0
SOURCE_OHM = 100.0  # differential, 2 x 50 ohm
VCE_VDD = 3.6
STRONG_RF_EMF_V = 0.283  # -10 dBm
GAIN_WINDOW_DB = 1.0
VCE_LIMIT_V = 1.5
FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
SUMMARY = re.compile(r"^gain (\w+)((?: \w+=\S+)*): (.*)$")


class RangeError(Exception):
    pass


def lo_emf(power_dbm):
    """Differential peak EMF of a sine LO whose available power from 2 x 50 ohm is power_dbm."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (power_dbm / 10))


def parse_point(name):
    """kind, corner and LO power of a point named KIND.CORNER.POWER, such as gain.slow.-13."""
    parts = name.split(".", 2)
    if len(parts) != 3 or parts[0] not in KINDS or parts[1] not in CORNERS:
        raise RangeError(f"a point is named KIND.CORNER.POWER with KIND in {KINDS} and CORNER in {CORNERS}: {name}")
    try:
        power = float(parts[2])
    except ValueError:
        raise RangeError(f"the LO power of {name} is not a number") from None
    if not math.isfinite(power):
        raise RangeError(f"the LO power of {name} is not finite")
    return parts[0], parts[1], power


def command(name, folder):
    kind, corner, power = parse_point(name)
    words = ["signoff", "sim", CONFIGURATION, "gain", "--corner", corner, "--at", f"lo_emf={lo_emf(power):.4g}"]
    if kind == "vce":
        words += ["--at", f"vdd={VCE_VDD:g}", "--at", f"rf_emf={STRONG_RF_EMF_V:g}"]
    return words + ["--out", folder]


def read_log(path, kind, corner, power):
    """Figures of one run and its simulated views as signoff states them, or the reason it gave none."""
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError:
        return None, None, "no log: the run did not finish"
    views = next((line[len("Not a sign-off. "):].split(";")[0] for line in lines if line.startswith("Not a sign-off. ")), None)
    status = [line for line in lines if line.startswith("exit status ")]
    for line in lines:
        match = SUMMARY.match(line)
        if not match or match.group(1) != corner:
            continue
        changes = dict(part.split("=", 1) for part in match.group(2).split())
        try:
            emf = float(changes.get("lo_emf", "nan"))
        except ValueError:
            emf = math.nan
        if not abs(emf / lo_emf(power) - 1) < 1e-3:
            return None, views, f"the log is of lo_emf={changes.get('lo_emf')}, not of {power:g} dBm"
        figures = {}
        for part in match.group(3).split(", "):
            found = FIGURE.match(part)
            if not found:
                return None, views, match.group(3)
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                continue
        if NEEDED[kind] not in figures:
            return None, views, f"no {NEEDED[kind]}: {match.group(3)}"
        return figures, views, None
    return None, views, "; ".join(lines[1:3] + status[-1:]) or "empty log"


def read_runs(folder):
    """Every point whose log is in the folder, as {(corner, power): {kind: (figures, views, reason)}}."""
    points = {}
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".log"):
            continue
        kind, corner, power = parse_point(name[:-len(".log")])
        points.setdefault((corner, power), {})[kind] = read_log(os.path.join(folder, name), kind, corner, power)
    if not points:
        raise RangeError(f"no run logs in {folder}")
    return points


def figure(points, corner, power, kind, name):
    figures, _, _ = points.get((corner, power), {}).get(kind, (None, None, None))
    return (figures or {}).get(name)


def lo_range(points, corner):
    """The LO powers, lowest and highest, around -10 dBm over which every point keeps the gain within
    1 dB of its -10 dBm value and the largest VCE below 1.5 V, or None with the reason."""
    reference = figure(points, corner, REFERENCE_DBM, "gain", "cg_db")
    if reference is None:
        return None, "no gain at -10 dBm"
    powers = sorted(power for place, power in points if place == corner)

    def meets(power):
        gain = figure(points, corner, power, "gain", "cg_db")
        vce = figure(points, corner, power, "vce", "vce_max_v")
        return gain is not None and vce is not None and abs(gain - reference) <= GAIN_WINDOW_DB and vce < VCE_LIMIT_V

    if not meets(REFERENCE_DBM):
        return None, "-10 dBm itself fails"
    middle = powers.index(REFERENCE_DBM)
    low = high = middle
    while low > 0 and meets(powers[low - 1]):
        low -= 1
    while high < len(powers) - 1 and meets(powers[high + 1]):
        high += 1
    return (powers[low], powers[high]), None


def cell(points, corner, power, kind, name, digits):
    if kind not in points.get((corner, power), {}):
        return "not run"
    value = figure(points, corner, power, kind, name)
    return "failed" if value is None else f"{value:.{digits}f}"


def write_record(folder, document, table):
    try:
        date, commit = run_stamp(folder)
    except OSError as error:
        raise RangeError(f"the run left no date or commit: {error}") from None
    points = read_runs(folder)
    corners = [corner for corner in CORNERS if any(place == corner for place, _ in points)]
    powers = sorted({power for _, power in points})
    views = sorted({entry[1] for kinds in points.values() for entry in kinds.values() if entry[1]})

    rows = []
    for corner in corners:
        for power in powers:
            if (corner, power) in points:
                rows.append((corner, f"{power:g}", f"{lo_emf(power):.4g}",
                             figure(points, corner, power, "gain", "cg_db"),
                             figure(points, corner, power, "gain", "lo_amplitude_v"),
                             figure(points, corner, power, "vce", "vce_max_v")))
    run = f"make lo-range (signoff sim {CONFIGURATION} gain at each corner and LO power), commit {commit}, {date}"
    write_table(table, "lo_range/lo_range.py from the logs of make lo-range", run,
                ["corner", "lo_dbm", "lo_emf_v", "cg_db", "lo_amplitude_v", "vce_max_v"], rows)

    text = ["# LO drive range", "",
            f"This file is generated by lo_range/lo_range.py from the run of `make lo-range` on {date}, commit {commit}. "
            f"Each point is one run of `signoff sim {CONFIGURATION} gain --corner CORNER --at lo_emf=EMF`, where EMF is "
            "the differential peak EMF of a sine LO from 2 x 50 ohm whose available power, EMF^2/(8 x 100 ohm), is the point's "
            "LO power (0.283 V at -10 dBm). "
            "The gain is taken at the corner's own supply with RF at -30 dBm. The largest collector-emitter voltage "
            f"over the 18 HBTs (quad, gm pair units, limiter and bias bank) comes from a second run with "
            f"`--at vdd={VCE_VDD:g} --at rf_emf={STRONG_RF_EMF_V:g}`, RF at -10 dBm, over the carrier from 150 ns. "
            "The enables are static. These are records and gate nothing.", ""]
    if views == ["Extracted netlists"]:
        text += ["signoff states the views of every run as 'Extracted netlists'. In signoff/core.toml mixer_core is the "
                 "only library cell, so it is simulated from its extracted layout, and the other blocks from the "
                 "schematics that benches/gain.sp includes.", ""]
    else:
        text += [f"signoff states the views of the runs as: {'; '.join(views) or 'none stated'}.", ""]
    missing = []
    for corner in CORNERS:
        absent = [f"{power:g}" for power in SWEEP_DBM if (corner, power) not in points]
        if len(absent) == len(SWEEP_DBM):
            missing.append(f"{corner} at every power")
        elif absent:
            missing.append(f"{corner} at {', '.join(absent)} dBm")
    text += [f"Points of the full sweep ({', '.join(f'{power:g}' for power in SWEEP_DBM)} dBm at "
             f"{', '.join(CORNERS)}) that this run left out: {'; '.join(missing)}." if missing
             else "The run covers the full sweep.", ""]

    failures = []
    for corner in corners:
        reference = figure(points, corner, REFERENCE_DBM, "gain", "cg_db")
        text += [f"## {corner}", "",
                 "| LO power (dBm) | LO EMF (V) | Gain (dB) | Gain change from -10 dBm (dB) | LO swing at the quad (V) "
                 f"| Largest VCE at {VCE_VDD:g} V (V) |", "|---|---|---|---|---|---|"]
        for power in powers:
            if (corner, power) not in points:
                continue
            gain = figure(points, corner, power, "gain", "cg_db")
            change = "" if gain is None or reference is None else f"{gain - reference:+.2f}"
            text.append(f"| {power:g} | {lo_emf(power):.4g} | {cell(points, corner, power, 'gain', 'cg_db', 2)} | {change} "
                        f"| {cell(points, corner, power, 'gain', 'lo_amplitude_v', 3)} "
                        f"| {cell(points, corner, power, 'vce', 'vce_max_v', 3)} |")
            for kind in KINDS:
                entry = points[(corner, power)].get(kind)
                if entry is None:
                    failures.append((corner, power, kind, "not run"))
                elif entry[2]:
                    failures.append((corner, power, kind, entry[2]))
        text.append("")

    text += ["## LO range", "",
             f"The range is the span of swept LO powers around -10 dBm over which the gain stays within "
             f"{GAIN_WINDOW_DB:g} dB of its -10 dBm value and every VCE stays below {VCE_LIMIT_V:g} V at {VCE_VDD:g} V. "
             "It is read on the sweep's own points, without interpolation.", "",
             "| Corner | LO range (dBm) |", "|---|---|"]
    spans = []
    for corner in corners:
        span, reason = lo_range(points, corner)
        spans.append(span)
        text.append(f"| {corner} | " + (f"{span[0]:g} to {span[1]:g}" if span else f"none: {reason}") + " |")
    if len(corners) == len(CORNERS) and all(spans):
        low, high = max(span[0] for span in spans), min(span[1] for span in spans)
        text += ["", f"At all three corners the LO may range from {low:g} to {high:g} dBm."]
    else:
        text += ["", "No range common to the three corners is given, because not every corner has one."]

    text += ["", "## Runs that gave no figure", ""]
    if failures:
        text += ["| Corner | LO power (dBm) | Run | Message |", "|---|---|---|---|"]
        text += [f"| {corner} | {power:g} | {kind} | {reason.replace('|', '/')} |" for corner, power, kind, reason in failures]
    else:
        text.append("Every run printed its figures.")
    text += ["", "![Gain and largest VCE against LO power](lo_range.png)", "",
             "The plot is drawn by doc/plots.py from doc/data/lo_range.csv of the same run."]
    with open(document, "w") as file:
        file.write("\n".join(text) + "\n")


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "run":
        words = command(arguments[1], arguments[2])
        print(" ".join(words), flush=True)
        os.execvp(words[0], words)
    elif len(arguments) == 4 and arguments[0] == "record":
        write_record(*arguments[1:])
    else:
        raise RangeError("usage: lo_range.py run KIND.CORNER.POWER FOLDER | record RESULTS_FOLDER DOCUMENT TABLE")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as error:
        print(f"Error: lo_range: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
