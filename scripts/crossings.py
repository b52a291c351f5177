#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from run_log import RunLogError, read_figures

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40.0, 125.0)
SUPPLIES = (1.14, 1.26)
COMMON_MODES = (0.5, 0.7, 0.9)
WIRING_PROCESSES = ("tt", "ss")
WIRING_SCALES = ("0.81", "1.19")
OFFSET_PROCESSES = ("ss", "sf", "fs")
NOISE_PROCESSES = ("tt", "ff")
HOT, LOW_SUPPLY = 125.0, 1.14

# The cell's own bound on hysteresis (0.2 LSB at 10 bits), not a specification row.
HYSTERESIS_MV = 0.25

HEADER = ["row", "where", "value", "unit", "netlist"]
DECK_HEADER = ["scale", "runs", "capacitors", "scaled_ff", "magic_ff"]
NUMBER = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")
RUN = re.compile(r"run (.+): ([0-9.]+) s wall, ([0-9.]+) processor seconds")


class CrossingError(Exception):
    pass


def number(text, where):
    if not NUMBER.fullmatch(text):
        raise CrossingError(f"{where}: not a number: '{text}'")
    return float(text)


def read_text(path):
    if not path.is_file():
        raise CrossingError(f"missing {path}")
    return path.read_text(errors="replace")


# SPECIFICATION
def spec_row(spec, name):
    rows = [entry for entry in spec.get("spec", []) if entry.get("name") == name]
    if len(rows) != 1:
        raise CrossingError(f"the specification holds {len(rows)} rows named {name}")
    return rows[0]


def read_spec(path):
    try:
        spec = json.loads(read_text(path))
    except json.JSONDecodeError as problem:
        raise CrossingError(f"{path}: {problem}")
    limits = {}
    for name, bound in (("decision_time", "max"), ("common_mode", "min"), ("noise", "max")):
        row = spec_row(spec, name)
        if not isinstance(row.get(bound), (int, float)):
            raise CrossingError(f"the specification's row {name} has no {bound}")
        limits[name] = float(row[bound])
    units = {name: spec_row(spec, name).get("unit", "") for name in
             ("decision_time", "energy", "common_mode", "clock_500mhz", "noise", "noise_stretch")}
    return limits, units


# VALUES
# A table of signoff's values.csv, one figure a row and a point, keyed by the parameters of the point.
def parse_where(text, location):
    words = text.split()
    if not words:
        raise CrossingError(f"{location}: no point")
    parameters = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise CrossingError(f"{location}: unparsed parameter '{word}'")
        parameters[name] = value
    return words[0], parameters


def point_key(process, parameters, fields, ignored, location):
    names = set(parameters) - set(ignored)
    if names != set(fields):
        shown = " ".join(f"{name}={parameters[name]}" for name in sorted(names))
        raise CrossingError(f"{location}: {process} {shown} is not a point of the crossings")
    return (process,) + tuple(number(parameters[name], location) for name in fields)


def read_values(path, rows, fields, ignored, units):
    lines = read_text(path).splitlines()
    if not lines:
        raise CrossingError(f"{path} is empty")
    if lines[0] != ",".join(HEADER):
        raise CrossingError(f"{path}: header is '{lines[0]}', not '{','.join(HEADER)}'")
    if len(lines) == 1:
        raise CrossingError(f"{path} holds no values")
    points = {}
    for index, fields_read in enumerate(csv.reader(lines[1:]), start=2):
        location = f"{path} line {index}"
        if len(fields_read) != len(HEADER):
            raise CrossingError(f"{location}: unparsed line '{lines[index - 1]}'")
        row, where, value, unit, netlist = fields_read
        if row not in rows:
            raise CrossingError(f"{location}: unknown row '{row}'")
        if netlist != "layout":
            raise CrossingError(f"{location}: netlist '{netlist}', not the extracted layout")
        if unit != units[row]:
            raise CrossingError(f"{location}: unit '{unit}' for {row}, not '{units[row]}'")
        process, parameters = parse_where(where, location)
        wanted = rows[row]
        for name, setting in wanted.items():
            if parameters.get(name) != setting:
                raise CrossingError(f"{location}: {row} at {name}={parameters.get(name)}, not {setting}")
        key = point_key(process, parameters, fields, set(ignored) | set(wanted), location)
        figures = points.setdefault(key, {})
        if row in figures:
            raise CrossingError(f"{location}: a second {row} at {where}")
        if value == "":
            figures[row] = None
            continue
        figures[row] = number(value, location)
        if not math.isfinite(figures[row]):
            raise CrossingError(f"{location}: {row} is {value}")
    return points


