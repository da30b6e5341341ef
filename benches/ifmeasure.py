#!/usr/bin/env python3
"""Figures of the mixer, gain, supply and two-tone benches from the waveforms that their decks write."""
import math
import os
import sys

IF_HZ = 20e6
RF_HZ = 2.4e9
WINDOW = 50e-9  # one IF period, 120 RF periods

# TWO-TONE TEST
# LO at 2.38 GHz and tones at 2.400 and 2.405 GHz: wanted IF at 20 and 25 MHz, IM3 at 15 and 30 MHz
TONES_HZ = (2.4e9, 2.405e9)
WANTED_HZ = (20e6, 25e6)
IM3_HZ = (15e6, 30e6)
TWOTONE_WINDOW = 200e-9  # one period of 5 MHz, 480 and 481 RF periods
SOURCE_OHMS = 100.0  # differential source, 2 x 50 ohm


class MeasureError(Exception):
    pass


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as file:
            lines = [line.split() for line in file if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def window(time, values, start, stop):
    """The samples inside [start, stop], with both ends interpolated onto the window's edges."""
    if not time or time[0] > start or time[-1] < stop:
        raise MeasureError(f"the waveform does not cover {start:g} s to {stop:g} s")
    inside = []
    for index in range(1, len(time)):
        left, right = time[index - 1], time[index]
        if right <= start or left >= stop or right == left:
            continue
        slope = (values[index] - values[index - 1]) / (right - left)
        for moment in (max(left, start), min(right, stop)):
            if not inside or moment > inside[-1][0]:
                inside.append((moment, values[index - 1] + slope * (moment - left)))
    return inside


def component(time, values, frequency, start, stop):
    """Complex amplitude of one frequency over [start, stop], trapezoidal on the simulator's own steps."""
    omega = 2 * math.pi * frequency
    real = imaginary = 0.0
    samples = window(time, values, start, stop)
    for (left, low), (right, high) in zip(samples, samples[1:]):
        real += (right - left) * (low * math.cos(omega * left) + high * math.cos(omega * right)) / 2
        imaginary += (right - left) * (low * math.sin(omega * left) + high * math.sin(omega * right)) / 2
    return 2 * complex(real, -imaginary) / (stop - start)


def average(time, values, start, stop):
    samples = window(time, values, start, stop)
    total = sum((right - left) * (low + high) / 2 for (left, low), (right, high) in zip(samples, samples[1:]))
    return total / (stop - start)


def final_value(first, second, third, settled):
    """Settled value from three equally spaced samples of a decaying response.

    Where the last step is within `settled`, the last sample stands. Otherwise the samples
    must converge geometrically, and the limit comes from Aitken's extrapolation."""
    step_one, step_two = second - first, third - second
    if abs(step_two) <= settled:
        return third
    ratio = step_two / step_one if step_one else math.inf
    if not 0 < ratio < 1:
        raise MeasureError(f"not settling: steps {step_one:.4g} then {step_two:.4g}")
    return third + step_two * ratio / (1 - ratio)


def difference(columns, positive, negative):
    for name in (positive, negative):
        if name not in columns:
            raise MeasureError(f"the waveforms have no column {name}")
    return [p - n for p, n in zip(columns[positive], columns[negative])]


def gain_db(columns, start):
    stop = start + WINDOW
    time = columns["time"]
    output = difference(columns, "v(ifp)", "v(ifn)")
    source = difference(columns, "v(rfp)", "v(rfn)")
    output_amplitude = abs(component(time, output, IF_HZ, start, stop))
    source_amplitude = abs(component(time, source, RF_HZ, start, stop))
    if source_amplitude == 0:
        raise MeasureError("no RF at the input pins")
    return 20 * math.log10(output_amplitude / source_amplitude)


def common_mode(columns, start):
    values = [(p + n) / 2 for p, n in zip(columns["v(ifp)"], columns["v(ifn)"])]
    return average(columns["time"], values, start, start + WINDOW)


def if_amplitude(columns, start):
    output = difference(columns, "v(ifp)", "v(ifn)")
    return abs(component(columns["time"], output, IF_HZ, start, start + WINDOW))


def mixer_figures(columns, short, check, later, last):
    """Conversion gain, active power, the wake-up errors at the check window, and the IF left
    inside the SHORT window against the settled IF."""
    if short + WINDOW > check:
        raise MeasureError(f"the SHORT window at {short:g} s must end before the check window at {check:g} s")
    settled = if_amplitude(columns, last)
    if settled == 0:
        raise MeasureError("no IF in the settled window")
    gains = [gain_db(columns, start) for start in (check, later, last)]
    modes = [common_mode(columns, start) for start in (check, later, last)]
    gain_final = final_value(*gains, settled=0.05)
    mode_final = final_value(*modes, settled=0.5e-3)
    time = columns["time"]
    power = [-(v * i + d * j) for v, i, d, j in zip(columns["v(vcc)"], columns["i(vcc)"], columns["v(dvdd)"], columns["i(vdvdd)"])]
    return {
        "cg_db": gains[2],
        "cg_final_db": gain_final,
        "wake_gain_err_db": abs(gains[0] - gain_final),
        "wake_cm_err_mv": 1000 * abs(modes[0] - mode_final),
        "cm_final_v": mode_final,
        "power_mw": 1000 * average(time, power, last, last + WINDOW),
        "short_ratio": if_amplitude(columns, short) / settled,
    }


def gain_figures(columns, earlier, last):
    """Conversion gain in the last window, and its change from the window before."""
    gains = [gain_db(columns, start) for start in (earlier, last)]
    return {"cg_db": gains[1], "cg_drift_db": abs(gains[1] - gains[0])}


def tone_mv(columns, start):
    return 1000 * if_amplitude(columns, start)


def available_dbm(emf_peak):
    if emf_peak <= 0:
        raise MeasureError("no RF tone at the source")
    return 10 * math.log10(emf_peak ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def twotone_figures(columns, start):
    """IIP3 from the worse of the two IM3 products, each against the wanted tone beside it.

    Pin is the available power of each tone, read from the source EMF, and the two tones must
    be equal because the figure assumes it."""
    stop = start + TWOTONE_WINDOW
    time = columns["time"]
    output = difference(columns, "v(ifp)", "v(ifn)")
    emf = difference(columns, "v(rfps)", "v(rfns)")
    pins = difference(columns, "v(rfp)", "v(rfn)")
    tone_powers = [available_dbm(abs(component(time, emf, frequency, start, stop))) for frequency in TONES_HZ]
    if abs(tone_powers[0] - tone_powers[1]) > 0.1:
        raise MeasureError(f"unequal tones: {tone_powers[0]:.2f} and {tone_powers[1]:.2f} dBm available")
    power_in = sum(tone_powers) / 2
    wanted = [abs(component(time, output, frequency, start, stop)) for frequency in WANTED_HZ]
    products = [abs(component(time, output, frequency, start, stop)) for frequency in IM3_HZ]
    if min(wanted) == 0 or min(products) == 0:
        raise MeasureError("a wanted tone or an IM3 product is missing from the IF")
    # 15 MHz (2 f1 - f2) lies beside 20 MHz, 30 MHz (2 f2 - f1) beside 25 MHz
    intercepts = [power_in + 10 * math.log10(fundamental / product)
                  for fundamental, product in zip(wanted, products)]
    rf_first = abs(component(time, pins, TONES_HZ[0], start, stop))
    if rf_first == 0:
        raise MeasureError("no RF at the input pins")
    return {
        "iip3_dbm": min(intercepts),
        "iip3_low_dbm": intercepts[0],
        "iip3_high_dbm": intercepts[1],
        "cg_db": 20 * math.log10(wanted[0] / rf_first),
        "pin_dbm": power_in,
        "wanted_low_mv": 1000 * wanted[0],
        "wanted_high_mv": 1000 * wanted[1],
        "im3_low_mv": 1000 * products[0],
        "im3_high_mv": 1000 * products[1],
    }


def supply_figures(columns, earlier, last):
    """IF tone in the last window, and its change from the window before."""
    tones = [tone_mv(columns, start) for start in (earlier, last)]
    return {"if_tone_mv": tones[1], "if_tone_drift_mv": abs(tones[1] - tones[0])}


def run_mode(arguments, modes, usage, needed=()):
    """Runs the mode that names the first argument on the waveform file that follows it and
    the window start times after that, and prints its figures."""
    if len(arguments) < 2 or arguments[0] not in modes:
        raise MeasureError(usage)
    measure, count = modes[arguments[0]]
    if len(arguments) != 2 + count:
        raise MeasureError(f"{arguments[0]} takes {count} window start times")
    columns = read_waves(arguments[1])
    for name in needed:
        if name not in columns:
            raise MeasureError(f"{arguments[1]} has no column {name}")
    try:
        times = [float(word) for word in arguments[2:]]
    except ValueError:
        raise MeasureError(f"window start times must be numbers: {' '.join(arguments[2:])}") from None
    for name, value in measure(columns, *times).items():
        print(f"{name} = {value:.6g}")


def main(arguments):
    modes = {"mixer": (mixer_figures, 4), "gain": (gain_figures, 2), "supply": (supply_figures, 2),
             "twotone": (twotone_figures, 1)}
    run_mode(arguments, modes, "usage: ifmeasure.py mixer WAVES SHORT CHECK LATER LAST | gain WAVES EARLIER LAST"
             " | supply WAVES EARLIER LAST | twotone WAVES START (times in s)", ("time", "v(ifp)", "v(ifn)"))


def run_post(measure_main, tool):
    """Runs a measurement as signoff's post step: a relative waveform path is taken in
    $SIGNOFF_DIR, and any failure, expected or not, exits non-zero to fail the run."""
    try:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        arguments = sys.argv[1:]
        if len(arguments) > 1 and not os.path.isabs(arguments[1]):
            arguments[1] = os.path.join(folder, arguments[1])
        measure_main(arguments)
    except Exception as error:
        print(f"Error: {tool}: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run_post(main, "ifmeasure")
