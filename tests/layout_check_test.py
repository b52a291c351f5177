#!/usr/bin/env python3
import os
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


def run(*arguments, env=None):
    result = subprocess.run([sys.executable, str(script), *map(str, arguments)], capture_output=True, text=True,
                            cwd=root, env=env)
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


# The via 3 cuts that join the inp and inn spines to the gate tracks over the
# n-well, so that the pfet input rows keep their fingers but lose their inputs.
def cut_pfet_inputs(layout, top):
    labels = [shape.text for index in layout.layer_indexes() for shape in top.shapes(index).each(db.Shapes.STexts)
              if shape.text.string in ("inp", "inn")]
    metal4 = db.Region(top.shapes(layout.layer(71, 20)))
    spines = db.Region()
    for text in labels:
        spines += metal4.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))
    nwell = db.Region(top.begin_shapes_rec(layout.layer(64, 20))).merged()
    vias = top.shapes(layout.layer(70, 44))
    cuts = [shape for shape in vias.each()
            if db.Region(shape.bbox()).inside(nwell).count() and db.Region(shape.bbox()).interacting(spines).count()]
    if len(labels) != 2 or spines.count() != 2 or not cuts:
        raise RuntimeError(f"cut_pfet_inputs found {len(labels)} labels, {spines.count()} spines, {len(cuts)} cuts")
    for shape in cuts:
        vias.erase(shape)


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
DESIGN_ROWS = r"4 in the GDS \(2 on vss, 2 on vdd\)"
GDS_CASES = [
    ("gds_clean", None, PASS, [r"^ring: closed, [1-9][0-9]* devices inside$",
                               rf"^input rows: {DESIGN_ROWS}, as in \S*designs/double_tail\.tcl$",
                               r"^dummies: [1-9][0-9]* input rows, each with both end dummies$"]),
    ("gds_pfet_inputs_cut", cut_pfet_inputs, FAIL,
     [r"^ring: closed", r"^input rows: FAIL, 2 in the GDS \(2 on vss, 0 on vdd\), 4 in \S*designs/double_tail\.tcl "
                        r"\(nfet_input_1 nfet_input_2 on vss, pfet_input_1 pfet_input_2 on vdd\)$",
      r"^dummies: 2 input rows, each with both end dummies$"]),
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


# Design files against the clean GDS: input rows of the design in both
# directions of a wrong count, and designs that cannot be read.
DESIGN_CASES = [
    ("gds_design_fewer_rows", "rows_nfet_inputs.tcl", FAIL,
     [rf"^input rows: FAIL, {DESIGN_ROWS}, 2 in \S*rows_nfet_inputs\.tcl \(nfet_input_1 nfet_input_2 on vss, "
      r"none on vdd\)$", r"^dummies: 4 input rows, each with both end dummies$"]),
    ("gds_design_rows_on_one_rail", "rows_all_nfet_inputs.tcl", FAIL,
     [rf"^input rows: FAIL, {DESIGN_ROWS}, 4 in \S*rows_all_nfet_inputs\.tcl "
      r"\(nfet_input_1 nfet_input_2 nfet_input_3 nfet_input_4 on vss, none on vdd\)$"]),
    ("gds_design_no_input_row", "rows_no_input.tcl", ERROR,
     [r"error: \S*rows_no_input\.tcl: no row has a finger with its gate on inp or inn$"]),
    ("gds_design_garbled", "rows_garbled.tcl", ERROR,
     [r"error: cannot read the design \S*rows_garbled\.tcl: hacora: .*missing close-brace"]),
    ("gds_design_no_rows", "no_mirror.tcl", ERROR,
     [r"error: cannot read the design \S*no_mirror\.tcl: hacora: .* sets no 'rows'"]),
    ("gds_design_missing", "absent.tcl", ERROR, [r"error: no design file at \S*absent\.tcl$"]),
]


def gds_cases():
    results = []
    if not gds.is_file():
        return [("gds_clean", f"no {gds}; run make layout first")]
    for name, edit, want, patterns in GDS_CASES:
        path = gds if edit is None else copy(name, edit)
        results.append((name, judge(*run("gds", path, "--cell", CELL, "--design", design), want, patterns)))

    for name, case, want, patterns in DESIGN_CASES:
        results.append((name, judge(*run("gds", gds, "--cell", CELL, "--design", cases / case), want, patterns)))
    no_tools = work / "no_tools"
    no_tools.mkdir()
    results.append(("gds_no_tclsh", judge(*run("gds", gds, "--cell", CELL, "--design", design,
                                               env=dict(os.environ, PATH=str(no_tools))), ERROR,
                                          [r"error: no tclsh to read the design file"])))
    results.append(("gds_no_design_argument", judge(*run("gds", gds, "--cell", CELL), ERROR,
                                                    [r"required: --design"])))

    absent = work / "absent.gds"
    absent.unlink(missing_ok=True)
    results.append(("gds_missing", judge(*run("gds", absent, "--cell", CELL, "--design", design), ERROR,
                                         [r"error: no GDS file at"])))
    garbled = work / "garbled.gds"
    garbled.write_text("this is a text file, not a GDSII stream\n")
    results.append(("gds_garbled", judge(*run("gds", garbled, "--cell", CELL, "--design", design), ERROR,
                                         [r"error: .* is not a GDSII stream"])))
    results.append(("gds_no_cell", judge(*run("gds", gds, "--cell", "nosuchcell", "--design", design), ERROR,
                                         [r"error: .* has no cell nosuchcell"])))
    return results


# SYMMETRY CASES
# Figures of balanced.spice worked out from the tt card (cj 1.2094836e-3 F/m2, cjsw 3.230311424e-11 F/m,
# cjswg 1.795291232e-10 F/m for the nfet). The drain of X0 on fn (w 2, ad 0.28, pd 2.28) gives
# 0.338655 + 0.009045 (0.28 um away from the gate) + 0.359058 (gate edge) = 0.706759 fF, and its
# wiring is 8.2 + 0.45 + 0.63 = 9.28 fF, so fn totals 9.986759 fF. The pfet drain of X2 on qn gives
# 0.214300 + 0.025649 + 0.478310 = 0.718259 fF on 7.63 fF of wiring. outp holds two nfet drains of
# w 1 (ad 0.14, pd 1.28), 2 x 0.357902 = 0.715803 fF, on 7.11 fF of wiring.
FIGURES = [r"fn 9\.9868 fF \(wiring 9\.2800, junction 0\.7068\)",
        r"qn 8\.3483 fF \(wiring 7\.6300, junction 0\.7183\)",
        r"outp 7\.8258 fF \(wiring 7\.1100, junction 0\.7158\)"]
SYMMETRY_CASES = [
    ("balanced", PASS, FIGURES + [r"^largest total difference: 0\.0000 fF", r"^symmetry: pass$"]),
    ("total_fn_heavier", FAIL, [r"^total fp/fn: .*fn 10\.0073 fF .* difference 0\.0205 fF FAIL$",
                                r"^largest total difference: 0\.0205 fF \(fp/fn\)"]),
    ("total_fp_heavier", FAIL, [r"^total fp/fn: fp 10\.0073 fF .* difference 0\.0205 fF FAIL$",
                                r"^largest total difference: 0\.0205 fF \(fp/fn\)"]),
    ("total_under", PASS, [r"difference 0\.0195 fF pass", r"^symmetry: pass$"]),
    ("coupling_fn_heavier", FAIL, [r"^coupling fn-outp/fp-outn: fn-outp 0\.4605 fF, fp-outn 0\.4500 fF, difference 0\.0105 fF FAIL$",
                                   r"^largest coupling difference: 0\.0105 fF \(fn-outp/fp-outn\)"]),
    ("coupling_fp_heavier", FAIL, [r"^coupling fn-outp/fp-outn: fn-outp 0\.4500 fF, fp-outn 0\.4605 fF, difference 0\.0105 fF FAIL$",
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


# Judged items: a failing item left out passes, the same item alone fails,
# with the heavier net on either side, and a left-out item hides no other.
ITEMS = ["total inp/inn", "total fp/fn", "total qp/qn", "total outn/outp", "coupling fn-outp/fp-outn",
         "coupling fn-outn/fp-outp", "coupling qn-outp/qp-outn", "coupling qn-outn/qp-outp"]
SELECTION_CASES = [
    ("without_total_fn_heavier", "total_fn_heavier", ["--without", "total fp/fn"], PASS,
     [r"^total fp/fn: .*fn 10\.0073 fF .* difference 0\.0205 fF not judged$",
      r"^symmetry: pass, 7 of 8 items judged \(not judged: total fp/fn\)$"]),
    ("without_total_fp_heavier", "total_fp_heavier", ["--without", "total fp/fn"], PASS,
     [r"^total fp/fn: fp 10\.0073 fF .* difference 0\.0205 fF not judged$",
      r"^symmetry: pass, 7 of 8 items judged"]),
    ("only_total_fn_heavier", "total_fn_heavier", ["--only", "total fp/fn"], FAIL,
     [r"^total fp/fn: .*fn 10\.0073 fF .* difference 0\.0205 fF FAIL$",
      r"^largest total difference: 0\.0205 fF \(fp/fn\), bound 0\.02 fF$",
      r"^largest coupling difference: none judged, bound 0\.01 fF$",
      r"^symmetry: FAIL, 1 of 8 items judged \(not judged: total inp/inn, total qp/qn, "]),
    ("only_total_fp_heavier", "total_fp_heavier", ["--only", "total fp/fn"], FAIL,
     [r"^total fp/fn: fp 10\.0073 fF .* difference 0\.0205 fF FAIL$", r"^symmetry: FAIL, 1 of 8 items judged"]),
    ("only_other_total", "total_fn_heavier", ["--only", "total outn/outp"], PASS,
     [r"^total fp/fn: .* difference 0\.0205 fF not judged$", r"^symmetry: pass, 1 of 8 items judged"]),
    ("without_coupling_fn_heavier", "coupling_fn_heavier", ["--without", "coupling fn-outp/fp-outn"], PASS,
     [r"^coupling fn-outp/fp-outn: fn-outp 0\.4605 fF, fp-outn 0\.4500 fF, difference 0\.0105 fF not judged$",
      r"^symmetry: pass, 7 of 8 items judged \(not judged: coupling fn-outp/fp-outn\)$"]),
    ("without_coupling_fp_heavier", "coupling_fp_heavier", ["--without", "coupling fn-outp/fp-outn"], PASS,
     [r"^coupling fn-outp/fp-outn: fn-outp 0\.4500 fF, fp-outn 0\.4605 fF, difference 0\.0105 fF not judged$",
      r"^symmetry: pass, 7 of 8 items judged"]),
    ("only_coupling_fn_heavier", "coupling_fn_heavier", ["--only", "coupling fn-outp/fp-outn"], FAIL,
     [r"^coupling fn-outp/fp-outn: fn-outp 0\.4605 fF, fp-outn 0\.4500 fF, difference 0\.0105 fF FAIL$",
      r"^largest total difference: none judged, bound 0\.02 fF$",
      r"^largest coupling difference: 0\.0105 fF \(fn-outp/fp-outn\), bound 0\.01 fF$"]),
    ("only_coupling_fp_heavier", "coupling_fp_heavier", ["--only", "coupling fn-outp/fp-outn"], FAIL,
     [r"^coupling fn-outp/fp-outn: fn-outp 0\.4500 fF, fp-outn 0\.4605 fF, difference 0\.0105 fF FAIL$"]),
    ("without_largest_last", "largest_last", ["--without", "total outn/outp"], FAIL,
     [r"^total inp/inn: .* FAIL$", r"^largest total difference: 0\.0210 fF \(inp/inn\)"]),
    ("without_largest_first", "largest_first", ["--without", "total inp/inn"], FAIL,
     [r"^total outn/outp: .* FAIL$", r"^largest total difference: 0\.0210 fF \(outn/outp\)"]),
    ("only_two", "largest_last", ["--only", "total fp/fn", "--only", "total outn/outp"], FAIL,
     [r"^largest total difference: 0\.0300 fF \(outn/outp\)", r"^symmetry: FAIL, 2 of 8 items judged"]),
    ("only_unknown", "balanced", ["--only", "total outp/outn"], ERROR,
     [r"error: unknown item 'total outp/outn', the items are 'total inp/inn', "]),
    ("without_unknown", "balanced", ["--without", "total fp/fn", "--without", "coupling qn-outp"], ERROR,
     [r"error: unknown item 'coupling qn-outp', the items are "]),
    ("without_every_item", "balanced", [word for item in ITEMS for word in ("--without", item)], ERROR,
     [r"error: no item left to judge$"]),
    ("only_and_without", "balanced", ["--only", "total fp/fn", "--without", "total qp/qn"], ERROR,
     [r"argument --without: not allowed with argument --only"]),
]


def symmetry_cases():
    results = []
    for name, want, patterns in SYMMETRY_CASES:
        output = run("symmetry", cases / f"{name}.spice", "--design", design)
        results.append((f"symmetry_{name}", judge(*output, want, patterns)))
    results.append(("symmetry_missing", judge(*run("symmetry", cases / "absent.spice", "--design", design), ERROR,
                                              [r"error: no netlist at"])))
    for name, case, pattern in [
        ("symmetry_no_mirror", "rows_no_mirror.tcl", r"error: \S*rows_no_mirror\.tcl: the design has no mirror map$"),
        ("symmetry_mirror_no_outputs", "rows_mirror_no_outputs.tcl",
         r"error: \S*rows_mirror_no_outputs\.tcl: the mirror map has no outp$"),
        ("symmetry_design_no_rows", "no_mirror.tcl", r"error: cannot read the design \S*no_mirror\.tcl: hacora: .* sets no 'rows'"),
    ]:
        results.append((name, judge(*run("symmetry", cases / "balanced.spice", "--design", cases / case), ERROR,
                                    [pattern])))
    for name, case, options, want, patterns in SELECTION_CASES:
        output = run("symmetry", cases / f"{case}.spice", "--design", design, *options)
        results.append((f"symmetry_{name}", judge(*output, want, patterns)))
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
