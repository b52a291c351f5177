#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# SKY130 GDS LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)

# Magic writes port text on the label purpose (5); pin (16) and drawing (20) are read as well.
LABEL_PURPOSES = (5, 16, 20)
LABEL_CONDUCTOR = {66: "poly", 67: "li", 68: "met1", 69: "met2", 70: "met3", 71: "met4"}
STACK = (("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4"))

INPUTS = ("inp", "inn")
RAILS = ("vss", "vdd")
DESIGN_SCRIPT = Path(__file__).resolve().parent / "design_facts.tcl"

# SYMMETRY
TOTAL_BOUND_FF = 0.02
COUPLING_BOUND_FF = 0.01
FIRST_STAGE = ("fn", "fp", "qn", "qp")
OUTPUTS = ("outp", "outn")
MODELS = {"sky130_fd_pr__nfet_01v8_lvt": "nfet", "sky130_fd_pr__pfet_01v8_lvt": "pfet"}
CARD = "sky130A/libs.ref/sky130_fd_pr/spice/{model}__tt.pm3.spice"

# Magic writes SKY130 netlists in microns without .option scale, because the kit's
# model library sets scale to 1u itself.
KIT_SCALE = 1e-6

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
SPICE_VALUE = re.compile(rf"({NUMBER})(meg|mil|[tgkmunpfa])?f?", re.IGNORECASE)
SPICE_SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
               "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
IGNORED_DEVICE_KEYS = ("nrd", "nrs", "sa", "sb", "sd")


class CheckError(Exception):
    pass


def um(value, dbu):
    return f"{value * dbu:.3f}"


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


# GDS INPUT
# klayout.db is imported inside the GDS functions only, so the symmetry part runs under any Python 3.
def read_gds(path, cell_name):
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file at {path}")
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head != b"\x00\x06\x00\x02":
        raise CheckError(f"{path} is not a GDSII stream (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path} has no cell {cell_name}")
    return layout, cell


def top_labels(layout, cell):
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in LABEL_CONDUCTOR or info.datatype not in LABEL_PURPOSES:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                labels.append((text.string, LABEL_CONDUCTOR[info.layer], text.x, text.y))
    return labels


# Leaf cells carry their own pin text (g, sd1, tap), which must not name nets of the
# cell, so it is erased before the cell is flattened.
def flatten(layout, cell):
    import klayout.db as db

    for other in layout.each_cell():
        if other.cell_index() == cell.cell_index():
            continue
        for index in layout.layer_indexes():
            shapes = other.shapes(index)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)
    cell.flatten(True)


def region(layout, cell, spec):
    import klayout.db as db

    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def inner_point(polygon):
    center = polygon.bbox().center()
    if polygon.inside(center):
        return center
    for piece in polygon.decompose_trapezoids():
        return piece.bbox().center()
    raise CheckError(f"no inner point in {polygon}")


# CONNECTIVITY
class Nets:
    def __init__(self, layout, cell):
        import klayout.db as db

        self.db = db
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        layers = dict(poly=POLY, diff=DIFF, tap=TAP, licon=LICON, li=LI, mcon=MCON, met1=MET1, via=VIA,
                      met2=MET2, via2=VIA2, met3=MET3, via3=VIA3, met4=MET4)
        self.layers = {name: self.l2n.make_layer(layout.layer(*spec), name) for name, spec in layers.items()}
        source_drain = self.layers["diff"] - self.layers["poly"]
        self.l2n.register(source_drain, "source_drain")
        self.layers["source_drain"] = source_drain
        for name in ("poly", "source_drain", "tap", "licon", "li", "mcon", "met1", "via", "met2", "via2",
                     "met3", "via3", "met4"):
            self.l2n.connect(self.layers[name])
        for name in ("poly", "source_drain", "tap"):
            self.l2n.connect(self.layers[name], self.layers["licon"])
        self.l2n.connect(self.layers["licon"], self.layers["li"])
        for lower, cut, upper in STACK:
            self.l2n.connect(self.layers[lower], self.layers[cut])
            self.l2n.connect(self.layers[cut], self.layers[upper])
        self.l2n.extract_netlist()

    def at(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], point)
        return None if net is None else net.cluster_id