# Every expected point holds every row, and no other point is there.
def check_points(points, expected, rows, name, describe):
    for key in points:
        if key not in expected:
            raise CrossingError(f"{name}: {describe(key)} is not a point of the crossings")
    for key in expected:
        if key not in points:
            raise CrossingError(f"{name}: {describe(key)} is missing")
        for row in rows:
            if points[key].get(row) is None:
                raise CrossingError(f"{name}: {describe(key)} has no {row}")
            if row in ("common_mode", "clock_500mhz") and points[key][row] not in (0.0, 1.0):
                raise CrossingError(f"{name}: {describe(key)} has {row} {points[key][row]:g}, neither 0 nor 1")


# RUN LOGS
# Folders named as signoff names its runs, a process and then name_value pairs.
def parse_folder(name, location):
    words = name.split("_")
    if len(words) < 3 or len(words) % 2 == 0:
        raise CrossingError(f"{location}: '{name}' is not a run folder's name")
    return words[0], dict(zip(words[1::2], words[2::2]))


def read_logs(folder, log, figures, fields, ignored):
    if not folder.is_dir():
        raise CrossingError(f"missing {folder}")
    points = {}
    for entry in sorted(folder.iterdir()):
        process, parameters = parse_folder(entry.name, folder)
        key = point_key(process, parameters, fields, ignored, f"{folder}/{entry.name}")
        points[key] = read_figures(entry / log, figures, required=False)
    return points


# RECORD OF THE RUNS
def read_runs(path):
    lines = read_text(path).splitlines()
    if len(lines) < 3:
        raise CrossingError(f"{path} holds {len(lines)} lines, fewer than a commit, its changes and a run")
    commit = re.fullmatch(r"commit ([0-9a-f]{7,40})", lines[0])
    changed = re.fullmatch(r"changed ([0-9]+)", lines[1])
    if not commit:
        raise CrossingError(f"{path} line 1: unparsed line '{lines[0]}'")
    if not changed:
        raise CrossingError(f"{path} line 2: unparsed line '{lines[1]}'")
    runs = []
    for index, line in enumerate(lines[2:], start=3):
        match = RUN.fullmatch(line)
        if not match:
            raise CrossingError(f"{path} line {index}: unparsed line '{line}'")
        runs.append((match.group(1), float(match.group(2)), float(match.group(3))))
    return commit.group(1), int(changed.group(1)), runs


def read_deck(path, scale):
    lines = read_text(path).splitlines()
    if not lines:
        raise CrossingError(f"{path} is empty")
    if lines[0] != ",".join(DECK_HEADER):
        raise CrossingError(f"{path}: header is '{lines[0]}', not '{','.join(DECK_HEADER)}'")
    if len(lines) != 2:
        raise CrossingError(f"{path} holds {len(lines) - 1} records, where one was expected")
    fields = lines[1].split(",")
    if len(fields) != len(DECK_HEADER):
        raise CrossingError(f"{path} line 2: unparsed line '{lines[1]}'")
    if fields[0] != scale:
        raise CrossingError(f"{path}: scale {fields[0]}, not {scale}")
    record = dict(zip(DECK_HEADER[1:], (number(text, f"{path} line 2") for text in fields[1:])))
    if record["runs"] < 1 or record["capacitors"] < 1:
        raise CrossingError(f"{path}: no run or no capacitor was compared")
    return record


