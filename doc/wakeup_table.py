#!/usr/bin/env python3
"""Writes doc/data/wakeup.csv from the waves.txt of one mixer bench run."""
import bisect
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)
import ifmeasure  # noqa: E402
from datatable import write_table  # noqa: E402

STEP = 5e-9


def windows(columns, step=STEP):
    """Differential IF amplitude at 20 MHz and output common mode of each 50 ns window, stepped by step."""
    for name in ("time", "v(ifp)", "v(ifn)"):
        if name not in columns:
            raise ifmeasure.MeasureError(f"the waveforms have no column {name}")
    time = columns["time"]
    output = ifmeasure.difference(columns, "v(ifp)", "v(ifn)")
    mode = [(p + n) / 2 for p, n in zip(columns["v(ifp)"], columns["v(ifn)"])]
    count = int((time[-1] - time[0] - ifmeasure.WINDOW) / step + 1e-6) + 1
    while count > 0 and time[0] + (count - 1) * step + ifmeasure.WINDOW > time[-1]:
        count -= 1
    if count < 2:
        raise ifmeasure.MeasureError("the waveforms are shorter than two windows")
    rows = []
    for index in range(count):
        start = time[0] + index * step
        stop = start + ifmeasure.WINDOW
        # each window reads only its own samples, so the whole run reduces in seconds
        first = max(0, bisect.bisect_right(time, start) - 1)
        last = min(len(time), bisect.bisect_left(time, stop) + 1)
        piece = time[first:last]
        amplitude = abs(ifmeasure.component(piece, output[first:last], ifmeasure.IF_HZ, start, stop))
        rows.append((start, amplitude, ifmeasure.average(piece, mode[first:last], start, stop)))
    return rows


def main(waves, output, run):
    rows = windows(ifmeasure.read_waves(waves))
    write_table(output, "doc/wakeup_table.py from the waves.txt of the mixer bench", run,
                ["start_us", "if_mv", "cm_v"],
                [(f"{start * 1e6:.3f}", f"{amplitude * 1e3:.4f}", f"{mode:.5f}") for start, amplitude, mode in rows])


if __name__ == "__main__":
    try:
        if len(sys.argv) != 4:
            raise ifmeasure.MeasureError("usage: wakeup_table.py WAVES OUTPUT RUN")
        main(*sys.argv[1:])
    except Exception as error:
        print(f"Error: wakeup_table: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
