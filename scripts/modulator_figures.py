#!/usr/bin/env python3

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_bench  # noqa: E402
import model_parameters  # noqa: E402
import spectrum  # noqa: E402

PERIOD = 25e-9
SAMPLE_OFFSET = 23e-9   # CODE is registered on the CLK fall at 18.75 ns
FIRST_CYCLE = 33
LAST_CYCLE = 160
LEVELS = 7
FULL_SCALE = 0.6
VCM = 0.6
IBIAS = 10e-6
STATE_OFFSET = 11.8e-9  # held states just before the PH1F fall, where int2 and int3 sample
DECISION_OFFSET = 6.25e-9  # CLK rise, where the comparators see y1
GAINS = (1.0, 0.5, 0.25)
# leak per cycle, c / A, from the open-loop gains that int1_ac and int2_ac print at tt
# (68.6 dB for OTA1 and 40.6 dB for OTA2, schematic)
LEAKS = (1.0 / 2700, 0.5 / 107, 0.25 / 107)
RESET_CYCLES = 8
STARTUP_FIRST = 4
STARTUP_LAST = 32

CODE_BITS = ["v(code0)", "v(code1)", "v(code2)"]
OUTPUTS = [("v(xdut.y1p)", "v(xdut.y1n)"), ("v(xdut.y2p)", "v(xdut.y2n)"), ("v(xdut.y3p)", "v(xdut.y3n)")]
SUMMING = [("v(xdut.sump)", "v(xdut.sumn)"), ("v(xdut.xint2.sump)", "v(xdut.xint2.sumn)"),
           ("v(xdut.xint3.sump)", "v(xdut.xint3.sumn)")]
SOURCES = [("v(vdd_src)", "i(vvdd)"), ("v(refp_src)", "i(vrefp)"), ("v(refn_src)", "i(vrefn)"),
           ("v(vcm_src)", "i(vvcm)"), ("v(vcmi_src)", "i(vvcmi)")]


class FigureError(Exception):
    pass


def load(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise FigureError(f"no simulation output at {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise FigureError(f"unreadable simulation output in {path}: {error}")
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise FigureError(f"{path} has {len(names)} names and {data.shape[1] if data.size else 0} columns")
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path} holds a value that is not a number")
    columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(columns[names[0].lower()]) < 0):
        raise FigureError(f"time in {path} does not increase")
    return columns


def column(columns, name):
    if name not in columns:
        raise FigureError(f"the simulation output has no column {name}")
    return columns[name]


def sample_times(first=FIRST_CYCLE, last=LAST_CYCLE):
    """Sample instants of master cycles first..last, counted from 1 at t = 0."""
    cycles = np.arange(first, last + 1)
    return (cycles - 1) * PERIOD + SAMPLE_OFFSET


def codes(columns, times):
    time = column(columns, "time")
    if times[-1] > time[-1] or times[0] < time[0]:
        raise FigureError(f"the run ends at {time[-1]:.4g} s, before the last sample at {times[-1]:.4g} s")
    supply = np.interp(times, time, column(columns, "v(vdd_src)"))
    value = np.zeros(len(times), dtype=int)
    for weight, name in enumerate(CODE_BITS):
        level = np.interp(times, time, column(columns, name))
        value += (level > supply / 2).astype(int) << weight
    return value


def ideal_code(vin):
    return LEVELS / 2 * (1 + vin / FULL_SCALE)


def dc_error_pct(mean_code, vin):
    """Error of the mean code against the ideal, in % of the full-scale range."""
    return abs(mean_code - ideal_code(vin)) / LEVELS * 100


def startup_cm_mv(columns, at_time):
    """Worst integrator output common-mode error at at_time, in mV."""
    time = column(columns, "time")
    if at_time > time[-1]:
        raise FigureError("the run ends before the end of start-up")
    reference = np.interp(at_time, time, column(columns, "v(vcm_src)"))
    worst = 0.0
    for positive, negative in OUTPUTS:
        common = (np.interp(at_time, time, column(columns, positive)) +
                  np.interp(at_time, time, column(columns, negative))) / 2
        worst = max(worst, abs(common - reference))
    return worst * 1e3


def window(columns, first, last):
    """Samples of master cycles first..last, counted from 1 at t = 0."""
    time = column(columns, "time")
    start, stop = (first - 1) * PERIOD, last * PERIOD
    if stop > time[-1]:
        raise FigureError("the run ends before the end of start-up")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise FigureError(f"no samples in cycles {first} to {last}")
    return inside


def summing_cm_range(columns, first=STARTUP_FIRST, last=STARTUP_LAST):
    """Lowest and highest summing-node common mode of any integrator over the cycles, in V."""
    inside = window(columns, first, last)
    common = np.array([(column(columns, positive)[inside] + column(columns, negative)[inside]) / 2
                       for positive, negative in SUMMING])
    return common.min(), common.max()


def peak_swing_v(columns, first=STARTUP_FIRST, last=STARTUP_LAST):
    """Largest differential output of any integrator over the cycles, in V."""
    inside = window(columns, first, last)
    return max(np.max(np.abs(column(columns, positive)[inside] - column(columns, negative)[inside]))
               for positive, negative in OUTPUTS)


