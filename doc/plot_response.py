#!/usr/bin/env python3
# ============================================================================
# plot_response.py   Filter response at every code, as PNG
# ============================================================================
# Usage: plot_response.py RESPONSE_TXT OUT_PNG
# RESPONSE_TXT is the ac bench's response.txt: rows of frequency and gain in
# dB, one block per code, appended in code order.

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def blocks(path):
    codes, current, last = [], [], None
    for line in open(path):
        words = line.split()
        if len(words) != 2:
            continue
        try:
            frequency, gain = float(words[0]), float(words[1])
        except ValueError:
            continue
        if last is not None and frequency < last:
            codes.append(current)
            current = []
        current.append((frequency, gain))
        last = frequency
    if current:
        codes.append(current)
    return codes


def main(source, target):
    codes = blocks(source)
    if len(codes) != 16:
        sys.exit(f"{source}: expected 16 codes, found {len(codes)}")
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for code, points in enumerate(codes):
        axes.semilogx([p[0] / 1e6 for p in points], [p[1] for p in points],
                      color=plt.cm.viridis(code / 15), linewidth=1)
    axes.axvline(150, color="black", linestyle=":", linewidth=1)
    axes.axhline(-3, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(1, 2000)
    axes.set_ylim(-40, 3)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_title("Castor-GMC response at codes 0 to 15, tt, extracted integrator")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_response.py RESPONSE_TXT OUT_PNG")
    sys.exit(main(*sys.argv[1:]))