# STUDY
def read_study(folder, spec_path):
    limits, units = read_spec(spec_path)
    decision_rows = {"decision_time": {"fclk": "250meg"}, "energy": {"fclk": "250meg"},
                     "common_mode": {"fclk": "250meg"}, "clock_500mhz": {"fclk": "500meg"}}
    decision_ignored = ("cload", "fclk", "vid")
    study = {"limits": limits}

    study["runs"] = read_runs(folder / "runs.txt")

    expected = [(process, temp, vdd, vicm) for process in PROCESSES for temp in TEMPERATURES
                for vdd in SUPPLIES for vicm in COMMON_MODES]
    path = folder / "decision.csv"
    points = read_values(path, decision_rows, ("temp", "vdd", "vicm"), decision_ignored, units)
    check_points(points, expected, decision_rows, path, lambda key: "{} temp={} vdd={} vicm={}".format(*key))
    study["decision"] = [(key, points[key]) for key in expected]

    study["wiring"], study["decks"] = [], {}
    for scale in WIRING_SCALES:
        path = folder / f"wiring_{scale}.csv"
        points = read_values(path, decision_rows, ("vicm",), decision_ignored, units)
        expected = [(process, vicm) for process in WIRING_PROCESSES for vicm in COMMON_MODES]
        check_points(points, expected, decision_rows, path, lambda key: "{} vicm={}".format(*key))
        study["wiring"] += [((key[0], scale, key[1]), points[key]) for key in expected]
        study["decks"][scale] = read_deck(folder / f"wiring_{scale}_deck.csv", scale)

    path = folder / "offset"
    points = read_logs(path, "run.log", ("vos_mv", "hysteresis_mv"), ("temp", "vdd", "vicm"), ("cload", "fclk"))
    expected = [(process, HOT, LOW_SUPPLY, vicm) for process in OFFSET_PROCESSES for vicm in COMMON_MODES]
    check_points(points, expected, ("vos_mv", "hysteresis_mv"), path,
                 lambda key: "{}_temp_{}_vdd_{}_vicm_{}".format(*key))
    study["offset"] = [(key, points[key]) for key in expected]

    noise_rows = {"noise": {}, "noise_stretch": {}}
    path = folder / "noise.csv"
    points = read_values(path, noise_rows, ("temp",), ("cload", "fclk", "vicm"), units)
    expected = [(process, HOT) for process in NOISE_PROCESSES]
    check_points(points, expected, noise_rows, path, lambda key: "{} temp={}".format(*key))
    logs = read_logs(folder / "noise", "command.log", ("sigma_mv", "hysteresis_mv"), ("temp",), ("cload", "fclk", "vicm"))
    check_points(logs, expected, ("sigma_mv", "hysteresis_mv"), folder / "noise",
                 lambda key: "{} temp={}".format(*key))
    for key in expected:
        if not math.isclose(points[key]["noise"], logs[key]["sigma_mv"], rel_tol=1e-5):
            raise CrossingError(f"{folder / 'noise'}: {key[0]} sigma_mv {logs[key]['sigma_mv']:g} is not "
                                f"the {points[key]['noise']:g} of {path}, so the logs are another run's")
    study["noise"] = [(key, dict(points[key], hysteresis_mv=logs[key]["hysteresis_mv"])) for key in expected]
    return study


# VERDICTS
def decision_faults(figures, limits):
    faults = []
    if figures["common_mode"] < limits["common_mode"]:
        faults.append(f"correct {figures['common_mode']:g}")
    if figures["decision_time"] > limits["decision_time"]:
        faults.append(f"delay over {limits['decision_time']:g} ns")
    return faults


def offset_faults(figures):
    # The target bounds the memory of the last decision, whichever its sign.
    return [f"hysteresis over {HYSTERESIS_MV:g} mV"] if abs(figures["hysteresis_mv"]) > HYSTERESIS_MV else []


def noise_faults(figures, limits):
    return [f"sigma over {limits['noise']:g} mV"] if figures["noise"] > limits["noise"] else []


def worst(points, rank):
    top = max(rank(figures) for key, figures in points)
    return [(key, figures) for key, figures in points if rank(figures) == top]


# REPORT
def verdict(faults):
    return "fails, " + " and ".join(faults) if faults else "pass"


def decision_point(key):
    return f"{key[0]} at {key[1]:g} C, {key[2]:g} V and vicm {key[3]:g} V"


def wiring_point(key):
    return f"{key[0]} with the wiring scaled by {key[1]} at vicm {key[2]:g} V"


def offset_point(key):
    return f"{key[0]}_temp_{key[1]:.1f}_vdd_{key[2]:g}_vicm_{key[3]:g}"


def noise_point(key):
    return f"{key[0]} at {key[1]:g} C"


