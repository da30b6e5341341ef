#!/usr/bin/env python3
import math
import os
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import iqmeasure  # noqa: E402
from ifmeasure import MeasureError  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tally import check, finish, raises as tally_raises, uneven_time  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "iqmeasure.py")


def raises(function, *arguments, **keywords):
    return tally_raises(MeasureError, function, *arguments, **keywords)


def waves(i_amplitude, q_amplitude, q_phase_deg, rf_amplitude=0.02, stop=120e-9):
    """I at 20 MHz with phase 0.4 rad, Q at q_phase_deg from I, RF at 2.4 GHz at the pins."""
    time = uneven_time(stop, 4e-12)
    omega = 2 * math.pi * 20e6
    q_phase = 0.4 + math.radians(q_phase_deg)
    columns = {"time": time}
    for name, amplitude, phase in (("i", i_amplitude, 0.4), ("q", q_amplitude, q_phase)):
        columns[f"v(if{name}p)"] = [1.9 + amplitude / 2 * math.cos(omega * t + phase) for t in time]
        columns[f"v(if{name}n)"] = [1.9 - amplitude / 2 * math.cos(omega * t + phase) for t in time]
    columns["v(rfp)"] = [rf_amplitude / 2 * math.sin(2 * math.pi * 2.4e9 * t) for t in time]
    columns["v(rfn)"] = [-value for value in columns["v(rfp)"]]
    return columns


def figures(*arguments, **keywords):
    return iqmeasure.iq_figures(waves(*arguments, **keywords), 10e-9, 60e-9)


# KNOWN ANSWERS
matched = figures(0.2, 0.2, 90.0)
check("gain of I", abs(matched["cg_i_db"] - 20.0) < 0.01)
check("gain of Q", abs(matched["cg_q_db"] - 20.0) < 0.01)
check("Q leading by 90 degrees reads no deviation", abs(matched["phase_deviation_deg"]) < 0.01)
check("Q phase read as +90", abs(matched["phase_q_deg"] - 90.0) < 0.01)
check("steady IF has no drift", matched["cg_drift_db"] < 1e-3)

# a factor of 2 in amplitude is 6.02 dB, not 3.01
half_q = figures(0.2, 0.1, 90.0)
check("gain ratio of a factor 2", abs(half_q["gain_ratio_db"] - 20 * math.log10(2)) < 0.01)
check("imbalance of a factor 2", abs(half_q["gain_imbalance_db"] - 20 * math.log10(2)) < 0.01)
half_i = figures(0.1, 0.2, 90.0)
check("gain ratio keeps its sign", abs(half_i["gain_ratio_db"] + 20 * math.log10(2)) < 0.01)
check("imbalance in the other order", abs(half_i["gain_imbalance_db"] - 20 * math.log10(2)) < 0.01)

# SIGNED PHASE
late_q = figures(0.2, 0.2, 91.5)
check("Q 1.5 degrees late of 90 reads +1.5", abs(late_q["phase_deviation_deg"] - 1.5) < 0.01)
check("error of +1.5", abs(late_q["phase_error_deg"] - 1.5) < 0.01)
early_q = figures(0.2, 0.2, 88.0)
check("Q at 88 degrees reads -2", abs(early_q["phase_deviation_deg"] + 2.0) < 0.01)
check("error of -2 is 2", abs(early_q["phase_error_deg"] - 2.0) < 0.01)

# the image sideband puts Q 90 degrees behind I, and so does a swapped Q pair
image = figures(0.2, 0.2, -90.0)
check("Q lagging reads 180 degrees off", abs(image["phase_error_deg"] - 180.0) < 0.01)
swapped = waves(0.2, 0.2, 90.0)
swapped["v(ifqp)"], swapped["v(ifqn)"] = swapped["v(ifqn)"], swapped["v(ifqp)"]
swapped_figures = iqmeasure.iq_figures(swapped, 10e-9, 60e-9)
check("swapped Q pair reads 180 degrees off", abs(swapped_figures["phase_error_deg"] - 180.0) < 0.01)
check("swapped Q pair rejects nothing", swapped_figures["image_rejection_db"] < -30)
check("wrapping past 180", abs(iqmeasure.wrapped_deg(269.0) + 91.0) < 1e-9 and iqmeasure.wrapped_deg(-180.0) == 180.0)

# WORST OF TWO PATHS
check("worst gain is Q's when Q is low", abs(half_q["cg_worst_db"] - half_q["cg_q_db"]) < 1e-9)
check("worst gain is I's when I is low", abs(half_i["cg_worst_db"] - half_i["cg_i_db"]) < 1e-9)

# IMAGE REJECTION
# 0.2 dB and 2 degrees give 33.6 dB; the ratio may be taken either way up
ratio = 10 ** (0.2 / 20)
check("image rejection of 0.2 dB and 2 degrees", abs(iqmeasure.image_rejection_db(ratio, 2.0) - 33.6) < 0.05)
check("image rejection with the ratio inverted", abs(iqmeasure.image_rejection_db(1 / ratio, -2.0) - 33.6) < 0.05)
check("image rejection from the waveforms", abs(figures(0.2, 0.2 / ratio, 92.0)["image_rejection_db"] - 33.6) < 0.05)
check("a perfect pair rejects without limit", iqmeasure.image_rejection_db(1.0, 0.0) == math.inf)
check("zero ratio refused", raises(iqmeasure.image_rejection_db, 0.0, 1.0))

