#!/usr/bin/env python3

import argparse
import math
import os
import sys
from dataclasses import dataclass
from typing import Optional

import numpy as np

MASTER_CLOCK = 40e6
BAND = 300e3
FULL_SCALE = 0.6
LEVELS = 8
MINIMUM_CYCLES = 2 ** 15

# 7-term Blackman-Harris, sidelobes below -180 dB
WINDOW_TERMS = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                0.01081174209837, 0.00077658482522, 0.00001388721735)

# The window spreads DC over its main lobe, so the band integral starts above it. White noise
# therefore reads 7 bins short (2.8 % of the power at 2^15 cycles, 0.12 dB of SNDR).
LOW_BINS = len(WINDOW_TERMS)

COHERENCE_TOLERANCE = 1e-6


class SpectrumError(Exception):
    pass


@dataclass
class ToneFit:
    dc: float
    cosine: float
    sine: float

    @property
    def amplitude(self):
        return math.hypot(self.cosine, self.sine)


@dataclass
class Measurement:
    sndr_db: float
    tone_v: float
    dc_v: float
    inband_rms_v: float
    hd2_dbc: Optional[float]
    hd3_dbc: Optional[float]


def read_codes(path, discard=0, cycles=None):
    """Codes 0..7 of a model record after the start-up cycles, exactly `cycles` of them if given."""
    if not os.path.isfile(path):
        raise SpectrumError(f"no record at {path}")
    try:
        with open(path) as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise SpectrumError(f"cannot read {path}: {error}")
    lines = text.rstrip().splitlines()
    if not lines:
        raise SpectrumError(f"{path} is empty")

    digits = {str(code): code for code in range(LEVELS)}
    codes = np.empty(len(lines), dtype=np.int64)
    for index, line in enumerate(lines):
        word = line.strip()
        if word not in digits:
            raise SpectrumError(f"{path} line {index + 1} holds {line!r}, not a code 0..{LEVELS - 1}")
        codes[index] = digits[word]

    if discard < 0:
        raise SpectrumError(f"cannot discard {discard} cycles")
    remaining = len(codes) - discard
    wanted = 1 if cycles is None else cycles
    if remaining < wanted:
        raise SpectrumError(f"{path} holds {len(codes)} cycles, fewer than {discard} discarded "
                            f"and {wanted} analysed")
    return codes[discard:] if cycles is None else codes[discard:discard + cycles]


def to_volts(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer):
        raise SpectrumError("codes must be a sequence of integers")
    if codes.size and (codes.min() < 0 or codes.max() > LEVELS - 1):
        raise SpectrumError(f"a code lies outside 0..{LEVELS - 1}")
    return (2 * codes - (LEVELS - 1)) / (LEVELS - 1) * FULL_SCALE


def coherent_bin(target_hz, fs=MASTER_CLOCK, n=MINIMUM_CYCLES):
    """Whole number of tone cycles in n samples, coprime with n and nearest to target_hz."""
    if not (math.isfinite(fs) and fs > 0 and n >= 4):
        raise SpectrumError(f"no coherent bin for {n} samples at {fs} Hz")
    ideal = target_hz * n / fs
    if not (math.isfinite(ideal) and 0 < ideal < n / 2):
        raise SpectrumError(f"{target_hz} Hz has no bin in {n} samples at {fs} Hz")

    lower = math.floor(ideal)
    while lower >= 1 and math.gcd(lower, n) != 1:
        lower -= 1
    upper = math.floor(ideal) + 1
    while upper < n / 2 and math.gcd(upper, n) != 1:
        upper += 1
    candidates = [index for index in (lower, upper) if 1 <= index < n / 2]
    if not candidates:
        raise SpectrumError(f"no bin near {target_hz} Hz is coprime with {n}")

    # a tie goes to the lower bin
    return min(candidates, key=lambda index: (abs(index - ideal), index))


def coherent_frequency(target_hz, fs=MASTER_CLOCK, n=MINIMUM_CYCLES):
    return coherent_bin(target_hz, fs, n) * fs / n


def window(n):
    """Periodic 7-term Blackman-Harris window."""
    angle = 2 * np.pi * np.arange(n) / n
    return sum((-1) ** index * term * np.cos(index * angle) for index, term in enumerate(WINDOW_TERMS))


def fit(samples, fs, frequencies, weights=None):
    """Weighted least-squares DC plus a cosine and a sine at each frequency, as one flat array."""
    samples = np.asarray(samples, dtype=float)
    n = len(samples)
    if weights is None:
        weights = np.ones(n)
    weights = np.asarray(weights, dtype=float)
    if weights.shape != samples.shape or not np.all(np.isfinite(weights)) or weights.min() < 0:
        raise SpectrumError("the fit weights must be finite, non-negative and one per sample")

    columns = [np.ones(n)]
    time = np.arange(n) / fs
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * time
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)

    scale = np.sqrt(weights)
    coefficients, _, rank, _ = np.linalg.lstsq(basis * scale[:, None], samples * scale, rcond=None)
    if rank < basis.shape[1]:
        raise SpectrumError("the fit is singular (a frequency at DC or Nyquist, or too few samples)")
    return coefficients, basis


def tone_fit(samples, fs, frequency, weights=None):
    coefficients, _ = fit(samples, fs, [frequency], weights)
    return ToneFit(*(float(value) for value in coefficients))


