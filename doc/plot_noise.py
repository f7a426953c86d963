#!/usr/bin/env python3
"""Draw doc/phase_noise_tt.png from the noise table that noise_blocks.estimate leaves in its run folder.

Usage: python3 doc/plot_noise.py RUN_FOLDER/noise_table.csv doc/phase_noise_tt.png
The image is generated; numpy and zlib draw it, since matplotlib is not a project dependency.
"""

import math
import struct
import sys
import zlib

import numpy as np

WIDTH, HEIGHT = 820, 440
LEFT, RIGHT, TOP, BOTTOM = 70, 190, 20, 50
Y_LOW, Y_HIGH = -170.0, -70.0

CURVES = [  # column, legend, colour
    ("free_running", "FREE RUNNING", (150, 150, 150)),
    ("oscillator", "OSCILLATOR", (31, 119, 180)),
    ("pump", "PUMP", (214, 39, 40)),
    ("edges", "EDGES", (44, 160, 44)),
    ("resistor", "RESISTOR R1", (148, 103, 189)),
    ("total", "TOTAL", (0, 0, 0)),
]

# 5 x 7 glyphs, one string of five bits a row
GLYPHS = {
    "0": "01110 10001 10011 10101 11001 10001 01110", "1": "00100 01100 00100 00100 00100 00100 01110",
    "2": "01110 10001 00001 00010 00100 01000 11111", "3": "11110 00001 00001 01110 00001 00001 11110",
    "4": "00010 00110 01010 10010 11111 00010 00010", "5": "11111 10000 11110 00001 00001 10001 01110",
    "6": "00110 01000 10000 11110 10001 10001 01110", "7": "11111 00001 00010 00100 01000 01000 01000",
    "8": "01110 10001 10001 01110 10001 10001 01110", "9": "01110 10001 10001 01111 00001 00010 01100",
    "-": "00000 00000 00000 11111 00000 00000 00000", "/": "00001 00010 00010 00100 01000 01000 10000",
    " ": "00000 00000 00000 00000 00000 00000 00000", "A": "01110 10001 10001 11111 10001 10001 10001",
    "B": "11110 10001 10001 11110 10001 10001 11110", "C": "01110 10001 10000 10000 10000 10001 01110",
    "D": "11110 10001 10001 10001 10001 10001 11110", "E": "11111 10000 10000 11110 10000 10000 11111",
    "F": "11111 10000 10000 11110 10000 10000 10000", "G": "01110 10001 10000 10111 10001 10001 01111",
    "H": "10001 10001 10001 11111 10001 10001 10001", "I": "01110 00100 00100 00100 00100 00100 01110",
    "K": "10001 10010 10100 11000 10100 10010 10001", "L": "10000 10000 10000 10000 10000 10000 11111",
    "M": "10001 11011 10101 10101 10001 10001 10001", "N": "10001 11001 10101 10011 10001 10001 10001",
    "O": "01110 10001 10001 10001 10001 10001 01110", "P": "11110 10001 10001 11110 10000 10000 10000",
    "R": "11110 10001 10001 11110 10100 10010 10001", "S": "01111 10000 10000 01110 00001 00001 11110",
    "T": "11111 00100 00100 00100 00100 00100 00100", "U": "10001 10001 10001 10001 10001 10001 01110",
    "Z": "11111 00001 00010 00100 01000 10000 11111",
}


def read_table(path):
    with open(path) as handle:
        header = handle.readline().strip().split(",")
        rows = np.array([[float(x) for x in line.split(",")] for line in handle if line.strip()])
    if rows.ndim != 2 or rows.shape[1] != len(header) or "f_hz" not in header:
        raise SystemExit(f"{path}: not a noise table")
    return {name: rows[:, index] for index, name in enumerate(header)}


def text(image, x, y, string, colour, scale=2):
    for char in string.upper():
        rows = GLYPHS.get(char, GLYPHS[" "]).split()
        for row, bits in enumerate(rows):
            for column, bit in enumerate(bits):
                if bit == "1":
                    image[y + row * scale:y + (row + 1) * scale, x + column * scale:x + (column + 1) * scale] = colour
        x += 6 * scale


def line(image, x0, y0, x1, y1, colour):
    steps = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
    for t in np.linspace(0, 1, 2 * steps):
        x, y = int(round(x0 + (x1 - x0) * t)), int(round(y0 + (y1 - y0) * t))
        if 0 <= x < WIDTH and 0 <= y < HEIGHT:
            image[max(y - 1, 0):y + 1, max(x - 1, 0):x + 1] = colour


def png(image, path):
    raw = b"".join(b"\x00" + image[row].tobytes() for row in range(image.shape[0]))

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)
    header = struct.pack(">IIBBBBB", image.shape[1], image.shape[0], 8, 2, 0, 0, 0)
    with open(path, "wb") as out:
        out.write(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(raw, 9))
                  + chunk(b"IEND", b""))


def main(table_path, png_path):
    table = read_table(table_path)
    f = table["f_hz"]
    image = np.full((HEIGHT, WIDTH, 3), 255, dtype=np.uint8)
    x_low, x_high = math.log10(f[0]), math.log10(f[-1])

    def to_x(value):
        return LEFT + (np.log10(value) - x_low) / (x_high - x_low) * (WIDTH - LEFT - RIGHT)

    def to_y(value):
        return TOP + (Y_HIGH - np.clip(value, Y_LOW, Y_HIGH)) / (Y_HIGH - Y_LOW) * (HEIGHT - TOP - BOTTOM)

    # GRID AND AXES
    grey = (225, 225, 225)
    for decade in range(int(math.ceil(x_low)), int(math.floor(x_high)) + 1):
        x = int(to_x(10.0 ** decade))
        image[TOP:HEIGHT - BOTTOM, x] = grey
        label = {4: "10K", 5: "100K", 6: "1M", 7: "10M"}.get(decade, str(decade))
        text(image, x - 12, HEIGHT - BOTTOM + 8, label, (0, 0, 0))
    for level in range(int(Y_LOW), int(Y_HIGH) + 1, 20):
        y = int(to_y(level))
        image[y, LEFT:WIDTH - RIGHT] = grey
        text(image, 8, y - 7, str(level), (0, 0, 0))
    image[TOP:HEIGHT - BOTTOM, LEFT] = 0
    image[HEIGHT - BOTTOM, LEFT:WIDTH - RIGHT] = 0
    text(image, WIDTH // 2 - 90, HEIGHT - 22, "OFFSET HZ", (0, 0, 0))
    text(image, LEFT + 8, TOP + 4, "DBC/HZ", (0, 0, 0))
    text(image, WIDTH - RIGHT + 12, TOP + 4, "ESTIMATE", (0, 0, 0))

    # CURVES AND LEGEND
    for index, (column, legend, colour) in enumerate(CURVES):
        if column not in table:
            raise SystemExit(f"{table_path}: no column {column}")
        xs, ys = to_x(f), to_y(table[column])
        for i in range(len(f) - 1):
            line(image, xs[i], ys[i], xs[i + 1], ys[i + 1], colour)
        x, y = WIDTH - RIGHT + 12, TOP + 40 + 20 * index
        image[y + 5:y + 9, x:x + 20] = colour
        text(image, x + 26, y, legend, colour)
    png(image, png_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_noise.py NOISE_TABLE_CSV OUTPUT_PNG")
    main(sys.argv[1], sys.argv[2])
