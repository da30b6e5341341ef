#!/usr/bin/env python3
import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import run_cost  # noqa: E402

sys.path.insert(0, HERE)
from tally import check, finish, raises as tally_raises  # noqa: E402


def raises(function, *arguments):
    return tally_raises(run_cost.CostError, function, *arguments)


RUSAGE = """No. of Data Rows : 1
No. of Data Rows : 32136
Transient timepoints = 32136
Total analysis time (seconds) = 119.5
"""


def run_folder(top, path, deck, log, wall_s, command="ngspice -b run.sp", stem="run", deck_name="run.sp"):
    folder = os.path.join(top, *path.split("/"))
    os.makedirs(folder)
    with open(os.path.join(folder, stem + ".log.cmd"), "w") as file:
        file.write(command)
    if deck is not None:
        with open(os.path.join(folder, deck_name), "w") as file:
            file.write(deck)
    if log is not None:
        with open(os.path.join(folder, stem + ".log"), "w") as file:
            file.write(log)
        os.utime(os.path.join(folder, stem + ".log.cmd"), (1000.0, 1000.0))
        os.utime(os.path.join(folder, stem + ".log"), (1000.0 + wall_s, 1000.0 + wall_s))
    return folder


# TIMES
check("picoseconds", abs(run_cost.seconds("10p") - 10e-12) < 1e-20)
check("microseconds", abs(run_cost.seconds("2.55u") - 2.55e-6) < 1e-15)
check("plain seconds", run_cost.seconds("1e-9") == 1e-9)
check("garbled time", raises(run_cost.seconds, "soon"))
check("one transient", abs(run_cost.simulated_time("* x\ntran 5p 250n 0 10p\n") - 250e-9) < 1e-15)
check("start time taken off", abs(run_cost.simulated_time("tran 5p 2.7u 0.2u\n") - 2.5e-6) < 1e-15)
check("two transients added", abs(run_cost.simulated_time("tran 5p 250n\n.tran 1n 1.5u 0 1n\n") - 1.75e-6) < 1e-15)
check("transient without a stop", raises(run_cost.simulated_time, "tran 5p\n"))

# LOG FIGURES
figures = run_cost.log_figures(RUSAGE)
check("rusage time points", figures["points"] == 32136)
check("rusage CPU", figures["cpu_s"] == 119.5)
check("largest data rows", figures["rows"] == 32136)
check("no rusage", run_cost.log_figures("No. of Data Rows : 500\n")["cpu_s"] is None)

# RUN FOLDERS
with tempfile.TemporaryDirectory() as top:
    run_folder(top, "core/spec/gain/typical", "tran 5p 250n 0 10p\n", RUSAGE, 130)
    run_folder(top, "mixer/spec/supply/typical_sample_2", "tran 5p 250n 0 20p\n", "No. of Data Rows : 900\n", 90)
    run_folder(top, "core/faults/bleed_replica_ratio", None, "", 10, command="signoff run signoff/core.toml --only =spec")
    run_folder(top, "core/faults/bleed_replica_ratio/run/spec/gain/slow", "tran 5p 250n 0 10p\n", RUSAGE, 200)
    model = run_folder(top, "mixer/spec/model/fast", "tran 5p 355n 0 10p\n", "model figures\n", 480,
                       command="python3 model/model.py", stem="command", deck_name="core.sp")
    with open(os.path.join(model, "core.log"), "w") as file:
        file.write("No. of Data Rows : 45632\n")
    rows = run_cost.table(top)
    check("the fault's own sign-off run is not a simulation", len(rows) == 4)
    command_bench = [row[4] for row in rows if row[2] == "model"][0]
    check("command bench from its own decks and logs", abs(command_bench["simulated_s"] - 355e-9) < 1e-15
          and command_bench["points"] == 45632 and abs(command_bench["wall_s"] - 480) < 1e-6)
    by_run = {(row[0], row[1], row[2], row[3]): row[4] for row in rows}
    gain = by_run[("core", "", "gain", "typical")]
    check("CPU from rusage, not the wall time", gain["cpu_s"] == 119.5 and abs(gain["wall_s"] - 130) < 1e-6)
    check("simulated time of the run", abs(gain["simulated_s"] - 250e-9) < 1e-15)
    supply = by_run[("mixer", "", "supply", "typical_sample_2")]
    check("wall time where no rusage ran", supply["cpu_s"] is None and abs(run_cost.minutes(supply) - 1.5) < 1e-6)
    check("time points from the data rows", supply["points"] == 900)
    check("fault run labelled", ("core", "bleed_replica_ratio", "gain", "slow") in by_run)
    text = run_cost.markdown(rows)
    # 119.5 s, 90 s, 480 s and 119.5 s of CPU or wall in all
    check("total of every run", "| all | | 4 | 13.5 |" in text)
    check("fault kept apart in the sums", "gain (fault bleed_replica_ratio)" in text)

with tempfile.TemporaryDirectory() as top:
    run_folder(top, "mixer/spec/mixer/typical", "tran 5p 2.7u 0 10p\n", None, 0)
    check("run without its log", raises(run_cost.table, top))
with tempfile.TemporaryDirectory() as top:
    check("no run folders", raises(run_cost.table, top))

# COMMAND LINE
script = os.path.join(HERE, "..", "tools", "run_cost.py")
with tempfile.TemporaryDirectory() as top:
    for name, arguments in (("missing folder", [os.path.join(top, "nothing")]), ("empty folder", [top]),
                            ("no arguments", [])):
        run = subprocess.run([sys.executable, script, *arguments], capture_output=True, text=True)
        check(f"{name} exits non-zero", run.returncode != 0 and "Error: run_cost" in run.stderr and not run.stdout)

finish()
