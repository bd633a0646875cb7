import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import int1_loop_figures as lf  # noqa: E402
import int1_loop_stimulus as stimulus  # noqa: E402

NAMES = ["time", "v(inp_src)", "v(inn_src)", "v(code)", "v(y1p)", "v(y1n)", "v(vdd_src)"]
OFFSETS = np.array([0.0, 3.0, 6.25, 8.0, 11.8, 12.0, 12.5, 13.5, 18.0, 24.0]) * 1e-9


def synthetic(bank, dac, leak=0.002, cubic=0.0, memory=0.0, offset=(0.0, 0.0, 0.0, 0.0), weight=0.97,
              swap=False):
    """A record that follows the fitted loop equation exactly, on the bench's own tables."""
    cycles = stimulus.LAST_CYCLE + 1
    feedback = [stimulus.feedback(stimulus.code(n)) for n in range(cycles + 2)]
    held = np.zeros(cycles + 2)
    for n in range(1, cycles + 1):
        u = stimulus.differential_input(n)
        d = feedback[n] if n >= stimulus.FIRST_ACTIVE else 0.0
        k = (n - lf.FIRST_ACTIVE) % lf.POSITIONS
        step = 0.0
        if n >= stimulus.FIRST_ACTIVE:
            step = bank[k] * u - dac[k] * d + offset[k] - leak * held[n - 1] + cubic * (u - d) ** 3 + \
                memory * feedback[n - 1]
        held[n] = held[n - 1] + step
    rows = []
    for n in range(1, cycles + 1):
        for time_in_cycle in OFFSETS:
            t = (n - 1) * lf.PERIOD + time_in_cycle
            sampled = n if time_in_cycle < 13e-9 else n + 1
            u = stimulus.differential_input(sampled) if sampled <= stimulus.LAST_CYCLE else 0.0
            code_cycle = n if time_in_cycle >= 7e-9 else n - 1
            code = stimulus.code(max(code_cycle, 1))
            y1 = held[n] if time_in_cycle >= 13.5e-9 else held[n - 1]
            if abs(time_in_cycle - 6.25e-9) < 1e-12:
                y1 *= weight
            if swap:
                u = -u
            rows.append([t, 0.6 + u / 2, 0.6 - u / 2, code, 0.6 + y1 / 2, 0.6 - y1 / 2, 1.2])
    return np.array(rows)


def write(folder, data, names=NAMES):
    with open(os.path.join(folder, "int1_loop.dat"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def figures(folder, capsys):
    lf.main(str(folder))
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


BANK = (0.970, 0.971, 0.969, 0.9705)
DAC = (0.968, 0.968, 0.9685, 0.968)


def test_known_fractions_leak_and_weight(tmp_path, capsys):
    write(tmp_path, synthetic(BANK, DAC, leak=0.003, cubic=0.05, memory=0.0004, offset=(1e-4, -1e-4, 2e-4, 0)))
    values = figures(tmp_path, capsys)
    for k in range(4):
        assert values[f"bank_fraction_{k}"] == pytest.approx(BANK[k], abs=2e-5)
        assert values[f"dac_fraction_{k}"] == pytest.approx(DAC[k], abs=2e-5)
        assert values[f"step_offset_{k}_mv"] == pytest.approx((0.1, -0.1, 0.2, 0.0)[k], abs=2e-3)
    assert values["fraction_spread_pct"] == pytest.approx(100 * 0.002 / np.mean(BANK), abs=0.005)
    assert values["leak_per_cycle"] == pytest.approx(0.003, abs=2e-5)
    assert values["packet_dependence_pct"] == pytest.approx(100 * 0.05 * 0.17 ** 2 / np.mean(BANK), abs=0.01)
    assert values["dac_memory_pct"] == pytest.approx(100 * 0.0004 / np.mean(DAC), abs=0.005)
    assert values["y1_decision_weight"] == pytest.approx(0.97, abs=1e-6)
    assert values["fit_residual_mv"] < 1e-3


def test_doubled_output_and_swapped_input_show(tmp_path, capsys):
    write(tmp_path, synthetic([2 * value for value in BANK], [2 * value for value in DAC]))
    assert figures(tmp_path, capsys)["bank_fraction_0"] == pytest.approx(2 * BANK[0], abs=1e-4)
    write(tmp_path, synthetic(BANK, DAC, swap=True))
    assert figures(tmp_path, capsys)["bank_fraction_0"] == pytest.approx(-BANK[0], abs=1e-4)


@pytest.mark.parametrize("order", [0, 1])
def test_spread_takes_the_worse_of_bank_and_dac(order):
    wide = np.array([1.0, 1.004, 1.0, 1.0])
    narrow = np.array([1.0, 1.001, 1.0, 1.0])
    pair = (wide, narrow) if order == 0 else (narrow, wide)
    assert lf.spread_pct(*pair) == pytest.approx(100 * 0.004 / np.mean(wide), rel=1e-9)


def test_missing_record_fails(tmp_path):
    with pytest.raises(lf.FigureError):
        lf.main(str(tmp_path))


def test_garbled_and_short_records_fail(tmp_path):
    data = synthetic(BANK, DAC)
    write(tmp_path, data[: len(data) // 2])
    with pytest.raises(lf.FigureError):
        lf.main(str(tmp_path))
    write(tmp_path, data)
    with open(os.path.join(tmp_path, "int1_loop.dat"), "a") as handle:
        handle.write("3e-6 nonsense\n")
    with pytest.raises(lf.FigureError):
        lf.main(str(tmp_path))


def test_code_between_levels_fails(tmp_path):
    data = synthetic(BANK, DAC)
    data[:, 3] += 0.3
    write(tmp_path, data)
    with pytest.raises(lf.FigureError):
        lf.main(str(tmp_path))

