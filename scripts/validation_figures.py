#!/usr/bin/env python3
"""SNDR of the whole-modulator transient with a tone, against the model with its noise off.

ngspice's devices are silent in transient, so the transistor figure is SQNR plus distortion, and the
model runs with its noise sources and its comparator offset draws off, at the corner of the run,
with its parameters from the block decks of that corner, on the same tone and record length.
The record is taken after one start-up and after two, to show that the start-up is long enough.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_bench  # noqa: E402
import model_parameters as mp  # noqa: E402
import modulator_figures as mf  # noqa: E402
import spectrum  # noqa: E402

START_UP = 64
RECORD = 3072
CYCLES = 2 * START_UP + RECORD
TONE_NAMES = ("amplitude", "fin", "tstop", "tight")


def tone_frequency():
    """Coherent bin nearest 95 kHz in the record; bin 7 of 3072, 91.15 kHz, puts HD3 in the band."""
    return spectrum.coherent_frequency(95e3, mp.FS, RECORD)


def read_tone(path):
    """The deck's tone as it echoed it: 'amplitude A fin F tstop T tight K'."""
    if not os.path.isfile(path):
        raise mf.FigureError(f"no tone record at {path}")
    words = open(path).read().split()
    if len(words) != 2 * len(TONE_NAMES) or tuple(words[0::2]) != TONE_NAMES:
        raise mf.FigureError(f"{path} does not hold '{' '.join(name + ' VALUE' for name in TONE_NAMES)}'")
    try:
        values = {name: float(value) for name, value in zip(words[0::2], words[1::2])}
    except ValueError:
        raise mf.FigureError(f"{path} holds a value that is not a number")
    if not all(math.isfinite(value) for value in values.values()):
        raise mf.FigureError(f"{path} holds a value that is not finite")
    return values


def check_tone(tone):
    """The deck must drive the tone and length that the record and the model use."""
    if abs(tone["fin"] - tone_frequency()) > 1e-6 * tone_frequency():
        raise mf.FigureError(f"the deck's tone is {tone['fin']:.6g} Hz, not the record's "
                             f"coherent {tone_frequency():.6g} Hz")
    if abs(tone["amplitude"] - mp.AMPLITUDE_6DBFS) > 1e-9:
        raise mf.FigureError(f"the deck's amplitude is {tone['amplitude']} V, not -6 dBFS")
    if tone["tstop"] < CYCLES * mf.PERIOD * (1 - 1e-9):
        raise mf.FigureError(f"the deck stops at {tone['tstop']:.4g} s, before {CYCLES} cycles")


def record_sndr(codes, discard):
    """Tone-fit SNDR of RECORD cycles after `discard` of them."""
    codes = codes[discard:discard + RECORD]
    return spectrum.sndr(spectrum.to_volts(codes), mp.FS, tone_frequency(), mp.BAND, minimum=RECORD)


def model_codes(folder, temperature):
    """The model's codes at the run's corner, noise and comparator offsets off, same tone and length."""
    blocks = os.path.join(folder, "model")
    header = mp.header_from_run(os.path.join(folder, "run.sp"))
    parameters = mp.measure(blocks, header, os.path.join(folder, "cells.spice"), temperature)
    quiet = dict(parameters, noise_on=0, comp_sigma=0.0)
    binary = model_bench.build(blocks)
    return model_bench.run_model(binary, blocks, "noiseless", quiet, mp.AMPLITUDE_6DBFS,
                                 cycles=START_UP + RECORD, frequency=tone_frequency())


def print_harmonics(source, measurement):
    for order, value in (("hd2", measurement.hd2_dbc), ("hd3", measurement.hd3_dbc)):
        if value is not None:
            print(f"{order}_{source}_dbc = {value:.2f}")


def main(folder):
    tone = read_tone(os.path.join(folder, "validation.tone"))
    check_tone(tone)
    columns = mf.load(os.path.join(folder, "validation.dat"))
    codes = mf.codes(columns, mf.sample_times(1, CYCLES))
    once = record_sndr(codes, START_UP)
    twice = record_sndr(codes, 2 * START_UP)
    print(f"transistors, {RECORD} cycles at {tone_frequency() / 1e3:.3f} kHz, -6 dBFS, "
          f"tight tolerances {'on' if tone['tight'] > 0 else 'off'}; no device noise in transient")
    print(f"sndr_transistor_db = {once.sndr_db:.3f}")
    print(f"sndr_transistor_late_db = {twice.sndr_db:.3f}")
    print(f"startup_shift_db = {twice.sndr_db - once.sndr_db:.3f}")
    print_harmonics("transistor", once)

    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temperature):
        raise mf.FigureError("SIGNOFF_TEMP is not set")
    model = record_sndr(model_codes(folder, temperature), START_UP)
    print("model at the same corner, tone and record, noise sources and comparator offsets off")
    print(f"sndr_model_noiseless_db = {model.sndr_db:.3f}")
    print_harmonics("model", model)
    print(f"model_difference_db = {once.sndr_db - model.sndr_db:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except (mf.FigureError, mp.ParameterError, model_bench.BenchError, spectrum.SpectrumError) as error:
        print(f"validation figures: {error}", file=sys.stderr)
        sys.exit(1)
