#!/usr/bin/env python3
"""Block decks of the real-number model and the parameter file that they give.

Each deck of benches/ runs in its own folder with the corner's model header and the cells' netlist,
the figures that it prints are read back, and every model parameter is derived from them. A deck
that fails, or a figure that is missing, stops the run with ParameterError.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_MODELS = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "ngspice", "models")
LIBRARY_CELLS = ("hulmod_ota1", "hulmod_int1_sc", "hulmod_ota2", "hulmod_int2_sc", "hulmod_int3_sc",
                 "hulmod_comp", "hulmod_ladder", "hulmod_dac", "hulmod_drivers")

BOLTZMANN = 1.380649e-23
FULL_SCALE = 0.6
LEVELS = 7
FS = 40e6
BAND = 300e3
AMPLITUDE_6DBFS = 0.3
C2_DESIGN = 0.5
C3_DESIGN = 0.25

COMP_SAMPLES = 6
TRACKING_SAMPLES = 140
# two simulations at a time, so that the four corners of a run fill eight cores
WORKERS = 2


class ParameterError(Exception):
    pass


def read_header(path):
    with open(path) as handle:
        return handle.read()


def header_from_run(path):
    """Corner header of a deck that signoff wrote: every line between the title and the netlist."""
    lines = open(path).read().splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            return "\n".join(lines[1:index]) + "\n"
    raise ParameterError(f"{path} holds no '.include cells.spice' after its header")


def mismatch_header(header, seed):
    """The same corner with the kit's mismatch sections and a fixed seed."""
    changed = re.sub(r"^(\.lib \S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \S+?)(_mismatch)?$", r"\1_mismatch",
                     header, flags=re.MULTILINE)
    if changed.count("_mismatch") < 2:
        raise ParameterError("the corner header has no MOS sections to switch to mismatch")
    changed, count = re.subn(r"seed=\d+", f"seed={seed}", changed)
    if count != 1:
        raise ParameterError("the corner header sets no seed")
    return changed


