#!/usr/bin/env python3
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import modulator_figures as mf  # noqa: E402


def main(folder, output, title):
    columns = mf.load(f"{folder}/modulator.dat")
    times = mf.sample_times(1, mf.LAST_CYCLE)
    code = mf.codes(columns, times)
    held = mf.states(columns, times - mf.SAMPLE_OFFSET + mf.STATE_OFFSET)

    figure, (states, codes) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    for row, label in zip(held, ("y1", "y2", "y3")):
        states.plot(times * 1e6, row, marker=".", linewidth=0.8, label=label)
    states.set_ylabel("integrator output, V (differential)")
    states.legend(loc="upper right")
    states.grid(alpha=0.3)
    codes.step(times * 1e6, code, where="mid", color="black", linewidth=0.8)
    codes.axvspan(0, (mf.FIRST_CYCLE - 1) * mf.PERIOD * 1e6, color="grey", alpha=0.15)
    codes.set_ylabel("CODE")
    codes.set_xlabel("time, us")
    codes.set_yticks(range(8))
    codes.grid(alpha=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
