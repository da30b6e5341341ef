"""Parameters of the real-number mixer model from block simulations, and the model's own figures."""
import math
import re

from ifmeasure import MeasureError, component, average, available_dbm

QUAD_DEVICE = "npn13g2"
COLLECTORS = ("ifcp", "ifcn")


# NETLIST REWRITE
def _subcircuit_span(lines, name):
    start = stop = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name and start is None:
            start = index
        elif keyword == ".ends" and start is not None and stop is None:
            stop = index
    if start is None or stop is None:
        raise MeasureError(f"the netlist has no complete subcircuit {name}")
    return start, stop


def sense_quad(netlist, subcircuit="mixer_core"):
    """The netlist with the switching quad's emitters and collectors each behind a 0 V source a side.

    The quad is the four npn13g2 instances of the subcircuit whose collector is IFCP or IFCN.
    Their emitters must share two nodes, two devices each, with one device of each node on
    either collector. The side of an emitter node is that of the collector its QBP device
    drives. The sources are vqep and vqen (current out of the emitters) and vqcp and vqcn
    (current into the collectors), so the vectors are i(v.xcore.vqep) and so on."""
    lines = netlist.splitlines()
    start, stop = _subcircuit_span(lines, subcircuit)
    body = lines[start + 1:stop]
    if any(line.lstrip().startswith("+") for line in body):
        raise MeasureError(f"continuation lines in {subcircuit} are not supported")

    quad = []
    nodes_in_use = set()
    for offset, line in enumerate(body):
        words = line.split()
        nodes_in_use.update(word.lower() for word in words[1:])
        if len(words) >= 6 and words[0][0] in "xX" and words[5].lower() == QUAD_DEVICE \
                and words[1].lower() in COLLECTORS:
            quad.append((offset, words))
    if len(quad) != 4:
        raise MeasureError(f"{len(quad)} quad devices in {subcircuit}, where exactly four are expected")

    emitters = {}
    for offset, words in quad:
        emitters.setdefault(words[3].lower(), []).append(words)
    if len(emitters) != 2 or any(len(group) != 2 for group in emitters.values()):
        counts = ", ".join(f"{node}: {len(group)}" for node, group in sorted(emitters.items()))
        raise MeasureError(f"quad emitters are not two devices on each of two nodes ({counts})")
    sides = {}
    for node, group in emitters.items():
        if sorted(words[1].lower() for words in group) != sorted(COLLECTORS):
            raise MeasureError(f"the two quad devices on {node} do not drive both collectors")
        driven = [words[1].lower() for words in group if words[2].lower() == "qbp"]
        if len(driven) != 1:
            raise MeasureError(f"exactly one quad device on {node} must take its base from QBP")
        sides[node] = driven[0][-1]
    if sorted(sides.values()) != ["n", "p"]:
        raise MeasureError("both emitter nodes drive the same collector from QBP")

    renamed = {}
    for node, side in sides.items():
        renamed[node] = f"quad_emitter_{side}"
    for collector in COLLECTORS:
        renamed[collector] = f"quad_collector_{collector[-1]}"
    clashes = [name for name in renamed.values() if name in nodes_in_use]
    if clashes:
        raise MeasureError(f"the netlist already has a node {clashes[0]}")

    for offset, words in quad:
        words = list(words)
        words[1] = renamed[words[1].lower()]
        words[3] = renamed[words[3].lower()]
        body[offset] = " ".join(words)
    senses = [f"vqe{side} {renamed[node]} {node} 0" for node, side in sorted(sides.items(), key=lambda item: item[1])]
    senses += [f"vqc{collector[-1]} {collector} {renamed[collector]} 0" for collector in COLLECTORS]
    rewritten = lines[:start + 1] + body + ["* quad current senses"] + senses + lines[stop:]
    return "\n".join(rewritten) + "\n"


