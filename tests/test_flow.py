#!/usr/bin/env python3
import json
import os
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import figures  # noqa: E402
import spice_netlist  # noqa: E402

sys.path.insert(0, HERE)
from tally import check, finish as report_tally, raises  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    with open(os.path.join(CASES, name)) as file:
        return file.read()


FINISH = case("flow_finish_metrics.json")
ROUTE = case("flow_route_metrics.json")
REPORT = case("flow_finish.rpt")
POWER = case("flow_power_down.rpt")


def with_metric(text, key, value):
    metrics = json.loads(text)
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    return json.dumps(metrics)


# TIMING AND ROUTING
found = figures.timing_and_routing(FINISH, ROUTE, REPORT)
check("setup slack", found["setup_slack_ns"] == 19.0652)
check("hold slack", found["hold_slack_ns"] == 0.125755)
check("route violations", found["route_violations"] == 0 and isinstance(found["route_violations"], int))

negative = with_metric(FINISH, "finish__timing__hold__ws", -0.042)
check("negative hold slack keeps its sign", figures.timing_and_routing(negative, ROUTE, REPORT)["hold_slack_ns"] == -0.042)
violations = with_metric(ROUTE, "detailedroute__route__drc_errors", 3)
check("route violations counted", figures.timing_and_routing(FINISH, violations, REPORT)["route_violations"] == 3)
# the last iteration's count is the figure, not an earlier one
check("earlier iteration ignored", figures.timing_and_routing(FINISH, ROUTE, REPORT)["route_violations"] != 8)

for name, finish, route, report in (
        ("missing setup metric", with_metric(FINISH, "finish__timing__setup__ws", None), ROUTE, REPORT),
        ("missing hold metric", with_metric(FINISH, "finish__timing__hold__ws", None), ROUTE, REPORT),
        ("missing route metric", FINISH, with_metric(ROUTE, "detailedroute__route__drc_errors", None), REPORT),
        ("text slack", with_metric(FINISH, "finish__timing__setup__ws", "19.1"), ROUTE, REPORT),
        ("infinite slack as text", with_metric(FINISH, "finish__timing__hold__ws", "inf"), ROUTE, REPORT),
        ("fractional violations", FINISH, with_metric(ROUTE, "detailedroute__route__drc_errors", 1.5), REPORT),
        ("negative violations", FINISH, with_metric(ROUTE, "detailedroute__route__drc_errors", -1), REPORT),
        ("garbled metrics", FINISH[:40], ROUTE, REPORT),
        ("metrics not an object", "[1, 2]", ROUTE, REPORT),
        ("empty route metrics", FINISH, "", REPORT),
        ("slow corner missing", FINISH, ROUTE, REPORT.replace("Corner: slow", "Corner: typ")),
        ("fast corner missing", FINISH, ROUTE, REPORT.replace("Corner: fast", "Corner: typ")),
        ("empty final report", FINISH, ROUTE, "")):
    check(name, raises(figures.FigureError, figures.timing_and_routing, finish, route, report))

# POWER-DOWN POWER
check("total power", figures.total_power_w(POWER) == 7.71e-07)
for name, text in (
        ("two Total rows, one a corner", REPORT),
        ("no Total row", "\n".join(line for line in POWER.splitlines() if not line.startswith("Total"))),
        ("garbled Total row", POWER.replace("7.71e-07", "7.71e-0x")),
        ("short Total row", POWER.replace("7.71e-07 100.0%", "7.71e-07")),
        ("Total not the sum", POWER.replace("7.71e-07 100.0%", "1.54e-06 100.0%")),
        ("negative leakage", POWER.replace("2.31e-08   7.71e-07", "-2.31e-08   7.71e-07")),
        ("empty report", "")):
    check(name, raises(figures.FigureError, figures.total_power_w, text))

# WHOLE RUN FOLDER
with tempfile.TemporaryDirectory() as work:
    logs = os.path.join(work, "logs", *figures.RESULT_PATH)
    reports = os.path.join(work, "reports", *figures.RESULT_PATH)
    os.makedirs(logs)
    os.makedirs(reports)
    shutil.copy(os.path.join(CASES, "flow_finish_metrics.json"), os.path.join(logs, "6_report.json"))
    shutil.copy(os.path.join(CASES, "flow_route_metrics.json"), os.path.join(logs, "5_2_route.json"))
    shutil.copy(os.path.join(CASES, "flow_finish.rpt"), os.path.join(reports, "6_finish.rpt"))
    shutil.copy(os.path.join(CASES, "flow_power_down.rpt"), os.path.join(work, "power_down.rpt"))

    run = figures.figures_of_run(work, 1.32)
    check("DVDD current from 0.771 uW at 1.32 V", abs(run["pd_dvdd_ua"] - 0.584091) < 1e-6)
    check("DVDD current scales with the supply", abs(figures.figures_of_run(work, 0.66)["pd_dvdd_ua"] - 1.168182) < 1e-6)

    script = os.path.join(HERE, "..", "flow", "figures.py")
    good = subprocess.run([sys.executable, script, work, "1.32"], capture_output=True, text=True)
    check("printed figures", good.returncode == 0 and good.stdout.splitlines() == [
        "setup_slack_ns = 19.0652", "hold_slack_ns = 0.125755", "route_violations = 0", "pd_dvdd_ua = 0.584091"])

    os.remove(os.path.join(work, "power_down.rpt"))
    for name, arguments in (("missing power report", [work, "1.32"]),
                            ("missing run folder", [os.path.join(work, "none"), "1.32"]),
                            ("garbled supply", [work, "high"]),
                            ("no arguments", [])):
        run = subprocess.run([sys.executable, script, *arguments], capture_output=True, text=True)
        check(f"{name} exits non-zero", run.returncode != 0 and not run.stdout)

# SPICE NETLIST
cdl = case("flow_cells.cdl")
spice = spice_netlist.convert(cdl)
lines = spice.splitlines()
check("generated first line", lines[0].startswith("* Generated by flow/run.sh"))
check("ports kept", lines[1] == ".subckt wake_seq bias_en clk pd VDD VSS")
check("continuation joined, bracket escaped", "Xcount_1___DFFE_PP0P_ count_1_ gated clk_n _05_ VDD VSS sg13g2_dfrbpq_1" in lines)
check("cell name kept", lines[-2].endswith(" sg13g2_lgcp_1"))
check("closed", lines[-1] == ".ends wake_seq")
for name, text in (
        ("names that collide", cdl.replace("clk_n pd", "clk.n pd", 1)),
        ("two subcircuits", cdl + cdl),
        ("no .ENDS", cdl.replace(".ENDS wake_seq", "")),
        ("unknown line", cdl.replace("Xgate", "Mgate")),
        ("empty", "")):
    check(name, raises(spice_netlist.NetlistError, spice_netlist.convert, text))

report_tally()
