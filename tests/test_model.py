#!/usr/bin/env python3
import math
import os
import subprocess
import sys
import tempfile

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(1, os.path.join(ROOT, "benches"))
import ifmeasure  # noqa: E402
import modelfit  # noqa: E402
import model  # noqa: E402
import sweeps  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tally import check, finish, raises as tally_raises, uneven_time  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def raises(function, *arguments, **keywords):
    return tally_raises(ifmeasure.MeasureError, function, *arguments, **keywords)


# NETLIST REWRITE
with open(os.path.join(CASES, "quad_netlist.spice")) as file:
    netlist = file.read()
sensed = modelfit.sense_quad(netlist)
lines = sensed.splitlines()
check("quad collectors and emitters moved",
      "XQ1 quad_collector_p QBP quad_emitter_p VSS npn13g2 nx=1" in lines
      and "XQ2 quad_collector_n QBN quad_emitter_p VSS npn13g2 nx=1" in lines
      and "XQ3 quad_collector_n QBP quad_emitter_n VSS npn13g2 nx=1" in lines
      and "XQ4 quad_collector_p QBN quad_emitter_n VSS npn13g2 nx=1" in lines)
check("emitter senses, current out of the emitters",
      "vqep quad_emitter_p emp 0" in lines and "vqen quad_emitter_n emn 0" in lines)
check("collector senses, current into the collectors",
      "vqcp ifcp quad_collector_p 0" in lines and "vqcn ifcn quad_collector_n 0" in lines)
check("senses inside mixer_core", lines.index("vqcn ifcn quad_collector_n 0") < lines.index(".ends mixer_core"))
check("gm pair, wiring and limiter untouched",
      "XQGP1 emp bp egp1 VSS npn13g2 nx=1" in lines and "C1 emp VSS 4.5f" in lines
      and "XQ1P IFCP B1P E1 VSS npn13G2" in lines)
three = netlist.replace("XQ2 IFCN QBN emp VSS npn13g2 nx=1\n", "")
five = netlist.replace("XD1 VSS VSS VSS VSS", "XQ5 IFCN QBN emp VSS")
check("three quad devices refused", raises(modelfit.sense_quad, three))
check("five quad devices refused", raises(modelfit.sense_quad, five))
check("three on one emitter node refused", raises(modelfit.sense_quad, netlist.replace("XQ4 IFCP QBN emn", "XQ4 IFCP QBN emp")))
check("both devices of a node on one collector refused",
      raises(modelfit.sense_quad, netlist.replace("XQ2 IFCN QBN emp", "XQ2 IFCP QBN emp")))
check("no mixer_core refused", raises(modelfit.sense_quad, netlist.replace("mixer_core", "mixer_top")))
check("node name taken refused", raises(modelfit.sense_quad, netlist.replace("C1 emp VSS", "C1 quad_emitter_p VSS")))
check("upper-case model name found", "vqep" in modelfit.sense_quad(netlist.replace("npn13g2", "npn13G2")))

# DECK BODY
bench = ["title", ".include ../spice/if_amp.spice", "VLOP LOPS 0 pulse(0 1)", "RLOP LOPS LOP 50", ".control", "tran 1n 2n", ".endc", ".end"]
body = modelfit.deck_body("\n".join(bench))
check("deck body keeps the elements only", body == ["VLOP LOPS 0 pulse(0 1)", "RLOP LOPS LOP 50"])
check("element replaced", modelfit.replace_element(body, "vlop", "VLOP LOPS 0 0")[0] == "VLOP LOPS 0 0")
check("missing element refused", raises(modelfit.replace_element, body, "VLON", "VLON LONS 0 0"))
check("deck without control block refused", raises(modelfit.deck_body, "title\nR1 a 0 1\n.end"))
tone = ["* rf_emf is the peak EMF", ".param rf_emf = 28.3m", "VRFP RFPS 0 dc 0 sin(0 {rf_emf/2} 2.4e9)"]
check("parameter set", modelfit.set_parameter(tone, "RF_EMF", "0.283")[1] == ".param RF_EMF = 0.283"
      and modelfit.set_parameter(tone, "rf_emf", "0.283")[2] == tone[2])
