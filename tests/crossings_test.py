#!/usr/bin/env python3
import contextlib
import importlib.util
import io
import json
import os
import re
import shutil
import sys
import tomllib
from pathlib import Path

root = Path(__file__).resolve().parent.parent
script = root / "scripts" / "crossings.py"
cases = root / "tests" / "cases" / "crossings"
work = root / "build" / "tests" / "crossings"

# The good set's run logs are kept as .txt, because the tree ignores *.log.
LOGS = {"offset": "run.log", "noise": "command.log"}

# The script runs in this process, which keeps some eighty runs to a few seconds. No bytecode is
# written, so that the test leaves no cache in scripts/.
sys.dont_write_bytecode = True
sys.path.insert(0, str(script.parent))
sys.path.insert(0, str(root / "tests"))
import case_outcome  # noqa: E402
loader = importlib.util.spec_from_file_location("crossings", script)
crossings = importlib.util.module_from_spec(loader)
loader.loader.exec_module(crossings)


class Result:
    def __init__(self, returncode, stdout, stderr):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def run(arguments, folder):
    output, errors = io.StringIO(), io.StringIO()
    here = os.getcwd()
    sys.argv = [str(script)] + arguments
    os.chdir(folder)
    try:
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            try:
                status = crossings.main()
            except SystemExit as leaving:
                status = leaving.code
            except Exception as crash:
                print(f"crash: {crash!r}", file=sys.stderr)
                status = 1
    finally:
        os.chdir(here)
    return Result(status, output.getvalue(), errors.getvalue())


# SPECIFICATION
# Made from the limits file as make spec makes it, so that no case holds a second copy of a limit.
def write_spec(path):
    limits = tomllib.loads((root / "signoff" / "double_tail.limits.toml").read_text())
    path.write_text(json.dumps(limits, indent=1))
    return {row["name"]: row.get("max", row.get("min")) for row in limits["spec"]}


def substitute(text, limits):
    def value(match):
        limit = limits[match.group(1)]
        return f"{limit + float(match.group(2) or 0):.6g}"
    return re.sub(r"\{(\w+)([-+][0-9.]+)?\}", value, text)


# CASES
# A case is the good set changed by its lines, each an operation on a file of the set.
def read_case(path):
    header, steps = [], []
    for line in path.read_text().splitlines():
        if line.startswith("*"):
            header.append(line[1:].strip())
        elif line.strip():
            steps.append(line)
    return header, steps


def setting(header, key):
    return [line[len(key) + 1:] for line in header if line.startswith(key + " ")]


def lay_out_good(folder):
    shutil.copytree(cases / "good", folder)
    for kind, log in LOGS.items():
        for text in sorted((folder / kind).glob("*.txt")):
            run = folder / kind / text.stem
            run.mkdir()
            text.rename(run / log)


def matching(lines, prefix, step):
    found = [index for index, line in enumerate(lines) if line.startswith(prefix)]
    if not found:
        raise ValueError(f"no line starts with '{prefix}' in '{step}'")
    return found


def apply(folder, step, limits):
    verb, _, rest = step.partition(" ")
    target, _, argument = rest.partition(" ")
    path = folder / target
    if verb == "remove":
        shutil.rmtree(path) if path.is_dir() else path.unlink()
        return
    if verb == "rename":
        path.rename(folder / argument)
        return
    if verb == "truncate":
        path.write_text("")
        return
    if verb == "unlimit":
        spec = json.loads(path.read_text())
        row = [entry for entry in spec["spec"] if entry["name"] == argument][0]
        del row["max"]
        path.write_text(json.dumps(spec, indent=1))
        return
    lines = path.read_text().splitlines()
    if verb == "header":
        lines = lines[:1]
    elif verb == "edit":
        prefix, _, text = argument.partition(" => ")
        found = matching(lines, prefix, step)
        if len(found) != 1:
            raise ValueError(f"{len(found)} lines start with '{prefix}'")
        lines[found[0]] = substitute(text, limits)
    elif verb == "drop":
        dropped = set(matching(lines, argument, step))
        lines = [line for index, line in enumerate(lines) if index not in dropped]
    elif verb == "append":
        lines.append(substitute(argument, limits))
    else:
        raise ValueError(f"unknown operation '{verb}'")
    path.write_text("\n".join(lines) + "\n")


# A refused case names in its "says" line the script's whole message. The script runs in the
# case's folder, so that the paths in its messages do not depend on where the tree lies.
def check(path):
    header, steps = read_case(path)
    folder = work / path.stem
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    limits = write_spec(folder / "spec.json")
    lay_out_good(folder / "crossings")
    try:
        for step in steps:
            apply(folder / "crossings", step, limits)
    except (ValueError, OSError) as problem:
        return f"case does not apply: {problem}"
    result = run(["report", "--crossings", "crossings", "--spec", "spec.json", "--out", "crossings.md"], folder)
    expected = setting(header, "expect")
    says = setting(header, "says")
    report = folder / "crossings.md"
    if expected != ["pass"] and expected != ["fail"]:
        return "no single expect line"
    if expected == ["fail"]:
        return case_outcome.refused(result, says, "set",
                                    report.exists() or (folder / "crossings.md.partial").exists())
    why = case_outcome.ran(result, says, "script")
    if why:
        return why
    printed = result.stdout.splitlines()
    for line in setting(header, "prints"):
        if line not in printed:
            return f"did not print '{line}' (printed: {' / '.join(printed)})"
    written = report.read_text().splitlines()
    for line in setting(header, "reports"):
        line = substitute(line, limits)
        if not any(text.startswith(line) for text in written):
            return f"no report line starts with '{line}'"
    if not written[0].startswith("<!-- Generated by scripts/crossings.py"):
        return "the report does not open by saying what generated it"
    return ""


