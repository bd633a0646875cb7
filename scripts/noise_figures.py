#!/usr/bin/env python3

import math
import os
import sys

BOLTZMANN = 1.380649e-23
MASTER_CLOCK = 40e6
BAND = (1e3, 300e3)
OSR = MASTER_CLOCK / (2 * BAND[1])
TONE_RMS = 0.6 * 10 ** (-6 / 20) / math.sqrt(2)
QUANTIZATION = 10e-6
DISTORTION = 9e-6

# devices of hulmod_ota1 under the bench instance xota, and whether the choppers modulate them
OTA = "xota"
GROUPS = [
    ("input pair", ["xm1", "xm2"], True),
    ("sinks", ["xms1", "xms2"], True),
    ("sources", ["xmp1", "xmp2"], True),
    ("boosters with their mirrors", ["xmgt1", "xmgr1", "xmgf1", "xmgd1", "xmgo1",
                                     "xmgt2", "xmgr2", "xmgf2", "xmgd2", "xmgo2"], True),
    ("cascodes", ["xmnc1", "xmnc2", "xmpc1", "xmpc2"], False),
    ("choppers", ["xmci1", "xmci2", "xmci3", "xmci4", "xmco1", "xmco2", "xmco3", "xmco4",
                  "xmcp1", "xmcp2", "xmcp3", "xmcp4", "xmcg1", "xmcg2", "xmcg3", "xmcg4",
                  "xmcg5", "xmcg6", "xmcg7", "xmcg8"], False),
    ("bias and CMFB", ["xmt1", "xmb1", "xmb2", "xmb3", "xmb4", "xmb5", "xmb6", "xmb7", "xmb8",
                       "xmb11", "xmb12", "xmrl"], False),
]
OTHER_OTA = "other OTA1 devices"
NETWORK = "network, DAC and testbench"

FLICKER_KINDS = {"flicker", "1overf"}
WHITE_KINDS = {"thermal", "idid", "ididedge", "igig", "igs", "igd", "ibs", "ibd",
               "rbulk", "rdrain", "rgate", "rjund", "rjuns", "rsource", "rwell"}
TOTAL = "onoise_total"


class FigureError(Exception):
    pass


def read_raw(path):
    """Names and values of a one-point ngspice ascii raw file."""
    if not os.path.isfile(path):
        raise FigureError(f"no noise output at {path}")
    lines = open(path).read().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split("\t")[2] for index in range(count)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = [float(word) for word in words[1:]]
    except (StopIteration, ValueError, IndexError) as error:
        raise FigureError(f"{path} is not an ngspice ascii raw file: {error}")
    if points != 1 or len(values) != count:
        raise FigureError(f"{path} holds {len(values)} values for {count} names in {points} points")
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise FigureError(f"{path} holds a negative value or one that is not a number")
    table = {}
    for name, value in zip(names, values):
        if not (name.startswith("v(") and name.endswith(")")):
            raise FigureError(f"{path} has an unexpected name {name}")
        table.setdefault(name[2:-1], []).append(value)
    return table


def contributions(table):
    """Noise power per device and kind (flicker or white), from the integrated noise plot.

    Each device also has an entry of its own without a kind, which OSDI devices fill with
    a wrong number, so the per-kind entries are summed instead and checked against the total.
    """
    if TOTAL not in table:
        raise FigureError("the noise output has no onoise_total")
    names = [name for name in table if name.startswith(TOTAL + "_")]
    device_totals = {name.rpartition("_")[0] for name in names}
    devices = {}
    for name in names:
        if name in device_totals:
            continue
        stem, _, kind = name[len(TOTAL) + 1:].rpartition("_")
        if kind in FLICKER_KINDS:
            kind = "flicker"
        elif kind in WHITE_KINDS:
            kind = "white"
        else:
            raise FigureError(f"unknown noise source {name}")
        parts = stem.split(".")
        device = ".".join(parts[1:]) if len(parts) > 1 else stem
        entry = devices.setdefault(device, {"flicker": 0.0, "white": 0.0})
        entry[kind] += sum(value ** 2 for value in table[name])
    total = table[TOTAL][0] ** 2
    summed = sum(entry["flicker"] + entry["white"] for entry in devices.values())
    if total <= 0 or abs(summed - total) > 0.01 * total:
        raise FigureError(f"the contributions add up to {math.sqrt(summed):.4g} V, "
                          f"not to the total {math.sqrt(total):.4g} V")
    return devices