check("missing parameter refused", raises(modelfit.set_parameter, tone[2:], "rf_emf", "0.283"))
check("parameter given twice refused", raises(modelfit.set_parameter, tone + [".param rf_emf = 1"], "rf_emf", "0.283"))


# TRANSCONDUCTOR FITS
# v is two tones at the pins; the current is g1 v + g3 v^3, delayed by 20 ps as the quad-emitter
# current lags the pins. IM3 at 2 f1 - f2 then holds (3/4) g3 V1^2 V2*.
def two_tone_current(g1, g3, amplitudes=(0.009, 0.0085), delay=20e-12):
    start, stop = model.CORE_WINDOW
    time = uneven_time(stop + 10e-9, 8e-12, start=start - 10e-9)

    def pins(t):
        return sum(amplitude * math.cos(2 * math.pi * frequency * t + 0.3 * index)
                   for index, (amplitude, frequency) in enumerate(zip(amplitudes, model.TONES_HZ)))
    voltage = [pins(t) for t in time]
    current = [g1 * pins(t - delay) + g3 * pins(t - delay) ** 3 for t in time]
    voltages = modelfit.phasors(time, voltage, model.TONES_HZ, start, stop)
    currents = modelfit.phasors(time, current, model.TONES_HZ, start, stop)
    products = modelfit.phasors(time, current, model.PRODUCTS_HZ, start, stop)
    return voltages, currents, products


voltages, currents, products = two_tone_current(0.02, -1.5)
g1, g3 = modelfit.transconductor(currents, products, voltages)
check("g1 known, compression taken off", abs(g1 - 0.02) < 2e-5)
check("g3 known, compression", abs(g3 + 1.5) < 0.015)
voltages, currents, products = two_tone_current(0.02, 1.5)
g1, g3 = modelfit.transconductor(currents, products, voltages)
check("g1 known, expansion taken off", abs(g1 - 0.02) < 2e-5)
check("g3 known, expansion", abs(g3 - 1.5) < 0.015)
voltages, currents, products = two_tone_current(0.01, -0.75, delay=-35e-12)
g1, g3 = modelfit.transconductor(currents, products, voltages)
check("g1 and g3 half as large, other delay", abs(g1 - 0.01) < 1e-5 and abs(g3 + 0.75) < 0.008)

# the product of larger magnitude stands, in either position
tones = (0.01 + 0.002j, 0.009 - 0.001j)
unit = [0.02 * tone for tone in tones]
small = 3 / 4 * -1.0 * tones[0] ** 2 * tones[1].conjugate()
large = 3 / 4 * -2.0 * tones[1] ** 2 * tones[0].conjugate()
check("larger product second", abs(modelfit.transconductor(unit, (small, large), tones)[1] + 2.0) < 1e-9)
large_first = 3 / 4 * -2.0 * tones[0] ** 2 * tones[1].conjugate()
small_second = 3 / 4 * -1.0 * tones[1] ** 2 * tones[0].conjugate()
check("larger product first", abs(modelfit.transconductor(unit, (large_first, small_second), tones)[1] + 2.0) < 1e-9)
check("no tone refused", raises(modelfit.transconductor, unit, (small, large), (0j, tones[1])))

# IM3 at the collectors: a conversion of 0.6 and 1 uA at 15 MHz from 10 mV tones give
# (4/3) 1e-6 / (0.6 x 1e-6) = 2.22 S/V^2, signed as at the emitters
pins = (0.01 + 0j, 0.01j)
referred = modelfit.referred_third_order(-0.5, (1e-6, 0.5e-6), 0.6, pins)
check("referred g3 known", abs(referred + 4 / 3 / 0.6) < 1e-9)
check("referred g3, larger product second", modelfit.referred_third_order(-0.5, (0.5e-6, 1e-6), 0.6, pins) == referred)
check("referred g3 keeps an expanding sign", abs(modelfit.referred_third_order(0.5, (1e-6, 0.5e-6), 0.6, pins) + referred) < 1e-12)
check("referred g3 halves with twice the conversion",
      abs(modelfit.referred_third_order(-0.5, (1e-6, 0.5e-6), 1.2, pins) - referred / 2) < 1e-9)
check("referred g3 without conversion refused", raises(modelfit.referred_third_order, -0.5, (1e-6, 1e-6), 0.0, pins))

