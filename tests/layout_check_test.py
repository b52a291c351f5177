#!/usr/bin/env python3
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

root = Path(__file__).resolve().parent.parent
script = root / "scripts" / "check_layout.py"
cases = root / "tests" / "cases" / "layout"
work = root / "build" / "test" / "layout_check"
gds = root / "build" / "gds" / "double_tail.gds"
design = root / "designs" / "double_tail.tcl"
CELL = "double_tail"

PASS, FAIL, ERROR = 0, 1, 2


def run(*arguments):
    result = subprocess.run([sys.executable, str(script), *map(str, arguments)], capture_output=True, text=True,
                            cwd=root)
    return result.returncode, result.stdout + result.stderr


def judge(code, output, want, patterns):
    if code not in (want if isinstance(want, tuple) else (want,)):
        return f"exit {code}, expected {want}: {output.strip()[-300:]}"
    for pattern in patterns:
        if not re.search(pattern, output, re.MULTILINE):
            return f"no match for '{pattern}' in: {output.strip()[-300:]}"
    return ""


# GDS COPIES
def copy(name, edit):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    edit(layout, top)
    path = work / f"{name}.gds"
    layout.write(str(path))
    return path


def instances(top, name):
    return [instance for instance in top.each_inst() if instance.cell.name == name]


