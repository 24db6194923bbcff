"""Checks the wells and taps of a block's GDS: a closed VSS guard ring round every nMOS, a tap on the
well's own supply in every N-well, and no transistor too far from a tap that serves it.

Merged Activ is sorted into transistor areas, which GatPoly crosses, and taps, by pSD and NWell. Nets come
from the labels of the top cell, joined through diffusion, contacts, Metal1, Via1 and Metal2 by KLayout's
netlist extractor. The tap distance of a transistor is the largest distance from a point of its active
area to the nearest tap that serves it, taken over every point of the 5 nm grid in that area.
"""

import math
import sys
from pathlib import Path

import klayout.db as db
import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from teal_shift.kit import LAYERS  # noqa: E402

GROUND = "VSS"
SUPPLIES = ("VDDH", "VDDL")
TAP_DISTANCE_UM = 10
GRID_UM = 0.005

# label layers and the metal that each names
LABELS = [("Metal1.text", "Metal1"), ("Metal1.pin", "Metal1"), ("Metal2.text", "Metal2"), ("Metal2.pin", "Metal2")]
# grid points times tap boxes in one numpy step, 8 MB an array
CHUNK = 1 << 20
# kinds of active area by doping, by whether GatPoly crosses it and by whether it lies in an N-well
KINDS = {("n+", True, False): "nMOS", ("p+", True, True): "pMOS", ("p+", False, False): "substrate tap",
         ("n+", False, True): "well tap"}


class CheckError(Exception):
    pass


class Area:
    """One merged Activ polygon: its kind, its transistor channels and the nets of its diffusion pieces."""

    def __init__(self, polygon, channels):
        self.polygon = polygon
        self.region = db.Region(polygon)
        self.channels = sorted(channels, key=lambda channel: (channel.bbox().bottom, channel.bbox().left))
        self.kind = None
        self.well = None
        self.nets = []
        self.net = None
        # squared distance of the farthest grid point from a serving tap, in dbu squared
        self.squared = None
        self.farthest = None

    @property
    def centre(self):
        return self.polygon.bbox().center()

    def worst(self):
        """The channel nearest the farthest point, which names the transistor that gives the figure."""
        return min(self.channels, key=lambda channel: box_distance(channel.bbox(), self.farthest))


class Group:
    """A guard ring or an N-well, with the areas it holds."""

    def __init__(self, number, polygon):
        self.number = number
        self.polygon = polygon
        self.areas = []
        self.taps = []
        self.line = None


def box_distance(box, point):
    dx = max(box.left - point.x, 0, point.x - box.right)
    dy = max(box.bottom - point.y, 0, point.y - box.top)
    return dx * dx + dy * dy


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"there is no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} is not a readable GDS file: {error}") from None
    tops = list(layout.top_cells())
    if not tops:
        raise CheckError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise CheckError(f"{path} has {len(tops)} top cells ({names}), and the check needs exactly one")
    return layout, tops[0]