# QUAD AND LOAD
check("switching efficiency known",
      abs(modelfit.switching_efficiency((2 / math.pi * 0.9 * 1e-3, 2 / math.pi * 0.8 * 2e-3j), (1e-3, 2e-3)) - 0.85) < 1e-9)
check("switching efficiency without RF refused", raises(modelfit.switching_efficiency, (1e-3, 1e-3), (0, 1e-3)))
omega = 2 * math.pi * 20e6
voltage = 0.1 - 0.05j
current = -(1 / 650 + 1j * omega * 1.5e-12) * voltage
resistance, capacitance = modelfit.load(voltage, current, 20e6)
check("load known", abs(resistance - 650) < 1e-6 and abs(capacitance - 1.5e-12) < 1e-20)
check("inductive load refused", raises(modelfit.load, voltage, -(1 / 650 - 1j * omega * 1.5e-12) * voltage, 20e6))
check("load with the current sign swapped refused", raises(modelfit.load, voltage, -current, 20e6))

# IF AMPLIFIER
frequencies = [1e5 * 10 ** (index / 20) for index in range(101)]
magnitudes = [2.0 / math.sqrt(1 + (frequency / 170e6) ** 2) for frequency in frequencies]
gain, bandwidth = modelfit.one_pole(frequencies, magnitudes)
check("one-pole gain", abs(gain - 2.0) < 1e-6)
check("one-pole bandwidth", abs(bandwidth / 170e6 - 1) < 0.01)
check("no -3 dB point refused", raises(modelfit.one_pole, frequencies[:40], magnitudes[:40]))
check("no gain refused", raises(modelfit.one_pole, frequencies, [0.0] * len(frequencies)))


# WAKE-UP
def settling(tau, overshoot, final=1.83, start=150e-9):
    time = [index * 1e-9 for index in range(1500)]
    values = [1.85 if t < start else final + overshoot * math.exp(-(t - start) / tau) for t in time]
    return time, values


time, values = settling(100e-9, 0.9)
check("settling from above", abs(modelfit.settling_tau(time, values, 150e-9, 1.83) / 100e-9 - 1) < 0.02)
time, values = settling(50e-9, -0.4)
check("settling from below, half the time constant", abs(modelfit.settling_tau(time, values, 150e-9, 1.83) / 50e-9 - 1) < 0.03)
time, values = settling(100e-9, 0.0, final=1.85)
check("no move refused", raises(modelfit.settling_tau, time, values, 150e-9, 1.85))
time, values = settling(2e-6, 0.9)
check("not settled inside the run refused", raises(modelfit.settling_tau, time, values, 150e-9, 1.83))


# MODEL FIGURES
# 200 mV wanted against 2 mV IM3 is 40 dB, so IIP3 is -30 + 20 = -10 dBm
def model_waves(wanted, products, rf=(0.014, 0.014)):
    time = uneven_time(2.01e-6, 10e-12, start=1.79e-6)
    output = [sum(amplitude * math.cos(2 * math.pi * frequency * t + 0.2 * index)
                  for index, (frequency, amplitude) in enumerate(zip((20e6, 25e6, 15e6, 30e6), (*wanted, *products))))
              for t in time]
    return {"time": time, "ifp": [1.8 + value / 2 for value in output], "ifn": [1.8 - value / 2 for value in output],
            "rf": [rf[0] * math.cos(2 * math.pi * 2.4e9 * t) + rf[1] * math.cos(2 * math.pi * 2.405e9 * t) for t in time]}


one_tone = model_waves((0.1, 0.0), (0.0, 0.0), rf=(0.0125, 0.0))
cg, iip3 = model.model_figures(one_tone, model_waves((0.2, 0.2), (0.002, 0.001)), -30.0)
check("model gain known", abs(cg - 20 * math.log10(8)) < 0.01)
check("model IIP3 from the 15 MHz product", abs(iip3 + 10) < 0.05)
check("model IIP3 from the 30 MHz product", abs(model.model_figures(one_tone, model_waves((0.2, 0.2), (0.001, 0.002)), -30.0)[1] + 10) < 0.05)
check("model IIP3 follows the tone power", abs(model.model_figures(one_tone, model_waves((0.2, 0.2), (0.002, 0.002)), -24.0)[1] + 4) < 0.05)
check("model without IM3 refused", raises(model.model_figures, one_tone, model_waves((0.2, 0.2), (0.0, 0.0)), -30.0))
check("intercept in either order", modelfit.intercept_dbm(-30, (0.2, 0.1), (0.002, 0.002)) == modelfit.intercept_dbm(-30, (0.1, 0.2), (0.002, 0.002)))
check("unequal tone powers refused", raises(modelfit.tone_power_dbm, (0.0282843, 0.02)))
check("tone power known", abs(modelfit.tone_power_dbm((0.0282843, 0.0282843)) + 30) < 0.01)