def decision_weight(held, decided):
    """Least-squares ratio of y1 at the comparators' decision to y1 held at the end of the same PH1F."""
    energy = np.dot(held, held)
    if energy == 0:
        raise FigureError("y1 holds no signal to weigh")
    return np.dot(decided, held) / energy


def power_mw(columns, start, stop):
    """Mean power delivered by the supply, the references and the bias current over [start, stop]."""
    time = column(columns, "time")
    window = (time >= start) & (time <= stop)
    if stop > time[-1] or np.count_nonzero(window) < 2:
        raise FigureError("the power window lies outside the run")
    delivered = np.zeros(np.count_nonzero(window))
    for voltage, current in SOURCES:
        delivered += -column(columns, voltage)[window] * column(columns, current)[window]
    delivered += column(columns, "v(ibias)")[window] * IBIAS
    return np.trapezoid(delivered, time[window]) / (time[window][-1] - time[window][0]) * 1e3


def states(columns, times):
    """Differential integrator outputs at the given instants, one row per integrator."""
    time = column(columns, "time")
    return np.array([np.interp(times, time, column(columns, positive)) -
                     np.interp(times, time, column(columns, negative))
                     for positive, negative in OUTPUTS])


def state_error_pct(outputs, code, vin, leaks=(0.0, 0.0, 0.0)):
    """Worst integrator's rms step error against the loop equations, in % of its rms step.

    outputs[k][n] is integrator k's output held in cycle n and code[n] the code decided from it.
    Each step is predicted from the recorded previous state, less the leak of the finite OTA
    gain, so a dead or wrongly wired integrator shows even where the mean code is right.
    """
    feedback = (2 * np.asarray(code) - LEVELS) / LEVELS * FULL_SCALE
    inputs = [vin - feedback[:-1], outputs[0][:-1], outputs[1][:-1]]
    worst = 0.0
    for gain, leak, output, driving in zip(GAINS, leaks, outputs, inputs):
        measured = np.diff(output)
        predicted = gain * driving - leak * np.asarray(output[:-1])
        scale = np.sqrt(np.mean(predicted ** 2))
        if scale == 0:
            raise FigureError("an integrator has no predicted step to compare with")
        worst = max(worst, np.sqrt(np.mean((measured - predicted) ** 2)) / scale * 100)
    return worst


def read_vin(path):
    if not os.path.isfile(path):
        raise FigureError(f"no input value at {path}")
    words = open(path).read().split()
    if len(words) != 2 or words[0] != "vin":
        raise FigureError(f"{path} does not hold 'vin VALUE'")
    return float(words[1])


def main(folder):
    columns = load(os.path.join(folder, "modulator.dat"))
    vin = read_vin(os.path.join(folder, "modulator.vin"))
    values = codes(columns, sample_times())
    mean = values.mean()
    cycle_start = sample_times() - SAMPLE_OFFSET
    held = states(columns, cycle_start + STATE_OFFSET)
    decided = states(columns, cycle_start + DECISION_OFFSET)
    start = (FIRST_CYCLE - 1) * PERIOD
    stop = LAST_CYCLE * PERIOD
    low, high = summing_cm_range(columns)
    print(f"mean code {mean:.5f} over cycles {FIRST_CYCLE} to {LAST_CYCLE}, ideal {ideal_code(vin):.5f}")
    print(f"dc_error_pct = {dc_error_pct(mean, vin):.6f}")
    print(f"startup_cm_mv = {startup_cm_mv(columns, start + STATE_OFFSET):.4f}")
    print(f"edge_cm_mv = {startup_cm_mv(columns, start):.4f}")
    print(f"sum_cm_low_v = {low:.4f}")
    print(f"sum_cm_high_v = {high:.4f}")
    print(f"swing_peak_v = {peak_swing_v(columns):.4f}")
    print(f"power_mw = {power_mw(columns, start, stop):.5f}")
    print(f"y1_decision_weight = {decision_weight(held[0], decided[0]):.5f}")
    print(f"state_error_pct = {state_error_pct(held, values, vin, LEAKS):.3f}")
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        model = model_mean_code(folder, vin)
        print(f"model mean code {model:.5f} over the same cycles, noise sources off")
        print(f"model_error_pct = {abs(model - mean) / LEVELS * 100:.6f}")


def model_mean_code(folder, vin):
    """Mean code of the model at vin over the cycles of the transistor run, its loop from the block decks.

    The decks run at the corner of this run, with its header and netlist. Only the loop's fractions,
    gains and leaks bear on a mean code, and the transistors are silent in transient, so the
    noise, sampler and comparator decks are not run and the noise sources are off.
    """
    blocks = os.path.join(folder, "model")
    header = model_parameters.header_from_run(os.path.join(folder, "run.sp"))
    parameters = model_parameters.measure(blocks, header, os.path.join(folder, "cells.spice"),
                                          float(os.environ.get("SIGNOFF_TEMP", "27")), full=False)
    binary = model_bench.build(blocks)
    codes = model_bench.run_model(binary, blocks, "dc", parameters, offset=vin, cycles=LAST_CYCLE - RESET_CYCLES)
    return codes[FIRST_CYCLE - RESET_CYCLES - 1:].mean()


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except (FigureError, model_parameters.ParameterError, model_bench.BenchError, spectrum.SpectrumError) as error:
        print(f"modulator figures: {error}", file=sys.stderr)
        sys.exit(1)
