import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import noise_figures as nf  # noqa: E402


def raw_text(entries, total=None):
    """An ngspice ascii raw file of one integrated-noise point, entries as (name, volts rms)."""
    if total is None:
        total = math.sqrt(sum(value ** 2 for name, value in entries if name.rpartition("_")[2] in KINDS))
    names = [("onoise_total", total), ("inoise_total", 1.0)] + list(entries)
    lines = ["Title: test", "Date: today", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, (name, _) in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{names[0][1]:.15e}")
    lines += [f"\t{value:.15e}" for _, value in names[1:]]
    return "\n".join(lines) + "\n"


KINDS = {"flicker", "idid", "thermal", "1overf"}


def mos(path, flicker, white, kind="pmos"):
    stem = f"onoise_total_n.{path}.nsg13_lv_{kind}"
    # the device entry without a kind holds a wrong number in OSDI output and must be ignored
    return [(stem, 3.0e4), (stem + "_flicker", 0.0), (stem + "_flicker", flicker), (stem + "_idid", white)]


BAND = (mos("xota.xm1", 20e-6, 3e-6) + mos("xota.xm2", 20e-6, 3e-6) +
        mos("xota.xms1", 12e-6, 2e-6, "nmos") + mos("xota.xmnc1", 3e-6, 0.1e-6, "nmos") +
        mos("xsc.xm0p4", 4e-6, 0.5e-6, "nmos") +
        [("onoise_total_rcm", 1.0), ("onoise_total_rcm_thermal", 0.2e-6), ("onoise_total_rcm_1overf", 0.0)])
WIDE = (mos("xota.xm1", 21e-6, 20e-6) + mos("xota.xm2", 21e-6, 20e-6) +
        mos("xota.xms1", 12e-6, 10e-6, "nmos") + mos("xota.xmnc1", 3e-6, 1e-6, "nmos") +
        mos("xsc.xm0p4", 4e-6, 30e-6, "nmos"))
METER = "bank_f 7.0e-13 2.6e-13\ndac_f 1.0e-12 7.0e-13\nplate_f 4.0e-13\ntemperature_c 105\n"


def write(folder, band=None, wide=None, meter=METER):
    (folder / "int1_noise_band.raw").write_text(raw_text(BAND) if band is None else band)
    (folder / "int1_noise_wide.raw").write_text(raw_text(WIDE) if wide is None else wide)
    if meter is not None:
        (folder / "int1_noise.txt").write_text(meter)


def figures(folder):
    band = nf.split(nf.contributions(nf.read_raw(str(folder / "int1_noise_band.raw"))))
    wide = nf.split(nf.contributions(nf.read_raw(str(folder / "int1_noise_wide.raw"))))
    return nf.figures(band, wide, *nf.read_meter(str(folder / "int1_noise.txt")))


def test_groups_and_chopping():
    assert nf.group_of("xota.xm1.nsg13_lv_pmos") == ("input pair", True)
    assert nf.group_of("xota.xms2.nsg13_lv_nmos") == ("sinks", True)
    assert nf.group_of("xota.xmgo1.nsg13_lv_nmos") == ("boosters with their mirrors", True)
    assert nf.group_of("xota.xmnc1.nsg13_lv_nmos") == ("cascodes", False)
    assert nf.group_of("xota.xnew.nsg13_lv_nmos") == (nf.OTHER_OTA, False)
    assert nf.group_of("xsc.xm0p4.nsg13_lv_nmos") == (nf.NETWORK, False)


def test_known_answer(tmp_path):
    write(tmp_path)
    result = figures(tmp_path)
    # switched bank 440 fF, dac 300 fF, plate 400 fF, 105 C
    assert result["gain"] == pytest.approx(740 / 400, rel=1e-9)
    # unchopped flicker: cascode 3 uV and network 4 uV, chopped pair and sink left out
    assert result["residual_ota"] == pytest.approx(5e-6, rel=1e-6)
    assert result["residual"] == pytest.approx(5e-6 * 1.85, rel=1e-6)
    # 4 kT C / plate^2 / OSR with kT at 378.15 K
    kt = 1.380649e-23 * 378.15
    assert result["kt_bank"] == pytest.approx(math.sqrt(4 * kt * 440e-15 / 400e-15 ** 2 / (40e6 / 600e3)), rel=1e-9)
    assert result["kt_bank"] == pytest.approx(29.36e-6, rel=1e-3)
    assert result["kt_dac"] == pytest.approx(24.23e-6, rel=1e-3)
    # OTA white power: wide 20, 20, 10, 1 uV; band 3, 3, 2, 0.1 uV over 299 kHz
    wide_power = (400 + 400 + 100 + 1) * 1e-12
    band_power = (9 + 9 + 4 + 0.01) * 1e-12
    assert result["ota_density"] == pytest.approx(math.sqrt(band_power / 299e3), rel=1e-9)
    assert result["ota_bandwidth"] == pytest.approx(wide_power / band_power * 299e3, rel=1e-9)
    assert result["ota"] == pytest.approx(math.sqrt(wide_power / (40e6 / 600e3)) * 1.85, rel=1e-9)
    thermal = math.sqrt(result["kt_bank"] ** 2 + result["kt_dac"] ** 2 + result["ota"] ** 2)
    assert result["thermal"] == pytest.approx(thermal, rel=1e-12)
    total = math.sqrt(thermal ** 2 + 10e-6 ** 2 + result["residual"] ** 2 + 9e-6 ** 2)
    assert result["sndr"] == pytest.approx(20 * math.log10(0.6 * 10 ** -0.3 / math.sqrt(2) / total), abs=1e-9)


def test_sndr_of_the_plan():
    # 47.6 uV in all against a -6 dBFS tone is 73.0 dB
    assert 20 * math.log10(nf.TONE_RMS / 47.6e-6) == pytest.approx(73.0, abs=0.05)


def test_factor_of_two_is_seen(tmp_path):
    write(tmp_path)
    base = figures(tmp_path)
    write(tmp_path, meter="bank_f 7.0e-13 2.6e-13\ndac_f 1.0e-12 7.0e-13\nplate_f 8.0e-13\ntemperature_c 105\n")
    with pytest.raises(nf.FigureError):
        figures(tmp_path)
    doubled = [(name, value * 2 if "xmnc1" in name and name.endswith("_flicker") else value) for name, value in BAND]
    write(tmp_path, band=raw_text(doubled))
    assert figures(tmp_path)["residual_ota"] == pytest.approx(math.sqrt(36 + 16) * 1e-6, rel=1e-6)
    assert figures(tmp_path)["residual_ota"] > 1.4 * base["residual_ota"]


def test_wrong_total_fails(tmp_path):
    true_total = math.sqrt(sum(v ** 2 for n, v in BAND if n.rpartition("_")[2] in KINDS))
    write(tmp_path, band=raw_text(BAND, total=2 * true_total))
    with pytest.raises(nf.FigureError):
        figures(tmp_path)


def test_missing_inputs_fail(tmp_path):
    write(tmp_path, meter=None)
    with pytest.raises(nf.FigureError):
        figures(tmp_path)
    (tmp_path / "int1_noise_band.raw").unlink()
    with pytest.raises(nf.FigureError):
        nf.main(str(tmp_path))


@pytest.mark.parametrize("meter", [
    "bank_f 7.0e-13 2.6e-13\ndac_f 1.0e-12 7.0e-13\ntemperature_c 105\n",
    "bank_f 7.0e-13 2.6e-13\ndac_f 1.0e-12 x\nplate_f 4.0e-13\ntemperature_c 105\n",
    "bank_f 2.6e-13 7.0e-13\ndac_f 1.0e-12 7.0e-13\nplate_f 4.0e-13\ntemperature_c 105\n",
    "bank_f 7.0e-13 2.6e-13\ndac_f 1.0e-12 7.0e-13\nplate_f 4.0e-13\ntemperature_c 400\n",
])
def test_garbled_meter_fails(tmp_path, meter):
    write(tmp_path, meter=meter)
    with pytest.raises(nf.FigureError):
        figures(tmp_path)


@pytest.mark.parametrize("change", ["value", "count", "kind", "negative"])
def test_garbled_raw_fails(tmp_path, change):
    text = raw_text(BAND)
    if change == "value":
        text = text.replace("\t2.000000000000000e-06", "\tnan", 1)
    elif change == "count":
        text = text.replace("No. Variables: ", "No. Variables: 1")
    elif change == "kind":
        text = text.replace("_idid)", "_mystery)", 1)
    else:
        text = text.replace("\t2.000000000000000e-06", "\t-2.000000000000000e-06", 1)
    write(tmp_path, band=text)
    with pytest.raises(nf.FigureError):
        figures(tmp_path)


def test_missing_ota_white_noise_fails(tmp_path):
    band = [(name, 0.0 if name.endswith("_idid") and "xota" in name else value) for name, value in BAND]
    write(tmp_path, band=raw_text(band))
    with pytest.raises(nf.FigureError):
        figures(tmp_path)


SCHEMATIC = """* two devices of an OTA
.subckt hulmod_ota1 INP INN VDD VSS
XM1 FA GA TAIL TAIL sg13_lv_pmos w=54u l=0.4u ng=18 $ the pair
XMS1 FA VCTL VSS VSS sg13_lv_nmos w=4u l=2u
+ ng=1
XCL OUTP OUTN cap_cmim w=11u l=11u
.ends hulmod_ota1
"""

EXTRACTED = """* hulmod_ota1, extracted
.subckt hulmod_ota1 INP INN VDD VSS
X0 tail ga fa tail sg13_lv_pmos w=3u l=0.4u
X1 fa ga tail tail sg13_lv_pmos w=3u l=0.4u
X2 VSS VCTL fa VSS sg13_lv_nmos w=4u l=2u
X3 tail VDD tail tail sg13_lv_pmos w=3u l=0.4u
X4 OUTP OUTN cap_cmim w=11u l=11u
.ends
"""


def test_schematic_keeps_its_names(tmp_path):
    (tmp_path / "s.spice").write_text(SCHEMATIC)
    names = nf.schematic_names(str(tmp_path / "s.spice"), str(tmp_path / "s.spice"))
    assert names == {"xm1": "xm1", "xms1": "xms1"}


def test_extracted_fingers_and_dummy(tmp_path):
    (tmp_path / "s.spice").write_text(SCHEMATIC)
    (tmp_path / "e.spice").write_text(EXTRACTED)
    names = nf.schematic_names(str(tmp_path / "e.spice"), str(tmp_path / "s.spice"))
    # fingers in either orientation find the pair, the sink is found with drain and source swapped
    assert names == {"x0": "xm1", "x1": "xm1", "x2": "xms1", "x3": None}
    assert nf.group_of("xota.x0.nsg13_lv_pmos", names) == ("input pair", True)
    assert nf.group_of("xota.x2.nsg13_lv_nmos", names) == ("sinks", True)
    assert nf.group_of("xota.x3.nsg13_lv_pmos", names) == (nf.OTHER_OTA, False)
    assert nf.group_of("xota.x4.r1", names) == (nf.OTHER_OTA, False)
    with pytest.raises(nf.FigureError):
        nf.group_of("xota.x9.nsg13_lv_nmos", names)


def test_unknown_extracted_device_fails(tmp_path):
    (tmp_path / "s.spice").write_text(SCHEMATIC)
    (tmp_path / "e.spice").write_text(EXTRACTED.replace("X2 VSS VCTL fa", "X2 VSS VCTL fb"))
    with pytest.raises(nf.FigureError):
        nf.schematic_names(str(tmp_path / "e.spice"), str(tmp_path / "s.spice"))
    # a different length is a different device
    (tmp_path / "e.spice").write_text(EXTRACTED.replace("w=4u l=2u", "w=4u l=1u"))
    with pytest.raises(nf.FigureError):
        nf.schematic_names(str(tmp_path / "e.spice"), str(tmp_path / "s.spice"))


def test_missing_or_incomplete_netlist_fails(tmp_path):
    (tmp_path / "s.spice").write_text(SCHEMATIC)
    with pytest.raises(nf.FigureError):
        nf.schematic_names(str(tmp_path / "none.spice"), str(tmp_path / "s.spice"))
    (tmp_path / "e.spice").write_text(EXTRACTED.replace(".ends", ""))
    with pytest.raises(nf.FigureError):
        nf.schematic_names(str(tmp_path / "e.spice"), str(tmp_path / "s.spice"))