def name_nets(nets, labels, dbu):
    names = {}
    for text, layer, x, y in labels:
        net = nets.at(layer, nets.db.Point(x, y))
        if net is None:
            if text in INPUTS + RAILS:
                raise CheckError(f"label {text} at ({um(x, dbu)}, {um(y, dbu)}) um lies on no {layer} shape")
            continue
        names.setdefault(net, set()).add(text)
    for text in INPUTS + RAILS:
        if not any(text in found for found in names.values()):
            raise CheckError(f"no label {text} in the top cell")
    return names


def describe(names):
    return " and ".join(sorted(names)) if names else "an unlabelled net"


# RING
def check_ring(substrate_tap, gates, diffusion, dbu):
    import klayout.db as db

    if substrate_tap.is_empty():
        return False, ["ring: FAIL, no substrate tap outside the n-well"]

    total = gates.count()
    best = None
    for polygon in substrate_tap.each():
        if polygon.holes() == 0:
            continue
        holes = db.Region()
        for hole in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(hole))))
        gates_out = gates.not_inside(holes)
        diffusion_out = diffusion.not_inside(holes)
        misses = gates_out.count() + diffusion_out.count()
        if best is None or misses < best[0]:
            best = (misses, gates_out, diffusion_out)

    if best is None:
        lines = ["ring: FAIL, open, no substrate tap loop closes round the devices"]
        lines += [f"  {line}" for line in ring_gaps(substrate_tap, dbu)]
        return False, lines
    misses, gates_out, diffusion_out = best
    if misses == 0:
        return True, [f"ring: closed, {total} devices inside"]
    lines = [f"ring: FAIL, closed, but {gates_out.count()} of {count(total, 'device')} and "
             f"{count(diffusion_out.count(), 'diffusion strip')} lie outside it"]
    for polygon in list(gates_out.each())[:5]:
        box = polygon.bbox()
        lines.append(f"  device outside the ring at ({um(box.center().x, dbu)}, {um(box.center().y, dbu)}) um")
    return False, lines


# A frame as wide as the tap, on the bounding box of its largest piece, shows where a
# plain rectangular ring has lost a segment.
def ring_gaps(substrate_tap, dbu):
    import klayout.db as db

    largest = max(substrate_tap.each(), key=lambda polygon: polygon.bbox().area())
    perimeter = largest.perimeter()
    if perimeter == 0:
        return []
    width = max(1, round(2 * largest.area() / perimeter))
    outer = largest.bbox()
    frame = db.Region(outer) - db.Region(outer.enlarged(-width, -width))
    gaps = (frame - substrate_tap).merged()
    lines = []
    for polygon in list(gaps.each())[:4]:
        box = polygon.bbox()
        lines.append(f"tap missing at x {um(box.left, dbu)}..{um(box.right, dbu)} um, "
                     f"y {um(box.bottom, dbu)}..{um(box.top, dbu)} um")
    return lines


# DUMMIES
def check_dummies(strips, gates, nwell, nets, names, dbu):
    import klayout.db as db

    rows = {rail: 0 for rail in RAILS}
    failed = 0
    lines = []
    for strip in strips.each():
        strip_region = db.Region(strip)
        devices = []
        for gate in gates.interacting(strip_region).each():
            point = inner_point(gate)
            net = nets.at("poly", point)
            devices.append((point, names.get(net, set())))
        if not any(found & set(INPUTS) for _, found in devices):
            continue

        box = strip.bbox()
        rail = "vdd" if strip_region.interacting(nwell).count() else "vss"
        rows[rail] += 1
        along = 0 if box.width() >= box.height() else 1
        ends = ("left", "right") if along == 0 else ("bottom", "top")
        devices.sort(key=lambda device: (device[0].x, device[0].y) if along == 0 else (device[0].y, device[0].x))
        where = (f"strip at x {um(box.left, dbu)}..{um(box.right, dbu)} um, "
                 f"y {um(box.bottom, dbu)}..{um(box.top, dbu)} um (rail {rail})")
        # the devices right beside the outermost input devices, not merely the
        # ends of the strip, so that a tail finger between a dummy and the
        # pair is not taken for the dummy
        inputs = [index for index, (_, found) in enumerate(devices) if found & set(INPUTS)]
        beside = []
        for end, index in zip(ends, (inputs[0] - 1, inputs[-1] + 1)):
            if 0 <= index < len(devices):
                beside.append((end, *devices[index]))
            else:
                point = devices[inputs[0] if end == ends[0] else inputs[-1]][0]
                beside.append((end, point, set(INPUTS) & devices[inputs[0] if end == ends[0] else inputs[-1]][1]))
        missing = [(end, point, found) for end, point, found in beside
                   if rail not in found or found & set(INPUTS)]
        failed += bool(missing)
        for end, point, found in missing:
            position = f"x {um(point.x, dbu)} um" if along == 0 else f"y {um(point.y, dbu)} um"
            lines.append(f"  {where}: no dummy at the {end} end, "
                         f"the end gate at {position} is on {describe(found)}")

    total = sum(rows.values())
    if failed:
        verb = "lacks" if failed == 1 else "lack"
        return False, [f"dummies: FAIL, {failed} of {count(total, 'input row')} {verb} an end dummy"] + lines, rows
    return True, [f"dummies: {total} input rows, each with both end dummies"], rows


