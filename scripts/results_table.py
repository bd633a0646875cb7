#!/usr/bin/env python3
"""Prints the README's results table from a signoff run's report.

Usage: scripts/results_table.py [build/signoff/hulmod/report.json]

Each [[spec]] row of signoff/hulmod.toml and of the limits file it includes gives one line: its
words, limit, worst figure with its corner, the least and greatest figure over the runs, and
whether it was met. The netlist column says whether the row's bench holds the drawn first
integrator (hulmod_ota1 and hulmod_int1_sc), which signoff simulates from their extracted layout.
"""

import json
import os
import re
import sys
import tomllib

CONFIG = "signoff/hulmod.toml"
DRAWN = ("hulmod_int1", "hulmod_ota1", "hulmod_int1_sc", "hulmod ")
VALUE = r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)"


class TableError(Exception):
    pass


def rows(config):
    data = tomllib.load(open(config, "rb"))
    specs = list(data.get("spec", []))
    if "include" in data:
        specs = list(tomllib.load(open(data["include"], "rb")).get("spec", [])) + specs
    benches = {bench["name"]: bench for bench in data.get("bench", [])}
    return specs, benches


def netlist(spec, benches):
    bench = benches.get(spec["figure"].split(".")[0], {})
    if "command" in bench:
        cells = bench.get("cell", [])
        return "model, block decks with the first integrator extracted" if "hulmod_int1_sc" in cells else "logic"
    deck = bench.get("deck", "")
    if not deck or not os.path.isfile(deck):
        return ""
    text = open(deck).read()
    return "first integrator extracted" if any(name in text for name in DRAWN) else "schematic"


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def parse(item):
    """Worst, where, least, greatest and status of one row's report item."""
    status, text = item["status"], item["text"]
    if status == "error" or text.startswith("there is no") or "gave no value" in text:
        if "there is no" in text:
            return "", "", "", "", "not built"
        return "", "", "", "", "no figure: " + re.split(r";| \(patience| \(only", text)[0]
    match = re.match(VALUE + r" [^(]+ \((?:at least|at most)[^)]*\) at ([^;]+)(?:; (\d+) values from "
                     + VALUE + " to " + VALUE + ")?", text)
    if not match:
        raise TableError(f"row {item['name']}: cannot read '{text}'")
    worst, where, _, least, greatest = match.groups()
    if least is None:
        least = greatest = worst
    word = {"pass": "met", "fail": "missed"}.get(status)
    if word is None:
        raise TableError(f"row {item['name']}: unknown status {status}")
    return worst, where.strip(), least, greatest, word


def main(report_path):
    if not os.path.isfile(report_path):
        raise TableError(f"no report at {report_path}")
    report = json.load(open(report_path))
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    specs, benches = rows(CONFIG)
    print("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |")
    print("|---|---|---|---|---|---|---|---|---|")
    for spec in specs:
        if spec["name"] in items:
            worst, where, least, greatest, status = parse(items[spec["name"]])
        elif spec.get("stretch") and f"spec.{spec['name']}" in report["figures"]:
            # signoff gives a stretch row's worst figure alone, outside the judged items
            worst = report["figures"][f"spec.{spec['name']}"]
            met = spec.get("min", worst) <= worst <= spec.get("max", worst)
            worst, where, least, greatest, status = f"{worst:g}", "", "", "", "met" if met else "missed"
        elif spec.get("stretch"):
            # signoff notes a stretch row that has no bench yet instead of listing it
            worst, where, least, greatest, status = "", "", "", "", "not built"
        else:
            raise TableError(f"row {spec['name']} is not in the report")
        if spec.get("stretch"):
            status += " (stretch)"
        print(f"| {spec.get('about', spec['name'])} | {limit(spec)} | {worst} | {spec.get('unit', '')} | "
              f"{where} | {least} | {greatest} | {status} | {netlist(spec, benches)} |")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/hulmod/report.json")
    except (TableError, KeyError, ValueError) as error:
        print(f"results table: {error}", file=sys.stderr)
        sys.exit(1)
