import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import model_bench as mb  # noqa: E402
import model_parameters as mp  # noqa: E402
import spectrum  # noqa: E402

RECORD = 8192
START = 512


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return mb.build(str(tmp_path_factory.mktemp("model")))


def run(binary, folder, parameters, **inputs):
    return mb.run_model(binary, str(folder), "run", parameters, **inputs)


def tone(binary, folder, parameters, amplitude=0.3, record=RECORD):
    frequency = spectrum.coherent_frequency(95e3, mp.FS, record)
    codes = mb.run_model(binary, str(folder), "tone", parameters, amplitude=amplitude, cycles=START + record,
                         frequency=frequency)
    return spectrum.sndr(spectrum.to_volts(codes), mp.FS, frequency, mp.BAND, discard=START, minimum=record)


def test_mean_code_follows_the_input_and_its_sign(binary, tmp_path):
    high = run(binary, tmp_path, {}, offset=0.3, cycles=1024)[64:].mean()
    low = run(binary, tmp_path, {}, offset=-0.3, cycles=1024)[64:].mean()
    assert high == pytest.approx(5.25, abs=0.02)
    assert low == pytest.approx(1.75, abs=0.02)


def test_dac_fraction_sets_the_gain(binary, tmp_path):
    fractions = {f"dac_fraction_{k}": 0.98 for k in range(4)}
    mean = run(binary, tmp_path, fractions, offset=0.3, cycles=4096)[64:].mean()
    assert mean == pytest.approx(3.5 * (1 + 0.3 / 0.6 / 0.98), abs=0.005)
    assert abs(mean - 5.25) > 0.03


def test_ideal_loop_is_third_order(binary, tmp_path):
    assert 80 < tone(binary, tmp_path, {}).sndr_db < 95


def test_input_noise_reads_its_inband_value(binary, tmp_path):
    inband = 50e-6
    source = {"noise_kt_bank": mp.per_sample(inband)}
    quiet = tone(binary, tmp_path, dict(source, noise_on=0), record=mb.RECORD).inband_rms_v
    noisy = tone(binary, tmp_path, dict(source, noise_on=1), record=mb.RECORD).inband_rms_v
    assert math.sqrt(noisy ** 2 - quiet ** 2) == pytest.approx(inband, rel=0.1)
    assert tone(binary, tmp_path, dict(source, noise_on=2), record=mb.RECORD).inband_rms_v == \
        pytest.approx(quiet, rel=1e-9)


def test_sampler_distortion_reads_its_level(binary, tmp_path):
    results = {"tracking_distortion": {"hd2_dbc": -70.0, "hd3_dbc": -75.0}}
    k2, k3 = mp.sampler_terms(results)
    measured = tone(binary, tmp_path, {"k2": k2, "k3": k3})
    assert measured.hd2_dbc == pytest.approx(-70.0, abs=1.0)
    assert measured.hd3_dbc == pytest.approx(-75.0, abs=1.0)


def test_parameter_file_errors_stop_the_model(binary, tmp_path):
    for wrong in ({"c9": 0.5}, {"bank_fraction_4": 1.0}, {"trip_error_7": 0.0}, {"dac_fraction_x": 1.0}):
        with pytest.raises(mb.BenchError):
            run(binary, tmp_path, wrong, cycles=16)


def test_trip_points_are_interpolated_between_the_measured_slices():
    errors = mp.trip_errors(-6e-3, 3e-3, 6e-3)
    assert errors[0] == pytest.approx(-6e-3)
    assert errors[3] == pytest.approx(3e-3)
    assert errors[6] == pytest.approx(6e-3)
    assert errors[1] == pytest.approx(-3e-3)
    assert errors[5] == pytest.approx(5e-3)


def test_compose_drops_library_cells(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/cells/hulmod_int1.spice\n.include $ROOT/cells/hulmod_dac.spice\n"
                    ".control\ntran 0.5n 2.425u\n.endc\n")
    text = mp.compose(str(deck), "* header\n.temp 27\n")
    lines = text.splitlines()
    assert lines[0] == "title" and lines[1] == "* header" and ".include cells.spice" in lines
    assert any(line.endswith("cells/hulmod_int1.spice") and "$ROOT" not in line for line in lines)
    assert not any("hulmod_dac.spice" in line for line in lines)
    assert "tran 0.5n 2.425u" in lines


def test_compose_sets_named_params_and_fails_on_a_missing_one(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param samples=420\n.param periods=1\n.param stop={samples*25n}\n.end\n")
    lines = mp.compose(str(deck), "* header\n", {"samples": 140}).splitlines()
    assert ".param samples=140" in lines and ".param periods=1" in lines
    assert ".param samples=420" not in lines and ".param stop={samples*25n}" in lines
    with pytest.raises(mp.ParameterError):
        mp.compose(str(deck), "* header\n", {"sample": 140})


def test_mismatch_header_switches_sections_and_seed():
    header = (".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n"
              ".lib /kit/cornerCAP.lib cap_wcs\n.lib /kit/cornerDIO.lib dio_ss\n.option seed=1 reltol=1e-3\n")
    changed = mp.mismatch_header(header, 4)
    assert "mos_ss_mismatch" in changed and "cap_wcs_mismatch" in changed and "dio_ss\n" in changed
    assert "seed=4" in changed and "seed=1" not in changed
    with pytest.raises(mp.ParameterError):
        mp.mismatch_header(".temp 27\n", 1)


def test_leak_and_noise_conversions():
    assert mp.per_sample(1.0) == pytest.approx(1 / math.sqrt(2 * 300e3 / 40e6))
    assert mp.leak(0.5, 40.0) == pytest.approx(0.005)
    assert mp.leak(0.5, 46.0206) == pytest.approx(0.0025, rel=1e-4)


def test_missing_figure_fails():
    with pytest.raises(mp.ParameterError):
        mp.need({"dc_gain_db": 40.0}, "ph2f_gain", "int2_step")
    with pytest.raises(mp.ParameterError):
        mp.need({"ph2f_gain": float("nan")}, "ph2f_gain", "int2_step")
    assert mp.figures("a = 1.5\nnoise line\nb = -2e-3\n") == {"a": 1.5, "b": -2e-3}
    assert np.isnan(mp.figures("c = nan\n")["c"])
