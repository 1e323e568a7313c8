import sys

import klayout.db as db

USAGE = """usage: plant.py SOURCE TARGET CELL FAULT [ARGUMENTS]
       plant.py --synthetic TARGET CELL UNITS
faults: ring-gap, ring-contacts, dummy, widen COLUMN FRACTION, drop-mim, well-gap GAP_UM"""

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "MIM": (36, 0),
    "NWell": (31, 0),
}


class Planter:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def index(self, name):
        return self.layout.layer(*LAYERS[name])

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.index(name)))

    def replace(self, name, region):
        shapes = self.cell.shapes(self.index(name))
        shapes.clear()
        shapes.insert(region)

    def cut(self, name, box):
        self.replace(name, self.region(name) - db.Region(box))

    def ring(self):
        rings = [polygon for polygon in self.region("Activ").merged().each() if polygon.holes() > 0]
        if len(rings) != 1:
            raise SystemExit(f"plant: expected one diffusion ring, found {len(rings)}")
        outer = rings[0].bbox()
        inner = db.Polygon(list(rings[0].each_point_hole(0))).bbox()
        return outer, inner

    def columns(self):
        """Gates of each device column, columns from the left, gates from the top."""
        gates = self.region("Activ") & self.region("GatPoly")
        columns = [polygon for polygon in self.region("Activ").merged().each()
                   if polygon.holes() == 0 and not db.Region(polygon).overlapping(gates).is_empty()]
        columns.sort(key=lambda polygon: polygon.bbox().left)
        return [sorted((gates & db.Region(column)).merged().each(), key=lambda gate: -gate.bbox().top)
                for column in columns]

    # FAULTS
    def ring_gap(self):
        outer, inner = self.ring()
        middle = inner.center().y
        box = db.Box(outer.left - 1000, middle - 200, inner.left, middle + 200)
        for name in ("Activ", "Metal1", "Cont"):
            self.cut(name, box)

    def ring_contacts(self):
        outer, inner = self.ring()
        self.cut("Cont", db.Box(outer.left, inner.bottom, inner.left, inner.top))

    def dummy(self):
        gate = self.columns()[0][0]
        poly = self.region("GatPoly").merged()
        self.replace("GatPoly", poly - poly.interacting(db.Region(gate)))

    # The unit below the top dummy grows towards the ring's centre line, where
    # the gap between the columns leaves room for the longer gate.
    def widen(self, column, fraction):
        gates = self.columns()[{"left": 0, "right": -1}[column]]
        above, gate, below = (polygon.bbox() for polygon in gates[0:3])
        poly = self.region("GatPoly").merged().interacting(db.Region(gate)).bbox()
        _, inner = self.ring()
        extra = round(gate.width() * fraction)
        low = (below.top + gate.bottom) // 2
        high = (above.bottom + gate.top) // 2
        if gate.center().x < inner.center().x:
            overhang = poly.right - gate.right
            active = db.Box(gate.right, low, gate.right + extra, high)
            head = db.Box(gate.right, gate.bottom, gate.right + extra + overhang, gate.top)
        else:
            overhang = gate.left - poly.left
            active = db.Box(gate.left - extra, low, gate.left, high)
            head = db.Box(gate.left - extra - overhang, gate.bottom, gate.left, gate.top)
        self.replace("Activ", self.region("Activ") + db.Region(active))
        self.replace("GatPoly", self.region("GatPoly") + db.Region(head))

    def drop_mim(self):
        units = sorted(self.region("MIM").merged().each(), key=lambda polygon: polygon.bbox().left)
        if not units:
            raise SystemExit("plant: no MIM unit to drop")
        self.replace("MIM", self.region("MIM").merged() - db.Region(units[0]))


    # The largest well (the input pair's) grows toward the nearest well above
    # or below it until it stands gap_um from it.
    def well_gap(self, gap_um):
        wells = sorted(self.region("NWell").merged().each(), key=lambda polygon: -polygon.area())
        pair = wells[0].bbox()
        beside = [polygon.bbox() for polygon in wells[1:]
                  if polygon.bbox().left < pair.right and polygon.bbox().right > pair.left]
        above = [box.bottom - pair.top for box in beside if box.bottom >= pair.top]
        below = [pair.bottom - box.top for box in beside if box.top <= pair.bottom]
        if not above and not below:
            raise SystemExit("plant: no well above or below the largest one")
        gap = round(gap_um / self.layout.dbu)
        if above and (not below or min(above) <= min(below)):
            grown = db.Box(pair.left, pair.top - 1, pair.right, pair.top + min(above) - gap)
        else:
            grown = db.Box(pair.left, pair.bottom - min(below) + gap, pair.right, pair.bottom + 1)
        self.replace("NWell", self.region("NWell") + db.Region(grown))


def synthetic(target, name, units):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    mim = layout.layer(*LAYERS["MIM"])
    for unit in range(units):
        cell.shapes(mim).insert(db.Box(unit * 5900, 0, unit * 5900 + 4000, 4000))
    layout.write(target)


def main(arguments):
    if len(arguments) == 4 and arguments[0] == "--synthetic":
        synthetic(arguments[1], arguments[2], int(arguments[3]))
        return 0
    if len(arguments) < 4:
        print(USAGE, file=sys.stderr)
        return 2
    source, target, name, fault, *extra = arguments
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"plant: {source} has no cell {name}")
    cell.flatten(-1, True)
    planter = Planter(layout, cell)
    faults = {
        "ring-gap": planter.ring_gap,
        "ring-contacts": planter.ring_contacts,
        "dummy": planter.dummy,
        "widen": lambda: planter.widen(extra[0], float(extra[1])),
        "drop-mim": planter.drop_mim,
        "well-gap": lambda: planter.well_gap(float(extra[0])),
    }
    if fault not in faults:
        print(USAGE, file=sys.stderr)
        return 2
    faults[fault]()
    layout.write(target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