def listing(title, points, faults, describe, figures_text):
    failing = [(key, figures) for key, figures in points if faults(figures)]
    lines = []
    if failing:
        lines += [f"{len(failing)} of {len(points)} {title} fail:", ""]
        lines += [f"- {describe(key)} ({figures_text(figures)})" for key, figures in failing]
    else:
        lines.append(f"The {len(points)} {title} all pass.")
    return lines, len(failing)


def worst_lines(points, rank, describe, figures_text):
    top = worst(points, rank)
    key, figures = top[0]
    lines = ["", f"The worst point is {describe(key)} ({figures_text(figures)})."]
    if len(top) > 1:
        others = "This point has" if len(top) == 2 else f"These {len(top) - 1} points have"
        lines += ["", f"{others} the same figures:", ""]
        lines += [f"- {describe(other)}" for other, _ in top[1:]]
    return lines


def delay_text(figures):
    return f"correct {figures['common_mode']:g}, {figures['decision_time']:.3f} ns"


def delay_rank(figures):
    return -figures["common_mode"], figures["decision_time"]


def section(title, points, faults, describe, figures_text, rank):
    listed, count = listing(title, points, faults, describe, figures_text)
    return [""] + listed + worst_lines(points, rank, describe, figures_text), count


def header_lines(study, source):
    commit, changed, runs = study["runs"]
    state = f"uncommitted changes in {changed} files" if changed else "no uncommitted changes"
    lines = [
        f"<!-- Generated by scripts/crossings.py from {source}, runs at commit {commit} with {state}; "
        "make crossings rewrites it. -->",
        "# double_tail at the crossings of the operating range",
        "",
        f"The runs below were made by `make crossings` at commit {commit} with {state}.",
        "",
        "| run | wall time (s) | processor time (s) |",
        "|---|---|---|",
    ]
    return lines + [f"| `{command}` | {wall:.1f} | {processor:.1f} |" for command, wall, processor in runs]