def compose(deck, header, params=None):
    """Deck text with the corner header and netlist in place of its own cell includes.

    params replaces the value of each named '.param NAME=value' line of the deck.
    """
    lines = open(os.path.join(ROOT, deck)).read().splitlines()
    body = []
    left = dict(params or {})
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+\$ROOT/cells/(\w+)\.spice", line, re.IGNORECASE)
        if match and match.group(1) in LIBRARY_CELLS:
            continue
        setting = re.match(r"\s*\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if setting and setting.group(1) in left:
            line = f".param {setting.group(1)}={left.pop(setting.group(1))}"
        body.append(line.replace("$ROOT", ROOT))
    if left:
        raise ParameterError(f"{deck} sets no .param {', '.join(sorted(left))}")
    return "\n".join([lines[0], header.rstrip(), ".include cells.spice"] + body) + "\n"


def figures(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run_deck(folder, name, deck, header, netlist, post=None, params=None):
    """Run one deck in folder/name and return the figures of its log and of its post script."""
    where = os.path.abspath(os.path.join(folder, name))
    os.makedirs(where, exist_ok=True)
    with open(os.path.join(where, "run.sp"), "w") as handle:
        handle.write(compose(deck, header, params))
    shutil.copyfile(netlist, os.path.join(where, "cells.spice"))
    with open(os.path.join(where, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = open(os.path.join(where, "run.log")).read()
    if status != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise ParameterError(f"{name}: ngspice failed, see {where}/run.log")
    values = figures(text)
    if post:
        result = subprocess.run([sys.executable, post, where], cwd=ROOT, capture_output=True, text=True)
        with open(os.path.join(where, "post.log"), "w") as log:
            log.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ParameterError(f"{name}: {post} failed, see {where}/post.log")
        values.update(figures(result.stdout))
    return values


def measure_capacitors(folder, header, netlist):
    """Capacitance of the int2 and int3 sampling units at the corner, from an AC run on the kit's cap_cmim."""
    sizes = {f"int{stage}_sample": math.sqrt(cap_area(netlist, f"hulmod_int{stage}_sc", "TOPP", "BOTTOMP"))
             for stage in "23"}
    where = os.path.join(folder, "cmim")
    os.makedirs(where, exist_ok=True)
    lines = ["cap_cmim units of the model's noise sources", header.rstrip()]
    control = [".control", "ac lin 1 1meg 1meg"]
    for name, side in sizes.items():
        lines += [f"V{name} n_{name} 0 dc 0 ac 1", f"X{name} n_{name} 0 cap_cmim w={side:.4f}u l={side:.4f}u"]
        control += [f"let {name}_f = abs(imag(i(v{name}))) / (2 * pi * 1e6)", f'echo "{name}_f = $&{name}_f"']
    with open(os.path.join(where, "run.sp"), "w") as handle:
        handle.write("\n".join(lines + control + [".endc", ".end"]) + "\n")
    with open(os.path.join(where, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT).returncode
    values = figures(open(os.path.join(where, "run.log")).read())
    if status != 0:
        raise ParameterError(f"cmim: ngspice failed, see {where}/run.log")
    for name in sizes:
        if not 1e-15 < need(values, f"{name}_f", "cmim") < 1e-11:
            raise ParameterError(f"cmim: {name} reads {values[name + '_f']} F")
    return values


def need(values, name, deck):
    if name not in values or not math.isfinite(values[name]):
        raise ParameterError(f"{deck} printed no finite '{name}'")
    return values[name]


def cap_area(netlist, cell, first, second):
    """Total area in um^2 of the cap_cmim devices of a cell between two nets, as drawn or as written."""
    inside = False
    area = 0.0
    nets = {first.lower(), second.lower()}
    for line in open(netlist):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif inside and "cap_cmim" in words and {word.lower() for word in words[1:3]} == nets:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            area += float(sizes["w"].rstrip("u")) * float(sizes["l"].rstrip("u"))
    if area == 0:
        raise ParameterError(f"no cap_cmim between {first} and {second} in {cell} of {netlist}")
    return area


def cmim_matching():
    """Relative sigma of a 1 um^2 cap_cmim, from the kit's mismatch model."""
    path = os.path.join(KIT_MODELS, "capacitors_mod_mismatch.lib")
    if not os.path.isfile(path):
        raise ParameterError(f"no kit mismatch model at {path}")
    match = re.search(r"cap_carea_mm='agauss\(1,\s*([0-9.eE+-]+)", open(path).read())
    if not match:
        raise ParameterError("the kit's cap_cmim mismatch parameter was not found")
    return float(match.group(1))


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def leak(gain, dc_gain_db):
    """Charge lost per cycle by a delaying integrator of gain c on an amplifier of finite gain A: c / A."""
    return gain / 10 ** (dc_gain_db / 20)


def trip_errors(low, centre, high):
    """Trip-point errors of the seven slices, linear between the outer and centre slices."""
    return [low + (centre - low) * k / 3 if k <= 3 else centre + (high - centre) * (k - 3) / 3
            for k in range(LEVELS)]


def sampler_terms(results):
    """k2 and k3 of v + k2 v^2 + k3 v^3 that give the sampler's HD2 and HD3 at -6 dBFS.

    The bench gives levels, not signs, so both terms are taken positive.
    """
    tracking = results["tracking_distortion"]
    terms = []
    for order, name in ((2, "hd2_dbc"), (3, "hd3_dbc")):
        level = 10 ** (need(tracking, name, "tracking_distortion") / 20)
        terms.append(2 ** (order - 1) * level / AMPLITUDE_6DBFS ** (order - 1))
    return terms


def per_sample(inband_rms):
    """Per-sample rms of a white source whose in-band part is inband_rms."""
    return inband_rms / math.sqrt(2 * BAND / FS)


def measure(folder, header, netlist, temperature, full=True):
    """Run the block decks, two at a time, and return the model's parameters.

    With full set, the noise, sampler and comparator decks run too, as the SNDR rows need them;
    the mean code at a DC input needs only the loop's gains and leaks. The decks are listed from
    the longest, so that the two workers finish together.
    """
    jobs = [("int1_loop", "benches/int1_loop.sp", header, "scripts/int1_loop_figures.py", None)]
    if full:
        jobs += [("comp_tran", "benches/comp_tran.sp", header, None, None),
                 # a third of the bench's record, one tone period at 286 kHz: the terms of a tone three
                 # times faster than the model's 95 kHz bound those at 95 kHz from above
                 ("tracking_distortion", "benches/tracking_distortion.sp", header, "scripts/tracking_figures.py",
                  {"samples": TRACKING_SAMPLES})]
    jobs += [("int2_step", "benches/int2_step.sp", header, None, None),
             ("int3_step", "benches/int3_step.sp", header, None, None)]
    if full:
        jobs += [(f"comp_offset_{seed}", "benches/comp_offset.sp", mismatch_header(header, seed), None, None)
                 for seed in range(1, COMP_SAMPLES + 1)]
    jobs += [("int2_ac", "benches/int2_ac.sp", header, None, None),
             ("int3_ac", "benches/int3_ac.sp", header, None, None)]
    if full:
        jobs += [("int1_noise", "benches/int1_noise.sp", header, "scripts/noise_figures.py", None)]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_deck, folder, name, deck, deck_header, netlist, post, params)
                   for name, deck, deck_header, post, params in jobs}
        results = {name: future.result() for name, future in futures.items()}
    if full:
        results["cmim"] = measure_capacitors(folder, header, netlist)
    return derive(results, netlist, temperature, full)


def derive(results, netlist, temperature, full):
    loop = results["int1_loop"]
    p = {"full_scale": FULL_SCALE}
    for k in range(4):
        p[f"bank_fraction_{k}"] = need(loop, f"bank_fraction_{k}", "int1_loop")
        p[f"dac_fraction_{k}"] = need(loop, f"dac_fraction_{k}", "int1_loop")
        p[f"step_offset_{k}"] = need(loop, f"step_offset_{k}_mv", "int1_loop") * 1e-3
    p["leak1"] = need(loop, "leak_per_cycle", "int1_loop")
    bank = sum(p[f"bank_fraction_{k}"] for k in range(4)) / 4
    p["cubic"] = need(loop, "packet_dependence_pct", "int1_loop") / 100 * bank / 0.17 ** 2
    dac = sum(p[f"dac_fraction_{k}"] for k in range(4)) / 4
    p["memory"] = need(loop, "dac_memory_pct", "int1_loop") / 100 * dac
    p["y1_weight"] = need(loop, "y1_decision_weight", "int1_loop")

    p["c2"] = need(results["int2_step"], "ph2f_gain", "int2_step")
    p["c3"] = need(results["int3_step"], "ph2f_gain", "int3_step")
    for stage, design in (("2", C2_DESIGN), ("3", C3_DESIGN)):
        p[f"leak{stage}"] = leak(design, need(results[f"int{stage}_ac"], "dc_gain_db", f"int{stage}_ac"))

    if not full:
        p["noise_on"] = 0
        return p

    comp = results["comp_tran"]
    errors = trip_errors(*(need(comp, f"trip_{name}_mv", "comp_tran") * 1e-3 for name in ("low", "centre", "high")))
    for k, error in enumerate(errors):
        p[f"trip_error_{k}"] = error
    # the systematic error is in the trip points, so only the spread over the samples is drawn
    offsets = [need(results[f"comp_offset_{seed}"], "offset_u_mv", "comp_offset") for seed in range(1, COMP_SAMPLES + 1)]
    p["comp_sigma"] = sigma(offsets) * 1e-3
    decision = need(comp, "decision_ns", "comp_tran")
    # a decision slower than the CLK high time at 5 mV leaves every input within 5 mV unresolved
    p["unresolved_band"] = 5e-3 if decision > 12.5 else 0.0
    p["k2"], p["k3"] = sampler_terms(results)

    noise = results["int1_noise"]
    p["noise_kt_bank"] = per_sample(need(noise, "kt_bank_uv", "int1_noise") * 1e-6)
    p["noise_kt_dac"] = per_sample(need(noise, "kt_dac_uv", "int1_noise") * 1e-6)
    p["noise_ota1"] = per_sample(need(noise, "ota_thermal_uv", "int1_noise") * 1e-6)
    p["noise_flicker"] = per_sample(need(noise, "residual_uv", "int1_noise") * 1e-6)

    # kT/C of both sides' sampling capacitors in both phases, referred to the integrator's step
    kelvin = temperature + 273.15
    for stage, gain in (("2", p["c2"]), ("3", p["c3"])):
        capacitance = results["cmim"][f"int{stage}_sample_f"]
        p[f"noise_int{stage}"] = gain * math.sqrt(4 * BOLTZMANN * kelvin / capacitance)
    matching = cmim_matching()
    # relative sigma of a capacitor is the kit's figure over the square root of its area, and a
    # differential pair of them has 1/sqrt(2) of it
    unit = cap_area(netlist, "hulmod_dac", "TOPP", "BP0")
    p["unit_sigma"] = matching / math.sqrt(unit) / math.sqrt(2)
    bank = cap_area(netlist, "hulmod_int1_sc", "T0P", "B0P")
    p["bank_sigma"] = matching / math.sqrt(bank) / math.sqrt(2)
    p["noise_on"] = 63
    return p


def write(parameters, path):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")
