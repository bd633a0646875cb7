import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import validation_figures as vf  # noqa: E402
import modulator_figures as mf  # noqa: E402


def write_tone(tmp_path, text):
    path = tmp_path / "validation.tone"
    path.write_text(text)
    return str(path)


def good_tone(frequency=None, tstop=None):
    frequency = vf.tone_frequency() if frequency is None else frequency
    tstop = vf.CYCLES * mf.PERIOD if tstop is None else tstop
    return f"amplitude 0.3 fin {frequency!r} tstop {tstop!r} tight 0\n"


def test_tone_of_the_deck_is_read_and_accepted(tmp_path):
    tone = vf.read_tone(write_tone(tmp_path, good_tone()))
    assert tone["fin"] == pytest.approx(7 * 40e6 / 3072)
    vf.check_tone(tone)


@pytest.mark.parametrize("text", ["", "amplitude 0.3 fin 91145.8 tstop 8e-05\n",
                                  "amplitude 0.3 fin x tstop 8e-05 tight 0\n",
                                  "fin 91145.8 amplitude 0.3 tstop 8e-05 tight 0\n"])
def test_garbled_tone_fails(tmp_path, text):
    with pytest.raises(mf.FigureError):
        vf.read_tone(write_tone(tmp_path, text))


def test_missing_tone_fails(tmp_path):
    with pytest.raises(mf.FigureError):
        vf.read_tone(str(tmp_path / "absent.tone"))


@pytest.mark.parametrize("tone", [good_tone(frequency=2 * vf.tone_frequency()),
                                  good_tone(tstop=vf.CYCLES * mf.PERIOD / 2),
                                  good_tone().replace("amplitude 0.3", "amplitude 0.15")])
def test_tone_that_the_record_does_not_assume_fails(tmp_path, tone):
    with pytest.raises(mf.FigureError):
        vf.check_tone(vf.read_tone(write_tone(tmp_path, tone)))


def shaped_tone(cycles, amplitude=0.3):
    """Codes of a first-order noise-shaped 8-level quantizer driven by the record's tone."""
    n = np.arange(cycles)
    signal = amplitude * np.sin(2 * np.pi * vf.tone_frequency() * n / 40e6)
    codes = np.empty(cycles, dtype=np.int64)
    state = 0.0
    for index, value in enumerate(signal):
        state += value
        codes[index] = int(np.clip(np.floor((state / 0.6 + 1) * 4), 0, 7))
        state -= (2 * codes[index] - 7) / 7 * 0.6
    return codes


def test_record_is_taken_after_the_discarded_start_up():
    clean = shaped_tone(vf.RECORD)
    codes = np.concatenate([np.zeros(vf.START_UP, dtype=np.int64), clean, clean[:vf.START_UP]])
    after = vf.record_sndr(codes, vf.START_UP).sndr_db
    assert after == pytest.approx(vf.record_sndr(clean, 0).sndr_db, abs=1e-9)
    assert after > 50
    # the window keeps an edge event small, but a record taken from cycle 0 is another record
    assert abs(vf.record_sndr(codes, 0).sndr_db - after) > 0.1


def test_short_record_fails():
    with pytest.raises(vf.spectrum.SpectrumError):
        vf.record_sndr(shaped_tone(vf.START_UP + vf.RECORD - 1), vf.START_UP)