def decision_lines(study):
    limits = study["limits"]
    lines = [
        "",
        "## Decision",
        "",
        "The decision bench ran on the extracted cell at every crossing of process, temperature "
        "(-40 and 125 C), supply (1.14 and 1.26 V) and input common mode (0.5, 0.7 and 0.9 V). "
        f"A point fails when its correct figure is below the specification's common_mode limit of "
        f"{limits['common_mode']:g} or its delay_ns is over the specification's decision_time limit of "
        f"{limits['decision_time']:g} ns. The bench counts a decision past that limit as not correct. "
        "The 500 MHz column is the stretch condition, which gates nothing.",
        "",
        "| process | temp (C) | vdd (V) | vicm (V) | correct | delay_ns | energy_fj | 500 MHz correct | verdict |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    faults = lambda figures: decision_faults(figures, limits)
    for key, figures in study["decision"]:
        lines.append(f"| {key[0]} | {key[1]:g} | {key[2]:g} | {key[3]:g} | {figures['common_mode']:g} | "
                     f"{figures['decision_time']:.3f} | {figures['energy']:.1f} | {figures['clock_500mhz']:g} | "
                     f"{verdict(faults(figures))} |")
    listed, count = section("decision points", study["decision"], faults, decision_point, delay_text, delay_rank)
    return lines + listed, f"decision: {count} of {len(study['decision'])} points fail"


def wiring_lines(study):
    limits = study["limits"]
    lines = [
        "",
        "## Wiring capacitance",
        "",
        "The decision bench ran at 27 C and 1.2 V at tt and ss on copies of Magic's extracted netlist "
        f"(`signoff extract`) with every capacitor scaled by {' and by '.join(WIRING_SCALES)}. Each copy was "
        "simulated through the `extracted` key of a scratch configuration. The transistors and their "
        "diffusion areas are as extracted.",
        "",
    ]
    for scale in WIRING_SCALES:
        deck = study["decks"][scale]
        lines.append(f"- Scaled by {scale}, the double_tail subcircuit in each of the {deck['runs']:g} runs' "
                     f"cells.spice was compared with the scaled netlist and found equal, {deck['capacitors']:g} "
                     f"capacitors of {deck['scaled_ff']:.2f} fF in all against Magic's {deck['magic_ff']:.2f} fF.")
    lines += [
        "",
        "| process | scale | vicm (V) | correct | delay_ns | energy_fj | verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    faults = lambda figures: decision_faults(figures, limits)
    for key, figures in study["wiring"]:
        lines.append(f"| {key[0]} | {key[1]} | {key[2]:g} | {figures['common_mode']:g} | "
                     f"{figures['decision_time']:.3f} | {figures['energy']:.1f} | {verdict(faults(figures))} |")
    listed, count = section("wiring points", study["wiring"], faults, wiring_point, delay_text, delay_rank)
    return lines + listed, f"wiring: {count} of {len(study['wiring'])} points fail"


def offset_lines(study):
    lines = [
        "",
        "## Hysteresis at the hot low-supply crossings",
        "",
        "The offset bench ran with no mismatch (`--samples 0`) at ss, sf and fs, 125 C and 1.14 V. "
        "With no samples signoff writes no offset row to values.csv, because the row is a sigma over "
        "its samples, so these figures are read from the `hysteresis_mv` and `vos_mv` lines of each run's "
        "run.log, and the run folder's name gives the point. A point fails when the magnitude of its "
        f"hysteresis is over the cell's own target of {HYSTERESIS_MV:g} mV.",
        "",
        "| point | vos_mv | hysteresis_mv | verdict |",
        "|---|---|---|---|",
    ]
    for key, figures in study["offset"]:
        lines.append(f"| {offset_point(key)} | {figures['vos_mv']:.3f} | {figures['hysteresis_mv']:.3f} | "
                     f"{verdict(offset_faults(figures))} |")
    listed, count = section("offset points", study["offset"], offset_faults, offset_point,
                            lambda figures: f"hysteresis {figures['hysteresis_mv']:.3f} mV",
                            lambda figures: abs(figures["hysteresis_mv"]))
    return lines + listed, f"offset: {count} of {len(study['offset'])} points fail"


def noise_lines(study):
    limits = study["limits"]
    lines = [
        "",
        "## Noise at 125 C",
        "",
        "The noise bench ran at 125 C at tt and ff. A point fails when its sigma is over the specification's "
        f"noise limit of {limits['noise']:g} mV rms. The hysteresis is the one that the noise bench prints "
        "in its command.log. It is shown only, because the offset table above judges the hysteresis target.",
        "",
        "| process | temp (C) | sigma_mv | hysteresis_mv | verdict |",
        "|---|---|---|---|---|",
    ]
    faults = lambda figures: noise_faults(figures, limits)
    for key, figures in study["noise"]:
        lines.append(f"| {key[0]} | {key[1]:g} | {figures['noise']:.3f} | {figures['hysteresis_mv']:.3f} | "
                     f"{verdict(faults(figures))} |")
    listed, count = section("noise points", study["noise"], faults, noise_point,
                            lambda figures: f"sigma {figures['noise']:.3f} mV", lambda figures: figures["noise"])
    return lines + listed, f"noise: {count} of {len(study['noise'])} points fail"


def write_report(study, out, source):
    lines, summary = header_lines(study, source), []
    for part in (decision_lines, wiring_lines, offset_lines, noise_lines):
        written, line = part(study)
        lines += written
        summary.append(line)

    # Written whole or not at all
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, out)
    return summary


# WIRING COPIES
# The subcircuit's lines, and its capacitors by name with their nodes, farads and line index
def capacitors(text, path):
    body, found, inside = [], {}, False
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = True
        if inside:
            body.append(words)
        if words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Cc":
            if len(words) != 4:
                raise CrossingError(f"{path}: unparsed capacitor '{line}'")
            found[words[0]] = (words[1:3], number(words[3], f"{path}: {words[0]}"), index)
    if not found:
        raise CrossingError(f"{path}: no capacitor")
    return body, found


def scale_netlist(factor, source, out):
    if factor <= 0:
        raise CrossingError(f"scale {factor} is not above 0")
    text = read_text(source)
    _, found = capacitors(text, source)
    lines = text.splitlines()
    for name, (nodes, value, index) in found.items():
        lines[index] = " ".join([name] + nodes + [f"{value * factor:.9g}"])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


def toml_value(value, where):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float, str)):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item, where) for item in value) + "]"
    raise CrossingError(f"{where}: a value that the scratch configuration cannot repeat")


