#!/usr/bin/env python3

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from modulator_figures import FigureError, column, load  # noqa: E402,F401

PERIOD = 25e-9
BANKS = 4
READ_OFFSET = 12.95e-9     # track gate off, release not yet closed
HELD_OFFSET = 12.45e-9     # top plate open, track gate still on
GATE_OFFSET = 11.9e-9      # last instant of tracking, before the PH1F fall
TOP_OPEN = 12.25e-9        # top-plate switch off at every corner
TONE_PEAK = (0.2, 0.4)     # a 0.3 V peak input reads about 0.296 V across the banks

BANK_COLUMNS = ["bank0", "bank1", "bank2", "bank3"]
PROBE = {"gate": "v(xsc.g0p)", "boost_top": "v(xsc.ch0p)", "boost_bottom": "v(xsc.cl0p)",
         "pass_gate": "v(xsc.k0p)", "cascode": "v(xsc.x0p)", "plate": "v(xsc.b0p)", "top": "v(xsc.t0p)",
         "input": "v(inp)",
         "supply": "v(vdd)", "track": "v(trk0)", "track_bar": "v(trkb0)"}


def read_record(path):
    """Reset cycles, discarded cycles, samples and tone periods, as the deck wrote them."""
    if not os.path.isfile(path):
        raise FigureError(f"no record description at {path}")
    words = open(path).read().split()
    keys = ["reset", "settle", "samples", "periods"]
    if len(words) != 8 or words[0::2] != keys:
        raise FigureError(f"{path} does not hold 'reset R settle S samples N periods M'")
    try:
        values = [int(round(float(word))) for word in words[1::2]]
    except ValueError:
        raise FigureError(f"{path} holds a value that is not a number")
    record = dict(zip(keys, values))
    if record["samples"] < 8 or record["samples"] % BANKS:
        raise FigureError("the record must hold a multiple of four samples, at least eight")
    if not 0 < 3 * record["periods"] < record["samples"] / 2:
        raise FigureError("the third harmonic of the tone must lie below half the sample rate")
    if np.gcd(record["periods"], record["samples"]) != 1:
        raise FigureError("tone periods and samples must have no common factor")
    return record


def sample_cycles(record):
    """Master cycles of the record, counted from 0 at t = 0, and the bank that samples in each.

    Bank 0 is selected in the first cycle after reset and the banks follow in order.
    """
    first = record["reset"] + record["settle"]
    cycles = np.arange(first, first + record["samples"])
    return cycles, (cycles - record["reset"]) % BANKS


def sampled(columns, record, offset=READ_OFFSET):
    """Differential voltage across the sampling bank's capacitors, once per master cycle."""
    time = column(columns, "time")
    cycles, banks = sample_cycles(record)
    instants = cycles * PERIOD + offset
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise FigureError(f"the run ends at {time[-1]:.4g} s, before the last sample at {instants[-1]:.4g} s")
    levels = np.array([np.interp(instants, time, column(columns, name)) for name in BANK_COLUMNS])
    return levels[banks, np.arange(len(cycles))]


def harmonics_dbc(record, periods):
    """Second and third harmonic of a coherent record against its fundamental, in dBc."""
    values = np.asarray(record, dtype=float)
    spectrum = np.abs(np.fft.rfft(values - values.mean())) * 2 / len(values)
    tone = spectrum[periods]
    others = np.delete(spectrum[1:], periods - 1)
    if not TONE_PEAK[0] <= tone <= TONE_PEAK[1]:
        raise FigureError(f"the tone reads {tone:.4g} V peak, outside {TONE_PEAK[0]} to {TONE_PEAK[1]} V")
    if others.max() > 0.1 * tone:
        raise FigureError("the record is not one coherent tone")
    floor = np.finfo(float).tiny
    return (20 * np.log10(max(spectrum[2 * periods], floor) / tone),
            20 * np.log10(max(spectrum[3 * periods], floor) / tone))