# FAILURES
no_q = waves(0.2, 0.0, 90.0)
check("no Q output refused", raises(iqmeasure.iq_figures, no_q, 10e-9, 60e-9))
no_rf = waves(0.2, 0.2, 90.0, rf_amplitude=0.0)
check("no RF refused", raises(iqmeasure.iq_figures, no_rf, 10e-9, 60e-9))
missing = waves(0.2, 0.2, 90.0)
del missing["v(ifqn)"]
check("missing Q column refused", raises(iqmeasure.iq_figures, missing, 10e-9, 60e-9))
check("window past the waveform refused", raises(iqmeasure.iq_figures, waves(0.2, 0.2, 90.0), 10e-9, 100e-9))

# WAKE-UP OF BOTH PATHS
def wake_waves(i_step=(1.0, 0.0), q_step=(1.0, 0.0)):
    """Settled I and Q from 110 ns, each with its own amplitude factor and common-mode offset
    before then, and the supplies at 3.3 V and 1.2 V drawing 20 mA and 1 uA."""
    columns = waves(0.2, 0.2, 90.0, stop=220e-9)
    for path, (factor, offset) in (("i", i_step), ("q", q_step)):
        for side, sign in (("p", 1), ("n", -1)):
            name = f"v(if{path}{side})"
            columns[name] = [1.9 + (value - 1.9) * factor + offset if t < 110e-9 else value
                             for t, value in zip(columns["time"], columns[name])]
    count = len(columns["time"])
    columns.update({"v(vcc)": [3.3] * count, "i(vcc)": [-20e-3] * count,
                    "v(dvdd)": [1.2] * count, "i(vdvdd)": [-1e-6] * count})
    return columns


def wake(*arguments, **keywords):
    return iqmeasure.wake_figures(wake_waves(*arguments, **keywords), 0.0, 55e-9, 110e-9, 165e-9)


steady = wake()
check("settled paths read no wake-up error", steady["wake_gain_err_db"] < 1e-3 and steady["wake_cm_err_mv"] < 1e-3)
check("gain of each path through the wake-up", abs(steady["cg_i_db"] - 20.0) < 0.01 and abs(steady["cg_q_db"] - 20.0) < 0.01)
check("active power from both supplies", abs(steady["power_mw"] - 66.0012) < 1e-3)
check("quadrature of the settled IF", steady["phase_error_deg"] < 0.01 and steady["gain_imbalance_db"] < 0.01)

# Q at half its gain 2 us after PD falls is 6.02 dB off, and the worst is Q's; then I's
q_late = wake(q_step=(0.5, 0.0))
check("Q gain error of a factor 2", abs(q_late["wake_gain_err_q_db"] - 20 * math.log10(2)) < 0.01)
check("worst wake-up gain error is Q's", q_late["wake_gain_err_db"] == q_late["wake_gain_err_q_db"]
      and q_late["wake_gain_err_i_db"] < 1e-3)
i_late = wake(i_step=(0.5, 0.0))
check("worst wake-up gain error is I's", i_late["wake_gain_err_db"] == i_late["wake_gain_err_i_db"]
      and i_late["wake_gain_err_q_db"] < 1e-3)

# 30 mV of common mode left on one path, in both orders
q_mode = wake(q_step=(1.0, 0.03))
check("Q common-mode error of 30 mV", abs(q_mode["wake_cm_err_q_mv"] - 30.0) < 0.01
      and q_mode["wake_cm_err_mv"] == q_mode["wake_cm_err_q_mv"])
i_mode = wake(i_step=(1.0, -0.03))
check("I common-mode error of 30 mV", abs(i_mode["wake_cm_err_i_mv"] - 30.0) < 0.01
      and i_mode["wake_cm_err_mv"] == i_mode["wake_cm_err_i_mv"])
check("figure names carry the path before the unit", iqmeasure.path_name("cg_db", "q") == "cg_q_db"
      and iqmeasure.path_name("short_ratio", "i") == "short_ratio_i")
no_supply = wake_waves()
del no_supply["i(vcc)"]
check("missing supply current refused", raises(iqmeasure.wake_figures, no_supply, 0.0, 55e-9, 110e-9, 165e-9))
no_q_column = wake_waves()
del no_q_column["v(ifqp)"]
check("missing Q output refused in the wake-up", raises(iqmeasure.wake_figures, no_q_column, 0.0, 55e-9, 110e-9, 165e-9))

# EXIT STATUS OF THE POST STEP
with tempfile.TemporaryDirectory() as folder:
    good = os.path.join(folder, "good.txt")
    columns = waves(0.2, 0.2, 90.0)
    names = list(columns)
    with open(good, "w") as file:
        file.write(" ".join(names) + "\n")
        file.writelines(" ".join(f"{columns[name][row]:.9g}" for name in names) + "\n"
                        for row in range(len(columns["time"])))
    run = subprocess.run([sys.executable, SCRIPT, "iq", good, "10e-9", "60e-9"], capture_output=True, text=True)
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    check("command line prints the figures", run.returncode == 0 and abs(float(printed["cg_i_db"]) - 20.0) < 0.01
          and abs(float(printed["phase_deviation_deg"])) < 0.01)
    for name, arguments in (("missing waveform", ["iq", "waves.txt", "10e-9", "60e-9"]),
                            ("garbled waveform", ["iq", os.path.join(CASES, "waves_garbled.txt"), "10e-9", "60e-9"]),
                            ("single-path waveform", ["iq", os.path.join(CASES, "waves_short_line.txt"), "10e-9", "60e-9"]),
                            ("garbled window time", ["iq", good, "10e-9", "soon"]),
                            ("one window time", ["iq", good, "10e-9"]),
                            ("wake-up with two window times", ["wake", good, "10e-9", "60e-9"]),
                            ("unknown mode", ["mixer", good, "10e-9", "60e-9"]),
                            ("no arguments", [])):
        run = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                             env={**os.environ, "SIGNOFF_DIR": folder})
        check(f"{name} exits non-zero", run.returncode != 0 and "Error: iqmeasure" in run.stderr and not run.stdout)

finish()
