#!/usr/bin/env python3
import math
import os
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import ifmeasure  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tally import check, finish, raises as tally_raises, uneven_time  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def raises(function, *arguments, **keywords):
    return tally_raises(ifmeasure.MeasureError, function, *arguments, **keywords)


def waves(stop, if_amplitude, rf_amplitude, mode=lambda t: 1.9, if_phase=0.3):
    time = uneven_time(stop, 4e-12)
    ifp = [mode(t) + if_amplitude / 2 * math.cos(2 * math.pi * 20e6 * t + if_phase) for t in time]
    ifn = [mode(t) - if_amplitude / 2 * math.cos(2 * math.pi * 20e6 * t + if_phase) for t in time]
    rfp = [rf_amplitude / 2 * math.sin(2 * math.pi * 2.4e9 * t) for t in time]
    rfn = [-value for value in rfp]
    return {"time": time, "v(ifp)": ifp, "v(ifn)": ifn, "v(rfp)": rfp, "v(rfn)": rfn,
            "v(vcc)": [3.3] * len(time), "i(vcc)": [-0.01] * len(time),
            "v(dvdd)": [1.2] * len(time), "i(vdvdd)": [-1e-4] * len(time)}


# KNOWN ANSWERS
columns = waves(200e-9, 0.2, 0.02)
amplitude = ifmeasure.component(columns["time"], [p - n for p, n in zip(columns["v(ifp)"], columns["v(ifn)"])], 20e6, 100e-9, 150e-9)
check("20 MHz amplitude", abs(abs(amplitude) - 0.2) < 1e-4)
check("20 MHz phase", abs(math.atan2(amplitude.imag, amplitude.real) - 0.3) < 1e-3)
check("gain of 10", abs(ifmeasure.gain_db(columns, 100e-9) - 20.0) < 0.01)
check("gain with half the output", abs(ifmeasure.gain_db(waves(200e-9, 0.1, 0.02), 100e-9) - 20 * math.log10(5)) < 0.01)
check("tone in mV", abs(ifmeasure.tone_mv(columns, 100e-9) - 200.0) < 0.1)
check("common mode", abs(ifmeasure.common_mode(columns, 100e-9) - 1.9) < 1e-6)
check("power", abs(ifmeasure.mixer_figures(waves(410e-9, 0.2, 0.02), 50e-9, 150e-9, 250e-9, 350e-9)["power_mw"] - 33.12) < 0.01)

# SHORT GAIN BENCH
# the output doubles between the two windows, so the gain moves by 6.02 dB
step = waves(200e-9, 0.2, 0.02)
step["v(ifp)"] = [value if t < 100e-9 else 1.9 + 2 * (value - 1.9) for t, value in zip(step["time"], step["v(ifp)"])]
step["v(ifn)"] = [value if t < 100e-9 else 1.9 + 2 * (value - 1.9) for t, value in zip(step["time"], step["v(ifn)"])]
short_run = ifmeasure.gain_figures(step, 50e-9, 100e-9)
check("gain bench, last window", abs(short_run["cg_db"] - 20 * math.log10(20)) < 0.01)
check("gain bench, drift", abs(short_run["cg_drift_db"] - 20 * math.log10(2)) < 0.01)
check("gain bench, drift either way", abs(ifmeasure.gain_figures(step, 100e-9, 50e-9)["cg_drift_db"] - 20 * math.log10(2)) < 0.01)

# SUPPLY BENCH
# the same doubling seen as a supply tone: 200 mV then 400 mV at 20 MHz
tone = ifmeasure.supply_figures(step, 50e-9, 100e-9)
check("supply bench, last window", abs(tone["if_tone_mv"] - 400.0) < 0.2)
check("supply bench, drift", abs(tone["if_tone_drift_mv"] - 200.0) < 0.2)
check("supply bench, drift either way", abs(ifmeasure.supply_figures(step, 100e-9, 50e-9)["if_tone_drift_mv"] - 200.0) < 0.2
      and abs(ifmeasure.supply_figures(step, 100e-9, 50e-9)["if_tone_mv"] - 200.0) < 0.2)

# TWO-TONE BENCH
# EMF of 28.28 mV peak differential from 100 ohm is exactly -30 dBm available
def twotone_waves(wanted, products, emf=(0.0282843, 0.0282843), others=0.0):
    time = uneven_time(215e-9, 4e-12)
    columns = {"time": time}
    output = []
    for t in time:
        value = sum(amplitude * math.cos(2 * math.pi * frequency * t + 0.4 * index)
                    for index, (frequency, amplitude) in enumerate(zip((20e6, 25e6, 15e6, 30e6), (*wanted, *products))))
        # a second-order product and a 45 MHz sum that no figure may take in
        value += others * (math.cos(2 * math.pi * 5e6 * t) + math.cos(2 * math.pi * 45e6 * t))
        output.append(value)
    source = [emf[0] * math.sin(2 * math.pi * 2.4e9 * t) + emf[1] * math.sin(2 * math.pi * 2.405e9 * t) for t in time]
    columns["v(ifp)"] = [1.9 + value / 2 for value in output]
    columns["v(ifn)"] = [1.9 - value / 2 for value in output]
    columns["v(rfps)"] = [value / 2 for value in source]
    columns["v(rfns)"] = [-value / 2 for value in source]
    columns["v(rfp)"] = [value / 4 for value in source]
    columns["v(rfn)"] = [-value / 4 for value in source]
    return columns


