#!/usr/bin/env python3
"""Write benches/int1_loop_stimulus.inc, the input and code tables of the int1_loop bench."""

import os
import sys

PERIOD = 25e-9
RAMP = 100e-9
FIRST_ACTIVE = 9
LAST_CYCLE = 96
FULL_SCALE = 0.6
LEVELS = 7
VCM = 0.6
EDGE = 100e-12
INPUT_CHANGE = 13e-9   # after the PH1FD fall of the sampling bank
CODE_CHANGE = 7e-9     # after the CLK rise, where the latches settle
# periods of seven and five cycles, both prime to the frame of four, so that every position of the
# frame and both chopper states meet every code and packets of both signs
CODES = (2, 5, 3, 6, 4, 2, 5)
PACKETS = (0.17, -0.14, 0.06, -0.11, 0.02)


def code(cycle):
    if cycle < FIRST_ACTIVE:
        return 3 + cycle % 2
    return CODES[(cycle - FIRST_ACTIVE) % len(CODES)]


def feedback(value):
    return (2 * value - LEVELS) / LEVELS * FULL_SCALE


def packet(cycle):
    """Net packet in volts at the input; each period sums to zero, so that y1 stays within its swing."""
    if cycle < FIRST_ACTIVE:
        return 0.0
    return PACKETS[(cycle - FIRST_ACTIVE) % len(PACKETS)]


def differential_input(cycle):
    value = feedback(code(cycle)) + packet(cycle) if cycle >= FIRST_ACTIVE else 0.0
    if abs(value) > FULL_SCALE + 1e-12:
        raise ValueError(f"cycle {cycle} asks for {value} V, beyond full scale")
    return value


def steps(level_of_cycle, offset, first_time):
    """PWL points of a level that takes level_of_cycle(n) from offset into cycle n - 1."""
    points = [(0.0, level_of_cycle(1)), (first_time, level_of_cycle(1))]
    for cycle in range(2, LAST_CYCLE + 1):
        time = (cycle - 2) * PERIOD + offset
        if time <= first_time:
            continue
        points.append((time, points[-1][1]))
        points.append((time + EDGE, level_of_cycle(cycle)))
    return points


def table(points):
    return " ".join(f"{time * 1e9:.4f}n {value:.6f}" for time, value in points)


def write(path):
    # the inputs ramp with the supply and hold VCM until the tables start
    positive = [(0.0, 0.0)] + steps(lambda n: VCM + differential_input(n) / 2, INPUT_CHANGE, RAMP)[1:]
    negative = [(0.0, 0.0)] + steps(lambda n: VCM - differential_input(n) / 2, INPUT_CHANGE, RAMP)[1:]
    codes = steps(lambda n: float(code(n)), PERIOD + CODE_CHANGE, 0.0)[1:]
    with open(path, "w") as handle:
        handle.write("* written by scripts/int1_loop_stimulus.py, input and code tables of int1_loop\n")
        handle.write(f"VINP inp_src 0 pwl({table(positive)})\n")
        handle.write(f"VINN inn_src 0 pwl({table(negative)})\n")
        handle.write(f"VCODE code 0 pwl({table(codes)})\n")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "..", "benches",
                                                               "int1_loop_stimulus.inc"))