def bank0_instants(columns, record, offset):
    """Instants at which bank 0 samples, from the first cycle after reset to the end of the record."""
    cycles, banks = sample_cycles(record)
    first = np.arange(record["reset"], cycles[-1] + 1, BANKS)
    return first * PERIOD + offset


def boost_v(columns, instants):
    """Gate-source voltage of the bank 0 P track switch at the given instants."""
    time = column(columns, "time")
    if instants[-1] > time[-1]:
        raise FigureError("the probe record ends before the last sample")
    gate = np.interp(instants, time, column(columns, PROBE["gate"]))
    plate = np.interp(instants, time, column(columns, PROBE["plate"]))
    source = np.interp(instants, time, column(columns, PROBE["input"]))
    return gate - np.maximum(plate, source)


def top_least_v(columns, record, start=TOP_OPEN, stop=READ_OFFSET):
    """Lowest bank 0 P top-plate voltage while its charge is held, over the record."""
    time = column(columns, "time")
    top = column(columns, PROBE["top"])
    least = np.inf
    for begin in bank0_instants(columns, record, start):
        window = (time >= begin) & (time <= begin + stop - start)
        if not np.any(window):
            raise FigureError("the probe record has no point in a hold window")
        least = min(least, top[window].min())
    return least


def stress_v(columns):
    """Highest gate-source or gate-drain magnitude of any bootstrap device of the bank 0 P side.

    The window opens when the supply ramp is done, so the reset cycles are in it.
    """
    time = column(columns, "time")
    supply = column(columns, PROBE["supply"])
    window = time >= time[np.argmax(supply >= 0.99 * supply[-1])]
    if np.count_nonzero(window) < 2:
        raise FigureError("the probe record ends before the stress window")
    node = {key: column(columns, name)[window] for key, name in PROBE.items()}
    node["ground"] = np.zeros(np.count_nonzero(window))
    devices = [("gate", "plate", "input"), ("track_bar", "boost_bottom", "ground"),
               ("gate", "boost_top", "supply"), ("supply", "gate", "cascode"),
               ("track_bar", "cascode", "ground"), ("pass_gate", "gate", "boost_top"),
               ("gate", "boost_bottom", "input"), ("track", "pass_gate", "boost_bottom"),
               ("gate", "pass_gate", "boost_bottom"), ("track", "pass_gate", "supply"),
               ("track", "boost_bottom", "plate")]
    worst = 0.0
    for gate, first, second in devices:
        for terminal in (first, second):
            worst = max(worst, np.max(np.abs(node[gate] - node[terminal])))
    return worst


def main(folder):
    record = read_record(os.path.join(folder, "tracking.record"))
    columns = load(os.path.join(folder, "tracking.dat"))
    probe = load(os.path.join(folder, "tracking_probe.dat"))
    hd2, hd3 = harmonics_dbc(sampled(columns, record), record["periods"])
    held = harmonics_dbc(sampled(columns, record, HELD_OFFSET), record["periods"])
    gate = boost_v(probe, bank0_instants(probe, record, GATE_OFFSET))
    supply = column(probe, PROBE["supply"])[-1]
    print(f"record of {record['samples']} samples, {record['periods']} tone periods, "
          f"from cycle {record['reset'] + record['settle']}")
    print(f"hd2_dbc = {hd2:.3f}")
    print(f"hd3_dbc = {hd3:.3f}")
    print(f"hd_worst_dbc = {max(hd2, hd3):.3f}")
    print(f"hd_held_worst_dbc = {max(held):.3f}")
    print(f"boost_first_v = {gate[0]:.4f}")
    print(f"boost_least_v = {gate.min():.4f}")
    print(f"top_least_v = {top_least_v(probe, record):.4f}")
    print(f"stress_over_vdd_mv = {(stress_v(probe) - supply) * 1e3:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except FigureError as error:
        print(f"tracking figures: {error}", file=sys.stderr)
        sys.exit(1)
