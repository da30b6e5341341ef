#!/usr/bin/env python3
"""Draws the plots of doc/ from their tables under doc/data, and the layout from the GDS."""
import os
import sys
import tempfile
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from datatable import TableError, read_table  # noqa: E402

CORNER_COLOURS = {"typical": "tab:blue", "slow": "tab:green", "fast": "tab:red"}

# events of benches/mixer.sp
PD_FALLS_US = 0.05
SHORT_US = (0.185, 1.385)
CHECK_US = 2.00
VCE_LIMIT_V = 1.5


def by_corner(rows, x, y):
    curves = {}
    for row in rows:
        if row[y] is not None:
            curves.setdefault(row["corner"], []).append((row[x], row[y]))
    unknown = [corner for corner in curves if corner not in CORNER_COLOURS]
    if unknown:
        raise TableError(f"unknown corner {', '.join(unknown)}")
    return {corner: sorted(curves[corner]) for corner in CORNER_COLOURS if corner in curves}


def finish(figure, title, run, output):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap("Run: " + run, 130)), fontsize=6.5, va="bottom")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(output)
    plt.close(figure)


def compression(table, output):
    run, rows = read_table(table, ("power_dbm", "cg_db"), ("corner",))
    figure, axis = plt.subplots(figsize=(7, 4.6), dpi=100)
    for corner, points in by_corner(rows, "power_dbm", "cg_db").items():
        axis.plot(*zip(*points), marker=".", color=CORNER_COLOURS[corner], label=corner)
    axis.set_xlabel("RF power available (dBm)")
    axis.set_ylabel("conversion gain (dB)")
    axis.grid(linewidth=0.3)
    axis.legend(title="corner")
    finish(figure, "Real-number model: conversion gain against RF power", run, output)


def wakeup(table, output):
    run, rows = read_table(table, ("start_us", "if_mv", "cm_v"))
    time = [row["start_us"] for row in rows]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=100)
    upper.plot(time, [row["if_mv"] for row in rows], color="tab:blue", label="20 MHz IF, differential")
    upper.set_ylabel("IF amplitude (mV)")
    lower.plot(time, [row["cm_v"] for row in rows], color="tab:orange", label="output common mode")
    lower.set_ylabel("output CM (V)")
    lower.set_xlabel("start of each 50 ns window (us)")
    for axis in (upper, lower):
        axis.axvline(PD_FALLS_US, color="black", linewidth=0.8, linestyle=":", label="PD falls")
        axis.axvspan(*SHORT_US, color="grey", alpha=0.15, label="SHORT asserted")
        axis.axvline(CHECK_US, color="tab:red", linewidth=0.8, linestyle="--", label="wake-up check window")
        axis.grid(linewidth=0.3)
    upper.legend(fontsize=7, loc="center right")
    lower.legend(handles=lower.get_lines()[:1], fontsize=7, loc="center right")
    finish(figure, "Wake-up with RF at -30 dBm and LO at -10 dBm from the start", run, output)


def lo_range(table, output):
    run, rows = read_table(table, ("lo_dbm", "cg_db", "vce_max_v"), ("corner",), blanks=("cg_db", "vce_max_v"))
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 4), dpi=100)
    for corner, points in by_corner(rows, "lo_dbm", "cg_db").items():
        left.plot(*zip(*points), marker="o", color=CORNER_COLOURS[corner], label=corner)
    for corner, points in by_corner(rows, "lo_dbm", "vce_max_v").items():
        right.plot(*zip(*points), marker="o", color=CORNER_COLOURS[corner], label=corner)
    right.axhline(VCE_LIMIT_V, color="black", linewidth=0.8, linestyle="--", label="1.5 V limit")
    # at least 3 dB of gain axis, so that a few hundredths of a dB do not fill the plot
    low, high = left.get_ylim()
    if high - low < 3:
        middle = (high + low) / 2
        left.set_ylim(middle - 1.5, middle + 1.5)
    left.set_ylabel("conversion gain (dB)")
    left.set_title("gain, RF at -30 dBm, corner supply", fontsize=8)
    right.set_ylabel("largest HBT VCE (V)")
    right.set_title("VCE, RF at -10 dBm, 3.6 V", fontsize=8)
    for axis in (left, right):
        axis.set_xlabel("LO power available (dBm)")
        axis.grid(linewidth=0.3)
        axis.legend(fontsize=7)
    finish(figure, "Conversion gain and HBT headroom against LO power", run, output)


def render(gds, width=1200):
    """KLayout's picture of the top cell, with the extent in um that it covers."""
    import klayout.lay as lay

    if not os.path.isfile(gds):
        raise TableError(f"{gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    colours = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if os.path.isfile(colours):
        view.load_layer_props(colours)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layout = view.cellview(0).layout()
    cell = view.cellview(0).cell
    box = cell.bbox().to_dtype(layout.dbu)
    if box.empty():
        raise TableError(f"{gds} holds an empty top cell")
    height = max(1, round(width * box.height() / box.width()))
    # The view is sized before zooming. At its default 100 x 100 pixels the zoom widens the
    # shorter side to a square, and the axes would no longer match the picture.
    view.resize(width, height)
    view.zoom_box(box)
    shown = view.box()
    with tempfile.TemporaryDirectory() as folder:
        picture = os.path.join(folder, "layout.png")
        view.save_image(picture, width, height)
        image = matplotlib.image.imread(picture)
    return image, (shown.left, shown.right, shown.bottom, shown.top), cell.name, box


def layout(gds, output, run):
    image, extent, name, box = render(gds)
    height, width = image.shape[:2]
    figure, axis = plt.subplots(figsize=(7, 7 * height / width + 0.9), dpi=130)
    axis.imshow(image, extent=extent, interpolation="antialiased")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    finish(figure, f"{name} layout, {box.width():.1f} um x {box.height():.1f} um", run, output)


KINDS = {"compression": compression, "wakeup": wakeup, "lo_range": lo_range}

if __name__ == "__main__":
    try:
        arguments = sys.argv[1:]
        if len(arguments) == 4 and arguments[0] == "layout":
            layout(*arguments[1:])
        elif len(arguments) == 3 and arguments[0] in KINDS:
            KINDS[arguments[0]](*arguments[1:])
        else:
            raise TableError("usage: plots.py compression|wakeup|lo_range TABLE PNG | layout GDS PNG RUN")
        print(f"plots: wrote {arguments[2]}")
    except Exception as error:
        print(f"Error: plots: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
