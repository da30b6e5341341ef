#!/usr/bin/env python3
"""Parameters of the real-number model from block simulations at one corner, and the model's figures."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(1, os.path.join(HERE, "..", "benches"))
import ifmeasure  # noqa: E402
import modelfit  # noqa: E402
from ifmeasure import MeasureError, component, average  # noqa: E402

# the model, its sequencer and the tone testbench, from the project root
MODEL_SOURCES = ["rtl/wake_seq.sv", "rtl/clock_gate.sv", "rtl/csmixer_model.sv", "model/model_tb.sv"]


def build_model(folder, root):
    sources = [os.path.join(root, source) for source in MODEL_SOURCES]
    build = subprocess.run(["iverilog", "-g2012", "-o", os.path.join(folder, "model.vvp")] + sources,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"the model does not build: {build.stderr.strip()}")


TONES_HZ = ifmeasure.TONES_HZ
PRODUCTS_HZ = (2 * TONES_HZ[0] - TONES_HZ[1], 2 * TONES_HZ[1] - TONES_HZ[0])
WANTED_HZ = ifmeasure.WANTED_HZ
IM3_HZ = ifmeasure.IM3_HZ
CORE_WINDOW = (100e-9, 300e-9)
GAIN_WINDOW = (50e-9, 100e-9)  # settled within 0.001 dB of the window from 200 ns
STRONG_EMF = 0.283  # V peak, -10 dBm available, the gain bench's strong-RF case
STRONG_WINDOW = (50e-9, 100e-9)
STEP_LIMIT = "10p"  # as the gain bench
# The IM3 products are 0.3 mV, and a 10 ps limit read them 25% high (design notes,
# "Convergence of the step limits"), so the two-tone run holds a 5 ps step.
CORE_STEP_LIMIT = "5p"
MODEL_WINDOW = (1.8e-6, 2.0e-6)  # inside the testbench's record, whole periods of 5 MHz
BEN_AT = 50e-9
LEN_AT = BEN_AT + 4 * 25e-9
DONE = "model run complete"

CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""

# the enables must sit at a rail, as in the gain and two-tone benches
RAIL_CHECK = """op
let vsup = v(vcc)
let rail = abs(v(en) - vsup) lt 0.05 and abs(v(enb)) lt 0.05 and abs(v(xbias.ldenb)) lt 0.05 and abs(v(short)) lt 0.05
if rail = 0
  echo "enables not at a rail after the operating point"
  quit