def remaining_record(samples, discard, minimum):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise SpectrumError("a record must be one-dimensional")
    if discard < 0:
        raise SpectrumError(f"cannot discard {discard} cycles")
    record = samples[discard:]
    if len(record) < max(minimum, 1):
        raise SpectrumError(f"{len(record)} cycles remain after discarding {discard}, "
                            f"fewer than {minimum}")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds a value that is not finite")
    return record


def last_band_bin(fs, n, band_hz):
    if not (math.isfinite(fs) and fs > 0 and math.isfinite(band_hz) and 0 < band_hz < fs / 2):
        raise SpectrumError(f"a band of {band_hz} Hz at {fs} Hz is not valid")
    last = math.floor(band_hz * n / fs + COHERENCE_TOLERANCE)
    if last < LOW_BINS:
        raise SpectrumError(f"the band holds no bin above the DC lobe in {n} samples")
    return last


def tone_bin(frequency, fs, n, band_hz):
    last = last_band_bin(fs, n, band_hz)
    cycles = frequency * n / fs
    if not math.isfinite(cycles):
        raise SpectrumError(f"tone frequency {frequency} Hz is not finite")
    whole = round(cycles)
    if abs(cycles - whole) > COHERENCE_TOLERANCE:
        raise SpectrumError(f"{frequency} Hz is {cycles:.6f} cycles in {n} samples, not coherent")
    if math.gcd(whole, n) != 1:
        raise SpectrumError(f"{whole} tone cycles share a factor with {n} samples")
    if not LOW_BINS <= whole <= last:
        raise SpectrumError(f"the tone at bin {whole} lies outside bins {LOW_BINS} to {last} of the band")
    return whole


def band_power(residual, weights, fs, band_hz):
    """Power of the residual between the DC lobe and the band edge."""
    n = len(residual)
    spectrum = np.fft.rfft(weights * residual)

    # per-bin power scaled by the window's noise bandwidth, so white noise integrates right
    power = 2 * np.abs(spectrum) ** 2 / (n * np.sum(weights ** 2))
    return float(np.sum(power[LOW_BINS:last_band_bin(fs, n, band_hz) + 1]))


def sndr(samples, fs, frequency, band_hz=BAND, discard=0, minimum=MINIMUM_CYCLES):
    record = remaining_record(samples, discard, minimum)
    n = len(record)
    peak = tone_bin(frequency, fs, n, band_hz)
    weights = window(n)

    coefficients, basis = fit(record, fs, [frequency], weights)
    tone = ToneFit(*(float(value) for value in coefficients))
    residual = record - basis @ coefficients
    noise = band_power(residual, weights, fs, band_hz)
    # a record stuck at one level fits a tone and an error of round-off size, whose ratio means nothing
    if tone.amplitude <= 1e-9 * np.max(np.abs(record)) or noise == 0:
        raise SpectrumError("the record holds no tone or no in-band error")

    harmonics = {}
    for order in (2, 3):
        harmonics[order] = None
        if order * peak <= last_band_bin(fs, n, band_hz):
            amplitude = tone_fit(residual, fs, order * frequency, weights).amplitude
            harmonics[order] = 20 * math.log10(max(amplitude, np.finfo(float).tiny) / tone.amplitude)

    return Measurement(sndr_db=10 * math.log10(tone.amplitude ** 2 / 2 / noise),
                       tone_v=tone.amplitude,
                       dc_v=tone.dc,
                       inband_rms_v=math.sqrt(noise),
                       hd2_dbc=harmonics[2],
                       hd3_dbc=harmonics[3])


def inband_rms(samples, fs, band_hz=BAND, remove_tone=None, discard=0, minimum=MINIMUM_CYCLES):
    """In-band rms (V) of a record after its DC and, if a frequency is given, its tone."""
    record = remaining_record(samples, discard, minimum)
    n = len(record)
    last_band_bin(fs, n, band_hz)
    frequencies = []
    if remove_tone is not None:
        tone_bin(remove_tone, fs, n, band_hz)
        frequencies = [remove_tone]
    weights = window(n)
    coefficients, basis = fit(record, fs, frequencies, weights)
    return math.sqrt(band_power(record - basis @ coefficients, weights, fs, band_hz))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="SNDR of a modulator code record")
    parser.add_argument("record", help="one code 0..7 per line")
    parser.add_argument("--discard", type=int, default=0, help="start-up cycles to drop")
    parser.add_argument("--cycles", type=int, default=MINIMUM_CYCLES, help="cycles analysed")
    parser.add_argument("--tone-bin", type=int, required=True, help="tone cycles in the analysed record")
    parser.add_argument("--fs", type=float, default=MASTER_CLOCK, help="master clock (Hz)")
    parser.add_argument("--band", type=float, default=BAND, help="signal band edge (Hz)")
    options = parser.parse_args(arguments)

    try:
        if options.cycles < MINIMUM_CYCLES:
            raise SpectrumError(f"{options.cycles} cycles are fewer than {MINIMUM_CYCLES}")
        codes = read_codes(options.record, options.discard, options.cycles)
        frequency = options.tone_bin * options.fs / options.cycles
        result = sndr(to_volts(codes), options.fs, frequency, options.band)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"tone_v = {result.tone_v:.6f}")
    print(f"inband_rms_uv = {result.inband_rms_v * 1e6:.3f}")
    for order, value in ((2, result.hd2_dbc), (3, result.hd3_dbc)):
        if value is not None:
            print(f"hd{order}_dbc = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