# COMPRESSION POINT
# gain of 18 dB falling 0.5 dB a step from -20 dBm: 17 dB is crossed half-way from -15 to -12.5 dBm
flat_then_falling = [(-40 + 2.5 * step, 18.0 - max(0, step - 8) * 0.5) for step in range(15)]
check("compression point known", abs(sweeps.compression_point(flat_then_falling) + 15.0) < 1e-9)
check("compression point with a faster fall", abs(sweeps.compression_point(
    [(power, 18.0 - max(0, power + 20) * 0.4) for power, gain in flat_then_falling]) + 17.5) < 1e-9)
check("no compression reached", sweeps.compression_point([(power, 18.0) for power, gain in flat_then_falling]) is None)
check("pin amplitude of -30 dBm", abs(sweeps.amplitude(-30.0) - 0.0282843) < 1e-6)

# LARGE-SIGNAL LIMIT
check("soft limit at the limit current", abs(modelfit.soft_limit(2e-3, 2e-3) - 2e-3 / 2 ** 0.125) < 1e-12)
check("soft limit odd", modelfit.soft_limit(-1.5e-3, 2e-3) == -modelfit.soft_limit(1.5e-3, 2e-3))
check("soft limit leaves small currents", abs(modelfit.soft_limit(0.3e-3, 2e-3) / 0.3e-3 - 1) < 1e-6)
check("soft limit tends to the limit", abs(modelfit.soft_limit(1.0, 2e-3) - 2e-3) < 1e-9)
# gm 10 mS and gm3 -0.03 S/V^2 turn at sqrt(0.01 / 0.09) = 1/3 V, where the current is 20/9 mA
check("cubic below its turning point", abs(modelfit.transconductor_current(0.2, 0.01, -0.03) - 1.76e-3) < 1e-12)
check("cubic held beyond its turning point", abs(modelfit.transconductor_current(0.5, 0.01, -0.03) - 0.02 / 9) < 1e-12
      and abs(modelfit.transconductor_current(-0.5, 0.01, -0.03) + 0.02 / 9) < 1e-12)
check("expanding cubic not held", abs(modelfit.transconductor_current(0.5, 0.01, 0.03) - 8.75e-3) < 1e-12)

# the cubic alone has a fundamental of gm A + (3/4) gm3 A^3, 1.304 dB apart at 25 and 250 mV
cubic_alone = 20 * math.log10((0.01 - 0.0225 * 0.025 ** 2) / (0.01 - 0.0225 * 0.25 ** 2))
check("compression of the cubic alone known", abs(modelfit.compression_db(0.025, 0.25, 0.01, -0.03, 1.0) - cubic_alone) < 1e-6
      and abs(cubic_alone - 1.304) < 0.001)


# an integration of its own over half a period, from the model's equations
def compression(weak, strong, gm, gm3, limit):
    def gain(amplitude):
        steps, total, turning = 3000, 0.0, math.sqrt(gm / (-3 * gm3))
        for step in range(steps):
            phase = math.pi * (step + 0.5) / steps
            drive = max(-turning, min(turning, amplitude * math.cos(phase)))
            current = gm * drive + gm3 * drive ** 3
            total += current / (1 + (current / limit) ** 8) ** 0.125 * math.cos(phase)
        return 2 * total / steps / amplitude
    return 20 * math.log10(gain(weak) / gain(strong))


