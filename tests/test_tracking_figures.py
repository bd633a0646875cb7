import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import tracking_figures as tf  # noqa: E402

RECORD = {"reset": 8, "settle": 12, "samples": 64, "periods": 3}


def tone(time, record, second=0.0, third=0.0, peak=0.3):
    """Differential tone with given second and third harmonics, relative to the fundamental."""
    phase = 2 * np.pi * record["periods"] / (record["samples"] * tf.PERIOD) * time + 0.3
    return peak * (np.sin(phase) + second * np.sin(2 * phase + 0.7) + third * np.sin(3 * phase - 1.1))


def banks(record, **kind):
    """Four bank columns, each correct only in the cycles in which that bank samples."""
    cycles = record["reset"] + record["settle"] + record["samples"] + 1
    time = np.arange(0, cycles * tf.PERIOD, tf.PERIOD / 50)
    cycle = np.floor(time / tf.PERIOD).astype(int)
    columns = {"time": time}
    for bank, name in enumerate(tf.BANK_COLUMNS):
        right = (cycle - record["reset"]) % tf.BANKS == bank
        wrong = 0.2 * np.cos(2 * np.pi * 7.3e6 * time) + 0.05 * bank
        columns[name] = np.where(right, tone(time, record, **kind), wrong)
    return columns


def probe(record, gate_drive=1.0, spike=0.0):
    cycles = record["reset"] + record["settle"] + record["samples"] + 1
    time = np.arange(0, cycles * tf.PERIOD, tf.PERIOD / 50)
    signal = 0.6 + 0.15 * np.sin(2 * np.pi * 95e3 * time)
    columns = {"time": time}
    columns.update({name: np.zeros_like(time) for name in tf.PROBE.values()})
    columns["v(xsc.g0p)"] = signal + gate_drive
    columns["v(xsc.b0p)"] = signal
    columns["v(inp)"] = signal
    columns["v(xsc.cl0p)"] = signal
    columns["v(xsc.k0p)"] = signal
    columns["v(xsc.ch0p)"] = signal + gate_drive
    columns["v(xsc.x0p)"] = np.full_like(time, 0.7)
    columns["v(vdd)"] = np.full_like(time, 1.2)
    columns["v(trk0)"] = np.full_like(time, 1.2)
    columns["v(xsc.g0p)"][len(time) // 2] += spike
    return columns


def write(folder, name, columns):
    names = list(columns)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[key] for key in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_record(folder, record):
    with open(os.path.join(folder, "tracking.record"), "w") as handle:
        handle.write(" ".join(f"{key} {value}" for key, value in record.items()) + "\n")


def run(folder, capsys):
    tf.main(str(folder))
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


def test_known_harmonics():
    values = tf.sampled(banks(RECORD, second=10 ** (-90 / 20), third=10 ** (-70 / 20)), RECORD)
    hd2, hd3 = tf.harmonics_dbc(values, RECORD["periods"])
    assert hd2 == pytest.approx(-90, abs=0.05)
    assert hd3 == pytest.approx(-70, abs=0.05)


def test_harmonics_in_the_other_order():
    values = tf.sampled(banks(RECORD, second=10 ** (-75 / 20), third=10 ** (-95 / 20)), RECORD)
    hd2, hd3 = tf.harmonics_dbc(values, RECORD["periods"])
    assert hd2 == pytest.approx(-75, abs=0.05)
    assert hd3 == pytest.approx(-95, abs=0.05)


def test_bank_order_and_read_instant():
    columns = banks(RECORD, third=10 ** (-80 / 20))
    values = tf.sampled(columns, RECORD)
    assert tf.harmonics_dbc(values, RECORD["periods"])[1] == pytest.approx(-80, abs=0.05)
    shifted = dict(RECORD, reset=RECORD["reset"] + 1, settle=RECORD["settle"] - 1)
    with pytest.raises(tf.FigureError):
        tf.harmonics_dbc(tf.sampled(columns, shifted), RECORD["periods"])
    late = tf.sampled(columns, RECORD, offset=tf.READ_OFFSET + tf.PERIOD / 2)
    assert not np.allclose(late, values, atol=1e-3)


def test_half_amplitude_tone_is_refused():
    values = tf.sampled(banks(RECORD), RECORD) / 2
    with pytest.raises(tf.FigureError):
        tf.harmonics_dbc(values, RECORD["periods"])


def test_worst_of_both_orders(tmp_path, capsys):
    for second, third, worst in ((-80, -95, -80), (-95, -85, -85)):
        write(tmp_path, "tracking.dat", banks(RECORD, second=10 ** (second / 20), third=10 ** (third / 20)))
        write(tmp_path, "tracking_probe.dat", probe(RECORD))
        write_record(tmp_path, RECORD)
        figures = run(tmp_path, capsys)
        assert figures["hd2_dbc"] == pytest.approx(second, abs=0.05)
        assert figures["hd3_dbc"] == pytest.approx(third, abs=0.05)
        assert figures["hd_worst_dbc"] == pytest.approx(worst, abs=0.05)
        assert figures["hd_held_worst_dbc"] == pytest.approx(worst, abs=0.05)


def test_boost_and_stress(tmp_path, capsys):
    write(tmp_path, "tracking.dat", banks(RECORD))
    write(tmp_path, "tracking_probe.dat", probe(RECORD, gate_drive=1.05, spike=0.3))
    write_record(tmp_path, RECORD)
    figures = run(tmp_path, capsys)
    assert figures["boost_first_v"] == pytest.approx(1.05, abs=1e-3)
    assert figures["boost_least_v"] == pytest.approx(1.05, abs=1e-3)
    assert figures["stress_over_vdd_mv"] > 100


def test_missing_files(tmp_path):
    with pytest.raises(tf.FigureError):
        tf.main(str(tmp_path))
    write_record(tmp_path, RECORD)
    with pytest.raises(tf.FigureError):
        tf.main(str(tmp_path))
    write(tmp_path, "tracking.dat", banks(RECORD))
    with pytest.raises(tf.FigureError):
        tf.main(str(tmp_path))


def test_garbled_inputs(tmp_path):
    path = tmp_path / "tracking.dat"
    path.write_text("time bank0 bank1 bank2 bank3\n0 1 2 3\n")
    with pytest.raises(tf.FigureError):
        tf.load(str(path))
    path.write_text("time bank0 bank1 bank2 bank3\n0 1 2 3 nan\n")
    with pytest.raises(tf.FigureError):
        tf.load(str(path))
    record = tmp_path / "tracking.record"
    record.write_text("reset 8 settle 12 samples 64\n")
    with pytest.raises(tf.FigureError):
        tf.read_record(str(record))
    record.write_text("reset 8 settle 12 samples 64 periods 4\n")
    with pytest.raises(tf.FigureError):
        tf.read_record(str(record))


def test_short_run_is_refused():
    columns = banks(RECORD)
    longer = dict(RECORD, samples=RECORD["samples"] + 8)
    with pytest.raises(tf.FigureError):
        tf.sampled(columns, longer)
