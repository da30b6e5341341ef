#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tally import check, finish  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

FIGURES = re.compile(r"^gain (\S+), (\S+), (\S+) dB, final (\S+) dB; "
                     r"common mode (\S+), (\S+), (\S+) V, final (\S+) V$", re.M)


# BUILD
# The wake-up measurement of the bench runs against a stand-in model whose gain and
# common mode are known, 17 dB and 1.8 V when settled.
folder = tempfile.mkdtemp(prefix="logic_bench_")
bench = os.path.join(folder, "known_if.vvp")
build = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", bench, "tests/csmixer_logic_tb.sv",
                        "tests/cases/model_known_if.sv", "rtl/wake_seq.sv", "rtl/clock_gate.sv"],
                       cwd=ROOT, capture_output=True, text=True)
if build.returncode != 0:
    print(build.stdout + build.stderr)
    print("0 passed, 1 failed")
    sys.exit(1)


def run(plusargs):
    result = subprocess.run(["vvp", "-n", bench, "+figures", *plusargs], cwd=ROOT, capture_output=True, text=True)
    figures = FIGURES.search(result.stdout)
    values = [float(word) for word in figures.groups()] if figures else None
    failures = re.findall(r"^FAIL (.*) at \S+ ns$", result.stdout, re.M)
    last = result.stdout.strip().splitlines()[-1] if result.stdout.strip() else ""
    return result.returncode, values, failures, last


CASES = {
    "settled": [],
    "slow common mode": ["+mode_step_v=1.0", "+tau_ns=600"],
    "gain falling to its final value": ["+gain_step_db=10", "+tau_ns=1000"],
    "gain rising to its final value": ["+gain_step_db=-10", "+tau_ns=1000"],
    "half the gain": ["+gain_db=10.9794"],
    "no IF": ["+no_if"],
    "IF at twice the frequency": ["+if_mhz=40"],
    "common mode drifting": ["+mode_slope_v_per_us=0.05"],
}
with ThreadPoolExecutor(max_workers=2) as pool:
    runs = dict(zip(CASES, pool.map(run, CASES.values())))


def failed(case, text):
    return any(text in line for line in runs[case][2])


# KNOWN ANSWERS
status, values, failures, last = runs["settled"]
check("settled case runs", status == 0 and values is not None)
check("settled case passes", last == "failures = 0" and not failures)
if values:
    check("gain of 17 dB in every window", all(abs(value - 17.0) < 0.01 for value in values[:4]))
    check("common mode of 1.8 V in every window", all(abs(value - 1.8) < 1e-4 for value in values[4:]))

values = runs["half the gain"][1]
check("half the IF gives 6 dB less", values is not None and abs(values[3] - 10.9794) < 0.01)

values = runs["slow common mode"][1]
check("slow common mode extrapolated to 1.8 V", values is not None and abs(values[7] - 1.8) < 1e-4)
check("slow common mode 2 us after PD falls refused", failed("slow common mode", "common mode within 20 mV"))
check("slow common mode leaves the gain alone", not failed("slow common mode", "gain within 1 dB"))

for case in ("gain falling to its final value", "gain rising to its final value"):
    values = runs[case][1]
    check(f"{case}: final gain extrapolated to 17 dB", values is not None and abs(values[3] - 17.0) < 0.01)
    check(f"{case}: refused 2 us after PD falls", failed(case, "gain within 1 dB"))
    check(f"{case}: common mode passes", not failed(case, "common mode within 20 mV"))

# MISSING AND GARBLED INPUT
check("no IF refused", failed("no IF", "IF present"))
check("IF at twice the frequency refused", failed("IF at twice the frequency", "IF present"))
check("drifting common mode refused", failed("common mode drifting", "common mode settling"))
for case in CASES:
    check(f"{case}: ends with its figure line", re.fullmatch(r"failures = \d+", runs[case][3]) is not None)
    check(f"{case}: failures counted", runs[case][3] == f"failures = {len(runs[case][2])}")

# EXIT STATUS OF THE BENCH COMMAND
with tempfile.TemporaryDirectory() as scratch:
    result = subprocess.run(["sh", "benches/logic.sh", "+params=" + os.path.join(scratch, "no_such_file.txt")],
                            cwd=ROOT, capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": scratch})
    check("missing parameter file exits non-zero", result.returncode != 0 and "failures" not in result.stdout)

for name in os.listdir(folder):
    os.remove(os.path.join(folder, name))
os.rmdir(folder)

finish()
