import math
import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "spectrum.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import spectrum  # noqa: E402

FS = 40e6
BAND = 300e3
AMPLITUDE = 0.3
SHORT = 2 ** 15
LONG = 2 ** 20


def expected_sndr(amplitude, sigma):
    return 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 * 2 * BAND / FS))


def sine(n, frequency, amplitude=AMPLITUDE, phase=0.4):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(n) / FS + phase)


def noise(n, sigma, seed):
    return sigma * np.random.default_rng(seed).standard_normal(n)


def ideal_loop(u):
    """Third-order CIFF loop with delaying integrators and an 8-level quantizer, as codes."""
    thresholds = [(k - 3) * 1.2 / 7 for k in range(7)]
    y1 = y2 = y3 = 0.0
    codes = np.empty(len(u), dtype=np.int64)
    largest = 0.0
    for index, x in enumerate(u):
        w = x + 0.8004 * y1 + 0.5804 * y2 + 0.3624 * y3
        code = sum(1 for threshold in thresholds if threshold < w)
        v = (2 * code - 7) / 7 * 0.6
        y1, y2, y3 = y1 + (x - v), y2 + 0.5 * y1, y3 + 0.25 * y2
        largest = max(largest, abs(y1), abs(y2), abs(y3))
        codes[index] = code
    return codes, largest


# coherent bins

def test_coherent_bin_is_the_nearest_odd_count():
    assert spectrum.coherent_bin(95e3, FS, SHORT) == 77
    assert spectrum.coherent_frequency(95e3, FS, SHORT) == pytest.approx(77 * FS / SHORT)
    assert spectrum.coherent_bin(95e3, FS, LONG) % 2 == 1
    assert abs(spectrum.coherent_bin(95e3, FS, LONG) - 95e3 * LONG / FS) <= 1


def test_coherent_bin_picks_the_nearer_side_in_both_orders():
    assert spectrum.coherent_bin(77.8 * FS / SHORT, FS, SHORT) == 77
    assert spectrum.coherent_bin(78.2 * FS / SHORT, FS, SHORT) == 79
    assert spectrum.coherent_bin(78.0 * FS / SHORT, FS, SHORT) == 77


def test_coherent_bin_refuses_a_frequency_without_a_bin():
    for target in (0.0, -95e3, FS / 2, float("nan")):
        with pytest.raises(spectrum.SpectrumError):
            spectrum.coherent_bin(target, FS, SHORT)


# tone, noise and harmonics

def test_white_noise_reads_its_sndr_and_rms():
    frequency = spectrum.coherent_frequency(95e3, FS, LONG)
    sigma = 20e-6
    record = sine(LONG, frequency) + noise(LONG, sigma, 1) + 0.01
    result = spectrum.sndr(record, FS, frequency, BAND)
    inband = sigma * math.sqrt(2 * BAND / FS)

    assert result.sndr_db == pytest.approx(expected_sndr(AMPLITUDE, sigma), abs=0.3)
    assert result.inband_rms_v == pytest.approx(inband, rel=0.03)
    assert result.tone_v == pytest.approx(AMPLITUDE, rel=1e-4)
    assert result.dc_v == pytest.approx(0.01, abs=1e-6)
    assert spectrum.inband_rms(record, FS, BAND, remove_tone=frequency) == pytest.approx(result.inband_rms_v)
    assert spectrum.inband_rms(noise(LONG, sigma, 2) - 0.2, FS, BAND) == pytest.approx(inband, rel=0.03)


def test_amplitude_and_noise_move_the_sndr_by_six_db():
    frequency = spectrum.coherent_frequency(95e3, FS, SHORT)
    sigma = 50e-6
    base = spectrum.sndr(sine(SHORT, frequency) + noise(SHORT, sigma, 3), FS, frequency).sndr_db
    louder = spectrum.sndr(sine(SHORT, frequency, AMPLITUDE / 2) + noise(SHORT, sigma, 3), FS, frequency).sndr_db
    noisier = spectrum.sndr(sine(SHORT, frequency) + noise(SHORT, 2 * sigma, 3), FS, frequency).sndr_db

    assert base - louder == pytest.approx(6.02, abs=0.1)
    assert base - noisier == pytest.approx(6.02, abs=0.1)


def test_a_wrong_tone_bin_does_not_read_the_sndr():
    frequency = spectrum.coherent_frequency(95e3, FS, SHORT)
    sigma = 50e-6
    record = sine(SHORT, frequency) + noise(SHORT, sigma, 4)
    right = spectrum.sndr(record, FS, frequency)
    assert right.sndr_db == pytest.approx(expected_sndr(AMPLITUDE, sigma), abs=1.5)

    wrong = spectrum.sndr(record, FS, frequency + 2 * FS / SHORT)
    assert wrong.sndr_db < right.sndr_db - 60

    for bad in (frequency + 0.3 * FS / SHORT, frequency + FS / SHORT / 2, frequency + FS / SHORT,
                301 * FS / SHORT, 3 * FS / SHORT):
        with pytest.raises(spectrum.SpectrumError):
            spectrum.sndr(record, FS, bad)