def subckt_devices(path, cell):
    """MOSFETs of one subcircuit of a netlist: instance, drain, gate, source, model and length."""
    if not os.path.isfile(path):
        raise FigureError(f"no netlist at {path}")
    lines = []
    for line in open(path):
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    devices, inside = [], False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif words[0] == ".ends" and inside:
            return devices
        elif inside and words[0].startswith("x") and len(words) > 5 and words[5].startswith("sg13_"):
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "l" not in params:
                raise FigureError(f"{path}: {words[0]} of {cell} has no length")
            devices.append((words[0], words[1], words[2], words[3], words[5], params["l"]))
    raise FigureError(f"{path} holds no complete subcircuit {cell}")


def signature(device):
    _, drain, gate, source, model, length = device
    return model, gate, frozenset((drain, source)), length


def schematic_names(netlist, schematic, cell="hulmod_ota1"):
    """The schematic instance of every MOSFET of cell as the run's netlist holds it.

    A schematic netlist keeps its own names. An extracted one names its devices anew and may
    split a device into fingers, so each is found by its model, gate, drain and source nets and
    length, which are unique in the schematic. A device whose drain is its source (a dummy) maps
    to None; any other device that the schematic does not hold is an error.
    """
    drawn = subckt_devices(netlist, cell)
    reference = subckt_devices(schematic, cell)
    names = {device[0] for device in reference}
    if {device[0] for device in drawn} <= names:
        return {device[0]: device[0] for device in drawn}
    by_signature = {}
    for device in reference:
        key = signature(device)
        if key in by_signature:
            raise FigureError(f"{by_signature[key]} and {device[0]} of the schematic share their nets")
        by_signature[key] = device[0]
    result = {}
    for device in drawn:
        key = signature(device)
        if key in by_signature:
            result[device[0]] = by_signature[key]
        elif device[1] == device[3]:
            result[device[0]] = None
        else:
            raise FigureError(f"{netlist}: {device[0]} of {cell} matches no schematic device")
    return result


def group_of(device, names=None):
    parts = device.split(".")
    if parts[0] != OTA:
        return NETWORK, False
    instance = parts[1] if len(parts) > 1 else ""
    if names is not None and "sg13_lv_" in parts[-1]:
        if instance not in names:
            raise FigureError(f"{device} is not a MOSFET of the OTA netlist")
        instance = names[instance]
    for name, members, chopped in GROUPS:
        if instance in members:
            return name, chopped
    return OTHER_OTA, False


def split(devices, names=None):
    """Flicker and white power of each group, and whether it is chopped."""
    groups = {name: {"flicker": 0.0, "white": 0.0, "chopped": chopped} for name, _, chopped in GROUPS}
    groups[OTHER_OTA] = {"flicker": 0.0, "white": 0.0, "chopped": False}
    groups[NETWORK] = {"flicker": 0.0, "white": 0.0, "chopped": False}
    for device, entry in devices.items():
        group = groups[group_of(device, names)[0]]
        group["flicker"] += entry["flicker"]
        group["white"] += entry["white"]
    return groups


def read_meter(path):
    """Switched capacitances of one bank and of the DAC on a summing node, the bank's plate
    capacitance and the temperature."""
    if not os.path.isfile(path):
        raise FigureError(f"no capacitance record at {path}")
    fields = {}
    for line in open(path):
        words = line.split()
        if words:
            fields[words[0]] = words[1:]
    try:
        bank = float(fields["bank_f"][0]) - float(fields["bank_f"][1])
        dac = float(fields["dac_f"][0]) - float(fields["dac_f"][1])
        plate = float(fields["plate_f"][0])
        temperature = float(fields["temperature_c"][0])
    except (KeyError, IndexError, ValueError) as error:
        raise FigureError(f"{path} does not hold bank_f, dac_f, plate_f and temperature_c: {error}")
    if not (1e-15 < bank < 1e-11 and 1e-15 < dac < 1e-11):
        raise FigureError(f"switched capacitances {bank:.4g} F and {dac:.4g} F are out of range")
    if not 0.5 * bank < plate <= 1.001 * bank:
        raise FigureError(f"plate capacitance {plate:.4g} F does not fit the switched {bank:.4g} F")
    if not -60 <= temperature <= 150:
        raise FigureError(f"temperature {temperature} C is out of range")
    return bank, dac, plate, temperature


