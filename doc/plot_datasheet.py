#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py   Datasheet plots from bench run folders
# ============================================================================
# Usage:
#   plot_datasheet.py cutoff MODEL_RUNS OUT_PNG   (MODEL_RUNS/CORNER/command.log)
#   plot_datasheet.py noise MODEL_RUN OUT_PNG     (noise_density.txt, noise.txt)
#   plot_datasheet.py wake WAKE_RUN OUT_PNG       (wake.txt)

import os
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "model"))
import figures  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def table(path, columns):
    rows = numpy.loadtxt(path, ndmin=2)
    if rows.shape[1] != columns or len(rows) < 10:
        sys.exit(f"{path}: expected {columns} columns, found {rows.shape}")
    return rows


def cutoff(runs, target):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for index, corner in enumerate(CORNERS):
        text = open(os.path.join(runs, corner, "command.log")).read()
        transistor = figures.per_code(text, "transistor_cutoff_mhz")
        model = figures.per_code(text, "model_cutoff_mhz")
        colour = f"C{index}"
        axis.plot(range(16), transistor, "o-", color=colour, markersize=3, label=f"{corner} transistors")
        axis.plot(range(16), model, "x--", color=colour, markersize=4, linewidth=0.8, label=f"{corner} model")
    axis.axhspan(139.5, 160.5, color="0.9", zorder=0)
    axis.set_xlabel("Code A")
    axis.set_ylabel("-3 dB frequency (MHz)")
    axis.set_xticks(range(16))
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


def noise(run, target):
    density = table(os.path.join(run, "noise_density.txt"), 2)
    step, record = figures.read_record(os.path.join(run, "noise.txt"))
    segment = 2 ** 14
    count = len(record) // segment
    window = numpy.hanning(segment)
    power = numpy.zeros(segment // 2 + 1)
    for index in range(count):
        piece = record[index * segment:(index + 1) * segment]
        spectrum = numpy.fft.rfft((piece - numpy.mean(piece)) * window)
        power += 2.0 * numpy.abs(spectrum) ** 2 * step / numpy.sum(window ** 2)
    power /= count
    frequency = numpy.fft.rfftfreq(segment, step)
    inside = (frequency >= 1e6) & (frequency <= 1e9)

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.loglog(density[:, 0], density[:, 1] * 1e9, label="transistors (.noise)")
    axis.loglog(frequency[inside], numpy.sqrt(power[inside]) * 1e9, linewidth=0.6, label="model (transient record)")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Differential output noise (nV/sqrt(Hz))")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


def wake(run, target):
    rows = table(os.path.join(run, "wake.txt"), 5)
    time = rows[:, 0] * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2),
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(time, rows[:, 1] * 1e3)
    upper.set_ylabel("OUTP - OUTN (mV)")
    upper.grid(True, linewidth=0.3)
    lower.plot(time, rows[:, 2], label="READY")
    lower.plot(time, rows[:, 3], label="PRE")
    lower.plot(time, rows[:, 4], label="VCM")
    lower.set_ylabel("V")
    lower.set_xlabel("Time (ns)")
    lower.grid(True, linewidth=0.3)
    lower.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


def main(arguments):
    plots = {"cutoff": cutoff, "noise": noise, "wake": wake}
    if len(arguments) != 3 or arguments[0] not in plots:
        sys.exit(__doc__ or "usage: plot_datasheet.py cutoff|noise|wake SOURCE OUT_PNG")
    try:
        plots[arguments[0]](arguments[1], arguments[2])
    except (OSError, ValueError, figures.BenchError) as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
