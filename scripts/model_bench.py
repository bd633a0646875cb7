#!/usr/bin/env python3
"""SNDR of the real-number model at one corner, with its parameters from the block decks."""

import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_parameters as mp  # noqa: E402
import spectrum  # noqa: E402

ROOT = mp.ROOT
SOURCES = [os.path.join(ROOT, "model", name) for name in ("hulmod_model.sv", "hulmod_model_tb.sv")]
START_UP = 2048
RECORD = 2 ** 15
TONE_BIN = spectrum.coherent_bin(95e3, mp.FS, RECORD)
MISMATCH_SEEDS = range(1, 9)
NOISE_SOURCES = ("kt_bank", "kt_dac", "ota1", "flicker", "int2", "int3")


class BenchError(Exception):
    pass


def build(folder):
    binary = os.path.abspath(os.path.join(folder, "hulmod_model.vvp"))
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + SOURCES, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(binary):
        raise BenchError(f"iverilog failed: {result.stdout}{result.stderr}")
    return binary


def run_model(binary, folder, name, parameters, amplitude=0.0, offset=0.0, cycles=START_UP + RECORD,
              frequency=spectrum.coherent_frequency(95e3, mp.FS, RECORD)):
    """Run the model once and return its codes."""
    folder = os.path.abspath(folder)
    params = os.path.join(folder, f"{name}.params")
    mp.write(parameters, params)
    codes = os.path.join(folder, f"{name}.codes")
    result = subprocess.run(["vvp", "-n", binary, f"+params={params}", f"+out={codes}", f"+cycles={cycles}",
                             f"+amplitude={amplitude!r}", f"+frequency={frequency!r}", f"+offset={offset!r}"],
                            cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout.upper() or "ERROR" in result.stdout.upper():
        raise BenchError(f"model run {name} failed, see {name}.log")
    return spectrum.read_codes(codes, discard=0, cycles=cycles)


def tone_sndr(codes):
    frequency = spectrum.coherent_frequency(95e3, mp.FS, RECORD)
    return spectrum.sndr(spectrum.to_volts(codes), mp.FS, frequency, mp.BAND, discard=START_UP, minimum=RECORD)


def inband_uv(codes):
    return spectrum.inband_rms(spectrum.to_volts(codes), mp.FS, mp.BAND, discard=START_UP, minimum=RECORD) * 1e6


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temperature):
        raise BenchError("SIGNOFF_TEMP is not set")

    parameters = mp.measure(os.path.join(folder, "blocks"), mp.read_header(header), netlist, temperature)
    report(folder, parameters)


def report(folder, parameters):
    print("model parameters from the block decks at this corner")
    for name, value in parameters.items():
        print(f"  {name} {value:.6g}")
    binary = build(folder)
    full_scale_2db = mp.FULL_SCALE * 10 ** (-2 / 20)

    print("sndr figures: model, noise from .noise estimates of int1_noise and kT/C, 2^15 cycles after 2048")
    nominal = tone_sndr(run_model(binary, folder, "nominal", parameters, mp.AMPLITUDE_6DBFS))
    print(f"sndr_db = {nominal.sndr_db:.3f}")
    for order, value in (("hd2", nominal.hd2_dbc), ("hd3", nominal.hd3_dbc)):
        if value is not None:
            print(f"{order}_model_dbc = {value:.2f}")
    near = tone_sndr(run_model(binary, folder, "near_full_scale", parameters, full_scale_2db))
    print(f"sndr_2dbfs_db = {near.sndr_db:.3f}")

    quiet = dict(parameters, noise_on=0)
    noiseless = tone_sndr(run_model(binary, folder, "noiseless", quiet, mp.AMPLITUDE_6DBFS))
    print(f"sndr_noiseless_db = {noiseless.sndr_db:.3f}")
    print(f"inband_total_uv = {nominal.inband_rms_v * 1e6:.3f}")
    print(f"inband_noiseless_uv = {noiseless.inband_rms_v * 1e6:.3f}")
    # each source's in-band rms where it enters, input sources referred to the input
    for source in NOISE_SOURCES:
        print(f"noise_{source}_uv = {parameters[f'noise_{source}'] * math.sqrt(2 * mp.BAND / mp.FS) * 1e6:.3f}")
    added = nominal.inband_rms_v ** 2 - noiseless.inband_rms_v ** 2
    print(f"noise_added_uv = {math.copysign(math.sqrt(abs(added)), added) * 1e6:.3f}")
    print(f"idle_noise_uv = {inband_uv(run_model(binary, folder, 'idle', parameters)):.3f}")

    figures = []
    for seed in MISMATCH_SEEDS:
        drawn = dict(parameters, mismatch_seed=seed)
        figures.append(tone_sndr(run_model(binary, folder, f"mismatch_{seed}", drawn, mp.AMPLITUDE_6DBFS)).sndr_db)
        print(f"sndr_mismatch_seed_{seed}_db = {figures[-1]:.3f}")
    print(f"sndr_mismatch_db = {figures[0]:.3f}")
    print(f"sndr_mismatch_least_db = {min(figures):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, mp.ParameterError, spectrum.SpectrumError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
