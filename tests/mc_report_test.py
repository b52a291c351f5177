#!/usr/bin/env python3
import shutil
import subprocess
import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sys.dont_write_bytecode = True
sys.path.insert(0, str(root / "tests"))
import case_outcome  # noqa: E402

reader = root / "scripts" / "mc_report.py"
cases = root / "tests" / "cases" / "mc"
work = root / "build" / "tests" / "mc"
where = "tt_cload_10f_fclk_250meg_vicm_0.7"

# WORKED FIGURES
# outside_3sigma.txt has 14 samples at 3.5 mV, 14 at 1.5 mV, one at 7.4 mV and one at -2.4 mV.
# The mean is 2.5 mV and the squared deviations sum to 28*1 + 2*4.9^2 = 76.02 mV^2, so
# sigma = sqrt(76.02/29) = 1.619067 mV. The chi-square table gives 16.047 and 45.722 at 2.5% and
# 97.5% with 29 degrees of freedom, so the 95% interval is 1.619067*sqrt(29/45.722) = 1.28944
# to 1.619067*sqrt(29/16.047) = 2.17654 mV. The two odd samples lie 4.9/1.619067 = 3.03 sigma out.
WORKED = {"sigma_mv": 1.619067, "sigma_low_mv": 1.28944, "sigma_high_mv": 2.17654}


def read_case(path):
    header, rows = [], {}
    for line in path.read_text().splitlines():
        if line.startswith("*"):
            header.append(line[1:].strip())
        elif line.strip():
            words = line.split()
            rows.setdefault(int(words[0]) if words[0] != "drop" else int(words[1]), []).append(words)
    return header, rows


def setting(header, key):
    return [line[len(key) + 1:] for line in header if line.startswith(key + " ")]


# RUN FOLDERS
# One run.log a sample, in the lines that benches/offset.sp prints, changed as each case says.
def build(name):
    header, rows = read_case(cases / f"{name}.txt")
    base = setting(header, "from")
    samples = {}
    if base:
        base_header, base_rows = read_case(cases / base[0])
        samples = {number: list(lines) for number, lines in base_rows.items()}
        header = base_header + header
    for number, lines in rows.items():
        samples[number] = samples.get(number, []) + lines
    folder = work / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    runs = folder / "runs"
    condition = (setting(header, "where") or [where])[-1]
    if condition == "none":
        return header, runs, folder
    runs.mkdir()
    for number, lines in sorted(samples.items()):
        if any(words[0] == "drop" for words in lines):
            continue
        run = runs / f"{condition}_sample_{number}"
        run.mkdir()
        if any(words[1:] == ["nolog"] for words in lines):
            continue
        figures = [words for words in lines if len(words) == 4][-1]
        text = ["No. of Data Rows : 861", "offset: switching points ..."]
        if any(words[1:] == ["error"] for words in lines):
            text.append("Error: measure  testeda  find(AT) : out of interval")
        for name_, value in zip(("vos_mv", "hysteresis_mv", "bracket_uv"), figures[1:]):
            if value != "-":
                text.append(f"{name_} = {value}")
                if name_ == "vos_mv" and any(words[1:] == ["twice"] for words in lines):
                    text.append(f"{name_} = {value}")
        (run / "run.log").write_text("\n".join(text) + "\n")
    return header, runs, folder


# A refused case names in its "says" line the reader's whole message. The reader runs in the
# case's folder, so that the paths in its messages do not depend on where the tree lies.
def check(name):
    header, runs, folder = build(name)
    asked = int((setting(header, "asked") or ["0"])[0])
    result = subprocess.run([sys.executable, str(reader), "--runs", runs.name, "--samples", str(asked),
                             "--command", "make mc", "--out", str(Path("report") / "double_tail")],
                            capture_output=True, text=True, cwd=folder)
    expected = setting(header, "expect")
    says = setting(header, "says")
    if expected[-1] == "fail":
        return case_outcome.refused(result, says, "run", (folder / "report" / "double_tail.md").exists())
    why = case_outcome.ran(result, says, "reader")
    if why:
        return why
    printed = dict(line.split(" = ", 1) for line in result.stdout.splitlines())
    for line in expected:
        key, want = line.split("=", 1)
        got = printed.get(key)
        if got is None:
            return f"{key} not printed"
        if key == "outside" or key == "samples":
            if got != want:
                return f"{key} = {got}, expected {want}"
        elif abs(float(got) - float(want)) > 1e-6:
            return f"{key} = {got}, expected {want}"
    if name == "outside_3sigma":
        for key, want in WORKED.items():
            if abs(float(printed[key]) - want) > 1e-4 * want:
                return f"{key} = {printed[key]}, worked out as {want}"
        report = (folder / "report" / "double_tail.md").read_text()
        if "| 5 | 7.4000 | +3.03 |" not in report or "| 23 | -2.4000 | -3.03 |" not in report:
            return "the report does not list samples 5 and 23 outside 3 sigma"
    return ""


failures = 0
for path in sorted(cases.glob("*.txt")):
    why = check(path.stem)
    if why:
        print(f"FAIL {path.stem}: {why}")
        failures += 1
    else:
        print(f"pass {path.stem}")
sys.exit(1 if failures else 0)