class Block:
    """One top cell under check, with what was found in it and the faults."""

    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.dbu = layout.dbu
        self.grid = round(GRID_UM / layout.dbu)
        self.limit = round(TAP_DISTANCE_UM / layout.dbu)
        self.faults = []
        self.lines = []

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*LAYERS[name]))).merged()

    def um(self, value):
        return value * self.dbu

    def at(self, point):
        return f"({self.um(point.x):.3f}, {self.um(point.y):.3f}) um"

    def size(self, polygon):
        box = polygon.bbox()
        return f"{self.um(box.width()):.3f} x {self.um(box.height()):.3f} um centred at {self.at(box.center())}"

    def fault(self, text):
        self.faults.append(text)

    # net extraction
    def extract(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        layers = {name: l2n.make_layer(self.layout.layer(*LAYERS[name]), name)
                  for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")}
        # The gate is cut out of the diffusion, so that a transistor's source and drain stay apart.
        diffusion = layers["Activ"] - layers["GatPoly"]
        l2n.register(diffusion, "diffusion")
        for name in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2"):
            l2n.connect(layers[name])
        l2n.connect(diffusion)
        for lower, upper in (("diffusion", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"),
                             ("Via1", "Metal2")):
            l2n.connect(diffusion if lower == "diffusion" else layers[lower], layers[upper])
        # labels of the top cell only
        for text, metal in LABELS:
            index = self.layout.find_layer(*LAYERS[text])
            if index is not None:
                labels = db.Texts(self.top.shapes(index))
                l2n.register(labels, text)
                l2n.connect(layers[metal], labels)
        l2n.extract_netlist()
        circuit = l2n.netlist().circuit_by_name(self.top.name)
        self.nets = [(net.name or None, l2n.shapes_of_net(net, diffusion)) for net in circuit.each_net()]

    def net_of(self, piece):
        # The extractor lists no net for diffusion that touches nothing, which is floating and unlabelled.
        names = {name for name, shapes in self.nets if not (shapes & db.Region(piece)).is_empty()}
        if len(names) > 1:
            raise CheckError(f"the diffusion at {self.at(piece.bbox().center())} belongs to nets "
                             f"{', '.join(sorted(map(str, names)))} at once")
        return names.pop() if names else None

    # active areas
    def classify(self):
        activ, poly = self.region("Activ"), self.region("GatPoly")
        select, wells = self.region("pSD"), self.region("NWell")
        channels = activ & poly
        if channels.is_empty():
            raise CheckError("the layout holds no transistor, since GatPoly crosses no Activ")
        self.wells = [Group(number, polygon) for number, polygon in enumerate(placed(wells), 1)]
        self.areas = []
        for polygon in placed(activ):
            area = Area(polygon, list((channels & db.Region(polygon)).each()))
            where = f"at {self.at(area.centre)}"
            if (area.region - select).is_empty():
                plus = "p+"
            elif (area.region & select).is_empty():
                plus = "n+"
            else:
                self.fault(f"the active area {where} lies partly under pSD, so it is neither p+ nor n+")
                continue
            well = next((well for well in self.wells if (area.region - db.Region(well.polygon)).is_empty()), None)
            if well is None and not (area.region & wells).is_empty():
                self.fault(f"the active area {where} crosses the edge of an N-well")
                continue
            area.kind = KINDS.get((plus, bool(area.channels), well is not None))
            if area.kind is None:
                place = f"N-well {well.number}" if well else "no N-well"
                what = "transistor area" if area.channels else "tap"
                self.fault(f"the {plus} {what} {where} lies in {place}, which the check can't judge")
                continue
            area.well = well
            area.nets = [self.net_of(piece) for piece in (area.region - poly).each()]
            if area.kind.endswith("tap"):
                area.net = area.nets[0]
            self.areas.append(area)

    # distance
    def points(self, area, size):
        """Every grid point in the area, edges included, in chunks of at most `size` points."""
        for part in db.Region(area.polygon).decompose_trapezoids_to_region().each():
            if not part.is_box():
                raise CheckError(f"the active area at {self.at(area.centre)} is not Manhattan, and the "
                                 f"distance is taken over rectangles")
            box = part.bbox()
            xs = numpy.arange(-(-box.left // self.grid), box.right // self.grid + 1, dtype=numpy.int64) * self.grid
            ys = numpy.arange(-(-box.bottom // self.grid), box.top // self.grid + 1, dtype=numpy.int64) * self.grid
            rows = max(1, size // max(1, len(xs)))
            for start in range(0, len(ys), rows):
                grid_x, grid_y = numpy.meshgrid(xs, ys[start:start + rows])
                yield grid_x.ravel(), grid_y.ravel()

    def measure(self, area, taps):
        """Finds the grid point of the area farthest from the taps and its squared distance.

        Each tap is cut into boxes, with distance 0 inside a box. On the grid the figure is exact when one
        box serves, because the farthest point of a box from a box lies at a corner, which is a grid point.
        Between several boxes the farthest point may lie off the grid, and the figure is then low by less
        than half a grid diagonal (3.5 nm)."""
        boxes = []
        for tap in taps:
            for part in db.Region(tap.polygon).decompose_trapezoids_to_region().each():
                if not part.is_box():
                    raise CheckError(f"the tap at {self.at(tap.centre)} is not Manhattan")
                box = part.bbox()
                boxes.append((box.left, box.bottom, box.right, box.top))
        edges = numpy.array(boxes, dtype=numpy.int64)
        best, spot = -1, None
        for xs, ys in self.points(area, CHUNK // len(edges)):
            x, y = xs[:, None], ys[:, None]
            dx = numpy.maximum(numpy.maximum(edges[:, 0] - x, x - edges[:, 2]), 0)
            dy = numpy.maximum(numpy.maximum(edges[:, 1] - y, y - edges[:, 3]), 0)
            nearest = (dx * dx + dy * dy).min(axis=1)
            index = int(nearest.argmax())
            if nearest[index] > best:
                best, spot = int(nearest[index]), db.Point(int(xs[index]), int(ys[index]))
        area.squared, area.farthest = best, spot

    def distances(self, kind, serving, what):
        """Measures every area of `kind` and reports those past the limit. `serving` gives an area's taps."""
        for area in self.areas:
            if area.kind != kind:
                continue
            taps = serving(area)
            if not taps:
                continue
            self.measure(area, taps)
            if area.squared > self.limit * self.limit:
                others = len(area.channels) - 1
                more = f" (with {others} more {kind} in its active area)" if others else ""
                self.fault(f"the {kind} at {self.at(area.worst().bbox().center())} lies "
                           f"{self.um(math.sqrt(area.squared)):.3f} um from the nearest {what}, "
                           f"over {TAP_DISTANCE_UM} um{more}")

    def farthest_line(self, areas, what):
        measured = [area for area in areas if area.squared is not None]
        if not measured:
            return f"    no {what} to measure from"
        area = max(measured, key=lambda area: area.squared)
        return (f"    farthest point {self.um(math.sqrt(area.squared)):.3f} um from a {what}, "
                f"in the active area of the {area.kind} at {self.at(area.worst().bbox().center())}")

    # rings and substrate
    def substrate(self):
        taps = [area for area in self.areas if area.kind == "substrate tap"]
        rings = [tap for tap in taps if tap.polygon.holes()]
        self.rings = [Group(number, ring.polygon) for number, ring in enumerate(rings, 1)]
        for group, ring in zip(self.rings, rings):
            group.taps = [ring]
            if ring.net != GROUND:
                self.fault(f"ring {group.number} is on {named(ring.net)}, not {GROUND}")
        for tap in taps:
            if not tap.polygon.holes() and tap.net != GROUND:
                self.fault(f"the substrate tap at {self.at(tap.centre)} is on {named(tap.net)}, not {GROUND}")
        grounded = [tap for tap in taps if tap.net == GROUND]
        loose = []
        for area in self.areas:
            if area.kind != "nMOS":
                continue
            around = [group for group in self.rings
                      if any((area.region - hole).is_empty() for hole in holes(group.polygon))]
            if around:
                # the innermost ring, which is the smallest
                min(around, key=lambda group: group.polygon.area()).areas.append(area)
            else:
                loose.append(area)
                self.fault(f"the nMOS active area at {self.at(area.centre)} lies in no closed p+ ring")
        if any(area.kind == "nMOS" for area in self.areas) and not grounded:
            self.fault(f"no substrate tap is on {GROUND}, so no nMOS has a tap to measure from")
        self.distances("nMOS", lambda area: grounded, f"substrate tap on {GROUND}")
        for group in self.rings:
            areas, count = group.areas, sum(len(area.channels) for area in group.areas)
            self.lines.append(f"  ring {group.number}: {self.size(group.polygon)}, on {named(group.taps[0].net)}, "
                              f"holds {counted(len(areas), 'nMOS active area')} with {counted(count, 'transistor')}")
            self.lines.append(self.farthest_line(areas, f"substrate tap on {GROUND}"))
        for number, tap in enumerate((tap for tap in taps if not tap.polygon.holes()), 1):
            self.lines.append(f"  substrate tap {number}: {self.size(tap.polygon)}, on {named(tap.net)}, "
                              f"not a closed ring")
        if loose:
            count = sum(len(area.channels) for area in loose)
            self.lines.append(f"  outside every ring: {counted(len(loose), 'nMOS active area')} with "
                              f"{counted(count, 'transistor')}")
            self.lines.append(self.farthest_line(loose, f"substrate tap on {GROUND}"))

    # wells
    def wells_and_taps(self):
        for area in self.areas:
            if area.well is not None:
                (area.well.taps if area.kind == "well tap" else area.well.areas).append(area)
        serving = {}
        for well in self.wells:
            name = f"N-well {well.number}"
            supplies = sorted({net for area in well.areas for net in area.nets if net in SUPPLIES})
            tied = sorted({tap.net or "" for tap in well.taps})
            if not well.taps:
                self.fault(f"{name} at {self.at(well.polygon.bbox().center())} holds no tap")
            if len(supplies) > 1:
                self.fault(f"{name} holds pMOS sources on both {' and '.join(supplies)}")
            elif supplies and well.taps and tied != supplies:
                self.fault(f"{name} is tied to {', '.join(map(named_supply, tied))}, but its pMOS sources are "
                           f"on {supplies[0]}")
            elif well.areas and not supplies:
                self.fault(f"no pMOS source in {name} is on a supply ({', '.join(SUPPLIES)}), so its own "
                           f"supply is unknown")
            elif not well.areas:
                for tap in well.taps:
                    if tap.net not in SUPPLIES:
                        self.fault(f"the tap of {name} at {self.at(tap.centre)} is on {named(tap.net)}, "
                                   f"which is no supply")
            own = supplies[0] if len(supplies) == 1 else None
            serving[well.number] = [tap for tap in well.taps if own is None or tap.net == own]
            count = sum(len(area.channels) for area in well.areas)
            taps = f"{counted(len(well.taps), 'tap')} on {', '.join(map(named_supply, tied))}" if well.taps else "no tap"
            sources = f"pMOS sources on {' and '.join(supplies)}" if supplies else "no pMOS source on a supply"
            well.line = (f"  N-well {well.number}: {self.size(well.polygon)}, {taps}, {sources}, holds "
                         f"{counted(len(well.areas), 'pMOS active area')} with {counted(count, 'transistor')}")
        self.distances("pMOS", lambda area: serving[area.well.number], "tap of its well")
        for well in self.wells:
            self.lines.append(well.line)
            if well.areas:
                self.lines.append(self.farthest_line(well.areas, "tap of its well"))


def placed(region):
    """The polygons of a region from the bottom left, so that rings and wells keep their numbers."""
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))


def holes(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(hole)))) for hole in range(polygon.holes())]


def counted(number, word):
    return f"{number} {word}{'' if number == 1 else 's'}"


def named(net):
    return f"net {net}" if net else "an unlabelled net"


def named_supply(net):
    return net if net else "an unlabelled net"


def check(path):
    """Returns the report lines and the faults of one GDS file."""
    try:
        layout, top = read(path)
    except CheckError as error:
        return [], [str(error)]
    block = Block(layout, top)
    block.lines.append(f"{path}: top cell {top.name}")
    try:
        block.extract()
        block.classify()
        block.substrate()
        block.wells_and_taps()
    except CheckError as error:
        block.fault(str(error))
    return block.lines, block.faults


def main(argv):
    if len(argv) < 2:
        print("usage: python3 layout/check.py LAYOUT.gds [LAYOUT.gds ...]", file=sys.stderr)
        return 2
    failed = False
    for path in argv[1:]:
        lines, faults = check(path)
        for line in lines:
            print(line)
        for fault in faults:
            print(f"  fault: {fault}")
        if faults:
            failed = True
            print(f"{path}: FAIL, {counted(len(faults), 'fault')}")
        else:
            print(f"{path}: pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