def delete_ring_segment(layout, top):
    segments = instances(top, "guard_ring_segment_p")
    bottom = min(instance.bbox().bottom for instance in segments)
    side = sorted((instance for instance in segments if instance.bbox().bottom == bottom),
                  key=lambda instance: instance.bbox().left)
    side[len(side) // 2].delete()


def delete_every_ring_segment(layout, top):
    for instance in instances(top, "guard_ring_segment_p"):
        instance.delete()


def delete_left_dummy_n(layout, top):
    lowest = min(instances(top, "dummy_n"), key=lambda instance: (instance.bbox().bottom, instance.bbox().left))
    lowest.delete()


def delete_right_dummy_p(layout, top):
    highest = max(instances(top, "dummy_p"), key=lambda instance: (instance.bbox().top, instance.bbox().right))
    highest.delete()


# A further dummy one pitch out and a plain finger in the old dummy's place:
# the strip still ends in a dummy, but a finger whose gate is on no rail
# stands between it and the pair.
def finger_beside_input(layout, top):
    lowest = min(instances(top, "dummy_n"), key=lambda instance: (instance.bbox().bottom, instance.bbox().left))
    trans = lowest.trans
    pitch = round(0.63 / layout.dbu)
    moved = trans.disp - db.Vector(pitch, 0)
    top.insert(db.CellInstArray(lowest.cell_index, db.Trans(trans.rot, trans.is_mirror(), moved)))
    lowest.cell_index = layout.cell("nfet_finger_2um").cell_index()
    # the moved dummy's rail contact down to the row's vss rail, as the tiler draws it
    metal1 = layout.layer(68, 20)
    top.shapes(metal1).insert(db.Box(moved.x - round(0.13 / layout.dbu), moved.y - round(0.69 / layout.dbu),
                                     moved.x + round(0.13 / layout.dbu), moved.y + round(0.2 / layout.dbu)))


def add_device_outside(layout, top):
    dummy = layout.cell("dummy_n")
    shift = db.Vector(0, top.bbox().bottom - 5000 - dummy.bbox().top)
    top.insert(db.CellInstArray(dummy.cell_index(), db.Trans(shift)))


def delete_label(text):
    def edit(layout, top):
        for index in layout.layer_indexes():
            for shape in list(top.shapes(index).each(db.Shapes.STexts)):
                if shape.text.string == text:
                    top.shapes(index).erase(shape)
    return edit


def keep_only(names):
    def edit(layout, top):
        for instance in list(top.each_inst()):
            if instance.cell.name not in names:
                instance.delete()
    return edit


RINGS = ("guard_ring_segment_p", "guard_ring_segment_n")
GDS_CASES = [
    ("gds_clean", None, PASS, [r"^ring: closed, [1-9][0-9]* devices inside$",
                               r"^dummies: [1-9][0-9]* input rows, each with both end dummies$"]),
    ("gds_ring_segment", delete_ring_segment, FAIL, [r"^ring: FAIL, open, no substrate tap loop",
                                                     r"tap missing at", r"^dummies: [1-9][0-9]* input rows"]),
    ("gds_ring_all", delete_every_ring_segment, (FAIL, ERROR), [r"^ring: FAIL, no substrate tap outside the n-well"]),
    ("gds_device_outside", add_device_outside, FAIL, [r"^ring: FAIL, closed, but 1 of [0-9]+ devices",
                                                      r"device outside the ring at"]),
    ("gds_dummy_n_left", delete_left_dummy_n, FAIL, [r"^ring: closed",
                                                     r"^dummies: FAIL, 1 of [0-9]+ input rows lacks an end dummy",
                                                     r"\(rail vss\): no dummy at the left end, .* is on in[pn]$"]),
    ("gds_finger_beside_input", finger_beside_input, FAIL, [r"^ring: closed",
                                                           r"^dummies: FAIL, 1 of [0-9]+ input rows",
                                                           r"no dummy at the left end"]),
    ("gds_dummy_p_right", delete_right_dummy_p, FAIL, [r"^dummies: FAIL, 1 of [0-9]+ input rows",
                                                       r"\(rail vdd\): no dummy at the right end, .* is on in[pn]$"]),
    ("gds_no_inp_label", delete_label("inp"), ERROR, [r"error: no label inp in the top cell"]),
    ("gds_no_vss_label", delete_label("vss"), ERROR, [r"error: no label vss in the top cell"]),
    ("gds_no_device", keep_only(RINGS), ERROR, [r"error: no device"]),
    ("gds_no_input_device", keep_only(RINGS + ("dummy_n", "dummy_p")), ERROR,
     [r"error: no device has its gate on inp or inn"]),
]


def gds_cases():
    results = []
    if not gds.is_file():
        return [("gds_clean", f"no {gds}; run make layout first")]
    for name, edit, want, patterns in GDS_CASES:
        path = gds if edit is None else copy(name, edit)
        results.append((name, judge(*run("gds", path, "--cell", CELL), want, patterns)))

    absent = work / "absent.gds"
    absent.unlink(missing_ok=True)
    results.append(("gds_missing", judge(*run("gds", absent, "--cell", CELL), ERROR, [r"error: no GDS file at"])))
    garbled = work / "garbled.gds"
    garbled.write_text("this is a text file, not a GDSII stream\n")
    results.append(("gds_garbled", judge(*run("gds", garbled, "--cell", CELL), ERROR,
                                         [r"error: .* is not a GDSII stream"])))
    results.append(("gds_no_cell", judge(*run("gds", gds, "--cell", "nosuchcell"), ERROR,
                                         [r"error: .* has no cell nosuchcell"])))
    return results


# SYMMETRY CASES
# Hand figures of balanced.spice at the tt card (cj 1.2094836e-3 F/m2, cjsw 3.230311424e-11 F/m,
# cjswg 1.795291232e-10 F/m for the nfet). The drain of X0 on fn (w 2, ad 0.28, pd 2.28) gives
# 0.338655 + 0.009045 (0.28 um away from the gate) + 0.359058 (gate edge) = 0.706759 fF, and its
# wiring is 8.2 + 0.45 + 0.63 = 9.28 fF, so fn totals 9.986759 fF. The pfet drain of X2 on qn gives
# 0.214300 + 0.025649 + 0.478310 = 0.718259 fF on 7.63 fF of wiring. outp holds two nfet drains of
# w 1 (ad 0.14, pd 1.28), 2 x 0.357902 = 0.715803 fF, on 7.11 fF of wiring.
HAND = [r"fn 9\.9868 fF \(wiring 9\.2800, junction 0\.7068\)",
        r"qn 8\.3483 fF \(wiring 7\.6300, junction 0\.7183\)",
        r"outp 7\.8258 fF \(wiring 7\.1100, junction 0\.7158\)"]
SYMMETRY_CASES = [
    ("balanced", PASS, HAND + [r"^largest total difference: 0\.0000 fF", r"^symmetry: pass$"]),
    ("total_fn_heavier", FAIL, [r"fn 10\.0073 fF .* difference 0\.0205 fF FAIL",
                                r"^largest total difference: 0\.0205 fF \(fp/fn\)"]),
    ("total_fp_heavier", FAIL, [r"fp 10\.0073 fF .* difference 0\.0205 fF FAIL",
                                r"^largest total difference: 0\.0205 fF \(fp/fn\)"]),
    ("total_under", PASS, [r"difference 0\.0195 fF pass", r"^symmetry: pass$"]),
    ("coupling_fn_heavier", FAIL, [r"^coupling fn-outp 0\.4605 fF, fp-outn 0\.4500 fF, difference 0\.0105 fF FAIL",
                                   r"^largest coupling difference: 0\.0105 fF \(fn-outp/fp-outn\)"]),
    ("coupling_fp_heavier", FAIL, [r"^coupling fn-outp 0\.4500 fF, fp-outn 0\.4605 fF, difference 0\.0105 fF FAIL",
                                   r"^largest coupling difference: 0\.0105 fF \(fn-outp/fp-outn\)"]),
    ("coupling_under", PASS, [r"difference 0\.0095 fF pass", r"^symmetry: pass$"]),
    ("coupling_largest_last", FAIL, [r"^largest coupling difference: 0\.0120 fF \(fn-outn/fp-outp\)"]),
    ("largest_first", FAIL, [r"^largest total difference: 0\.0300 fF \(inp/inn\)"]),
    ("largest_last", FAIL, [r"^largest total difference: 0\.0300 fF \(outn/outp\)"]),
    ("junction_compensated", PASS, [r"fp 10\.1077 fF \(wiring 9\.4009, junction 0\.7068\)",
                                    r"fn 10\.1077 fF \(wiring 9\.2800, junction 0\.8277\)", r"^symmetry: pass$"]),
    ("junction_uncompensated", FAIL, [r"difference 0\.1209 fF FAIL"]),
    ("missing_net", ERROR, [r"error: .*: no net qn of the mirror map"]),
    ("garbled_cap", ERROR, [r"error: .*: capacitance does not parse: 8\.2e-l5"]),
    ("unparsed_line", ERROR, [r"error: .*: line not understood: R0 fn fp 10"]),
    ("unknown_model", ERROR, [r"error: .*: unknown device model nokit_nfet"]),
    ("empty", ERROR, [r"error: .*: no device and no capacitor"]),
]


def symmetry_cases():
    results = []
    for name, want, patterns in SYMMETRY_CASES:
        output = run("symmetry", cases / f"{name}.spice", "--design", design)
        results.append((f"symmetry_{name}", judge(*output, want, patterns)))
    results.append(("symmetry_missing", judge(*run("symmetry", cases / "absent.spice", "--design", design), ERROR,
                                              [r"error: no netlist at"])))
    results.append(("symmetry_no_mirror", judge(*run("symmetry", cases / "balanced.spice", "--design",
                                                     cases / "no_mirror.tcl"), ERROR,
                                                [r"error: .*: expected one 'set mirror \{\.\.\.\}' line, found 0"])))
    return results


shutil.rmtree(work, ignore_errors=True)
work.mkdir(parents=True)
failures = 0
for name, why in gds_cases() + symmetry_cases():
    if why:
        print(f"FAIL {name}: {why}")
        failures += 1
    else:
        print(f"pass {name}")
sys.exit(1 if failures else 0)