end
"""
ENABLE_NODES = "v(vcc) v(en) v(enb) v(xbias.ldenb) v(short)"
SENSES = "i(v.xcore.vqep) i(v.xcore.vqen) i(v.xcore.vqcp) i(v.xcore.vqcn)"


class Run:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.includes = [f".include {header}", f".include {netlist}"]

    def startup(self):
        """ngspice's startup file in the run folder, which loads the kit's compiled MOS models."""
        models = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        libraries = sorted(name for name in os.listdir(models) if name.endswith(".osdi")) \
            if os.path.isdir(models) else []
        if not libraries:
            raise MeasureError(f"no compiled device models in {models}")
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
        lines += [f"osdi {os.path.join(models, name)}" for name in libraries]
        with open(os.path.join(self.folder, ".spiceinit"), "w") as file:
            file.write("\n".join(lines) + "\n")

    def deck(self, name, title, body, control):
        text = "\n".join([title] + self.includes + body + [CONTROL + control + "rusage all\n" + f'echo "{DONE}"', ".endc", ".end"])
        with open(os.path.join(self.folder, name + ".sp"), "w") as file:
            file.write(text + "\n")
        return name

    def start(self, name):
        log = open(os.path.join(self.folder, name + ".log"), "w")
        process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=self.folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        return name, process, log

    def finish(self, started):
        name, process, log = started
        status = process.wait()
        log.close()
        with open(os.path.join(self.folder, name + ".log")) as file:
            text = file.read()
        errors = modelfit.ngspice_errors(text)
        if status != 0 or errors or DONE not in text:
            reason = errors[0].strip() if errors else f"exit status {status}" if status else "stopped before its end"
            raise MeasureError(f"ngspice run {name} failed: {reason} (see {name}.log)")

    def waves(self, name):
        return ifmeasure.read_waves(os.path.join(self.folder, name))


# DECKS
def core_deck(run, bench):
    control = f"save v(ifp) v(ifn) v(rfp) v(rfn) v(rfps) v(rfns) v(ifcp) v(ifcn) {SENSES} {ENABLE_NODES}\n"
    control += RAIL_CHECK + (f"tran 5p 305n 0 {CORE_STEP_LIMIT}\n"
                f"wrdata core_waves.txt v(ifp) v(ifn) v(rfp) v(rfn) v(rfps) v(rfns) v(ifcp) v(ifcn) {SENSES}\n")
    return run.deck("core", "model core: two tones with the quad currents sensed", bench, control)


def tone_deck(run, bench, name, title, window):
    control = f"save v(ifp) v(ifn) v(rfp) v(rfn) {ENABLE_NODES}\n" + RAIL_CHECK
    control += f"tran 5p {window[1] * 1e9:g}n 0 {STEP_LIMIT}\nwrdata {name}_waves.txt v(ifp) v(ifn) v(rfp) v(rfn)\n"
    return run.deck(name, title, bench, control)


def gain_deck(run, bench):
    return tone_deck(run, bench, "gain", "model gain: single tone at -30 dBm", GAIN_WINDOW)


def strong_deck(run, bench):
    body = modelfit.set_parameter(bench, "rf_emf", f"{STRONG_EMF:g}")
    return tone_deck(run, body, "strong", "model strong: single tone at -10 dBm", STRONG_WINDOW)


def quiet(bench):
    """The gain bench with RF and LO held at zero."""
    for name, line in (("VRFP", "VRFP RFPS 0 0"), ("VRFN", "VRFN RFNS 0 0"),
                       ("VLOP", "VLOP LOPS 0 0"), ("VLON", "VLON LONS 0 0")):
        bench = modelfit.replace_element(bench, name, line)
    return bench


def ac_deck(run, bench, dvdd):
    body = quiet(bench) + ["* IF CURRENT", "IACP 0 IFCP dc 0 ac 0.5", "IACN 0 IFCN dc 0 ac 0.5 180"]
    ratio = "mag((v(ifp) - v(ifn))/(v(ifcp) - v(ifcn)))"
    control = (f"save v(ifp) v(ifn) v(ifcp) v(ifcn) {ENABLE_NODES}\n" + RAIL_CHECK
               + f"ac dec 20 100k 10g\nlet released = {ratio}\nwrdata ac_sweep.txt released\n"
               + f"ac lin 3 10meg 30meg\nlet released = {ratio}\nwrdata ac_released.txt released\n"
               + f"alter vshn dc = {dvdd}\nop\n"
               + "if abs(v(short) - v(vcc)) gt 0.05\n  echo \"SHORT not asserted\"\n  quit\nend\n"
               + f"ac lin 3 10meg 30meg\nlet asserted = {ratio}\nwrdata ac_asserted.txt asserted\n")
    return run.deck("ac", "model ac: IF amplifier from the collectors, SHORT released and asserted", body, control)


def wake_deck(run, bench):
    body = quiet(bench)
    body = modelfit.replace_element(body, "VBEN", f"VBEN BENS 0 pwl(0 0 {BEN_AT:g} 0 {BEN_AT + 0.1e-9:g} {{dvdd}})")
    body = modelfit.replace_element(body, "VLEN", f"VLEN LENS 0 pwl(0 0 {LEN_AT:g} 0 {LEN_AT + 0.1e-9:g} {{dvdd}})")
    control = "save v(ifp) v(ifn)\ntran 0.1n 1.5u 0 1n\nwrdata wake_waves.txt v(ifp) v(ifn)\n"
    return run.deck("wake", "model wake: enables stepped as the sequencer does, no RF, LO stopped", body, control)


# FIGURES OF THE BLOCK SIMULATIONS
def core_parameters(columns):
    start, stop = CORE_WINDOW
    time = columns["time"]
    pins = modelfit.differential(columns, "v(rfp)", "v(rfn)")
    emitters = modelfit.differential(columns, "i(v.xcore.vqep)", "i(v.xcore.vqen)")
    collectors = modelfit.differential(columns, "i(v.xcore.vqcp)", "i(v.xcore.vqcn)")
    collector_voltage = modelfit.differential(columns, "v(ifcp)", "v(ifcn)")

    voltages = modelfit.phasors(time, pins, TONES_HZ, start, stop)
    currents = modelfit.phasors(time, emitters, TONES_HZ, start, stop)
    products = modelfit.phasors(time, emitters, PRODUCTS_HZ, start, stop)
    if_currents = modelfit.phasors(time, collectors, WANTED_HZ, start, stop)
    if_products = modelfit.phasors(time, collectors, IM3_HZ, start, stop)
    g1, g3_emitters = modelfit.transconductor(currents, products, voltages)
    # The quad's commutation adds about 1 dB of IM3 to that of the emitter current on the drawn
    # core, and the model's quad is ideal, so g3 is referred from the collectors.
    conversion = sum(abs(out) / abs(into) for out, into in zip(if_currents, currents)) / 2
    g3 = modelfit.referred_third_order(g3_emitters, if_products, conversion, voltages)
    resistance, capacitance = modelfit.load(component(time, collector_voltage, WANTED_HZ[0], start, stop),
                                            if_currents[0], WANTED_HZ[0])
    mode = [(p + n) / 2 for p, n in zip(columns["v(ifp)"], columns["v(ifn)"])]
    sides = [average(time, columns[name], start, stop) for name in ("i(v.xcore.vqep)", "i(v.xcore.vqen)")]
    emf = modelfit.differential(columns, "v(rfps)", "v(rfns)")
    parameters = {
        "gm_s": g1,
        "gm3_s_per_v2": g3,
        "switching_efficiency": modelfit.switching_efficiency(if_currents, currents),
        "load_ohm": resistance,
        "load_farad": capacitance,
        "output_cm_v": average(time, mode, start, stop),
    }
    record = {
        "pin_amplitudes": [abs(voltage) for voltage in voltages],
        "gm3_emitters_s_per_v2": g3_emitters,
        "tone_dbm": modelfit.tone_power_dbm([abs(value) for value in modelfit.phasors(time, emf, TONES_HZ, start, stop)]),
        "iip3_transistors_dbm": ifmeasure.twotone_figures(columns, start)["iip3_dbm"],
        "quad_current_a": min(sides),
    }
    return parameters, record


def gain_record(columns, window):
    """Conversion gain and the pin amplitude over one IF period."""
    start, stop = window
    if abs(stop - start - ifmeasure.WINDOW) > 1e-12:
        raise MeasureError(f"a gain window must be one IF period long, not {stop - start:g} s")
    pins = modelfit.differential(columns, "v(rfp)", "v(rfn)")
    amplitude = abs(component(columns["time"], pins, TONES_HZ[0], start, stop))
    return ifmeasure.gain_db(columns, start), amplitude


def at_frequency(columns, name, frequency):
    hits = [value for point, value in zip(columns["frequency"], columns[name]) if abs(point - frequency) < 1]
    if len(hits) != 1:
        raise MeasureError(f"no single point of {name} at {frequency:g} Hz")
    return hits[0]


def ac_parameters(sweep, released, asserted):
    gain, bandwidth = modelfit.one_pole(sweep["frequency"], sweep["released"])
    reference = at_frequency(released, "released", WANTED_HZ[0])
    if not reference > 0:
        raise MeasureError("no IF gain at 20 MHz with SHORT released")
    return {"ota_gain": gain, "ota_bandwidth_hz": bandwidth,
            "short_ratio": at_frequency(asserted, "asserted", WANTED_HZ[0]) / reference}


# wake_tau_s is the time constant of the output common mode's approach to its settled value
# after LEN rises, from the decay of its error between 30% and 3% of the largest error after
# LEN. The settled value is the mean of the last 200 ns of the run.
def wake_parameters(columns):
    time = columns["time"]
    mode = [(p + n) / 2 for p, n in zip(columns["v(ifp)"], columns["v(ifn)"])]
    settled = average(time, mode, time[-1] - 200e-9, time[-1])
    return {"wake_tau_s": modelfit.settling_tau(time, mode, LEN_AT, settled)}


# MODEL RUNS
def model_run(folder, params, name, tones):
    waves = os.path.join(folder, name + ".txt")
    arguments = ["vvp", "-n", os.path.join(folder, "model.vvp"), f"+params={params}", f"+waves={waves}"]
    for index, (amplitude, frequency) in enumerate(tones, start=1):
        arguments += [f"+rf_amp{index}={amplitude:.9e}", f"+rf_freq{index}={frequency:.9e}"]
    with open(os.path.join(folder, name + ".log"), "w") as log:
        status = subprocess.run(arguments, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasureError(f"model run {name} failed with exit status {status} (see {name}.log)")
    return ifmeasure.read_waves(waves)


def model_gain(one_tone):
    start, stop = MODEL_WINDOW
    output = modelfit.differential(one_tone, "ifp", "ifn")
    if "rf" not in one_tone:
        raise MeasureError("the model waveforms have no column rf")
    time = one_tone["time"]
    return modelfit.decibels(abs(component(time, output, WANTED_HZ[0], start, stop))
                             / abs(component(time, one_tone["rf"], TONES_HZ[0], start, stop)))


def model_figures(one_tone, two_tones, tone_dbm):
    start, stop = MODEL_WINDOW
    cg = model_gain(one_tone)
    time = two_tones["time"]
    output = modelfit.differential(two_tones, "ifp", "ifn")
    wanted = [abs(value) for value in modelfit.phasors(time, output, WANTED_HZ, start, stop)]
    products = [abs(value) for value in modelfit.phasors(time, output, IM3_HZ, start, stop)]
    return cg, modelfit.intercept_dbm(tone_dbm, wanted, products)


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_DVDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; signoff runs this bench")
    folder, header, netlist, corner, dvdd = (os.environ[name] for name in names)

    # NETLIST AND DECKS
    with open(netlist) as file:
        sensed = modelfit.sense_quad(file.read())
    sensed_path = os.path.join(folder, "cells_sensed.spice")
    with open(sensed_path, "w") as file:
        file.write(sensed)
    with open("benches/twotone.sp") as file:
        twotone = modelfit.deck_body(file.read())
    with open("benches/gain.sp") as file:
        gain = modelfit.deck_body(file.read())
    run = Run(folder, header, sensed_path)
    run.startup()
    decks = [core_deck(run, twotone), gain_deck(run, gain), strong_deck(run, gain), ac_deck(run, gain, dvdd),
             wake_deck(run, gain)]

    # SIMULATIONS
    # the core run takes longest, so the others run one after another beside it
    core = run.start(decks[0])
    try:
        for name in decks[1:]:
            run.finish(run.start(name))
    except MeasureError:
        core[1].kill()
        core[1].wait()
        raise
    run.finish(core)

    # PARAMETERS
    parameters, record = core_parameters(run.waves("core_waves.txt"))
    parameters.update(ac_parameters(run.waves("ac_sweep.txt"), run.waves("ac_released.txt"),
                                    run.waves("ac_asserted.txt")))
    parameters.update(wake_parameters(run.waves("wake_waves.txt")))
    cg_transistors, gain_amplitude = gain_record(run.waves("gain_waves.txt"), GAIN_WINDOW)
    cg_strong_transistors, strong_amplitude = gain_record(run.waves("strong_waves.txt"), STRONG_WINDOW)
    parameters["limit_current_a"] = modelfit.fit_limit_current(
        parameters["gm_s"], parameters["gm3_s_per_v2"], gain_amplitude, strong_amplitude,
        cg_transistors - cg_strong_transistors)
    params = os.path.join(folder, "params.txt")
    header_lines = [f"Generated by model/model.py from the block simulations at corner {corner}; do not edit."]
    with open(params, "w") as file:
        file.write(modelfit.parameter_text(parameters, header_lines))

    # MODEL
    build_model(folder, ".")
    one_tone = model_run(folder, params, "model_one_tone", [(gain_amplitude, TONES_HZ[0])])
    two_tones = model_run(folder, params, "model_two_tones", list(zip(record["pin_amplitudes"], TONES_HZ)))
    strong = model_run(folder, params, "model_strong", [(strong_amplitude, TONES_HZ[0])])
    cg, iip3 = model_figures(one_tone, two_tones, record["tone_dbm"])
    cg_strong = model_gain(strong)

    figures = {"cg_error_db": abs(cg - cg_transistors), "iip3_dbm": iip3, "cg_db": cg,
               "cg_transistors_db": cg_transistors, "iip3_transistors_dbm": record["iip3_transistors_dbm"],
               "cg_strong_error_db": abs(cg_strong - cg_strong_transistors), "cg_strong_db": cg_strong,
               "cg_strong_transistors_db": cg_strong_transistors,
               "gm3_emitters_s_per_v2": record["gm3_emitters_s_per_v2"], "quad_current_a": record["quad_current_a"]}
    figures.update(parameters)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    # any failure, expected or not, must fail the bench
    except Exception as error:
        print(f"Error: model: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
