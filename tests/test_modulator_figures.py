import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import modulator_figures as mf  # noqa: E402

NAMES = ["time"] + mf.CODE_BITS + [name for pair in mf.OUTPUTS for name in pair] + \
        [name for pair in mf.SUMMING for name in pair] + \
        [name for pair in mf.SOURCES for name in pair] + ["v(ibias)"]


def waveform(code_of_cycle, vdd=1.2, cycles=160, outputs=None, currents=None, summing=None, event=None):
    """Piecewise-constant CODE bits that change at each CLK fall, as the sequencer drives them."""
    time = []
    rows = []
    outputs = outputs or [(0.61, 0.6), (0.6, 0.605), (0.602, 0.6)]
    summing = summing or [(0.15, 0.15), (0.2, 0.2), (0.2, 0.2)]
    currents = currents or {}
    for cycle in range(1, cycles + 2):
        for offset in (0.0, 18.8e-9, 18.9e-9):
            t = (cycle - 1) * mf.PERIOD + offset
            if t > cycles * mf.PERIOD:
                break
            current_cycle = cycle if offset >= 18.9e-9 else cycle - 1
            code = code_of_cycle(current_cycle) if current_cycle >= 1 else 0
            row = {"time": t}
            for weight, name in enumerate(mf.CODE_BITS):
                row[name] = vdd if (code >> weight) & 1 else 0.0
            for (positive, negative), (vp, vn) in zip(mf.OUTPUTS, outputs):
                row[positive], row[negative] = vp, vn
            for (positive, negative), (vp, vn) in zip(mf.SUMMING, summing):
                row[positive], row[negative] = vp, vn
            if event:
                event(cycle, offset, row)
            for voltage, current in mf.SOURCES:
                row[voltage] = {"v(vdd_src)": vdd, "v(refp_src)": 1.0, "v(refn_src)": 0.2,
                                "v(vcm_src)": 0.6, "v(vcmi_src)": 0.2}[voltage]
                row[current] = currents.get(current, 0.0)
            row["v(ibias)"] = 0.5
            time.append(t)
            rows.append([row[name] for name in NAMES])
    return np.array(rows)


