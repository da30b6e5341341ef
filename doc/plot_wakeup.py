#!/usr/bin/env python3
"""Draws doc/wakeup.png from the waves.txt of one mixer bench run."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import ifmeasure  # noqa: E402

columns = ifmeasure.read_waves(sys.argv[1])
step = max(1, len(columns["time"]) // 40000)
time = [moment * 1e6 for moment in columns["time"][::step]]
output = [p - n for p, n in zip(columns["v(ifp)"][::step], columns["v(ifn)"][::step])]
mode = [(p + n) / 2 for p, n in zip(columns["v(ifp)"][::step], columns["v(ifn)"][::step])]

figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=100)
upper.plot(time, output, linewidth=0.6)
upper.set_ylabel("IFP - IFN (V)")
lower.plot(time, mode, linewidth=0.8, color="tab:orange")
lower.set_ylabel("output CM (V)")
lower.set_xlabel("time (us); PD falls at 0.2 us, wake-up rows checked at 2.2 us")
for axis in (upper, lower):
    axis.axvline(2.2, color="grey", linewidth=0.6, linestyle="--")
    axis.grid(linewidth=0.3)
figure.suptitle("Wake-up with RF at -30 dBm and LO at -10 dBm running (mixer bench, typical)", fontsize=9)
figure.tight_layout()
figure.savefig(os.path.join(os.path.dirname(os.path.abspath(__file__)), "wakeup.png"))