weak, strong = 0.0276, 0.276
target = compression(weak, strong, 0.0115, -0.033, 2.2e-3)
check("limit current fitted", abs(modelfit.fit_limit_current(0.0115, -0.033, weak, strong, target) / 2.2e-3 - 1) < 0.002)
check("limit current halves with the limit",
      abs(modelfit.fit_limit_current(0.0115, -0.033, weak, strong, compression(weak, strong, 0.0115, -0.033, 1.1e-3))
          / 1.1e-3 - 1) < 0.002)
check("less compression than the cubic alone gives no limit",
      modelfit.fit_limit_current(0.0115, -0.033, weak, strong, 1.0) == modelfit.LIMIT_RANGE_A[1])
check("expansion gives no limit", modelfit.fit_limit_current(0.0115, -0.033, weak, strong, -target) == modelfit.LIMIT_RANGE_A[1])
check("amplitudes in the wrong order refused", raises(modelfit.fit_limit_current, 0.0115, -0.033, strong, weak, target))
check("no weak amplitude refused", raises(modelfit.fit_limit_current, 0.0115, -0.033, 0.0, strong, target))
check("compression not a number refused", raises(modelfit.fit_limit_current, 0.0115, -0.033, weak, strong, float("nan")))
check("compression beyond every limit refused", raises(modelfit.fit_limit_current, 0.0115, -0.033, weak, strong, 40.0))


# IM3 at 2 f1 - f2 of two equal tones at -30 dBm, from 4096 samples of one common period
def third_order_ratio(limit):
    samples, amplitude = 4096, 0.0276
    current = [modelfit.soft_limit(modelfit.transconductor_current(
        amplitude * (math.cos(2 * math.pi * 40 * index / samples) + math.cos(2 * math.pi * 41 * index / samples)),
        0.0115, -0.033), limit) for index in range(samples)]
    bins = [abs(sum(value * complex(math.cos(2 * math.pi * cycles * index / samples),
                                    -math.sin(2 * math.pi * cycles * index / samples))
                    for index, value in enumerate(current))) for cycles in (39, 40)]
    return bins[1] / bins[0]


moved = 20 * math.log10(third_order_ratio(1.0) / third_order_ratio(2.2e-3)) / 2
check("soft limit leaves the IIP3 at -30 dBm", abs(moved) < 0.02)
check("a limit at the two-tone peak would not", abs(20 * math.log10(third_order_ratio(1.0) / third_order_ratio(0.6e-3)) / 2) > 1)

# PARAMETER FILE
values = {name: index + 1.5 for index, name in enumerate(modelfit.PARAMETERS)}
text = modelfit.parameter_text(values, ["Generated by a test"])
check("parameter file first line", text.splitlines()[0] == "# Generated by a test")
check("parameter file read back", modelfit.read_parameters(text) == values)
check("parameter without a value refused", raises(modelfit.parameter_text, {"gm_s": 1.0}, []))
check("parameter not a number refused", raises(modelfit.parameter_text, {**values, "gm_s": float("nan")}, []))
check("garbled parameter file refused", raises(modelfit.read_parameters, text.replace("gm_s 1", "gm_s x1")))
check("short parameter file refused", raises(modelfit.read_parameters, "\n".join(text.splitlines()[:-1])))

# MISSING AND GARBLED WAVEFORMS
check("missing waveform file", raises(ifmeasure.read_waves, os.path.join(CASES, "no_such_file.txt")))
check("garbled waveform file", raises(ifmeasure.read_waves, os.path.join(CASES, "waves_garbled.txt")))
check("core waveforms without the senses refused",
      raises(model.core_parameters, {"time": [0, 1, 2], "v(ifp)": [1, 1, 1], "v(ifn)": [1, 1, 1]}))
without_ifn = {key: value for key, value in one_tone.items() if key != "ifn"}
check("model waveforms without ifn refused",
      raises(model.model_figures, without_ifn, model_waves((0.2, 0.2), (0.002, 0.001)), -30.0))
check("ngspice error lines found", modelfit.ngspice_errors("Circuit: x\nError on line 379 or its substitute:\nNote: ok\n")
      == ["Error on line 379 or its substitute:"])
check("ngspice warnings pass", modelfit.ngspice_errors("OSDI(debug) n.x: WARNING: V(i1,c) above vmax\n") == [])

