#!/usr/bin/env python3
"""Figures of the I/Q bench from the waveforms that its deck writes."""
import cmath
import math

import ifmeasure
from ifmeasure import MeasureError

# An RF above the LO (2.40 against 2.38 GHz) puts the Q IF 90 degrees ahead of the I IF.
EXPECTED_Q_PHASE_DEG = 90.0
COLUMNS = ("time", "v(ifip)", "v(ifin)", "v(ifqp)", "v(ifqn)", "v(rfp)", "v(rfn)")


def wrapped_deg(angle):
    """An angle in degrees, brought into (-180, 180]."""
    angle = math.fmod(angle, 360.0)
    if angle <= -180.0:
        angle += 360.0
    elif angle > 180.0:
        angle -= 360.0
    return angle


def image_rejection_db(ratio, error_deg):
    """Image rejection of an I/Q pair whose paths differ by an amplitude ratio and a phase error."""
    if ratio <= 0:
        raise MeasureError("an I/Q amplitude ratio must be positive")
    cosine = math.cos(math.radians(error_deg))
    wanted = 1 + 2 * ratio * cosine + ratio ** 2
    image = 1 - 2 * ratio * cosine + ratio ** 2
    if image <= 0:
        return math.inf
    if wanted <= 0:
        return -math.inf
    return 10 * math.log10(wanted / image)


def if_phasors(columns, start):
    """Complex 20 MHz amplitude of the I and Q outputs and of the RF at the pins over one IF period."""
    for name in COLUMNS:
        if name not in columns:
            raise MeasureError(f"the waveforms have no column {name}")
    stop = start + ifmeasure.WINDOW
    time = columns["time"]
    in_phase = ifmeasure.component(time, ifmeasure.difference(columns, "v(ifip)", "v(ifin)"), ifmeasure.IF_HZ, start, stop)
    quadrature = ifmeasure.component(time, ifmeasure.difference(columns, "v(ifqp)", "v(ifqn)"), ifmeasure.IF_HZ, start, stop)
    rf = abs(ifmeasure.component(time, ifmeasure.difference(columns, "v(rfp)", "v(rfn)"), ifmeasure.RF_HZ, start, stop))
    if rf == 0:
        raise MeasureError("no RF at the input pins")
    if abs(in_phase) == 0 or abs(quadrature) == 0:
        raise MeasureError("no IF on the I or the Q outputs")
    return in_phase, quadrature, rf


def iq_figures(columns, earlier, last):
    """Gain of each path and its worst, gain imbalance, the signed deviation of Q's phase from
    +90 degrees against I, the image rejection they give, and the drift of both gains from the
    window before."""
    in_phase, quadrature, rf = if_phasors(columns, last)
    gain_i = 20 * math.log10(abs(in_phase) / rf)
    gain_q = 20 * math.log10(abs(quadrature) / rf)
    deviation = wrapped_deg(math.degrees(cmath.phase(quadrature / in_phase)) - EXPECTED_Q_PHASE_DEG)
    before_i, before_q, before_rf = if_phasors(columns, earlier)
    drift = max(abs(gain_i - 20 * math.log10(abs(before_i) / before_rf)),
                abs(gain_q - 20 * math.log10(abs(before_q) / before_rf)))
    return {
        "cg_i_db": gain_i,
        "cg_q_db": gain_q,
        "cg_worst_db": min(gain_i, gain_q),
        "gain_ratio_db": gain_i - gain_q,
        "gain_imbalance_db": abs(gain_i - gain_q),
        "phase_q_deg": wrapped_deg(math.degrees(cmath.phase(quadrature / in_phase))),
        "phase_deviation_deg": deviation,
        "phase_error_deg": abs(deviation),
        "image_rejection_db": image_rejection_db(abs(quadrature) / abs(in_phase), deviation),
        "cg_drift_db": drift,
    }


# columns that both paths of the wake-up read
WAKE_SHARED = ("time", "v(rfp)", "v(rfn)", "v(vcc)", "i(vcc)", "v(dvdd)", "i(vdvdd)")


def path_name(name, path):
    """A figure's name for one path, with the path before the unit: cg_db becomes cg_i_db."""
    stem, _, unit = name.rpartition("_")
    if stem and unit in ("db", "mv", "v"):
        return f"{stem}_{path}_{unit}"
    return f"{name}_{path}"


def wake_figures(columns, short, check, later, last):
    """The mixer bench's wake-up figures for each path and the worse of the two, the active
    power, and the imbalance and quadrature of the settled IF."""
    for name in WAKE_SHARED:
        if name not in columns:
            raise MeasureError(f"the waveforms have no column {name}")
    figures = {}
    for path in ("i", "q"):
        single = {name: columns[name] for name in WAKE_SHARED}
        for side in ("p", "n"):
            if f"v(if{path}{side})" not in columns:
                raise MeasureError(f"the waveforms have no column v(if{path}{side})")
            single[f"v(if{side})"] = columns[f"v(if{path}{side})"]
        for name, value in ifmeasure.mixer_figures(single, short, check, later, last).items():
            if name == "power_mw":
                figures[name] = value
            else:
                figures[path_name(name, path)] = value
    figures["wake_gain_err_db"] = max(figures["wake_gain_err_i_db"], figures["wake_gain_err_q_db"])
    figures["wake_cm_err_mv"] = max(figures["wake_cm_err_i_mv"], figures["wake_cm_err_q_mv"])
    settled = iq_figures(columns, later, last)
    for name in ("gain_imbalance_db", "phase_deviation_deg", "phase_error_deg"):
        figures[name] = settled[name]
    return figures


MODES = {"iq": (iq_figures, 2), "wake": (wake_figures, 4)}


def main(arguments):
    ifmeasure.run_mode(arguments, MODES, "usage: iqmeasure.py iq WAVES EARLIER LAST | wake WAVES SHORT CHECK LATER LAST"
                       " (window start times in s)")


if __name__ == "__main__":
    ifmeasure.run_post(main, "iqmeasure")
