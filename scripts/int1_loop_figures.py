#!/usr/bin/env python3

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from modulator_figures import FigureError, column, decision_weight, load  # noqa: E402

PERIOD = 25e-9
FIRST_CYCLE = 17        # eight active cycles after the first release are discarded
LAST_CYCLE = 96
FIRST_ACTIVE = 9
SAMPLE_OFFSET = 12e-9   # PH1F fall, where the bank of the cycle samples
CODE_OFFSET = 18e-9     # code held through PH2F
STATE_OFFSET = 11.8e-9  # y1 held just before the PH1F fall
DECISION_OFFSET = 6.25e-9
LEVELS = 7
FULL_SCALE = 0.6
LARGEST_PACKET = 0.17
POSITIONS = 4


def at(columns, name, times):
    time = column(columns, "time")
    if times[0] < time[0] or times[-1] > time[-1]:
        raise FigureError(f"the run ends at {time[-1]:.4g} s, before {times[-1]:.4g} s")
    return np.interp(times, time, column(columns, name))


def record(columns, first=FIRST_CYCLE, last=LAST_CYCLE):
    """Input, feedback, position in the frame and y1 of every cycle, with y1 of the cycle before."""
    cycles = np.arange(first, last + 1)
    start = (cycles - 1) * PERIOD
    u = at(columns, "v(inp_src)", start + SAMPLE_OFFSET) - at(columns, "v(inn_src)", start + SAMPLE_OFFSET)
    level = at(columns, "v(code)", start + CODE_OFFSET)
    code = np.rint(level)
    if np.any(np.abs(level - code) > 0.01) or np.any(code < 0) or np.any(code > LEVELS):
        raise FigureError("the code table is not at a whole code where the DAC uses it")
    d = (2 * code - LEVELS) / LEVELS * FULL_SCALE
    previous_code = np.rint(at(columns, "v(code)", start - PERIOD + CODE_OFFSET))
    y1 = at(columns, "v(y1p)", np.append(start[0] - PERIOD, start) + PERIOD + STATE_OFFSET) - \
        at(columns, "v(y1n)", np.append(start[0] - PERIOD, start) + PERIOD + STATE_OFFSET)
    decided = at(columns, "v(y1p)", start + PERIOD + DECISION_OFFSET) - \
        at(columns, "v(y1n)", start + PERIOD + DECISION_OFFSET)
    position = (cycles - FIRST_ACTIVE) % POSITIONS
    return u, d, (2 * previous_code - LEVELS) / LEVELS * FULL_SCALE, position, y1, decided


def fit(u, d, previous_d, position, y1):
    """Least-squares fit of every step of y1 against the loop equation of the first integrator.

    step = a_k u - b_k d + o_k - leak y1_before + g (u - d)^3 + m d_before, with k the position in the
    frame. Returns the bank and DAC fractions and the offsets per position, leak, g, m and the rms
    residual.
    """
    step = np.diff(y1)
    before = y1[:-1]
    if len(step) != len(u) or len(u) < 3 * POSITIONS + 4:
        raise FigureError("too few cycles to fit the delivered fractions")
    columns = []
    for k in range(POSITIONS):
        here = (position == k).astype(float)
        columns += [here * u, -here * d, here]
    columns += [-before, (u - d) ** 3, previous_d]
    matrix = np.array(columns).T
    solution, _, rank, _ = np.linalg.lstsq(matrix, step, rcond=None)
    if rank < matrix.shape[1]:
        raise FigureError("the record does not separate the bank, DAC and offset terms")
    residual = step - matrix @ solution
    bank = solution[0:3 * POSITIONS:3]
    dac = solution[1:3 * POSITIONS:3]
    offset = solution[2:3 * POSITIONS:3]
    leak, cubic, memory = solution[3 * POSITIONS:]
    return bank, dac, offset, leak, cubic, memory, np.sqrt(np.mean(residual ** 2))


def spread_pct(bank, dac):
    """Worse of the bank's and the DAC's spread over the frame, in % of its mean."""
    return max(100 * (np.max(values) - np.min(values)) / np.mean(values) for values in (bank, dac))


def main(folder):
    columns = load(os.path.join(folder, "int1_loop.dat"))
    u, d, previous_d, position, y1, decided = record(columns)
    bank, dac, offset, leak, cubic, memory, residual = fit(u, d, previous_d, position, y1)
    for k in range(POSITIONS):
        print(f"bank_fraction_{k} = {bank[k]:.5f}")
        print(f"dac_fraction_{k} = {dac[k]:.5f}")
        print(f"step_offset_{k}_mv = {offset[k] * 1e3:.4f}")
    print(f"fraction_spread_pct = {spread_pct(bank, dac):.4f}")
    print(f"packet_dependence_pct = {100 * cubic * LARGEST_PACKET ** 2 / np.mean(bank):.4f}")
    print(f"dac_memory_pct = {100 * memory / np.mean(dac):.4f}")
    print(f"leak_per_cycle = {leak:.6f}")
    print(f"fit_residual_mv = {residual * 1e3:.4f}")
    print(f"y1_decision_weight = {decision_weight(y1[1:], decided):.5f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except FigureError as error:
        print(f"int1_loop figures: {error}", file=sys.stderr)
        sys.exit(1)