# 200 mV against 2 mV is 40 dB, so IIP3 is -30 + 20 = -10 dBm
lower_worse = ifmeasure.twotone_figures(twotone_waves((0.2, 0.2), (0.002, 0.001), others=0.05), 10e-9)
check("two-tone IIP3 known", abs(lower_worse["iip3_dbm"] - (-10.0)) < 0.05)
check("two-tone picks the 15 MHz product", abs(lower_worse["iip3_high_dbm"] - (-10.0 + 10 * math.log10(2))) < 0.05)
check("two-tone IM3 in mV", abs(lower_worse["im3_low_mv"] - 2.0) < 0.01 and abs(lower_worse["im3_high_mv"] - 1.0) < 0.01)
check("two-tone wanted in mV", abs(lower_worse["wanted_low_mv"] - 200.0) < 0.1 and abs(lower_worse["wanted_high_mv"] - 200.0) < 0.1)
check("two-tone available power", abs(lower_worse["pin_dbm"] - (-30.0)) < 0.01)
# the pins carry half the EMF of the first tone, 14.14 mV, against 200 mV at 20 MHz
check("two-tone gain", abs(lower_worse["cg_db"] - 20 * math.log10(0.2 / 0.0141421)) < 0.01)
upper_worse = ifmeasure.twotone_figures(twotone_waves((0.2, 0.2), (0.001, 0.002)), 10e-9)
check("two-tone picks the 30 MHz product", abs(upper_worse["iip3_dbm"] - (-10.0)) < 0.05
      and abs(upper_worse["iip3_low_dbm"] - (-10.0 + 10 * math.log10(2))) < 0.05)
# each product is taken against the wanted tone beside it: pairing 15 MHz with 25 MHz would give -16 dBm
paired = ifmeasure.twotone_figures(twotone_waves((0.2, 0.05), (0.002, 0.0005)), 10e-9)
check("two-tone products paired with their neighbours", abs(paired["iip3_low_dbm"] - (-10.0)) < 0.05
      and abs(paired["iip3_high_dbm"] - (-10.0)) < 0.05)
# twice the EMF is 6.02 dB more input; with the same output ratio IIP3 moves with it
stronger = ifmeasure.twotone_figures(twotone_waves((0.2, 0.2), (0.002, 0.002), emf=(0.0565685, 0.0565685)), 10e-9)
check("two-tone follows the input power", abs(stronger["iip3_dbm"] - (-10.0 + 20 * math.log10(2))) < 0.05)
check("two-tone unequal tones refused", raises(ifmeasure.twotone_figures, twotone_waves((0.2, 0.2), (0.002, 0.002), emf=(0.0282843, 0.0141421)), 10e-9))
check("two-tone with a silent IF refused", raises(ifmeasure.twotone_figures, twotone_waves((0.0, 0.0), (0.0, 0.0)), 10e-9))
without_source = twotone_waves((0.2, 0.2), (0.002, 0.001))
del without_source["v(rfps)"]
check("two-tone without the source EMF", raises(ifmeasure.twotone_figures, without_source, 10e-9))
check("two-tone window outside the run", raises(ifmeasure.twotone_figures, twotone_waves((0.2, 0.2), (0.002, 0.001)), 50e-9))

# IF INSIDE THE SHORT WINDOW
# 5 mV of IF until 200 ns, then 200 mV: the ratio is 0.025, and 40 with the windows swapped
def shorted_until(stop, release):
    columns = waves(stop, 0.2, 0.02)
    for name in ("v(ifp)", "v(ifn)"):
        columns[name] = [value if t >= release else 1.9 + 0.025 * (value - 1.9) for t, value in zip(columns["time"], columns[name])]
    return columns


shorted = shorted_until(410e-9, 200e-9)
check("short ratio", abs(ifmeasure.mixer_figures(shorted, 100e-9, 200e-9, 250e-9, 350e-9)["short_ratio"] - 0.025) < 2e-4)
check("short ratio, gain unaffected", abs(ifmeasure.mixer_figures(shorted, 100e-9, 200e-9, 250e-9, 350e-9)["cg_db"] - 20.0) < 0.01)
check("short window after the check window refused", raises(ifmeasure.mixer_figures, shorted, 250e-9, 100e-9, 300e-9, 350e-9))
check("short window overlapping the check window refused", raises(ifmeasure.mixer_figures, shorted, 180e-9, 200e-9, 250e-9, 350e-9))
check("short ratio read in the other order", abs(ifmeasure.if_amplitude(shorted, 100e-9) / ifmeasure.if_amplitude(shorted, 300e-9) - 0.025) < 2e-4
      and abs(ifmeasure.if_amplitude(shorted, 300e-9) / ifmeasure.if_amplitude(shorted, 100e-9) - 40) < 0.4)