@pytest.mark.parametrize("order", [2, 3])
def test_a_harmonic_reads_its_level_and_lowers_the_sndr(order):
    n = 2 ** 17
    frequency = spectrum.coherent_frequency(95e3, FS, n)
    sigma = 30e-6
    level = -90
    harmonic = AMPLITUDE * 10 ** (level / 20)
    clean = sine(n, frequency) + noise(n, sigma, 5)
    record = clean + harmonic * np.cos(2 * np.pi * order * frequency * np.arange(n) / FS + 1.1)
    result = spectrum.sndr(record, FS, frequency)
    other = result.hd3_dbc if order == 2 else result.hd2_dbc

    assert (result.hd2_dbc if order == 2 else result.hd3_dbc) == pytest.approx(level, abs=1)
    assert other < level - 15
    noise_power = sigma ** 2 * 2 * BAND / FS
    assert result.sndr_db == pytest.approx(10 * math.log10(AMPLITUDE ** 2 / 2 / (noise_power + harmonic ** 2 / 2)),
                                           abs=0.3)
    assert spectrum.sndr(clean, FS, frequency).sndr_db - result.sndr_db > 5


def test_harmonics_above_the_band_are_not_reported():
    frequency = spectrum.coherent_frequency(137e3, FS, SHORT)
    result = spectrum.sndr(sine(SHORT, frequency) + noise(SHORT, 50e-6, 6), FS, frequency)
    assert result.hd2_dbc is not None
    assert result.hd3_dbc is None


def test_inband_rms_counts_the_band_between_the_dc_lobe_and_the_edge():
    n = SHORT
    time = np.arange(n)
    level = 1e-3
    last = math.floor(BAND * n / FS)
    for bins, inside in (((15,), True), ((last - 10,), True), ((last + 10, 2000), False)):
        record = 0.05 + sum(level * np.sin(2 * np.pi * index * time / n + 0.2) for index in bins)
        record = record + noise(n, 1e-9, 10)
        expected = level / math.sqrt(2) if inside else 0.0
        assert spectrum.inband_rms(record, FS) == pytest.approx(expected, abs=0.01 * level)


def test_an_out_of_band_tone_does_not_leak_into_the_band():
    frequency = spectrum.coherent_frequency(95e3, FS, SHORT)
    sigma = 10e-6
    clean = sine(SHORT, frequency) + noise(SHORT, sigma, 11)
    loud = clean + 0.1 * np.sin(2 * np.pi * 1.0037e6 * np.arange(SHORT) / FS)
    assert spectrum.sndr(loud, FS, frequency).sndr_db == pytest.approx(spectrum.sndr(clean, FS, frequency).sndr_db,
                                                                      abs=0.05)


def test_a_start_up_step_is_discarded_or_held_at_the_window_edge():
    frequency = spectrum.coherent_frequency(95e3, FS, SHORT)
    step = 200
    record = sine(SHORT + step, frequency) + noise(SHORT + step, 10e-6, 7)
    clean = spectrum.sndr(record[step:], FS, frequency).sndr_db
    record[:step] += 0.5

    assert spectrum.sndr(record, FS, frequency, discard=step).sndr_db == clean
    assert spectrum.sndr(record[:SHORT], FS, frequency).sndr_db == pytest.approx(clean, abs=0.05)

    # without the weights the step moves the fitted DC by its mean over the record
    weights = spectrum.window(SHORT)
    reference = spectrum.tone_fit(record[step:step + SHORT], FS, frequency, weights)
    weighted = spectrum.tone_fit(record[:SHORT], FS, frequency, weights)
    unweighted = spectrum.tone_fit(record[:SHORT], FS, frequency)
    assert weighted.dc == pytest.approx(reference.dc, abs=1e-6)
    assert unweighted.dc - reference.dc == pytest.approx(0.5 * step / SHORT, rel=0.1)


def test_ideal_loop_reads_its_sqnr():
    discard = 1000
    frequency = spectrum.coherent_frequency(95e3, FS, SHORT)
    u = AMPLITUDE * np.sin(2 * np.pi * frequency * np.arange(discard + SHORT) / FS)
    codes, largest = ideal_loop(u)
    assert largest < 1.0
    assert codes.min() > 0 and codes.max() < 7

    result = spectrum.sndr(spectrum.to_volts(codes), FS, frequency, BAND, discard=discard)
    print(f"ideal loop at -6 dBFS over {SHORT} cycles: {result.sndr_db:.2f} dB")
    assert 80 < result.sndr_db < 95
    assert result.tone_v == pytest.approx(AMPLITUDE, rel=1e-3)