# DESIGN FILE
# Read by hacora::read_design under tclsh, so that a design the plan or the
# netlist would refuse is refused here too. Returns the mirror pairs in the
# design's order and the rail of each input row.
def read_design(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no design file at {path}")
    try:
        result = subprocess.run(["tclsh", str(DESIGN_SCRIPT), str(path)], capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckError("no tclsh to read the design file") from None
    if result.returncode != 0:
        message = result.stderr.strip() or f"{DESIGN_SCRIPT.name} exited with {result.returncode}"
        raise CheckError(f"cannot read the design {path}: {message}")
    pairs, rows = [], {}
    for line in result.stdout.splitlines():
        mirror = re.fullmatch(r"mirror (\S+) (\S+)", line)
        row = re.fullmatch(r"input (\S+) (vss|vdd)", line)
        if mirror:
            pairs.append(mirror.groups())
        elif row and row.group(1) not in rows:
            rows[row.group(1)] = row.group(2)
        else:
            raise CheckError(f"{path}: unparsed line from {DESIGN_SCRIPT.name}: '{line}'")
    return pairs, rows


def read_input_rows(path):
    _, rows = read_design(path)
    if not rows:
        raise CheckError(f"{path}: no row has a finger with its gate on inp or inn")
    return rows


def check_row_count(found, design_rows, design):
    expected = {rail: [row for row, on in design_rows.items() if on == rail] for rail in RAILS}
    in_gds = ", ".join(f"{found[rail]} on {rail}" for rail in RAILS)
    total = sum(found.values())
    if all(found[rail] == len(expected[rail]) for rail in RAILS):
        return True, [f"input rows: {total} in the GDS ({in_gds}), as in {design}"]
    in_design = ", ".join(f"{' '.join(expected[rail]) or 'none'} on {rail}" for rail in RAILS)
    return False, [f"input rows: FAIL, {total} in the GDS ({in_gds}), {len(design_rows)} in {design} ({in_design})"]


def check_gds(path, cell_name, design):
    design_rows = read_input_rows(design)
    layout, cell = read_gds(path, cell_name)
    dbu = layout.dbu
    labels = top_labels(layout, cell)
    flatten(layout, cell)

    nwell = region(layout, cell, NWELL)
    diffusion = region(layout, cell, DIFF)
    poly = region(layout, cell, POLY)
    substrate_tap = (region(layout, cell, TAP) - nwell).merged()
    gates = (poly & diffusion).merged()
    if gates.is_empty():
        raise CheckError(f"no device (poly over diffusion) in {cell_name}")

    ring_ok, lines = check_ring(substrate_tap, gates, diffusion, dbu)
    print("\n".join(lines), flush=True)

    nets = Nets(layout, cell)
    names = name_nets(nets, labels, dbu)
    input_nets = {net for net, found in names.items() if found & set(INPUTS)}
    if not any(nets.at("poly", inner_point(gate)) in input_nets for gate in gates.each()):
        raise CheckError("no device has its gate on inp or inn")
    dummies_ok, dummy_lines, found = check_dummies(diffusion, gates, nwell, nets, names, dbu)
    rows_ok, lines = check_row_count(found, design_rows, design)
    print("\n".join(lines + dummy_lines))
    return ring_ok and rows_ok and dummies_ok


# MIRROR MAP
def read_mirror(path):
    pairs, _ = read_design(path)
    if not pairs:
        raise CheckError(f"{path}: the design has no mirror map")
    mirror = {}
    for left, right in pairs:
        if left in mirror or right in mirror or left == right:
            raise CheckError(f"{path}: net {left} or {right} appears twice in the mirror map")
        mirror[left], mirror[right] = right, left
    for net in FIRST_STAGE + OUTPUTS:
        if net not in mirror:
            raise CheckError(f"{path}: the mirror map has no {net}")
    return pairs, mirror


# NETLIST
def spice_value(text):
    match = SPICE_VALUE.fullmatch(text)
    if not match:
        return None
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SPICE_SCALE[suffix]


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no netlist at {path}")
    lines = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise CheckError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    scale = None
    subcircuits = 0
    inside = False
    devices, capacitors, nodes = [], [], set()
    for number, line in lines:
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if subcircuits or len(words) < 2:
                raise CheckError(f"{where}: only one .subckt with a name is read")
            subcircuits += 1
            inside = True
            nodes.update(words[2:])
        elif keyword == ".ends":
            if not inside:
                raise CheckError(f"{where}: .ends without .subckt")
            inside = False
        elif keyword == ".end":
            continue
        elif keyword in (".option", ".options"):
            for word in words[1:]:
                key, _, value = word.partition("=")
                if key.lower() == "scale":
                    scale = spice_value(value)
                    if scale is None or scale <= 0:
                        raise CheckError(f"{where}: scale does not parse: {value}")
        elif inside and keyword.startswith("c"):
            if len(words) != 4:
                raise CheckError(f"{where}: capacitor line does not parse: {line.strip()}")
            value = spice_value(words[3])
            if value is None:
                raise CheckError(f"{where}: capacitance does not parse: {words[3]}")
            capacitors.append((words[1], words[2], value * 1e15))
            nodes.update(words[1:3])
        elif inside and keyword.startswith("x"):
            devices.append(read_device(words, where))
            nodes.update(words[1:5])
        else:
            raise CheckError(f"{where}: line not understood: {line.strip()}")
    if inside:
        raise CheckError(f"{path}: .subckt without .ends")
    if not devices and not capacitors:
        raise CheckError(f"{path}: no device and no capacitor")
    return devices, capacitors, nodes, scale


def read_device(words, where):
    if len(words) < 6:
        raise CheckError(f"{where}: device line does not parse: {' '.join(words)}")
    model = words[5]
    if model not in MODELS:
        raise CheckError(f"{where}: unknown device model {model}")
    values = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        key = key.lower()
        value = spice_value(text)
        if not equals or value is None:
            raise CheckError(f"{where}: device parameter does not parse: {word}")
        values[key] = value
    for key in values:
        if key not in ("ad", "as", "pd", "ps", "w", "l", "m", "nf") + IGNORED_DEVICE_KEYS:
            raise CheckError(f"{where}: device parameter {key} is not read by this check")
    missing = [key for key in ("ad", "as", "pd", "ps", "w", "l") if key not in values]
    if missing:
        raise CheckError(f"{where}: device lacks {' '.join(missing)}")
    if values.get("nf", 1) != 1:
        raise CheckError(f"{where}: nf other than 1 is not read by this check")
    drain, gate, source, bulk = words[1:5]
    return dict(name=words[0], drain=drain, source=source, bulk=bulk, model=model, **values)


# JUNCTION COEFFICIENTS
def read_card(model):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CheckError("PDK_ROOT is not set")
    path = Path(pdk) / CARD.format(model=model)
    if not path.is_file():
        raise CheckError(f"no model card at {path}")
    bins = []
    for line in path.read_text().splitlines():
        if line.lower().startswith(".model"):
            bins.append({"name": line.split()[1]})
        elif line.startswith("+") and bins:
            for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line):
                bins[-1][key.lower()] = value
    if not bins:
        raise CheckError(f"{path}: no .model card")
    cards = []
    for entry in bins:
        card = {"name": entry["name"]}
        for key in ("lmin", "lmax", "wmin", "wmax", "cjs", "cjsws", "cjswgs"):
            value = spice_value(entry.get(key, ""))
            if value is None:
                raise CheckError(f"{path}: {entry['name']} has no numeric {key}")
            card[key] = value
        for drain_key, source_key in (("cjd", "cjs"), ("cjswd", "cjsws"), ("cjswgd", "cjswgs")):
            value = spice_value(entry.get(drain_key, "")) if drain_key in entry else card[source_key]
            if value is None:
                raise CheckError(f"{path}: {entry['name']} has no numeric {drain_key}")
            card[drain_key] = value
        card["permod"] = spice_value(entry.get("permod", "1"))
        if card["permod"] not in (0, 1):
            raise CheckError(f"{path}: {entry['name']} has permod {entry.get('permod')}")
        cards.append(card)
    return path, cards


def pick_bin(cards, length, width, where):
    # Nudged up so that a size on a bin edge lands in the bin that starts there.
    length *= 1 + 1e-9
    width *= 1 + 1e-9
    found = [card for card in cards if card["lmin"] <= length < card["lmax"] and card["wmin"] <= width < card["wmax"]]
    if not found:
        raise CheckError(f"{where}: no model bin holds L {length:.3g} m, W {width:.3g} m")
    return found[0]


# Zero-bias junction capacitance as BSIM4 counts it: area, sidewall away from the gate
# and the gate edge (with permod 1 the perimeter given includes the gate edge).
def junction_ff(card, side, area, perimeter, width):
    area_coefficient, side_coefficient, gate_coefficient = (
        (card["cjd"], card["cjswd"], card["cjswgd"]) if side == "drain" else (card["cjs"], card["cjsws"], card["cjswgs"]))
    sidewall = max(perimeter - width, 0.0) if card["permod"] == 1 else perimeter
    return 1e15 * (area_coefficient * area + side_coefficient * sidewall + gate_coefficient * width)


# ITEMS
# One item per line that the check judges, named as the line begins.
def coupling_pairs(mirror):
    seen = set()
    for first in FIRST_STAGE:
        for output in OUTPUTS:
            this, other = (first, output), (mirror[first], mirror[output])
            if frozenset((this, other)) in seen:
                continue
            seen.add(frozenset((this, other)))
            yield this, other


def total_item(left, right):
    return f"total {left}/{right}"


def coupling_item(this, other):
    return f"coupling {'-'.join(this)}/{'-'.join(other)}"


def judged_items(pairs, mirror, only, without):
    items = [total_item(left, right) for left, right in pairs]
    items += [coupling_item(this, other) for this, other in coupling_pairs(mirror)]
    unknown = [name for name in only + without if name not in items]
    if unknown:
        raise CheckError(f"unknown item {', '.join(repr(name) for name in unknown)}, "
                         f"the items are {', '.join(repr(name) for name in items)}")
    judged = [name for name in items if name in only] if only else [name for name in items if name not in without]
    if not judged:
        raise CheckError("no item left to judge")
    return items, judged


def verdict(difference, bound, judged):
    if not judged:
        return "not judged"
    return "pass" if difference <= bound else "FAIL"


def largest(worst, bound):
    difference, name = worst
    if name is None:
        return f"none judged, bound {bound} fF"
    return f"{difference:.4f} fF ({name}), bound {bound} fF"


def check_symmetry(netlist, design, only=(), without=()):
    pairs, mirror = read_mirror(design)
    items, judged = judged_items(pairs, mirror, list(only), list(without))
    devices, capacitors, nodes, scale = read_netlist(netlist)
    absent = [net for net in mirror if net not in nodes]
    if absent:
        raise CheckError(f"{netlist}: no net {' '.join(absent)} of the mirror map")
    scale = scale or KIT_SCALE

    cards = {}
    for device in devices:
        if device["model"] not in cards:
            cards[device["model"]] = read_card(device["model"])

    # totals
    wiring = {net: 0.0 for net in nodes}
    junction = {net: 0.0 for net in nodes}
    coupling = {}
    for first, second, value in capacitors:
        if first == second:
            continue
        wiring[first] += value
        wiring[second] += value
        key = frozenset((first, second))
        coupling[key] = coupling.get(key, 0.0) + value
    for device in devices:
        _, card_list = cards[device["model"]]
        multiplier = device.get("m", 1.0)
        width = device["w"] * scale
        card = pick_bin(card_list, device["l"] * scale, width, device["name"])
        for side, area_key, perimeter_key in (("drain", "ad", "pd"), ("source", "as", "ps")):
            net = device[side]
            if net == device["bulk"]:
                continue
            junction[net] += multiplier * junction_ff(card, side, device[area_key] * scale ** 2,
                                                      device[perimeter_key] * scale, width)

    for model, (path, card_list) in sorted(cards.items()):
        values = sorted({(card["cjs"], card["cjsws"], card["cjswgs"]) for card in card_list})
        shown = ", ".join(f"cj {cj:.6g} F/m2 cjsw {cjsw:.6g} F/m cjswg {cjswg:.6g} F/m" for cj, cjsw, cjswg in values)
        print(f"junction {MODELS[model]}: {shown} ({path})")

    # judged items
    ok = True
    worst_total = (-1.0, None)
    for left, right in pairs:
        name = total_item(left, right)
        totals = [wiring[net] + junction[net] for net in (left, right)]
        difference = abs(totals[0] - totals[1])
        result = verdict(difference, TOTAL_BOUND_FF, name in judged)
        ok &= result != "FAIL"
        print(f"{name}: {left} {totals[0]:.4f} fF (wiring {wiring[left]:.4f}, junction {junction[left]:.4f}), "
              f"{right} {totals[1]:.4f} fF (wiring {wiring[right]:.4f}, junction {junction[right]:.4f}), "
              f"difference {difference:.4f} fF {result}")
        if name in judged and difference > worst_total[0]:
            worst_total = (difference, f"{left}/{right}")

    worst_coupling = (-1.0, None)
    for this, other in coupling_pairs(mirror):
        name = coupling_item(this, other)
        values = [coupling.get(frozenset(pair), 0.0) for pair in (this, other)]
        difference = abs(values[0] - values[1])
        result = verdict(difference, COUPLING_BOUND_FF, name in judged)
        ok &= result != "FAIL"
        print(f"{name}: {'-'.join(this)} {values[0]:.4f} fF, {'-'.join(other)} {values[1]:.4f} fF, "
              f"difference {difference:.4f} fF {result}")
        if name in judged and difference > worst_coupling[0]:
            worst_coupling = (difference, f"{'-'.join(this)}/{'-'.join(other)}")

    print(f"largest total difference: {largest(worst_total, TOTAL_BOUND_FF)}")
    print(f"largest coupling difference: {largest(worst_coupling, COUPLING_BOUND_FF)}")
    summary = "pass" if ok else "FAIL"
    if len(judged) < len(items):
        skipped = [name for name in items if name not in judged]
        summary += f", {len(judged)} of {len(items)} items judged (not judged: {', '.join(skipped)})"
    print(f"symmetry: {summary}")
    return ok


def main():
    parser = argparse.ArgumentParser(description="Layout checks of a comparator cell.")
    commands = parser.add_subparsers(dest="command", required=True)
    gds = commands.add_parser("gds", help="guard ring, input rows and end dummies in the GDS")
    gds.add_argument("path")
    gds.add_argument("--cell", required=True)
    gds.add_argument("--design", required=True, help="design file whose input rows the GDS must hold")
    symmetry = commands.add_parser("symmetry", help="capacitance balance of mirror nets in an extracted netlist")
    symmetry.add_argument("path")
    symmetry.add_argument("--design", required=True)
    selection = symmetry.add_mutually_exclusive_group()
    selection.add_argument("--only", action="append", default=[], metavar="ITEM",
                           help="judge this item only (repeatable), named as its line begins, e.g. 'total outn/outp'")
    selection.add_argument("--without", action="append", default=[], metavar="ITEM",
                           help="judge every item but this one (repeatable)")
    arguments = parser.parse_args()

    try:
        if arguments.command == "gds":
            ok = check_gds(arguments.path, arguments.cell, arguments.design)
        else:
            ok = check_symmetry(arguments.path, arguments.design, arguments.only, arguments.without)
    except CheckError as error:
        print(f"check_layout: error: {error}", file=sys.stderr)
        return 2
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