def write(folder, data, vin=0.3, names=NAMES):
    with open(os.path.join(folder, "modulator.dat"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    with open(os.path.join(folder, "modulator.vin"), "w") as handle:
        handle.write(f"vin {vin}\n")


def run(folder, capsys):
    mf.main(str(folder))
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


def test_ideal_code_ends_and_middle():
    assert mf.ideal_code(0.0) == pytest.approx(3.5)
    assert mf.ideal_code(0.6) == pytest.approx(7.0)
    assert mf.ideal_code(-0.3) == pytest.approx(1.75)


def test_alternating_codes_give_known_error(tmp_path, capsys):
    # codes 5 and 6 alternate, mean 5.5 against the ideal 5.25 at +0.3 V
    write(tmp_path, waveform(lambda cycle: 5 + cycle % 2), vin=0.3)
    figures = run(tmp_path, capsys)
    assert figures["dc_error_pct"] == pytest.approx(0.25 / 7 * 100, rel=1e-6)


def test_sign_of_input_matters(tmp_path, capsys):
    # the same codes read against -0.3 V are far off, so a lost sign cannot pass
    write(tmp_path, waveform(lambda cycle: 5 if cycle % 4 else 6), vin=-0.3)
    figures = run(tmp_path, capsys)
    assert figures["dc_error_pct"] == pytest.approx((5.25 - 1.75) / 7 * 100, rel=1e-6)


def test_window_is_cycles_33_to_160(tmp_path, capsys):
    # a wrong code before cycle 33 must not count, one inside must
    write(tmp_path, waveform(lambda cycle: 0 if cycle <= 32 else 4), vin=0.0)
    assert run(tmp_path, capsys)["dc_error_pct"] == pytest.approx(0.5 / 7 * 100, rel=1e-6)
    write(tmp_path, waveform(lambda cycle: 0 if cycle == 33 else 4), vin=0.0)
    assert run(tmp_path, capsys)["dc_error_pct"] == pytest.approx(abs(4 * 127 / 128 - 3.5) / 7 * 100, rel=1e-6)


def test_code_sampled_after_clock_fall(tmp_path, capsys):
    # the code of a cycle appears at its CLK fall, so reading before it would lag by one cycle
    write(tmp_path, waveform(lambda cycle: 7 if cycle == 160 else 3), vin=0.0)
    assert run(tmp_path, capsys)["dc_error_pct"] == pytest.approx(abs(3 + 4 / 128 - 3.5) / 7 * 100, rel=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_startup_takes_the_worst_integrator(tmp_path, capsys, order):
    outputs = [(0.62, 0.60), (0.56, 0.58), (0.605, 0.6)]
    if order:
        outputs = outputs[::-1]
    write(tmp_path, waveform(lambda cycle: 3, outputs=outputs), vin=0.0)
    assert run(tmp_path, capsys)["startup_cm_mv"] == pytest.approx(30.0, rel=1e-6)


def test_power_counts_sources_and_sign(tmp_path, capsys):
    # 1 mA out of VDD at 1.2 V, 0.1 mA out of VREFP at 1.0 V and 10 uA into the bias at 0.5 V
    currents = {"i(vvdd)": -1e-3, "i(vrefp)": -1e-4}
    write(tmp_path, waveform(lambda cycle: 3, currents=currents), vin=0.0)
    assert run(tmp_path, capsys)["power_mw"] == pytest.approx(1.2 + 0.1 + 0.005, rel=1e-6)


def test_missing_output_fails(tmp_path):
    with pytest.raises(mf.FigureError):
        mf.main(str(tmp_path))


def test_missing_column_fails(tmp_path):
    data = waveform(lambda cycle: 3)
    write(tmp_path, data[:, :-1], names=NAMES[:-1])
    with pytest.raises(mf.FigureError):
        mf.main(str(tmp_path))


def test_garbled_output_fails(tmp_path):
    write(tmp_path, waveform(lambda cycle: 3))
    with open(os.path.join(tmp_path, "modulator.dat"), "a") as handle:
        handle.write("1.0e-6 garbage\n")
    with pytest.raises(mf.FigureError):
        mf.main(str(tmp_path))


def test_short_run_fails(tmp_path):
    write(tmp_path, waveform(lambda cycle: 3, cycles=100))
    with pytest.raises(mf.FigureError):
        mf.main(str(tmp_path))


def test_missing_input_value_fails(tmp_path):
    write(tmp_path, waveform(lambda cycle: 3))
    os.remove(os.path.join(tmp_path, "modulator.vin"))
    with pytest.raises(mf.FigureError):
        mf.main(str(tmp_path))


def loop_states(vin, cycles=128, gains=mf.GAINS):
    """States and codes that follow the loop equations exactly, with an ideal 3-bit quantizer."""
    a1, a2, a3 = 0.8004, 0.2902, 0.0453
    x = [0.0, 0.0, 0.0]
    outputs, code = [], []
    for _ in range(cycles):
        y = [gains[0] * x[0], gains[0] * gains[1] * x[1], gains[0] * gains[1] * gains[2] * x[2]]
        w = vin + a1 * x[0] + a2 * x[1] + a3 * x[2]
        n = int(np.clip(np.floor(w / 0.1714 + 4), 0, 7))
        outputs.append(y)
        code.append(n)
        v = (2 * n - 7) / 7 * 0.6
        x = [x[0] + vin - v, x[1] + x[0], x[2] + x[1]]
    return np.array(outputs).T, np.array(code)


def test_state_error_zero_for_ideal_loop():
    outputs, code = loop_states(0.2)
    assert mf.state_error_pct(outputs, code, 0.2) == pytest.approx(0.0, abs=1e-9)


def test_state_error_finds_dead_second_integrator():
    outputs, code = loop_states(0.2)
    outputs[1] = 0.001
    assert mf.state_error_pct(outputs, code, 0.2) >= 100.0 - 1e-9


def test_state_error_finds_halved_gain_and_sign():
    outputs, code = loop_states(0.2)
    halved = outputs.copy()
    halved[0] = outputs[0] / 2
    assert mf.state_error_pct(halved, code, 0.2) >= 50.0
    assert mf.state_error_pct(outputs, code, -0.2) > 10.0


@pytest.mark.parametrize("order", [0, 1])
def test_state_error_takes_the_worst_integrator(order):
    # scaling y2 and y3 together leaves int3's step consistent, so each integrator's error is set apart:
    # order 0 gives int2 20 % and int3 10 %, order 1 gives int2 10 % and int3 30 %
    outputs, code = loop_states(0.1)
    damaged = outputs.copy()
    common, extra, expected = ((1.2, 1.1, 20.0), (1.1, 1.3, 30.0))[order]
    damaged[1] = outputs[1] * common
    damaged[2] = outputs[2] * common * extra
    assert mf.state_error_pct(damaged, code, 0.1) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_summing_range_takes_every_integrator(tmp_path, capsys, order):
    summing = [(0.15, 0.15), (0.32, 0.30), (-0.05, -0.03)]
    if order:
        summing = summing[::-1]
    write(tmp_path, waveform(lambda cycle: 3, summing=summing), vin=0.0)
    figures = run(tmp_path, capsys)
    assert figures["sum_cm_high_v"] == pytest.approx(0.31, abs=1e-6)
    assert figures["sum_cm_low_v"] == pytest.approx(-0.04, abs=1e-6)


def test_swing_window_is_cycles_4_to_32(tmp_path, capsys):
    # an overload of y2 in cycle 20 counts, one in cycle 40 and one in cycle 2 do not
    def overload(when):
        def event(cycle, offset, row):
            if cycle == when:
                row["v(xdut.y2p)"], row["v(xdut.y2n)"] = 0.9, 0.3
        return event
    write(tmp_path, waveform(lambda cycle: 3, event=overload(20)), vin=0.0)
    assert run(tmp_path, capsys)["swing_peak_v"] == pytest.approx(0.6, abs=1e-6)
    for when in (2, 40):
        write(tmp_path, waveform(lambda cycle: 3, event=overload(when)), vin=0.0)
        assert run(tmp_path, capsys)["swing_peak_v"] == pytest.approx(0.01, abs=1e-6)


def test_startup_read_at_held_instant_and_edge_apart(tmp_path, capsys):
    # a dip of y1 at the cycle-33 edge shows in edge_cm_mv and not in startup_cm_mv
    def dip(cycle, offset, row):
        if cycle == 33 and offset == 0.0:
            row["v(xdut.y1p)"], row["v(xdut.y1n)"] = 0.57, 0.55
    write(tmp_path, waveform(lambda cycle: 3, event=dip), vin=0.0)
    figures = run(tmp_path, capsys)
    assert figures["edge_cm_mv"] == pytest.approx(40.0, rel=1e-6)
    assert figures["startup_cm_mv"] < 40.0


def test_decision_weight_known_ratio_and_sign():
    held = np.array([0.1, -0.2, 0.05, 0.3])
    assert mf.decision_weight(held, 0.97 * held) == pytest.approx(0.97, rel=1e-9)
    assert mf.decision_weight(held, -0.5 * held) == pytest.approx(-0.5, rel=1e-9)
    with pytest.raises(mf.FigureError):
        mf.decision_weight(np.zeros(4), held)


def leaky_states(vin, leaks, cycles=128):
    """States and codes of the loop with each integrator leaking leak * y per cycle."""
    a1, a2, a3 = 0.8004, 0.2902, 0.0453
    y = [0.0, 0.0, 0.0]
    outputs, code = [], []
    for _ in range(cycles):
        x = [y[0], y[1] / 0.5, y[2] / 0.125]
        w = vin + a1 * x[0] + a2 * x[1] + a3 * x[2]
        n = int(np.clip(np.floor(w / 0.1714 + 4), 0, 7))
        outputs.append(list(y))
        code.append(n)
        v = (2 * n - 7) / 7 * 0.6
        y = [y[0] * (1 - leaks[0]) + (vin - v), y[1] * (1 - leaks[1]) + 0.5 * y[0],
             y[2] * (1 - leaks[2]) + 0.25 * y[1]]
    return np.array(outputs).T, np.array(code)


def test_state_error_takes_the_leak_into_account():
    leaks = (0.0, 0.02, 0.01)
    outputs, code = leaky_states(0.2, leaks)
    assert mf.state_error_pct(outputs, code, 0.2, leaks) == pytest.approx(0.0, abs=1e-9)
    assert mf.state_error_pct(outputs, code, 0.2) > 1.0