# DECKS
def deck_body(text):
    """Element lines of a bench deck: the title, .include lines and the control block are left out."""
    lines = text.splitlines()[1:]
    body = []
    for line in lines:
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".control":
            return body
        if keyword in (".include", ".end"):
            continue
        body.append(line)
    raise MeasureError("the bench deck has no control block")


def replace_element(body, name, line):
    """Replace the element called name (case-insensitive) by line; it must appear exactly once."""
    hits = [index for index, text in enumerate(body) if text.split() and text.split()[0].lower() == name.lower()]
    if len(hits) != 1:
        raise MeasureError(f"{len(hits)} elements called {name} in the bench deck")
    result = list(body)
    result[hits[0]] = line
    return result


def set_parameter(body, name, value):
    """Set the .param line of name (case-insensitive) to value; it must appear exactly once."""
    hits = [index for index, text in enumerate(body)
            if len(text.split()) >= 2 and text.split()[0].lower() == ".param" and text.split()[1].lower() == name.lower()]
    if len(hits) != 1:
        raise MeasureError(f"{len(hits)} .param lines of {name} in the bench deck")
    result = list(body)
    result[hits[0]] = f".param {name} = {value}"
    return result


# PHASORS AND FITS
def differential(columns, positive, negative):
    for name in (positive, negative):
        if name not in columns:
            raise MeasureError(f"the waveforms have no column {name}")
    return [p - n for p, n in zip(columns[positive], columns[negative])]


def phasors(time, values, frequencies, start, stop):
    return [component(time, values, frequency, start, stop) for frequency in frequencies]


def transconductor(currents, products, voltages):
    """Signed g1 and g3 of i = g1 v + g3 v^3 from two tones V1 and V2 at the pins.

    The current at 2 f1 - f2 is (3/4) g3 V1^2 conj(V2), and its mirror (3/4) g3 V2^2 conj(V1).
    The product of larger magnitude gives g3. The cubic term also adds
    g3 ((3/4) |V1|^2 + (3/2) |V2|^2) V1 to the first tone, which is taken off before g1 is
    read, so g1 is the small-signal value. g3 carries its phase against g1 as a sign,
    negative for compression; g1 is a magnitude (the mean of both tones)."""
    first, second = voltages
    if abs(first) == 0 or abs(second) == 0:
        raise MeasureError("no RF tone at the pins")
    candidates = [4 / 3 * products[0] / (first ** 2 * second.conjugate()),
                  4 / 3 * products[1] / (second ** 2 * first.conjugate())]
    cubic = max(candidates, key=abs)
    linear = [current / voltage - cubic * (0.75 * abs(voltage) ** 2 + 1.5 * abs(other) ** 2)
              for current, voltage, other in zip(currents, voltages, (second, first))]
    g1 = sum(linear) / 2
    sign = 1.0 if (cubic * g1.conjugate()).real >= 0 else -1.0
    return abs(g1), sign * abs(cubic)


def referred_third_order(g3, collector_products, conversion, voltages):
    """g3 that gives the IM3 of the quad collectors through the model's ideal quad.

    conversion is the collector IF current over the emitter RF current of the wanted tones.
    The IM3 at the collectors (2 f1 - f2 and 2 f2 - f1 brought down to IF) is referred to the
    emitters through it and to the pins through the cubic law, and the larger product stands.
    The sign is that of g3 fitted at the emitters."""
    first, second = (abs(voltage) for voltage in voltages)
    if first == 0 or second == 0 or not conversion > 0:
        raise MeasureError("no RF tone at the pins or no conversion through the quad")
    candidates = [4 / 3 * abs(collector_products[0]) / (conversion * first ** 2 * second),
                  4 / 3 * abs(collector_products[1]) / (conversion * second ** 2 * first)]
    return math.copysign(max(candidates), g3)


def switching_efficiency(if_currents, rf_currents):
    """Mean over both tones of the IF current against (2/pi) of the RF current that made it."""
    if min(abs(current) for current in rf_currents) == 0:
        raise MeasureError("no RF current into the quad")
    ratios = [abs(out) / (2 / math.pi * abs(into)) for out, into in zip(if_currents, rf_currents)]
    return sum(ratios) / len(ratios)