def write_config(source, netlist, bench, out):
    try:
        config = tomllib.loads(read_text(source))
    except tomllib.TOMLDecodeError as problem:
        raise CrossingError(f"{source}: {problem}")
    library = config.get("library")
    benches = [entry for entry in config.get("bench", []) if entry.get("name") == bench]
    if "include" not in config or not library:
        raise CrossingError(f"{source} has no include or no [library]")
    if "extracted" in library:
        raise CrossingError(f"{source} already names an extracted netlist")
    if len(benches) != 1:
        raise CrossingError(f"{source} holds {len(benches)} benches named {bench}")
    lines = [f"# Generated by scripts/crossings.py from {source} for make crossings.",
             f"include = {toml_value(config['include'], 'include')}", "", "[library]"]
    lines += [f"{key} = {toml_value(value, key)}" for key, value in library.items()]
    lines += [f"extracted = {toml_value(str(netlist), 'extracted')}", "", "[[bench]]"]
    lines += [f"{key} = {toml_value(value, key)}" for key, value in benches[0].items()]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


# Every run of the scratch configuration must have simulated the scaled copy.
def check_decks(runs, scaled, magic, scale, out):
    if not runs.is_dir():
        raise CrossingError(f"missing {runs}")
    folders = sorted(entry for entry in runs.iterdir() if entry.is_dir())
    if not folders:
        raise CrossingError(f"{runs} holds no run")
    body, scaled_caps = capacitors(read_text(scaled), scaled)
    _, magic_caps = capacitors(read_text(magic), magic)
    factor = number(scale, "scale")
    if set(scaled_caps) != set(magic_caps):
        raise CrossingError(f"{scaled} and {magic} name different capacitors")
    for name, (nodes, value, _) in scaled_caps.items():
        if nodes != magic_caps[name][0] or not math.isclose(value, magic_caps[name][1] * factor, rel_tol=1e-5):
            raise CrossingError(f"{scaled}: {name} is not {scale} times Magic's")
    for folder in folders:
        deck = read_text(folder / "run.sp").splitlines()
        if sum(1 for line in deck if line.split() == [".include", "cells.spice"]) != 1:
            raise CrossingError(f"{folder}/run.sp does not include cells.spice once")
        simulated, _ = capacitors(read_text(folder / "cells.spice"), folder / "cells.spice")
        if simulated != body:
            raise CrossingError(f"{folder}/cells.spice: its double_tail is not the one in {scaled}")
    scaled_ff = 1e15 * sum(value for nodes, value, _ in scaled_caps.values())
    magic_ff = 1e15 * sum(value for nodes, value, _ in magic_caps.values())
    out.write_text(",".join(DECK_HEADER) + "\n"
                   + f"{scale},{len(folders)},{len(scaled_caps)},{scaled_ff:.4f},{magic_ff:.4f}\n")


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    scale = commands.add_parser("scale", help="scale every capacitor of an extracted netlist")
    scale.add_argument("factor", type=float)
    scale.add_argument("source", type=Path)
    scale.add_argument("out", type=Path)
    config = commands.add_parser("config", help="a scratch configuration that simulates a given netlist")
    config.add_argument("source", type=Path)
    config.add_argument("netlist", type=Path)
    config.add_argument("out", type=Path)
    config.add_argument("--bench", default="decision")
    deck = commands.add_parser("deck", help="compare the runs' cells with the scaled netlist")
    deck.add_argument("runs", type=Path, help="the bench's folder under spec/ of the sim run")
    deck.add_argument("scaled", type=Path)
    deck.add_argument("magic", type=Path)
    deck.add_argument("scale")
    deck.add_argument("out", type=Path)
    report = commands.add_parser("report", help="write the study's report")
    report.add_argument("--crossings", type=Path, default=Path("build/crossings"))
    report.add_argument("--spec", type=Path, default=Path("build/spec/double_tail.json"))
    report.add_argument("--out", type=Path, default=Path("doc/crossings.md"))
    options = parser.parse_args()
    try:
        if options.command == "scale":
            scale_netlist(options.factor, options.source, options.out)
        elif options.command == "config":
            write_config(options.source, options.netlist, options.bench, options.out)
        elif options.command == "deck":
            check_decks(options.runs, options.scaled, options.magic, options.scale, options.out)
        else:
            study = read_study(options.crossings, options.spec)
            for line in write_report(study, options.out, options.crossings):
                print(line)
    except (CrossingError, RunLogError, OSError) as problem:
        print(f"crossings: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