check("no IF when settled", raises(ifmeasure.mixer_figures, waves(410e-9, 0.0, 0.02), 50e-9, 150e-9, 250e-9, 350e-9))
late = waves(410e-9, 0.2, 0.02)
late = {name: values[25000:] for name, values in late.items()}
check("short window before the waveform starts", late["time"][0] > 50e-9 and raises(ifmeasure.mixer_figures, late, 50e-9, 150e-9, 250e-9, 350e-9))

# A TONE AT ANOTHER FREQUENCY IS NOT THE IF
columns_off = waves(200e-9, 0.2, 0.02)
shifted = [1.9 + 0.1 * math.cos(2 * math.pi * 40e6 * t) for t in columns_off["time"]]
check("40 MHz rejected", abs(ifmeasure.component(columns_off["time"], shifted, 20e6, 100e-9, 150e-9)) < 1e-4)

# SETTLING
# common mode settling as 30 mV exp(-t / 1 us): the error 2 us after the start is 30 mV exp(-2)
settle = lambda t: 1.9 + 0.03 * math.exp(-t / 1e-6)
slow = waves(2.75e-6, 0.2, 0.02, mode=settle)
figures = ifmeasure.mixer_figures(slow, 1.5e-6, 1.95e-6, 2.2e-6, 2.45e-6)
expected = 1000 * 0.03 * math.exp(-(1.95e-6 + 25e-9) / 1e-6)
check("slow settling found", abs(figures["wake_cm_err_mv"] - expected) < 0.05 * expected)
check("settled final value", abs(figures["cm_final_v"] - 1.9) < 2e-4)
check("settled case keeps the last sample", ifmeasure.final_value(1.0, 1.0001, 1.0001, settled=1e-3) == 1.0001)
check("falling and rising alike", abs(ifmeasure.final_value(2.0, 1.5, 1.25, settled=1e-3) - 1.0) < 1e-9
      and abs(ifmeasure.final_value(0.0, 0.5, 0.75, settled=1e-3) - 1.0) < 1e-9)
check("growing response refused", raises(ifmeasure.final_value, 1.0, 1.1, 1.3, settled=1e-3))
check("ringing response refused", raises(ifmeasure.final_value, 1.0, 1.2, 1.1, settled=1e-3))

# MISSING AND GARBLED INPUT
check("missing file", raises(ifmeasure.read_waves, os.path.join(CASES, "no_such_file.txt")))
check("garbled line", raises(ifmeasure.read_waves, os.path.join(CASES, "waves_garbled.txt")))
check("short line", raises(ifmeasure.read_waves, os.path.join(CASES, "waves_short_line.txt")))
check("window outside the run", raises(ifmeasure.gain_db, columns, 180e-9))
check("no RF", raises(ifmeasure.gain_db, waves(200e-9, 0.2, 0.0), 100e-9))
with tempfile.TemporaryDirectory() as folder:
    path = os.path.join(folder, "empty.txt")
    open(path, "w").close()
    check("empty file", raises(ifmeasure.read_waves, path))
check("unknown mode", raises(ifmeasure.main, ["noise", "x", "1"]))
check("too few window times", raises(ifmeasure.main, ["mixer", os.path.join(CASES, "waves_garbled.txt"), "1e-7"]))
check("mixer without its SHORT window", raises(ifmeasure.main, ["mixer", os.path.join(CASES, "waves_garbled.txt"), "2.15e-6", "2.4e-6", "2.65e-6"]))

# EXIT STATUS OF THE POST STEP
# signoff judges a post step by its exit status, so every failure must exit non-zero
script = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "ifmeasure.py")
with tempfile.TemporaryDirectory() as folder:
    good = os.path.join(folder, "good.txt")
    with open(good, "w") as file:
        file.write("time v(ifp) v(ifn)\n")
        file.writelines(f"{t * 1e-9:g} 1.9 1.9\n" for t in range(0, 300))
    for name, arguments in (("missing waveform", ["gain", "waves.txt", "150e-9", "200e-9"]),
                            ("garbled waveform", ["gain", os.path.join(CASES, "waves_garbled.txt"), "150e-9", "200e-9"]),
                            ("garbled window time", ["supply", good, "100e-9", "soon"]),
                            ("supply with one window time", ["supply", good, "100e-9"]),
                            ("two-tone without the source EMF", ["twotone", good, "50e-9"]),
                            ("garbled two-tone waveform", ["twotone", os.path.join(CASES, "waves_garbled.txt"), "50e-9"]),
                            ("two-tone with two window times", ["twotone", good, "50e-9", "100e-9"]),
                            ("no arguments", [])):
        run = subprocess.run([sys.executable, script, *arguments], capture_output=True, text=True,
                             env={**os.environ, "SIGNOFF_DIR": folder})
        check(f"{name} exits non-zero", run.returncode != 0 and "Error: ifmeasure" in run.stderr and not run.stdout)

finish()
