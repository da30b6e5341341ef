#!/usr/bin/env python3
import os
import shutil
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(ROOT, "lo_range"))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import datatable  # noqa: E402
import lo_range  # noqa: E402

sys.path.insert(0, HERE)
from tally import check, finish, raises as tally_raises  # noqa: E402

CASES = os.path.join(HERE, "cases", "lo_range")


def raises(function, *arguments):
    return tally_raises(lo_range.RangeError, function, *arguments)


# LO DRIVE
check("0.283 V at -10 dBm", abs(lo_range.lo_emf(-10) - 0.28284) < 1e-5)
check("6 dB more doubles the EMF", abs(lo_range.lo_emf(-4) / lo_range.lo_emf(-10) - 1.9953) < 1e-4)
check("-16 dBm", abs(lo_range.lo_emf(-16) - 0.14176) < 1e-5)

# POINTS AND COMMANDS
check("point name read", lo_range.parse_point("vce.slow.-13") == ("vce", "slow", -13.0))
for name in ("gain.slow", "noise.slow.-13", "gain.nominal.-13", "gain.slow.low", "gain.slow.nan"):
    check(f"point {name} refused", raises(lo_range.parse_point, name))
gain = lo_range.command("gain.fast.-16", "out")
check("gain point at the corner's own supply",
      gain == ["signoff", "sim", "signoff/core.toml", "gain", "--corner", "fast", "--at", "lo_emf=0.1418", "--out", "out"])
vce = lo_range.command("vce.slow.-4", "out")
check("VCE point at 3.6 V with RF at -10 dBm", vce[5:] == ["slow", "--at", "lo_emf=0.5643", "--at", "vdd=3.6",
                                                          "--at", "rf_emf=0.283", "--out", "out"])

# LOGS
figures, views, reason = lo_range.read_log(os.path.join(CASES, "gain.typical.-16.log"), "gain", "typical", -16)
check("gain log read", reason is None and figures["cg_db"] == 17.699 and figures["vce_max_v"] == 1.0836)
check("views stated", views == "Extracted netlists")
figures, views, reason = lo_range.read_log(os.path.join(CASES, "vce.typical.-10.log"), "vce", "typical", -10)
check("VCE log read although the gain row failed", reason is None and figures["vce_max_v"] == 1.42)
figures, views, reason = lo_range.read_log(os.path.join(CASES, "vce.typical.-16.log"), "vce", "typical", -16)
check("failed run gives its message", figures is None and reason.startswith("ngspice failed: timestep too small"))
figures, views, reason = lo_range.read_log(os.path.join(CASES, "gain.slow.-10.log"), "gain", "slow", -10)
check("log of another LO power refused", figures is None and "lo_emf=0.2002" in reason)
figures, views, reason = lo_range.read_log(os.path.join(CASES, "gain.typical.-10.log"), "gain", "slow", -10)
check("log of another corner gives no figure", figures is None)
figures, views, reason = lo_range.read_log(os.path.join(CASES, "no_such.log"), "gain", "typical", -10)
check("missing log gives no figure", figures is None and reason.startswith("no log"))


# RANGE
def points(gains, vces):
    found = {}
    for power, value in gains.items():
        found.setdefault(("typical", power), {})["gain"] = ({"cg_db": value}, None, None)
    for power, value in vces.items():
        found.setdefault(("typical", power), {})["vce"] = ({"vce_max_v": value}, None, None)
    return found


powers = (-16.0, -13.0, -10.0, -7.0, -4.0)
# gain falls more than 1 dB at -16 dBm, VCE reaches 1.5 V at -4 dBm
span, _ = lo_range.lo_range(points(dict(zip(powers, (16.7, 17.5, 18.0, 18.2, 18.3))),
                                   dict(zip(powers, (1.3, 1.35, 1.4, 1.45, 1.5)))), "typical")