def load(voltage, current, frequency):
    """R and C of the collector load from the collector voltage and the current into the quad.

    The current leaves the node into the quad, so the load's admittance is -I/V."""
    if voltage == 0:
        raise MeasureError("no IF voltage at the collectors")
    admittance = -current / voltage
    if admittance.real <= 0:
        raise MeasureError(f"collector load with no positive conductance ({admittance.real:.3g} S)")
    capacitance = admittance.imag / (2 * math.pi * frequency)
    if capacitance < 0:
        raise MeasureError(f"collector load is inductive ({capacitance:.3g} F)")
    return 1 / admittance.real, capacitance


def one_pole(frequencies, magnitudes):
    """Low-frequency gain (the first point) and the -3 dB frequency, interpolated in log f."""
    if len(frequencies) < 2 or len(frequencies) != len(magnitudes):
        raise MeasureError("the sweep holds too few points")
    gain = magnitudes[0]
    if not gain > 0:
        raise MeasureError("no gain at the first frequency of the sweep")
    edge = gain / math.sqrt(2)
    for index in range(1, len(frequencies)):
        if magnitudes[index] < edge:
            low, high = magnitudes[index - 1], magnitudes[index]
            share = (low - edge) / (low - high)
            logs = [math.log(frequencies[index - 1]), math.log(frequencies[index])]
            return gain, math.exp(logs[0] + share * (logs[1] - logs[0]))
    raise MeasureError("the gain does not fall by 3 dB inside the sweep")


def settling_tau(time, values, start, settled):
    """Time constant of the approach to settled after start, from the error's decay.

    The error is the distance from settled. t1 and t2 are the last times after start at which
    it exceeds 30% and 3% of its largest value after start, and the time constant is
    (t2 - t1) / ln 10, which a single pole meets exactly whatever the step does first."""
    points = [(moment, abs(value - settled)) for moment, value in zip(time, values) if moment >= start]
    if len(points) < 3:
        raise MeasureError("the waveform ends before the settling starts")
    largest = max(error for moment, error in points)
    if largest < 1e-3:
        raise MeasureError(f"the waveform moves only {largest * 1000:.3g} mV after {start:g} s")

    def last_above(share):
        level = share * largest
        for (left, high), (right, low) in zip(reversed(points[:-1]), reversed(points[1:])):
            if high > level >= low:
                return left + (high - level) / (high - low) * (right - left)
        raise MeasureError(f"the error never falls below {share:.0%} of its largest value")

    return (last_above(0.03) - last_above(0.3)) / math.log(10)


# LARGE-SIGNAL LIMIT
# Rapp's smoothness 4 puts the limit's first term at the ninth power, so the IM3 at -30 dBm a tone
# stays with gm3 (about 0.003 dB of IIP3 at a limit of three quad currents).
LIMIT_SMOOTHNESS = 4
LIMIT_RANGE_A = (1e-6, 1.0)
FUNDAMENTAL_POINTS = 720


def transconductor_current(voltage, gm, gm3):
    """gm v + gm3 v^3, held at its turning point sqrt(gm / (-3 gm3)) when gm3 compresses."""
    if gm3 < 0:
        turning = math.sqrt(gm / (-3 * gm3))
        voltage = max(-turning, min(turning, voltage))
    return gm * voltage + gm3 * voltage ** 3


def soft_limit(current, limit):
    """Rapp's limit: i / (1 + (i / limit)^2p)^(1/2p), which tends to the limit for large i."""
    power = 2 * LIMIT_SMOOTHNESS
    return current / (1 + (current / limit) ** power) ** (1 / power)