def test_record_and_cli_read_the_ideal_loop(tmp_path, capsys):
    discard = 1000
    tone = spectrum.coherent_bin(95e3, FS, SHORT)
    u = AMPLITUDE * np.sin(2 * np.pi * tone * np.arange(discard + SHORT) / SHORT)
    codes, _ = ideal_loop(u)
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(str(code) for code in codes) + "\n")

    read = spectrum.read_codes(str(path), discard, SHORT)
    assert np.array_equal(read, codes[discard:])
    expected = spectrum.sndr(spectrum.to_volts(read), FS, tone * FS / SHORT)

    assert spectrum.main([str(path), "--discard", str(discard), "--cycles", str(SHORT),
                          "--tone-bin", str(tone)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sndr_db"]) == pytest.approx(expected.sndr_db, abs=1e-3)
    assert float(printed["tone_v"]) == pytest.approx(expected.tone_v, abs=1e-6)
    assert float(printed["inband_rms_uv"]) == pytest.approx(expected.inband_rms_v * 1e6, abs=1e-3)


# record errors

def test_to_volts_spans_full_scale():
    assert spectrum.to_volts([0, 7, 3]) == pytest.approx([-0.6, 0.6, -0.6 / 7])
    for bad in ([8], [-1], [3.5]):
        with pytest.raises(spectrum.SpectrumError):
            spectrum.to_volts(bad)


GOOD = "\n".join(["3", "4"] * 20) + "\n"


@pytest.mark.parametrize("text", [None, "", "\n\n", GOOD + "x\n", GOOD + "9\n", "3.5\n" + GOOD,
                                  "3\n\n4\n" + GOOD, "-1\n" + GOOD])
def test_unreadable_records_raise(tmp_path, capsys, text):
    path = tmp_path / "codes.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(str(path))
    assert spectrum.main([str(path), "--tone-bin", "77"]) != 0
    assert capsys.readouterr().err.startswith("spectrum: ")


def test_short_records_raise(tmp_path, capsys):
    path = tmp_path / "codes.txt"
    path.write_text(GOOD)
    assert len(spectrum.read_codes(str(path), 10)) == 30
    assert len(spectrum.read_codes(str(path), 10, 30)) == 30
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(str(path), 10, 31)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(str(path), 40)
    assert spectrum.main([str(path), "--tone-bin", "77"]) != 0
    assert "fewer than" in capsys.readouterr().err

    frequency = spectrum.coherent_frequency(95e3, FS, SHORT)
    record = sine(SHORT + 100, frequency) + noise(SHORT + 100, 50e-6, 8)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(record[:SHORT - 1], FS, frequency)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(record, FS, frequency, discard=101)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.inband_rms(record[:SHORT - 1], FS)


def test_values_that_are_not_finite_raise():
    frequency = spectrum.coherent_frequency(95e3, FS, SHORT)
    record = sine(SHORT, frequency) + noise(SHORT, 50e-6, 9)
    for value in (float("nan"), float("inf")):
        broken = record.copy()
        broken[SHORT // 2] = value
        with pytest.raises(spectrum.SpectrumError):
            spectrum.sndr(broken, FS, frequency)
        with pytest.raises(spectrum.SpectrumError):
            spectrum.inband_rms(broken, FS)
        with pytest.raises(spectrum.SpectrumError):
            spectrum.sndr(record, FS, value)
        with pytest.raises(spectrum.SpectrumError):
            spectrum.sndr(record, value, frequency)


def test_cli_exit_status(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(GOOD + "x\n")
    command = [sys.executable, SCRIPT, str(path), "--discard", "0", "--cycles", str(SHORT), "--tone-bin", "77"]
    failed = subprocess.run(command, capture_output=True, text=True)
    assert failed.returncode != 0
    assert "line 41" in failed.stderr
    assert failed.stdout == ""

    tone = 77
    codes, _ = ideal_loop(AMPLITUDE * np.sin(2 * np.pi * tone * np.arange(SHORT) / SHORT))
    path.write_text("\n".join(str(code) for code in codes) + "\n")
    passed = subprocess.run(command, capture_output=True, text=True)
    assert passed.returncode == 0, passed.stderr
    assert passed.stdout.splitlines()[0].startswith("sndr_db = ")


def test_record_stuck_at_one_code_fails():
    frequency = spectrum.coherent_frequency(95e3, 40e6, 2 ** 15)
    for level in (0.6, -0.6, 0.0857):
        with pytest.raises(spectrum.SpectrumError):
            spectrum.sndr(np.full(2 ** 15, level), 40e6, frequency)