# WIRING COPIES
# The scaler, the scratch configuration and the deck check, on a three-capacitor netlist.
def wiring_checks():
    folder = work / "wiring"
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(cases / "wiring", folder)
    checks = {}

    def expect(name, result, status, message=""):
        checks[name] = ""
        if result.returncode != status or (message and result.stderr.strip() != message):
            checks[name] = f"exit {result.returncode}, '{result.stderr.strip()}'"
        return not checks[name]

    def written(name):
        return (folder / name).read_text() if (folder / name).is_file() else ""

    if expect("scale", run(["scale", "0.81", "magic.spice", "scaled.spice"], folder), 0):
        scaled = written("scaled.spice").split()
        if "1.62e-15" not in scaled or "8.1e-17" not in scaled or "w=2" not in scaled:
            checks["scale"] = f"capacitors not scaled by 0.81 or a device changed: {' '.join(scaled)}"
    expect("scale_garbled", run(["scale", "0.81", "garbled.spice", "out.spice"], folder), 1,
           "crossings: garbled.spice: c1: not a number: 'two'")
    expect("scale_no_capacitor", run(["scale", "0.81", "bare.spice", "out.spice"], folder), 1,
           "crossings: bare.spice: no capacitor")

    if expect("config", run(["config", "source.toml", "scaled.spice", "scratch.toml"], folder), 0):
        scratch = tomllib.loads(written("scratch.toml"))
        if (scratch.get("library", {}).get("extracted") != "scaled.spice" or scratch.get("include") != "limits.toml"
                or [bench["name"] for bench in scratch.get("bench", [])] != ["decision"] or "fault" in scratch
                or scratch["bench"][0].get("may_fail") != ["cross0", "drop0"]):
            checks["config"] = f"scratch configuration is {scratch}"
    expect("config_two_extracted", run(["config", "extracted.toml", "scaled.spice", "out.toml"], folder), 1,
           "crossings: extracted.toml already names an extracted netlist")

    # The scaled netlist of the runs below is the one that the scale step wrote.
    for name in ("runs_scaled", "runs_magic", "runs_no_include"):
        (folder / name / "tt_vicm_0.7").mkdir(parents=True)
        (folder / name / "tt_vicm_0.7" / "run.sp").write_text(
            "Hacora comparator decision testbench\n" + ("" if name == "runs_no_include" else ".include cells.spice\n"))
        (folder / name / "tt_vicm_0.7" / "cells.spice").write_text(
            written("magic.spice" if name == "runs_magic" else "scaled.spice"))
    if expect("deck", run(["deck", "runs_scaled", "scaled.spice", "magic.spice", "0.81", "deck.csv"], folder), 0):
        if written("deck.csv") != "scale,runs,capacitors,scaled_ff,magic_ff\n0.81,1,3,2.4300,3.0000\n":
            checks["deck"] = f"wrote {written('deck.csv')!r}"
    expect("deck_unscaled_run", run(["deck", "runs_magic", "scaled.spice", "magic.spice", "0.81", "out.csv"], folder), 1,
           "crossings: runs_magic/tt_vicm_0.7/cells.spice: its double_tail is not the one in scaled.spice")
    expect("deck_other_scale", run(["deck", "runs_scaled", "scaled.spice", "magic.spice", "1.19", "out.csv"], folder), 1,
           "crossings: scaled.spice: c1 is not 1.19 times Magic's")
    expect("deck_no_include", run(["deck", "runs_no_include", "scaled.spice", "magic.spice", "0.81", "out.csv"], folder),
           1, "crossings: runs_no_include/tt_vicm_0.7/run.sp does not include cells.spice once")
    expect("deck_no_runs", run(["deck", "runs_none", "scaled.spice", "magic.spice", "0.81", "out.csv"], folder), 1,
           "crossings: missing runs_none")
    (folder / "runs_empty").mkdir()
    expect("deck_empty_runs", run(["deck", "runs_empty", "scaled.spice", "magic.spice", "0.81", "out.csv"], folder), 1,
           "crossings: runs_empty holds no run")
    return checks


results = {path.stem: check(path) for path in sorted(cases.glob("*.txt"))}
results.update(wiring_checks())
for name, why in results.items():
    print(f"FAIL {name}: {why}" if why else f"pass {name}")
failures = sum(1 for why in results.values() if why)
print(f"{len(results) - failures} passed, {failures} failed")
sys.exit(1 if failures else 0)
