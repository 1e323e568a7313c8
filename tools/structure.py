import os
import sys

import klayout.db as db

# CELLS AND CHECKS
# ring: implant of the tap ring (n or p); dummies: gate net and number;
# pair: the two gate nets; capacitor: number of MIM units.
CELLS = {
    "input_pair": {"ring": "n", "dummies": ("CS", 4), "pair": ("INP", "INN")},
    "load_mirror": {"ring": "p"},
    "cap_array": {"capacitor": 2},
    "column_slice": {"wells": 1.80},
    "column_strip16": {"wells": 1.80},
}

# LAYERS
# GDS numbers of the IHP SG13G2 layer table. Magic writes port labels as
# text on the .text purpose (datatype 25), which the kit's LVS deck reads too.
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "MIM": (36, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
}

SIDES = ("left", "right", "bottom", "top")


def count_of(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


class Cell:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self._nets = None

    def layer(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.layer(layer, datatype)

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.layer(name)))

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def point(self, point):
        return f"({self.um(point.x)}, {self.um(point.y)}) um"

    def gates(self):
        return (self.region("Activ") & self.region("GatPoly")).merged()

    # GATE NETS
    # GatPoly up to Metal3, because each device's gate lines in the two
    # columns are joined on Metal3 and carry only one label.
    def nets(self):
        if self._nets is None:
            iterator = db.RecursiveShapeIterator(self.layout, self.cell, [])
            extractor = db.LayoutToNetlist(iterator)
            stack = [extractor.make_layer(self.layer(name), name)
                     for name in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")]
            for layer in stack:
                extractor.connect(layer)
            for lower, upper in zip(stack, stack[1:]):
                extractor.connect(lower, upper)
            labels = extractor.make_text_layer(self.layer("Metal2.text"), "labels")
            extractor.connect(stack[4], labels)
            extractor.extract_netlist()
            self._nets = (extractor, stack[0])
        return self._nets

    def gate_net(self, gate):
        extractor, poly = self.nets()
        net = extractor.probe_net(poly, gate.bbox().center())
        if net is None or not net.name:
            return None
        return net.name

    def labels(self):
        texts = db.Texts(self.cell.begin_shapes_rec(self.layer("Metal2.text")))
        return {text.string for text in texts.each()}


def gate_size(gate, activ):
    """W and L of a rectangular gate, or None when the gate cannot be measured."""
    if not gate.is_box():
        return None
    box = gate.bbox()
    beside = {
        "x": [db.Box(box.left - 1, box.bottom, box.left, box.top), db.Box(box.right, box.bottom, box.right + 1, box.top)],
        "y": [db.Box(box.left, box.bottom - 1, box.right, box.bottom), db.Box(box.left, box.top, box.right, box.top + 1)],
    }
    flow = [axis for axis, boxes in beside.items()
            if all(not (activ & db.Region(strip)).is_empty() for strip in boxes)]
    if flow == ["x"]:
        return box.height(), box.width()
    if flow == ["y"]:
        return box.width(), box.height()
    return None


def enclosing_hole(polygon, devices):
    """The hole of polygon that holds every device, or None."""
    for index in range(polygon.holes()):
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
        if (devices - hole).is_empty():
            return hole
    return None


# GUARD RING
def check_ring(cell, kind, findings):
    name = "N+" if kind == "n" else "P+"
    activ = cell.region("Activ").merged()
    psd = cell.region("pSD")
    gates = cell.gates()
    if gates.is_empty():
        findings.append(("guard ring", "no gates found, so there is nothing for the ring to enclose"))
        return None
    taps = {"n": (activ - psd).merged(), "p": (activ & psd).merged()}

    def find(tap):
        for polygon in tap.each():
            ring = db.Region(polygon)
            if polygon.holes() == 0 or not ring.overlapping(gates).is_empty():
                continue
            devices = (activ - ring).merged().interacting(gates)
            hole = enclosing_hole(polygon, devices)
            if hole is not None:
                return ring, hole, devices
        return None

    found = find(taps[kind])
    if found is None:
        other = "N+" if kind == "p" else "P+"
        note = f" (a closed {other} tap ring is present)" if find(taps["p" if kind == "n" else "n"]) else ""
        findings.append(("guard ring", f"no closed {name} tap ring around the device active{note}"))
        return None
    ring, hole, devices = found

    # CONTACTS ON EACH SIDE
    # Side strips stop at the hole's corners, so a corner contact does not
    # count for a side that has none of its own.
    metal1 = cell.region("Metal1")
    contacts = cell.region("Cont").merged().inside(ring).inside(metal1)
    outer = ring.bbox()
    inner = hole.bbox()
    strips = {
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
    }
    counts = {side: contacts.overlapping(db.Region(strips[side])).count() for side in SIDES}
    bare = [side for side in SIDES if counts[side] == 0]
    if bare:
        findings.append(("guard ring", f"the {name} tap ring has no Metal1-covered contacts on its {' and '.join(bare)} side{'s' if len(bare) > 1 else ''}"))

    # METAL1 LOOP
    covered = (metal1 & ring).merged()
    if not any(enclosing_hole(polygon, devices) is not None for polygon in covered.each()):
        findings.append(("guard ring", f"Metal1 on the {name} tap ring does not form a closed loop"))

    if not bare:
        sides = ", ".join(f"{counts[side]} {side}" for side in SIDES)
        return f"closed {name} tap ring with Metal1 loop, contacts {sides}"
    return None


# DUMMIES
def check_dummies(cell, net, count, findings):
    activ = cell.region("Activ").merged()
    gates = cell.gates()
    columns = [polygon for polygon in activ.each()
               if polygon.holes() == 0 and not db.Region(polygon).overlapping(gates).is_empty()]
    dummies = [gate for gate in gates.each() if cell.gate_net(gate) == net]
    if len(dummies) != count:
        findings.append(("dummy", f"{count_of(len(dummies), 'dummy gate')} on {net}, expected {count}"))
    if 2 * len(columns) != count:
        findings.append(("dummy", f"{count_of(len(columns), 'device column')}, expected {count // 2} with a dummy at both ends"))

    for column in columns:
        row = list((gates & db.Region(column)).merged().each())
        xs = [gate.bbox().center().x for gate in row]
        ys = [gate.bbox().center().y for gate in row]
        if max(ys) - min(ys) >= max(xs) - min(xs):
            row.sort(key=lambda gate: gate.bbox().center().y)
            ends = {"bottom": row[0], "top": row[-1]}
        else:
            row.sort(key=lambda gate: gate.bbox().center().x)
            ends = {"left": row[0], "right": row[-1]}
        box = column.bbox()
        where = f"column at x {cell.um(box.left)} to {cell.um(box.right)} um"
        for end, gate in ends.items():
            found = cell.gate_net(gate)
            if found != net:
                findings.append(("dummy", f"{where} has no dummy at its {end} end, the end gate is on {found or 'an unlabelled net'}"))
    return f"{len(dummies)} dummy gates on {net} at both ends of {len(columns)} columns"


# PAIR
def check_pair(cell, nets, findings):
    activ = cell.region("Activ")
    labels = cell.labels()
    missing = [net for net in nets if net not in labels]
    if missing:
        findings.append(("pair", f"no Metal2 label {' or '.join(missing)}"))
        return None
    devices = {net: [] for net in nets}
    for gate in cell.gates().each():
        net = cell.gate_net(gate)
        if net not in devices:
            continue
        size = gate_size(gate, activ)
        if size is None:
            findings.append(("pair", f"gate on {net} at {cell.point(gate.bbox().center())} cannot be measured, it is not a plain rectangle across its diffusion"))
            return None
        devices[net].append(size)
    for net in nets:
        if not devices[net]:
            findings.append(("pair", f"no gate is on {net}"))
            return None

    first, second = nets
    widths = {net: sum(width for width, _ in devices[net]) for net in nets}
    lengths = {net: sorted({length for _, length in devices[net]}) for net in nets}
    fingers = {net: len(devices[net]) for net in nets}
    before = len(findings)
    for net in nets:
        if len(lengths[net]) > 1:
            findings.append(("pair", f"{net} gates have mixed L {', '.join(cell.um(length) for length in lengths[net])} um"))
    if len(findings) == before and lengths[first] != lengths[second]:
        findings.append(("pair", f"L differs, {first} {cell.um(lengths[first][0])} um, {second} {cell.um(lengths[second][0])} um"))
    if widths[first] != widths[second]:
        findings.append(("pair", f"W differs, {first} {cell.um(widths[first])} um, {second} {cell.um(widths[second])} um"))
    if fingers[first] != fingers[second]:
        findings.append(("pair", f"finger count differs, {first} {fingers[first]}, {second} {fingers[second]}"))
    if len(findings) > before:
        return None
    return f"{first} and {second} each {fingers[first]} fingers, W {cell.um(widths[first])} um, L {cell.um(lengths[first][0])} um"


# CAPACITOR
def check_capacitor(cell, count, findings):
    units = cell.region("MIM").merged().count()
    if units != count:
        findings.append(("capacitor", f"{count_of(units, 'MIM unit')}, expected {count}"))
        return None
    return count_of(units, "MIM unit")


# WELL SPACING
# NW.b1 of the kit's deck finds well nets with transistor channels as
# conductors, so wells tied to CS and to VDD come out as one net there. Here
# channels are cut: N+ active in a well ties it, and the rest of the active
# only reaches its contacts.
def check_wells(cell, space_um, findings):
    iterator = db.RecursiveShapeIterator(cell.layout, cell.cell, [])
    extractor = db.LayoutToNetlist(iterator)
    well = cell.region("NWell").merged()
    channel = cell.region("GatPoly")
    active = cell.region("Activ") - channel
    tie = (active & well) - cell.region("pSD")
    layers = {"well": well, "tie": tie, "diffusion": active - tie}
    for name, region in layers.items():
        extractor.register(region, name)
    for name in ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"):
        layers[name] = extractor.make_layer(cell.layer(name), name)
    chain = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]
    for name in layers:
        extractor.connect(layers[name])
    extractor.connect(layers["well"], layers["tie"])
    extractor.connect(layers["tie"], layers["Cont"])
    extractor.connect(layers["diffusion"], layers["Cont"])
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()

    wells = list(well.each())
    nets = []
    for polygon in wells:
        inside = db.Region(polygon) & tie
        if inside.is_empty():
            findings.append(("wells", f"n-well at {cell.point(polygon.bbox().center())} has no N+ tie"))
            return None
        net = extractor.probe_net(layers["tie"], next(inside.each()).bbox().center())
        nets.append(net.cluster_id if net is not None else None)
    space = round(space_um / cell.dbu)
    close = 0
    for first in range(len(wells)):
        for second in range(first + 1, len(wells)):
            if nets[first] == nets[second]:
                continue
            near = db.Region(wells[first]).separation_check(db.Region(wells[second]), space)
            if near.count() > 0:
                close += 1
                findings.append(("wells", f"n-wells on different nets {cell.um(min(edge.distance() for edge in near.each()))} um apart "
                                 f"at {cell.point(wells[first].bbox().center())} and {cell.point(wells[second].bbox().center())}, under {space_um:.2f} um"))
    if close:
        return None
    return f"{count_of(len(wells), 'n-well')} on {len(set(nets))} nets, at least {space_um:.2f} um apart across nets"