# MODEL BUILD
# the source list must hold every module that the model and its sequencer use
with tempfile.TemporaryDirectory() as folder:
    model.build_model(folder, ROOT)
    check("model builds from its source list", os.path.exists(os.path.join(folder, "model.vvp")))
    check("model build with its sources missing refused",
          raises(model.build_model, folder, os.path.join(folder, "no_such_root")))

    # the model in Icarus against the fit's own compression
    values = {"gm_s": 0.0115, "gm3_s_per_v2": -0.033, "limit_current_a": 2.2e-3, "switching_efficiency": 1.0,
              "load_ohm": 530.0, "load_farad": 2.95e-12, "ota_gain": 2.0, "ota_bandwidth_hz": 1.7e8,
              "output_cm_v": 1.83, "wake_tau_s": 1.1e-7, "short_ratio": 0.012}
    params = os.path.join(folder, "params.txt")
    with open(params, "w") as file:
        file.write(modelfit.parameter_text(values, ["Written by tests/test_model.py"]))
    gains = [model.model_gain(model.model_run(folder, params, f"tone_{index}", [(amplitude, model.TONES_HZ[0])]))
             for index, amplitude in enumerate((weak, strong))]
    check("model compression as the fit has it", abs(gains[0] - gains[1] - target) < 0.01)
    with open(params, "w") as file:
        file.write(modelfit.parameter_text(values, []).replace("limit_current_a", "quad_current_a"))
    check("model refuses a parameter file without its limit",
          raises(model.model_run, folder, params, "old_file", [(weak, model.TONES_HZ[0])]))

# DECKS FROM THE COMMITTED BENCHES
# every deck the bench writes, built from benches/gain.sp and benches/twotone.sp without simulating
with tempfile.TemporaryDirectory() as folder:
    with open(os.path.join(ROOT, "benches", "gain.sp")) as file:
        gain_body = modelfit.deck_body(file.read())
    with open(os.path.join(ROOT, "benches", "twotone.sp")) as file:
        twotone_body = modelfit.deck_body(file.read())
    run = model.Run(folder, "header.spice", "cells.spice")
    names = [model.core_deck(run, twotone_body), model.gain_deck(run, gain_body), model.strong_deck(run, gain_body),
             model.ac_deck(run, gain_body, "1.2"), model.wake_deck(run, gain_body)]
    texts = {}
    for name in names:
        with open(os.path.join(folder, name + ".sp")) as file:
            texts[name] = file.read()
    check("five decks written", sorted(texts) == ["ac", "core", "gain", "strong", "wake"])
    check("gain deck over its window", "tran 5p 100n 0 10p" in texts["gain"] and "rf_emf = 28.3m" in texts["gain"])
    check("strong deck at -10 dBm", "tran 5p 100n 0 10p" in texts["strong"] and "rf_emf = 0.283" in texts["strong"])
    check("quiet decks hold RF and LO at zero", all("VLOP LOPS 0 0" in texts[name] for name in ("ac", "wake")))
    check("every deck ends with ngspice's accounting", all("rusage all" in text for text in texts.values()))

# EXIT STATUS OF THE BENCH
# signoff judges the command by its exit status, so every failure must exit non-zero
with tempfile.TemporaryDirectory() as folder:
    header = os.path.join(folder, "header.spice")
    open(header, "w").close()
    environment = {**os.environ, "SIGNOFF_DIR": folder, "SIGNOFF_HEADER": header, "SIGNOFF_CORNER": "typical",
                   "SIGNOFF_DVDD": "1.2"}
    for name, netlist_path in (("missing netlist", os.path.join(folder, "cells.spice")),
                               ("netlist with three quad devices", os.path.join(folder, "three.spice"))):
        with open(os.path.join(folder, "three.spice"), "w") as file:
            file.write(three)
        run = subprocess.run([sys.executable, os.path.join(ROOT, "model", "model.py")], capture_output=True, text=True,
                             env={**environment, "SIGNOFF_NETLIST": netlist_path},
                             cwd=ROOT)
        check(f"{name} exits non-zero", run.returncode != 0 and "Error: model" in run.stderr and not run.stdout)
    run = subprocess.run([sys.executable, os.path.join(ROOT, "model", "model.py")], capture_output=True, text=True,
                         env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")})
    check("outside signoff exits non-zero", run.returncode != 0 and "Error: model" in run.stderr)

finish()
