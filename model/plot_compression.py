#!/usr/bin/env python3
"""Draws doc/model_compression.png from the sweeps.csv that model/sweeps.py writes."""
import csv
import os
import struct
import sys
import zlib

WIDTH, HEIGHT, MARGIN = 640, 400, 40
POWER_RANGE = (-40.0, -5.0)
GAIN_RANGE = (6.0, 20.0)
COLOURS = {"typical": (31, 119, 180), "slow": (44, 160, 44), "fast": (214, 39, 40)}
GRID = (215, 215, 215)
AXES = (0, 0, 0)


def write_png(path, pixels):
    rows = b"".join(b"\x00" + bytes(value for pixel in row for value in pixel) for row in pixels)

    def chunk(kind, data):
        body = kind + data
        return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body) & 0xFFFFFFFF)

    with open(path, "wb") as file:
        file.write(b"\x89PNG\r\n\x1a\n")
        file.write(chunk(b"IHDR", struct.pack(">IIBBBBB", WIDTH, HEIGHT, 8, 2, 0, 0, 0)))
        file.write(chunk(b"IDAT", zlib.compress(rows, 9)))
        file.write(chunk(b"IEND", b""))


def line(pixels, start, stop, colour, thickness=1):
    (x0, y0), (x1, y1) = start, stop
    steps = int(max(abs(x1 - x0), abs(y1 - y0), 1)) * 2
    for step in range(steps + 1):
        x = round(x0 + (x1 - x0) * step / steps)
        y = round(y0 + (y1 - y0) * step / steps)
        for dx in range(-(thickness // 2), thickness // 2 + 1):
            for dy in range(-(thickness // 2), thickness // 2 + 1):
                if 0 <= x + dx < WIDTH and 0 <= y + dy < HEIGHT:
                    pixels[y + dy][x + dx] = colour


def main(table, output):
    curves = {}
    with open(table) as file:
        for row in csv.DictReader(file):
            curves.setdefault(row["corner"], []).append((float(row["power_dbm"]), float(row["cg_db"])))
    if not curves:
        raise ValueError(f"{table} holds no sweep")
    low, high = GAIN_RANGE

    def place(power, gain):
        x = MARGIN + (power - POWER_RANGE[0]) / (POWER_RANGE[1] - POWER_RANGE[0]) * (WIDTH - 2 * MARGIN)
        y = HEIGHT - MARGIN - (gain - low) / (high - low) * (HEIGHT - 2 * MARGIN)
        return x, y

    pixels = [[(255, 255, 255)] * WIDTH for _ in range(HEIGHT)]
    for power in range(int(POWER_RANGE[0]), int(POWER_RANGE[1]) + 1, 5):
        line(pixels, place(power, low), place(power, high), GRID)
    gain = low
    while gain <= high:
        line(pixels, place(POWER_RANGE[0], gain), place(POWER_RANGE[1], gain), GRID)
        gain += 2
    line(pixels, place(POWER_RANGE[0], low), place(POWER_RANGE[1], low), AXES)
    line(pixels, place(POWER_RANGE[0], low), place(POWER_RANGE[0], high), AXES)
    for corner, points in curves.items():
        points.sort()
        for first, second in zip(points, points[1:]):
            line(pixels, place(*first), place(*second), COLOURS.get(corner, AXES), thickness=3)
    write_png(output, pixels)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except Exception as error:
        print(f"Error: plot_compression: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