def fundamental(amplitude, gm, gm3, limit):
    """Fundamental of the limited signal current for a pin voltage of this peak amplitude."""
    total = 0.0
    for index in range(FUNDAMENTAL_POINTS):
        phase = 2 * math.pi * (index + 0.5) / FUNDAMENTAL_POINTS
        total += soft_limit(transconductor_current(amplitude * math.cos(phase), gm, gm3), limit) * math.cos(phase)
    return 2 * total / FUNDAMENTAL_POINTS


def compression_db(weak, strong, gm, gm3, limit):
    """Fall of the model's gain from the weak to the strong pin amplitude, positive for compression."""
    return decibels(fundamental(weak, gm, gm3, limit) / weak) - decibels(fundamental(strong, gm, gm3, limit) / strong)


def fit_limit_current(gm, gm3, weak, strong, compression):
    """Limit current that gives the model the transistors' compression from the weak to the strong amplitude.

    The compression falls as the limit rises. Where the transconductor alone compresses more than
    the transistors, no limit helps, and the top of LIMIT_RANGE_A (in effect none) is returned."""
    for name, value in (("gm", gm), ("gm3", gm3), ("weak amplitude", weak), ("strong amplitude", strong),
                        ("compression", compression)):
        if not math.isfinite(value):
            raise MeasureError(f"the {name} of the limit fit is not a number")
    if not gm > 0 or not 0 < weak < strong:
        raise MeasureError(f"limit fit needs gm above zero and 0 < weak < strong amplitude "
                           f"(gm {gm:.3g} S, {weak:.3g} V, {strong:.3g} V)")
    low, high = (math.log(value) for value in LIMIT_RANGE_A)
    if compression <= compression_db(weak, strong, gm, gm3, LIMIT_RANGE_A[1]):
        return LIMIT_RANGE_A[1]
    if compression >= compression_db(weak, strong, gm, gm3, LIMIT_RANGE_A[0]):
        raise MeasureError(f"a compression of {compression:.3g} dB is beyond every limit current")
    for _ in range(60):
        middle = (low + high) / 2
        if compression_db(weak, strong, gm, gm3, math.exp(middle)) > compression:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


# TWO-TONE FIGURES
def intercept_dbm(power_dbm, wanted, products):
    """IIP3 from the worse IM3 product, each against the wanted tone beside it (first with first).

    A product more than 120 dB under its wanted tone is rounding, not distortion, and is refused."""
    if min(wanted) <= 0 or any(product < 1e-6 * tone for tone, product in zip(wanted, products)):
        raise MeasureError("a wanted tone or an IM3 product is missing")
    return min(power_dbm + 10 * math.log10(tone / product) for tone, product in zip(wanted, products))


def tone_power_dbm(emf_amplitudes):
    powers = [available_dbm(amplitude) for amplitude in emf_amplitudes]
    if abs(powers[0] - powers[1]) > 0.1:
        raise MeasureError(f"unequal tones: {powers[0]:.2f} and {powers[1]:.2f} dBm available")
    return sum(powers) / 2


# PARAMETER FILE
PARAMETERS = ("gm_s", "gm3_s_per_v2", "limit_current_a", "switching_efficiency", "load_ohm", "load_farad",
              "ota_gain", "ota_bandwidth_hz", "output_cm_v", "wake_tau_s", "short_ratio")


def parameter_text(values, header):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    for name in PARAMETERS:
        if not math.isfinite(values[name]):
            raise MeasureError(f"{name} is not a number")
    lines = [f"# {line}" for line in header] + [f"{name} {values[name]:.6e}" for name in PARAMETERS]
    return "\n".join(lines) + "\n"


def read_parameters(text):
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in PARAMETERS:
            raise MeasureError(f"parameter line {number} unreadable: {line}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"parameter line {number}: not a number") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return values


def decibels(ratio):
    if not ratio > 0:
        raise MeasureError("a gain of zero has no level in dB")
    return 20 * math.log10(ratio)


def ngspice_errors(log):
    """Lines of an ngspice log that report an error."""
    return [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