def figures(band, wide, bank, dac, plate, temperature):
    """In-band noise at the modulator input, all in volts rms, and the SNDR they imply.

    band and wide are the group splits of the 1 kHz to 300 kHz and the wide-band runs, both
    across the released bank. bank and dac are the capacitances switched onto a summing node,
    and plate is the bank's plate capacitance, which turns the input into charge. A
    low-frequency error on the summing node enters the loop multiplied by (bank + DAC) / plate.
    Every bank and DAC capacitor is switched in both phases and on both sides, and OTA1's
    white noise is sampled once per master cycle.
    """
    gain = (bank + dac) / plate
    kt = BOLTZMANN * (temperature + 273.15)
    unchopped = sum(group["flicker"] for group in band.values() if not group["chopped"])
    ota_band = sum(group["white"] for name, group in band.items() if name != NETWORK)
    ota_wide = sum(group["white"] for name, group in wide.items() if name != NETWORK)
    if ota_band <= 0 or ota_wide <= ota_band:
        raise FigureError("OTA1's white noise is missing from the noise output")
    density = math.sqrt(ota_band / (BAND[1] - BAND[0]))
    result = {
        "gain": gain,
        "residual_ota": math.sqrt(unchopped),
        "residual": math.sqrt(unchopped) * gain,
        "kt_bank": math.sqrt(4 * kt * bank / plate ** 2 / OSR),
        "kt_dac": math.sqrt(4 * kt * dac / plate ** 2 / OSR),
        "ota_density": density,
        "ota_bandwidth": ota_wide / density ** 2,
        "ota": math.sqrt(ota_wide / OSR) * gain,
    }
    result["thermal"] = math.sqrt(result["kt_bank"] ** 2 + result["kt_dac"] ** 2 + result["ota"] ** 2)
    total = math.sqrt(result["thermal"] ** 2 + QUANTIZATION ** 2 + result["residual"] ** 2 + DISTORTION ** 2)
    result["sndr"] = 20 * math.log10(TONE_RMS / total)
    return result


SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "hulmod_ota1.spice")


def main(folder):
    names = schematic_names(os.path.join(folder, "cells.spice"), SCHEMATIC)
    band = split(contributions(read_raw(os.path.join(folder, "int1_noise_band.raw"))), names)
    wide = split(contributions(read_raw(os.path.join(folder, "int1_noise_wide.raw"))), names)
    bank, dac, plate, temperature = read_meter(os.path.join(folder, "int1_noise.txt"))
    result = figures(band, wide, bank, dac, plate, temperature)

    print("group                        choppers      flicker 1k-300k   white")
    for name, group in band.items():
        state = "modulate it" if group["chopped"] else "do not"
        print(f"{name:28s} {state:13s} {math.sqrt(group['flicker']) * 1e6:8.3f} uV     "
              f"{math.sqrt(group['white'] / (BAND[1] - BAND[0])) * 1e9:6.2f} nV/rtHz")
    print("flicker and white noise across the released bank, chopper held in one state (.noise estimates)")
    print(f"bank_switched_ff = {bank * 1e15:.2f}")
    print(f"bank_plate_ff = {plate * 1e15:.2f}")
    print(f"dac_switched_ff = {dac * 1e15:.2f}")
    print(f"summing_gain = {result['gain']:.4f}")
    print(f"residual_ota_uv2 = {result['residual_ota'] ** 2 * 1e12:.3f}")
    print(f"residual_uv = {result['residual'] * 1e6:.3f}")
    print(f"kt_bank_uv = {result['kt_bank'] * 1e6:.3f}")
    print(f"kt_dac_uv = {result['kt_dac'] * 1e6:.3f}")
    print(f"ota_white_nv = {result['ota_density'] * 1e9:.3f}")
    print(f"ota_bandwidth_mhz = {result['ota_bandwidth'] / 1e6:.2f}")
    print(f"ota_thermal_uv = {result['ota'] * 1e6:.3f}")
    print(f"thermal_uv = {result['thermal'] * 1e6:.3f}")
    print(f"sndr_db = {result['sndr']:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except FigureError as error:
        print(f"noise figures: {error}", file=sys.stderr)
        sys.exit(1)