def load(path, name):
    """The named top cell, flattened, or a finding."""
    if not os.path.isfile(path):
        return None, ("gds", f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        return None, ("gds", f"{path} is unreadable: {str(error).splitlines()[0]}")
    tops = [top.name for top in layout.top_cells()]
    if name not in tops:
        return None, ("top cell", f"{path} has no top cell {name} (top cells: {', '.join(tops) or 'none'})")
    cell = layout.cell(name)
    cell.flatten(-1, True)
    return Cell(layout, cell), None


def check(folder, name):
    findings = []
    passes = []
    checks = CELLS.get(name)
    if checks is None:
        return [("table", "no structure checks are listed for this cell")], passes
    cell, finding = load(os.path.join(folder, f"{name}.gds"), name)
    if finding:
        return [finding], passes

    runs = []
    if "ring" in checks:
        runs.append(("guard ring", lambda: check_ring(cell, checks["ring"], findings)))
    if "dummies" in checks:
        runs.append(("dummy", lambda: check_dummies(cell, *checks["dummies"], findings)))
    if "pair" in checks:
        runs.append(("pair", lambda: check_pair(cell, checks["pair"], findings)))
    if "capacitor" in checks:
        runs.append(("capacitor", lambda: check_capacitor(cell, checks["capacitor"], findings)))
    if "wells" in checks:
        runs.append(("wells", lambda: check_wells(cell, checks["wells"], findings)))

    for label, run in runs:
        before = len(findings)
        try:
            summary = run()
        except Exception as error:
            findings.append((label, f"check stopped on {type(error).__name__}: {error}"))
            continue
        if len(findings) == before and summary:
            passes.append((label, summary))
        elif len(findings) == before:
            findings.append((label, "check ended without a result"))
    return findings, passes


def main(arguments):
    if not arguments:
        print("usage: structure.py GDS_FOLDER [CELL ...]", file=sys.stderr)
        return 2
    folder = arguments[0]
    names = arguments[1:] or list(CELLS)
    failed = 0
    for name in names:
        findings, passes = check(folder, name)
        for label, text in passes:
            print(f"PASS {name} {label}: {text}")
        for label, text in findings:
            print(f"FAIL {name} {label}: {text}")
        failed += len(findings)
    if failed:
        print(f"STRUCTURE FAIL, {failed} finding(s)")
        return 1
    print(f"STRUCTURE PASS, {len(names)} cell(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