check("range limited by gain below and VCE above", span == (-13.0, -7.0))
# the other way round: gain rises more than 1 dB at -4 dBm, VCE is over at -16 dBm
span, _ = lo_range.lo_range(points(dict(zip(powers, (17.5, 17.8, 18.0, 18.6, 19.1))),
                                   dict(zip(powers, (1.51, 1.4, 1.4, 1.4, 1.4)))), "typical")
check("range limited by VCE below and gain above", span == (-13.0, -7.0))
span, _ = lo_range.lo_range(points(dict(zip(powers, (17.5, 17.8, 18.0, 17.5, 18.0))),
                                   dict(zip(powers, (1.4, 1.4, 1.4, 1.4, 1.4)))), "typical")
check("whole sweep in range", span == (-16.0, -4.0))
span, _ = lo_range.lo_range(points({-16.0: 18.0, -13.0: 18.0, -7.0: 18.0}, dict(zip(powers, (1.4,) * 5))), "typical")
check("no range without the -10 dBm gain", span is None)
span, reason = lo_range.lo_range(points(dict(zip(powers, (18.0,) * 5)), {-16.0: 1.4, -13.0: 1.4}), "typical")
check("no range where -10 dBm has no VCE", span is None and "-10" in reason)
span, _ = lo_range.lo_range(points(dict(zip(powers, (18.0,) * 5)), {-16.0: 1.4, -10.0: 1.4, -7.0: 1.4}), "typical")
check("a point without VCE ends the range", span == (-10.0, -7.0))

# RECORD
with tempfile.TemporaryDirectory() as folder:
    document, table = os.path.join(folder, "lo_range.md"), os.path.join(folder, "lo_range.csv")
    lo_range.write_record(CASES, document, table)
    with open(document) as file:
        text = file.read()
    check("record names the run", "on 2026-01-01 00:00 UTC, commit abc1234" in text)
    check("typical row with the gain change and VCE", "| -13 | 0.2002 | 18.30 | -0.50 | 0.410 | 1.380 |" in text)
    check("failed VCE shown as failed", "| -16 | 0.1418 | 17.70 | -1.10 | 0.384 | failed |" in text)
    check("typical range", "| typical | -13 to -10 |" in text)
    check("slow without a range", "| slow | none: no gain at -10 dBm |" in text)
    check("no common range", "No range common to the three corners" in text)
    check("points left out listed", "typical at -4 dBm; slow at -16, -13, -7, -4 dBm; fast at every power" in text)
    check("failures listed", "| typical | -16 | vce | ngspice failed" in text and "| slow | -10 | vce | not run |" in text)
    run, rows = datatable.read_table(table, ("lo_dbm", "lo_emf_v", "cg_db", "vce_max_v"), ("corner",),
                                     blanks=("cg_db", "vce_max_v"))
    check("table run line", run.startswith("make lo-range") and "commit abc1234" in run)
    check("table rows", len(rows) == 5 and rows[0] == {"corner": "typical", "lo_dbm": -16.0, "lo_emf_v": 0.1418,
                                                       "cg_db": 17.699, "vce_max_v": None})
    check("slow row without figures", rows[4]["corner"] == "slow" and rows[4]["cg_db"] is None)

    empty = os.path.join(folder, "empty")
    os.makedirs(empty)
    shutil.copy(os.path.join(CASES, "date.txt"), empty)
    shutil.copy(os.path.join(CASES, "commit.txt"), empty)
    check("folder without logs refused", raises(lo_range.write_record, empty, document, table))
    os.remove(os.path.join(empty, "commit.txt"))
    check("run without commit refused", raises(lo_range.write_record, empty, document, table))
    with open(os.path.join(CASES, "gain.typical.-10.log")) as source, \
            open(os.path.join(folder, "gain.nominal.-10.log"), "w") as copy:
        copy.write(source.read())
    check("log of an unknown corner refused", raises(lo_range.read_runs, folder))
check("usage refused", raises(lo_range.main, ["record", CASES]))

finish()
