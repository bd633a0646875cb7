#!/usr/bin/env python3
"""Spectrum at -6 dBFS and SNDR against input level of the model, from a model bench run."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_bench as mb  # noqa: E402
import model_parameters as mp  # noqa: E402
import spectrum  # noqa: E402

LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1)


def read_parameters(path):
    if not os.path.isfile(path):
        raise mb.BenchError(f"no model parameters at {path}")
    parameters = {}
    for line in open(path):
        name, value = line.split()
        parameters[name] = float(value)
    return parameters


def main(run, spectrum_png, sweep_png, label):
    parameters = read_parameters(os.path.join(run, "nominal.params"))
    folder = os.path.join(run, "plots")
    os.makedirs(folder, exist_ok=True)
    binary = mb.build(folder)
    frequency = spectrum.coherent_frequency(95e3, mp.FS, mb.RECORD)

    codes = mb.run_model(binary, folder, "spectrum", parameters, mp.AMPLITUDE_6DBFS)
    volts = spectrum.to_volts(codes)[mb.START_UP:]
    weights = spectrum.window(len(volts))
    power = 2 * np.abs(np.fft.rfft(volts * weights)) ** 2 / (len(volts) * np.sum(weights ** 2)) / (mp.FS / len(volts))
    measured = mb.tone_sndr(codes)
    bins = np.arange(len(power)) * mp.FS / len(volts)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.semilogx(bins[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.5)
    axis.axvline(mp.BAND, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power density (dBV^2/Hz)")
    axis.set_title(f"{label}, -6 dBFS at {frequency / 1e3:.2f} kHz: SNDR {measured.sndr_db:.1f} dB", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(spectrum_png, dpi=90)

    sndr = []
    for level in LEVELS_DBFS:
        amplitude = mp.FULL_SCALE * 10 ** (level / 20)
        sndr.append(mb.tone_sndr(mb.run_model(binary, folder, f"level_{-level}", parameters, amplitude)).sndr_db)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(LEVELS_DBFS, sndr, marker="o")
    axis.axhline(72, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 300 kHz (dB)")
    axis.set_title(label, fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(sweep_png, dpi=90)
    for level, value in zip(LEVELS_DBFS, sndr):
        print(f"{level} dBFS: {value:.2f} dB")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: plot_model.py RUN_FOLDER SPECTRUM_PNG SWEEP_PNG LABEL")
    try:
        main(*sys.argv[1:])
    except (mb.BenchError, spectrum.SpectrumError) as error:
        print(f"model plots: {error}", file=sys.stderr)
        sys.exit(1)
