"""Layout of level_shifter and its rival cross_coupled on IHP SG13G2, drawn from the kit's nmos and pmos PCells.

The pMOS row sits above the nMOS row and its p+ guard ring, with MPI in a VDDL well of its own, and
neighbouring devices share diffusion where their contact regions agree. Gates and signal strips reach
into a channel beside their row, where Metal1 trunks run along the row and Metal2 columns cross it, and
an nMOS gate on VSS is tied down into the ring below its row instead. A small search picks where each
net crosses the ring and the track of each trunk, so a change of size needs no edit here. The sizes file
names the cell, and each cell has its own rows below.
"""

import json
import math
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from teal_shift import sizes as sizes_module  # noqa: E402
from teal_shift.errors import InputError  # noqa: E402
from teal_shift.kit import LAYERS  # noqa: E402
from teal_shift.topology import PINS, PROBED, present  # noqa: E402

# the kit of the SG13_dev PCells
KIT = "ihp-sg13g2"
sizes_path = Path(globals().get("sizes", "design/level_shifter.sizes.toml"))
gds_path = Path(globals().get("gds", "build/gds/level_shifter.gds"))
wires_path = Path(globals()["wires"]) if "wires" in globals() else None


def nanometres(microns):
    return round(microns * 1000)


# design rules, in nm
GRID = 5
ACTIV_SPACE = nanometres(0.21)  # Act.b
POLY_ACTIV_SPACE = nanometres(0.07)  # Gat.d
CONTACT = nanometres(0.16)  # Cnt.a
CONTACT_SPACE = nanometres(0.18)  # Cnt.b
CONTACT_ACTIV_ENCLOSURE = nanometres(0.07)  # Cnt.c
CONTACT_POLY_ENCLOSURE = nanometres(0.07)  # Cnt.d
POLY_CONTACT_ACTIV_SPACE = nanometres(0.14)  # Cnt.e
METAL1_SPACE = nanometres(0.18)  # M1.b
METAL1_AREA = 0.09  # M1.d, um2
CONTACT_ENDCAP = nanometres(0.05)  # M1.c1
VIA = nanometres(0.19)  # V1.a
VIA_SPACE = nanometres(0.22)  # V1.b
METAL1_VIA_ENCLOSURE = nanometres(0.01)  # V1.c
VIA_ENDCAP = nanometres(0.05)  # V1.c1 and M2.c1
METAL2_WIDTH = nanometres(0.20)  # M2.a
METAL2_SPACE = nanometres(0.21)  # M2.b
METAL2_AREA = 0.144  # M2.d, um2
NWELL_PACTIV_ENCLOSURE = nanometres(0.31)  # NW.c
NWELL_TIE_ENCLOSURE = nanometres(0.24)  # NW.e
NWELL_PTAP_SPACE = nanometres(0.24)  # NW.f
NWELL_SPACE_OTHER_NET = nanometres(1.80)  # NW.b1
PSD_SPACE = nanometres(0.31)  # pSD.b
PSD_PTAP_ENCLOSURE = nanometres(0.03)  # pSD.c1
PSD_NACTIV_SPACE = nanometres(0.18)  # pSD.d
PSD_NTAP_SPACE = nanometres(0.03)  # pSD.d1
PSD_NGATE_SPACE = nanometres(0.30)  # pSD.j

# drawn sizes, in nm
TAP = nanometres(0.30)
TRUNK = VIA + 2 * METAL1_VIA_ENCLOSURE
TRACK_PITCH = nanometres(0.40)
TRUNK_LENGTH = math.ceil(METAL1_AREA * 1e6 / TRUNK / GRID) * GRID  # shortest trunk, for M1.d
POLY_PAD = CONTACT + 2 * CONTACT_POLY_ENCLOSURE
VIA_REACH = VIA // 2 + VIA_ENDCAP
COLUMN_PITCH = METAL2_WIDTH + METAL2_SPACE
RING_GAP = max(ACTIV_SPACE, PSD_NACTIV_SPACE + PSD_PTAP_ENCLOSURE)

# row edge to nearest trunk
CHANNEL_MARGIN = max(METAL1_SPACE + TRUNK // 2, POLY_CONTACT_ACTIV_SPACE + CONTACT // 2,
                     POLY_ACTIV_SPACE + POLY_PAD // 2)
# tracks between columns meeting head on
COLUMN_GAP_TRACKS = math.ceil((2 * VIA_REACH + METAL2_SPACE) / TRACK_PITCH)

# search limits
CROSSING_CHOICES = 8
CROSSING_STEPS = 20000
SPARE_TRACKS = 3
TRACK_STEPS = 5000
SLIDE_STEP = nanometres(0.25)

# rows, left to right
# A chain names the nets of its strips, with the devices between them.
VDDL_ROW = ["INB", "MPI", "VDDL"]
PMOS_ROW = [
    ["VDDH", "MPR", "ENR"],
    ["XR", "MP1", "VDDH", "MP2", "VR"],
    ["QB", "MP8", "P7", "MP7", "VDDH", "MP5", "P5", "MP6", "Q"],
    ["VF", "MP4", "VDDH", "MP3", "XF"],
    ["ENF", "MPF", "VDDH", "MPO", "OUT"],
]
NMOS_ROW = [
    ["INB", "MNI", "VSS", "MNR", "ENR"],
    ["XR", "MN2", "A1", "MN1", "VSS", "MN3", "VR", "MN11", "VSS"],
    ["VSS", "MN8", "QB"],
    ["QB", "MN10", "VSS", "MN9", "Q", "MN7", "VSS"],
    ["VSS", "MN12", "VF", "MN6", "VSS", "MN4", "A2", "MN5", "XF"],
    ["ENF", "MNF", "VSS", "MNO", "OUT"],
]
# The rival has the core's input and output inverters around a plain cross-coupled latch.
RIVAL_PMOS_ROW = [
    ["QB", "MP1", "VDDH", "MP2", "Q"],
    ["VDDH", "MPO", "OUT"],
]
RIVAL_NMOS_ROW = [
    ["INB", "MNI", "VSS"],
    ["QB", "MN1", "VSS", "MN2", "Q"],
    ["VSS", "MNO", "OUT"],
]
FLOORPLANS = {"level_shifter": (PMOS_ROW, NMOS_ROW), "cross_coupled": (RIVAL_PMOS_ROW, RIVAL_NMOS_ROW)}

SUPPLIES = {"VDDH", "VDDL", "VSS"}
# Wire on these nets adds to the delay of the amplifiers, so the search counts it several times over.
HIGH_IMPEDANCE = {"VR", "VF", "XR", "XF"}
HIGH_IMPEDANCE_WEIGHT = 4
PORT_LAYERS = {"IN": "Metal2", "OUT": "Metal2", "VDDL": "Metal1", "VDDH": "Metal1", "VSS": "Metal1"}


def snap_up(value):
    return -(-value // GRID) * GRID


def snap_down(value):
    return value // GRID * GRID


class Device:
    """A transistor drawn by the kit's PCell, its nets, and its geometry in the PCell's frame."""

    def __init__(self, layout, entry, size):
        if size.ng != 1:
            raise InputError(f"{entry.name}: the layout draws one finger, the sizes file asks for ng = {size.ng}")
        self.name = entry.name
        self.nets = {"source": entry.source, "drain": entry.drain, "gate": entry.gate}
        pcell = "nmos" if entry.kind == "n" else "pmos"
        self.cell = layout.create_cell(pcell, "SG13_dev", {"w": f"{size.w:g}u", "l": f"{size.l:g}u", "ng": 1})

        def region(name):
            return pya.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

        activ, poly, contacts = region("Activ"), region("GatPoly"), region("Cont")
        self.strips = sorted((polygon.bbox() for polygon in region("Metal1").each()), key=lambda box: box.left)
        if len(self.strips) != 2:
            raise InputError(f"{self.name}: the {pcell} PCell drew {len(self.strips)} Metal1 strips, not 2")
        self.contacts = [[contact.bbox() for contact in contacts.each() if strip.contains(contact.bbox().center())]
                         for strip in self.strips]
        reach = activ.bbox().height()
        self.regions = [(activ & pya.Region(strip.enlarged(CONTACT_ACTIV_ENCLOSURE, reach))).bbox()
                        for strip in self.strips]
        self.activ = activ.bbox()
        self.poly = poly.bbox()
        self.channel = (activ & poly).bbox()
        self.select = region("pSD").bbox()
        self.trans = pya.Trans()

    def placed(self, item):
        return item.transformed(self.trans)


class Strip:
    """A source or drain contact column, of one device or of two that share it."""

    def __init__(self, net, box, region, contacts, row):
        self.net, self.box, self.region, self.contacts, self.row = net, box, region, contacts, row
        self.users = []
        self.bridge = None

    def metal(self):
        """The Metal1 that build() redraws over the strip. build() repeats this box inline, because the
        metal-spacing fault patches that line."""
        height = self.region.height()
        half = max(self.box.width(), 2 * GRID + math.ceil(METAL1_AREA * 1e6 / height)) // (2 * GRID) * GRID
        return pya.Box(self.x - half, self.region.bottom, self.x + half, self.region.top)

    @property
    def x(self):
        return self.box.center().x

    @property
    def y(self):
        return self.box.center().y


class Wires:
    """Drawn wire of each signal net for the wiring estimate that stands in for an extraction: per layer
    and kind, [length, width] pairs in um with the longer side first, the lengths that run beside another
    net's wire, and counts of contacts and vias."""

    def __init__(self):
        self.nets = {}

    def add(self, name, layer, kind, box):
        if name in SUPPLIES or box.empty() or box.width() == 0 or box.height() == 0:
            return
        sides = sorted((box.width() / 1000, box.height() / 1000), reverse=True)
        self.net(name)[layer].setdefault(kind, []).append(sides)

    def count(self, name, what, number):
        if name not in SUPPLIES:
            self.net(name)[what] += number

    def beside(self, layer, wires, across):
        """For each wire of a signal net, the length over which it runs beside the nearest wire of another
        net on either side, with the gap between them, as [length, gap] pairs. A nearer wire of the same
        net hides what lies behind it. The wires run along x where `across` is "y" and along y where it
        is "x"."""

        def spans(box):
            if across == "y":
                return (box.left, box.right), (box.bottom, box.top)
            return (box.bottom, box.top), (box.left, box.right)

        for name, box in wires:
            if name in SUPPLIES:
                continue
            along, (low, high) = spans(box)
            found = {}
            for direction in (-1, 1):
                others = []
                for other_name, other in wires:
                    other_along, (other_low, other_high) = spans(other)
                    gap = other_low - high if direction > 0 else low - other_high
                    if gap > 0:
                        others.append((gap, other_name == name, other_along))
                remaining = [along]
                for gap, own, (start, end) in sorted(others):
                    left = []
                    for first, last in remaining:
                        shared = min(last, end) - max(first, start)
                        if shared > 0:
                            if not own:
                                found[gap] = found.get(gap, 0) + shared
                            left += [piece for piece in ((first, max(first, start)), (min(last, end), last))
                                     if piece[1] > piece[0]]
                        else:
                            left.append((first, last))
                    remaining = left
            pairs = self.net(name).setdefault("beside", {}).setdefault(layer, [])
            pairs += [[length / 1000, gap / 1000] for gap, length in sorted(found.items())]

    def net(self, name):
        return self.nets.setdefault(name, {"Metal1": {}, "Metal2": {}, "GatPoly": {}, "contacts": 0, "vias": 0})

    def write(self, path):
        entries = [f'  {json.dumps(name)}: {json.dumps(self.nets[name])}' for name in sorted(self.nets)]
        text = (f'{{"generator": "layout/level_shifter.py from {sizes_path}; do not edit",\n'
                f' "units": "um",\n "nets": {{\n' + ",\n".join(entries) + "\n }}\n")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


class Gate:
    def __init__(self, device):
        self.device = device
        self.net = device.nets["gate"]

    @property
    def box(self):
        return self.device.placed(self.device.poly)

    @property
    def x(self):
        return self.box.center().x


class Row:
    """Devices side by side on one centre line. Neighbours in a chain share the strip between them.
    A gate on a supply is kept apart from the routed gates, as a tie."""

    def __init__(self, name, side):
        self.name, self.side = name, side
        self.devices, self.strips, self.gates, self.ties, self.bridges = [], [], [], [], []

    def place(self, chain, devices, start):
        nets, names = chain[0::2], chain[1::2]
        cursor, previous = start, None
        for index, name in enumerate(names):
            device = devices[name]
            left, right = nets[index], nets[index + 1]
            if (device.nets["source"], device.nets["drain"]) == (left, right):
                orientation = pya.Trans()
            elif (device.nets["drain"], device.nets["source"]) == (left, right):
                orientation = pya.Trans(pya.Trans.M90)
            else:
                raise InputError(f"{name} does not lie between {left} and {right} in the {self.name} row")
            order = sorted(range(2), key=lambda index: device.strips[index].transformed(orientation).left)
            first = device.strips[order[0]].transformed(orientation)
            rise = -first.center().y
            # Share a strip only where both contact regions match. A narrow gate beside the taller
            # region of its neighbour would sit closer to that Activ than Gat.d allows.
            shared = False
            if previous is not None:
                shift = previous.box.left - first.left
                trial = pya.Trans(shift, rise) * orientation
                contacts = sorted(contact.transformed(trial) for contact in device.contacts[order[0]])
                region = device.regions[order[0]].transformed(trial)
                shared = contacts == previous.contacts and region == previous.region
            if not shared:
                shift = cursor - device.activ.transformed(orientation).left
            device.trans = pya.Trans(shift, rise) * orientation
            self.devices.append(device)
            gate = Gate(device)
            if gate.net not in SUPPLIES:
                self.gates.append(gate)
            elif (self.side, gate.net) == ("n", "VSS"):
                self.ties.append(gate)
            else:
                raise InputError(f"{name} has its gate on {gate.net}; only an nMOS gate on VSS can be tied here")
            for side, strip_index in enumerate(order):
                net = (left, right)[side]
                if side == 0 and shared:
                    strip = previous
                else:
                    contacts = sorted(device.placed(contact) for contact in device.contacts[strip_index])
                    strip = Strip(net, device.placed(device.strips[strip_index]),
                                  device.placed(device.regions[strip_index]), contacts, self)
                    self.strips.append(strip)
                    if side == 0 and previous is not None:
                        self.bridges.append((previous, strip))
                        strip.bridge = previous
                strip.users.append(f"{name}.{'source' if device.nets['source'] == net else 'drain'}")
            previous = strip
            cursor = device.placed(device.activ).right + ACTIV_SPACE
        return cursor

    def move(self, x, y):
        shift = pya.Trans(x, y)
        for device in self.devices:
            device.trans = shift * device.trans
        for strip in self.strips:
            strip.box = strip.box.transformed(shift)
            strip.region = strip.region.transformed(shift)
            strip.contacts = [contact.transformed(shift) for contact in strip.contacts]

    def extent(self, what):
        result = pya.Box()
        for device in self.devices:
            result += device.placed(getattr(device, what))
        return result


class Column:
    """A Metal2 wire across the rows. In each channel it reaches from the row to a trunk ("row"), from
    the ring to a trunk ("far"), or right across ("through")."""

    def __init__(self, net, x, strip=None):
        self.net, self.x, self.strip = net, x, strip
        self.reach = {}
        self.box = None


class Net:
    """The strips and gates of one signal net, and its wiring for one choice of where it crosses the ring."""

    def __init__(self, name):
        self.name = name
        self.strips = {"p": [], "n": []}
        self.gates = {"p": [], "n": []}
        self.connect(None)

    @property
    def sides(self):
        return [side for side in "pn" if self.strips[side] or self.gates[side]]

    def connect(self, crossing):
        """A crossing is one of the net's own strips, whose column then runs on into the other channel,
        or a supply strip that carries no column of its own, over which a column joins the two trunks."""
        self.crossing, self.trunks, self.columns, self.depth, self.vias = crossing, {}, [], {}, []
        own = crossing is not None and crossing.net == self.name
        for side in self.sides:
            strips = self.strips[side]
            lone = not self.gates[side] and len(strips) == 1 and (
                strips[0] is crossing or own and crossing.row.side != side and strips[0].x == crossing.x)
            if not lone:
                self.trunks[side] = None
        for side in self.sides:
            for strip in self.strips[side]:
                if strip is not crossing and side in self.trunks:
                    column = Column(self.name, strip.x, strip)
                    column.reach[side] = "row"
                    self.columns.append(column)
        if own:
            column = Column(self.name, crossing.x, crossing)
            for side in self.sides:
                column.reach[side] = "through" if side == crossing.row.side or side not in self.trunks else "far"
            self.columns.append(column)
        elif crossing is not None:
            column = Column(self.name, crossing.x)
            column.reach = {"p": "far", "n": "far"}
            self.columns.append(column)
        for side in self.trunks:
            points = [(column.x, VIA_REACH) for column in self.columns if side in column.reach]
            points += [(gate.x, max(POLY_PAD, gate.box.width(), CONTACT + 2 * CONTACT_ENDCAP) // 2)
                       for gate in self.gates[side]]
            low, high = min(x - reach for x, reach in points), max(x + reach for x, reach in points)
            if high - low < TRUNK_LENGTH:
                low = min(low, snap_down((low + high) // 2 - TRUNK_LENGTH // 2))
                high = max(high, low + TRUNK_LENGTH)
            self.trunks[side] = (low, high)

    def cost(self):
        length = sum(high - low + TRACK_PITCH for low, high in self.trunks.values())
        return length * (HIGH_IMPEDANCE_WEIGHT if self.name in HIGH_IMPEDANCE else 1)

    def inside(self, bounds):
        return all(bounds[side][0] <= low and high <= bounds[side][1] for side, (low, high) in self.trunks.items())

    def collides(self, other):
        for first in self.columns:
            for second in other.columns:
                if abs(first.x - second.x) >= COLUMN_PITCH:
                    continue
                for side in set(first.reach) & set(second.reach):
                    if {first.reach[side], second.reach[side]} != {"row", "far"}:
                        return True
        return False


def load_devices(layout):
    sized = sizes_module.load_for(sizes_path, KIT, "PCells")
    if sized.cell not in FLOORPLANS:
        raise InputError(f"{sizes_path} sizes {sized.cell}, which has no floorplan here; "
                         f"the cells are {', '.join(FLOORPLANS)}")
    return sized.cell, {entry.name: Device(layout, entry, sized.devices[entry.name])
                        for entry in present(sized.cell, sized.devices)}


def without_absent(chain, devices):
    """A chain split where it names a device that the sizes file leaves out, such as the leakers of the first
    cut, into the chains on either side that still hold a device."""
    parts, current = [], [chain[0]]
    for name, net in zip(chain[1::2], chain[2::2]):
        if name in devices:
            current += [name, net]
        else:
            parts.append(current)
            current = [net]
    parts.append(current)
    return [part for part in parts if len(part) > 1]


def place_rows(devices, pmos_row, nmos_row):
    vddl, pmos, nmos = Row("VDDL", "p"), Row("pMOS", "p"), Row("nMOS", "n")
    vddl.place(VDDL_ROW, devices, NWELL_PACTIV_ENCLOSURE)
    mpi = vddl.devices[0]
    activ = mpi.placed(mpi.activ)
    tap_left = max(activ.right + ACTIV_SPACE, mpi.placed(mpi.select).right + PSD_NTAP_SPACE)
    vddl.tap = pya.Box(tap_left, activ.bottom, tap_left + TAP, activ.top)
    vddl.well_right = max(activ.right + NWELL_PACTIV_ENCLOSURE, vddl.tap.right + NWELL_TIE_ENCLOSURE)
    cursor = vddl.well_right + NWELL_SPACE_OTHER_NET + NWELL_PACTIV_ENCLOSURE
    for chain in (part for whole in pmos_row for part in without_absent(whole, devices)):
        cursor = pmos.place(chain, devices, cursor)
    cursor = 0
    for chain in (part for whole in nmos_row for part in without_absent(whole, devices)):
        cursor = nmos.place(chain, devices, cursor)
    placed = [device.name for row in (vddl, pmos, nmos) for device in row.devices]
    if missing := sorted(set(devices) - set(placed)):
        raise InputError(f"no row places {', '.join(missing)}")
    return vddl, pmos, nmos


def collect_nets(rows):
    nets = {}
    for row in rows:
        for strip in row.strips:
            if strip.net not in SUPPLIES and strip.bridge is None:
                nets.setdefault(strip.net, Net(strip.net)).strips[row.side].append(strip)
        for gate in row.gates:
            nets.setdefault(gate.net, Net(gate.net)).gates[row.side].append(gate)
    return {name: net for name, net in nets.items()
            if sum(len(net.strips[side]) + len(net.gates[side]) for side in "pn") > 1}


def route(rows, tracks, bounds):
    """Picks where each net that spans both rows crosses the ring. The first workable set, taken
    cheapest first, is then improved one net at a time while that saves tracks or wire."""
    nets = collect_nets(rows)
    slots = [strip for row in rows for strip in row.strips
             if strip.net in ("VDDH", "VSS") and strip.bridge is None]
    spanning = [net for net in nets.values() if len(net.sides) == 2]
    fixed = [net for net in nets.values() if len(net.sides) == 1]
    for net in fixed:
        net.connect(None)
        if not net.inside(bounds):
            raise InputError(f"the trunk of {net.name} runs outside the guard ring")
    options = {}
    for net in spanning:
        scored = []
        for option in net.strips["p"] + net.strips["n"] + slots:
            net.connect(option)
            if net.inside(bounds):
                scored.append((net.cost(), option.x, option))
        scored.sort(key=lambda item: item[:2])
        options[net.name] = [option for _, _, option in scored[:CROSSING_CHOICES]]
    spanning.sort(key=lambda net: (len(options[net.name]), net.name))

    scores = {}

    def score(choice):
        key = tuple(id(choice[net.name]) for net in spanning)
        if key not in scores:
            scores[key] = evaluate(choice)
        return scores[key]

    def evaluate(choice):
        for net in spanning:
            net.connect(choice[net.name])
        placed = spanning + fixed
        if any(first.collides(second) for index, first in enumerate(placed) for second in placed[index + 1:]):
            return None
        try:
            counts = tracks(nets)
        except InputError:
            return None
        return sum(counts), sum(net.cost() for net in nets.values()), counts

    budget = [CROSSING_STEPS]

    def search(index, chosen):
        budget[0] -= 1
        if budget[0] < 0:
            return None
        if index == len(spanning):
            return dict(chosen) if score(chosen) else None
        net = spanning[index]
        for option in options[net.name]:
            net.connect(option)
            if not any(net.collides(spanning[other]) for other in range(index)) and \
                    not any(net.collides(other) for other in fixed):
                chosen[net.name] = option
                found = search(index + 1, chosen)
                if found is not None:
                    return found
                del chosen[net.name]
        return None

    best = search(0, {})
    if best is None:
        raise InputError("no choice of crossings lets the columns of both channels clear each other")
    best_score = score(best)
    improved = True
    while improved:
        improved = False
        for net in spanning:
            for option in options[net.name]:
                trial = dict(best, **{net.name: option})
                result = score(trial)
                if result is not None and result[:2] < best_score[:2]:
                    best, best_score, improved = trial, result, True
    evaluate(best)
    return nets, best_score


def assign_tracks(nets, side, floors):
    """Chooses a track for every trunk of one channel. Trunks that overlap along the row take different
    tracks, and a column from the row that meets a column from the ring must end nearer the row."""
    trunks = {name: net.trunks[side] for name, net in nets.items() if side in net.trunks}
    columns = [column for net in nets.values() for column in net.columns if side in column.reach]
    apart, after = set(), {}
    for first in trunks:
        for second in trunks:
            if first < second and trunks[first][0] < trunks[second][1] + METAL1_SPACE \
                    and trunks[second][0] < trunks[first][1] + METAL1_SPACE:
                apart.add((first, second))
    for first in columns:
        for second in columns:
            if first is second or abs(first.x - second.x) >= COLUMN_PITCH:
                continue
            if first.net == second.net:
                continue
            kinds = (first.reach[side], second.reach[side])
            if kinds == ("row", "far"):
                after.setdefault(second.net, []).append(first.net)
            elif kinds != ("far", "row"):
                raise InputError(f"the columns of {first.net} and {second.net} collide at x = "
                                 f"{first.x / 1000:.3f} um; choose other crossings")
    # earliest track of each trunk
    names = sorted(trunks, key=lambda name: (trunks[name][0], name))
    earliest = {name: floors(trunks[name]) for name in names}
    for _ in range(len(names) + 1):
        changed = False
        for name in names:
            for before in after.get(name, []):
                if earliest[before] + COLUMN_GAP_TRACKS > earliest[name]:
                    earliest[name] = earliest[before] + COLUMN_GAP_TRACKS
                    changed = True
        if not changed:
            break
    else:
        raise InputError(f"the columns of the {side} channel meet in a loop")
    density = max((sum(1 for other in names
                       if trunks[other][0] <= trunks[name][0] < trunks[other][1] + METAL1_SPACE)
                   for name in names), default=0)

    def fits(name, depth, chosen):
        for other, other_depth in chosen.items():
            if other_depth == depth and (min(name, other), max(name, other)) in apart:
                return False
            if other in after.get(name, []) and depth < other_depth + COLUMN_GAP_TRACKS:
                return False
            if name in after.get(other, []) and other_depth < depth + COLUMN_GAP_TRACKS:
                return False
        return True

    def search(index, chosen, tracks, budget):
        budget[0] -= 1
        if index == len(names) or budget[0] < 0:
            return dict(chosen) if index == len(names) else None
        name = names[index]
        for depth in range(earliest[name], tracks):
            if fits(name, depth, chosen):
                chosen[name] = depth
                found = search(index + 1, chosen, tracks, budget)
                if found:
                    return found
                del chosen[name]
        return None

    least = max([density] + [depth + 1 for depth in earliest.values()])
    for tracks in range(least, least + SPARE_TRACKS + 1):
        found = search(0, {}, tracks, [TRACK_STEPS])
        if found is not None:
            for name, depth in found.items():
                nets[name].depth[side] = depth
            return tracks
    raise InputError(f"no tracks fit the trunks of the {side} channel")


def intrusion_floor(boxes, edge):
    """Lowest track a trunk may take where it passes under a device or a tap that reaches past the row's edge."""

    def floor(interval):
        depth = 0
        for box in boxes:
            if interval[0] < box.right + METAL1_SPACE and box.left - METAL1_SPACE < interval[1]:
                depth = max(depth, math.ceil((edge - box.bottom) / TRACK_PITCH))
        return depth

    return floor


def contact_row(box):
    """Contacts in one line along the longer side of a tap box, centred."""
    along_x = box.width() >= box.height()
    length = box.width() if along_x else box.height()
    count = (length - 2 * CONTACT_ACTIV_ENCLOSURE + CONTACT_SPACE) // (CONTACT + CONTACT_SPACE)
    start = snap_down((length - count * CONTACT - (count - 1) * CONTACT_SPACE) // 2)
    across = snap_down(((box.height() if along_x else box.width()) - CONTACT) // 2)
    result = []
    for index in range(count):
        offset = start + index * (CONTACT + CONTACT_SPACE)
        if along_x:
            result.append(pya.Box(box.left + offset, box.bottom + across, box.left + offset + CONTACT,
                                  box.bottom + across + CONTACT))
        else:
            result.append(pya.Box(box.left + across, box.bottom + offset, box.left + across + CONTACT,
                                  box.bottom + offset + CONTACT))
    return result


def build():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    wires = Wires()
    cell, devices = load_devices(layout)
    top = layout.create_cell(cell)

    def draw(name, box):
        top.shapes(layout.layer(*LAYERS[name])).insert(box)

    vddl, pmos, nmos = place_rows(devices, *FLOORPLANS[cell])
    rows = (vddl, pmos, nmos)

    # crossings and tracks
    # The VDDL tap is as tall as MPI, so a trunk that passes under either keeps clear of both.
    floor = intrusion_floor([device.placed(device.activ) for device in vddl.devices] + [vddl.tap],
                            pmos.extent("activ").bottom)

    def tracks(nets):
        return assign_tracks(nets, "p", floor), assign_tracks(nets, "n", lambda interval: 0)

    def routed():
        activ = nmos.extent("activ")
        bounds = {"p": (-sys.maxsize, sys.maxsize),
                  "n": (activ.left - RING_GAP + METAL1_SPACE, activ.right + RING_GAP - METAL1_SPACE)}
        return route(rows, tracks, bounds)

    # Right edges flush. Where the ring is wider than the wells above it, it may slide right as far as the
    # left edge of the VDDL well at no cost in width, and we keep the offset that routes with the fewest
    # tracks and the least wire.
    ring_edge = RING_GAP + TAP + PSD_PTAP_ENCLOSURE
    nmos.move(pmos.extent("activ").right + NWELL_PACTIV_ENCLOSURE - (nmos.extent("activ").right + ring_edge), 0)
    slack = max(0, vddl.extent("activ").left - NWELL_PACTIV_ENCLOSURE - (nmos.extent("activ").left - ring_edge))
    scores, moved, failure = {}, 0, None
    for offset in sorted(set(range(0, slack, SLIDE_STEP)) | {snap_down(slack)}):
        nmos.move(offset - moved, 0)
        moved = offset
        try:
            scores[offset] = routed()[1][:2]
        except InputError as error:
            failure = error
    if not scores:
        raise failure
    best = min(scores, key=lambda offset: (scores[offset], offset))
    nmos.move(best - moved, 0)
    nets, (_, _, (pmos_tracks, nmos_tracks)) = routed()
    nmos_activ = nmos.extent("activ")
    ring_left, ring_right = nmos_activ.left - RING_GAP, nmos_activ.right + RING_GAP

    # Ties to VSS below the row. The pad's Metal1 runs down into the ring, so it keeps M1.b from the
    # drain strip above it as well as Cnt.e from the device's Activ.
    ties = [(gate, snap_down(gate.device.placed(gate.device.activ).bottom
                             - max(POLY_CONTACT_ACTIV_SPACE, METAL1_SPACE) - CONTACT // 2)) for gate in nmos.ties]

    # heights, nMOS centre line up
    nmos_track = {depth: nmos_activ.top + CHANNEL_MARGIN + depth * TRACK_PITCH for depth in range(nmos_tracks)}
    ring_bottom = [min(device.placed(device.channel).bottom - PSD_NGATE_SPACE - PSD_PTAP_ENCLOSURE,
                       device.placed(device.activ).bottom - RING_GAP,
                       device.placed(device.poly).bottom - POLY_ACTIV_SPACE) for device in nmos.devices]
    ring_bottom += [y - max(CONTACT // 2 + POLY_CONTACT_ACTIV_SPACE, POLY_PAD // 2 + POLY_ACTIV_SPACE)
                    for _, y in ties]
    ring_inner = pya.Box(ring_left, snap_down(min(ring_bottom)), ring_right,
                         nmos_track[nmos_tracks - 1] + CHANNEL_MARGIN)
    ring_outer = ring_inner.enlarged(TAP, TAP)
    pmos_floor = ring_outer.top + CHANNEL_MARGIN
    pmos_track_offset = {depth: (pmos_tracks - 1 - depth) * TRACK_PITCH for depth in range(pmos_tracks)}
    lowest = min(device.placed(device.activ).bottom for device in pmos.devices)
    select_bottom = min(device.placed(device.select).bottom for device in pmos.devices)
    mpi_bottom = vddl.extent("activ").bottom
    rise = snap_up(max(
        pmos_floor + pmos_track_offset[0] + CHANNEL_MARGIN - lowest,
        ring_outer.top + PSD_PTAP_ENCLOSURE + PSD_SPACE - select_bottom,
        ring_outer.top + NWELL_PTAP_SPACE + NWELL_PACTIV_ENCLOSURE - lowest,
        ring_outer.top + NWELL_PTAP_SPACE + NWELL_PACTIV_ENCLOSURE - mpi_bottom))
    vddl.move(0, rise)
    pmos.move(0, rise)
    vddl.tap.move(0, rise)
    pmos_track = {depth: pmos_floor + offset for depth, offset in pmos_track_offset.items()}
    track_y = {"p": pmos_track, "n": nmos_track}

    # devices
    for row in rows:
        for device in row.devices:
            top.insert(pya.CellInstArray(device.cell.cell_index(), device.trans))

    # wells, select and taps
    pmos_activ = pmos.extent("activ")
    rail_bottom = snap_up(max(max(device.placed(device.activ).top + ACTIV_SPACE,
                                  device.placed(device.select).top + PSD_NTAP_SPACE) for device in pmos.devices))
    vddh_well = pya.Box(pmos_activ.left - NWELL_PACTIV_ENCLOSURE, pmos_activ.bottom - NWELL_PACTIV_ENCLOSURE,
                        pmos_activ.right + NWELL_PACTIV_ENCLOSURE, rail_bottom + TAP + NWELL_TIE_ENCLOSURE)
    rail = pya.Box(vddh_well.left + NWELL_TIE_ENCLOSURE, rail_bottom,
                   vddh_well.right - NWELL_TIE_ENCLOSURE, rail_bottom + TAP)
    mpi_activ = vddl.extent("activ")
    vddl_well = pya.Box(mpi_activ.left - NWELL_PACTIV_ENCLOSURE,
                        min(mpi_activ.bottom - NWELL_PACTIV_ENCLOSURE, vddl.tap.bottom - NWELL_TIE_ENCLOSURE),
                        vddl.well_right,
                        max(mpi_activ.top + NWELL_PACTIV_ENCLOSURE, vddl.tap.top + NWELL_TIE_ENCLOSURE))
    draw("NWell", vddh_well)
    draw("NWell", vddl_well)
    draw("pSD", pmos.extent("select"))
    for tap in (rail, vddl.tap):
        draw("Activ", tap)
        draw("Metal1", tap)
        for contact in contact_row(tap):
            draw("Cont", contact)

    # guard ring
    ring = pya.Region(ring_outer) - pya.Region(ring_inner)
    top.shapes(layout.layer(*LAYERS["Activ"])).insert(ring)
    top.shapes(layout.layer(*LAYERS["Metal1"])).insert(ring)
    select = pya.Region(ring_outer.enlarged(PSD_PTAP_ENCLOSURE, PSD_PTAP_ENCLOSURE))
    select -= pya.Region(ring_inner.enlarged(-PSD_PTAP_ENCLOSURE, -PSD_PTAP_ENCLOSURE))
    top.shapes(layout.layer(*LAYERS["pSD"])).insert(select)
    clearance = CONTACT_SPACE - 2 * CONTACT_ACTIV_ENCLOSURE
    sides = [
        pya.Box(ring_outer.left, ring_outer.bottom, ring_outer.right, ring_inner.bottom),
        pya.Box(ring_outer.left, ring_inner.top, ring_outer.right, ring_outer.top),
        pya.Box(ring_outer.left, ring_inner.bottom + clearance, ring_inner.left, ring_inner.top - clearance),
        pya.Box(ring_inner.right, ring_inner.bottom + clearance, ring_outer.right, ring_inner.top - clearance),
    ]
    for side in sides:
        for contact in contact_row(side):
            draw("Cont", contact)

    # supply straps
    for strip in pmos.strips:
        if strip.net == "VDDH":
            draw("Metal1", pya.Box(strip.box.left, strip.box.bottom, strip.box.right, rail.top))
    for strip in nmos.strips:
        if strip.net == "VSS":
            draw("Metal1", pya.Box(strip.box.left, ring_outer.bottom, strip.box.right, strip.box.top))
    for strip in vddl.strips:
        if strip.net == "VDDL":
            draw("Metal1", pya.Box(strip.box.left, strip.box.bottom, vddl.tap.right, strip.box.top))

    # Redraw every strip, wide enough for M1.d, so that no net leans on the Metal1 of a PCell.
    # The MN8 fault takes one device out of a row and must leave the other nets whole.
    for row in rows:
        for strip in row.strips:
            height = strip.region.height()
            half = max(strip.box.width(), 2 * GRID + math.ceil(METAL1_AREA * 1e6 / height)) // (2 * GRID) * GRID
            draw("Metal1", pya.Box(strip.x - half, strip.region.bottom, strip.x + half, strip.region.top))
        for first, second in row.bridges:
            draw("Metal1", pya.Box(first.box.left, max(first.box.bottom, second.box.bottom),
                                   second.box.right, min(first.box.top, second.box.top)))

    # gate ties
    for gate, y in ties:
        poly = gate.box
        half = max(POLY_PAD, poly.width()) // 2
        draw("GatPoly", pya.Box(poly.left, y, poly.right, poly.bottom))
        draw("GatPoly", pya.Box(gate.x - half, y - POLY_PAD // 2, gate.x + half, y + POLY_PAD // 2))
        draw("Cont", pya.Box(gate.x - CONTACT // 2, y - CONTACT // 2, gate.x + CONTACT // 2, y + CONTACT // 2))
        pad = pya.Box(gate.x - CONTACT // 2 - CONTACT_ENDCAP, ring_inner.bottom,
                      gate.x + CONTACT // 2 + CONTACT_ENDCAP, y + CONTACT // 2)
        draw("Metal1", pad)
        # A short gate leaves a notch between the pad and the VSS strap beside it, which M1.b counts as
        # a space, so the two are joined.
        for strip in nmos.strips:
            if strip.net == "VSS":
                left, right = min(pad.right, strip.box.right), max(pad.left, strip.box.left)
                if 0 < right - left < METAL1_SPACE:
                    draw("Metal1", pya.Box(left, pad.bottom, right, pad.top))

    # strip and bridge wire
    for row in rows:
        for strip in row.strips:
            wires.add(strip.net, "Metal1", "strips", strip.metal())
            wires.count(strip.net, "contacts", len(strip.contacts))
        for first, second in row.bridges:
            if second.box.left > first.box.right:
                gap = pya.Box(first.box.right, max(first.box.bottom, second.box.bottom),
                              second.box.left, min(first.box.top, second.box.top))
                wires.add(first.net, "Metal1", "bridges", gap)

    # trunks, gates and columns
    def via(net, x, y):
        # joined columns share one via
        if any(y == other_y and abs(x - other_x) < VIA + VIA_SPACE for other_x, other_y in net.vias):
            return
        net.vias.append((x, y))
        draw("Via1", pya.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))

    # the top side of the ring lies beside the outer track of both channels
    parallel = {"Metal1": [("VSS", pya.Box(ring_outer.left, ring_inner.top, ring_outer.right, ring_outer.top))],
                "Metal2": []}
    for net in nets.values():
        for side, (low, high) in net.trunks.items():
            y = track_y[side][net.depth[side]]
            trunk = pya.Box(low, y - TRUNK // 2, high, y + TRUNK // 2)
            draw("Metal1", trunk)
            wires.add(net.name, "Metal1", "trunks", trunk)
            parallel["Metal1"].append((net.name, trunk))
            for gate in net.gates[side]:
                poly = gate.box
                # the run reaches from the channel to the trunk, and the end is the PCell's far endcap
                channel = gate.device.placed(gate.device.channel)
                if side == "p":
                    draw("GatPoly", pya.Box(poly.left, y, poly.right, poly.bottom))
                    run = pya.Box(poly.left, y, poly.right, channel.bottom)
                    end = pya.Box(poly.left, channel.top, poly.right, poly.top)
                else:
                    draw("GatPoly", pya.Box(poly.left, poly.top, poly.right, y))
                    run = pya.Box(poly.left, channel.top, poly.right, y)
                    end = pya.Box(poly.left, poly.bottom, poly.right, channel.bottom)
                half = max(POLY_PAD, poly.width()) // 2
                pad = pya.Box(gate.x - half, y - POLY_PAD // 2, gate.x + half, y + POLY_PAD // 2)
                draw("GatPoly", pad)
                draw("Cont", pya.Box(gate.x - CONTACT // 2, y - CONTACT // 2,
                                     gate.x + CONTACT // 2, y + CONTACT // 2))
                wires.add(net.name, "GatPoly", "runs", run)
                wires.add(net.name, "GatPoly", "ends", end)
                wires.add(net.name, "GatPoly", "pads", pad)
                wires.count(net.name, "contacts", 1)
        for column in net.columns:
            stops = [track_y[side][net.depth[side]] for side in column.reach if side in net.trunks]
            if column.strip is not None:
                stops.append(column.strip.y)
            for side, reach in column.reach.items():
                if reach == "through" and side not in net.trunks and column.strip.row.side != side:
                    stops.append(net.strips[side][0].y)
            for y in stops:
                via(net, column.x, y)
            column.box = pya.Box(column.x - METAL2_WIDTH // 2, min(stops) - VIA_REACH,
                                 column.x + METAL2_WIDTH // 2, max(stops) + VIA_REACH)
            draw("Metal2", column.box)
            wires.add(net.name, "Metal2", "columns", column.box)
            parallel["Metal2"].append((net.name, column.box))
        # Join two columns of one net that meet at a trunk, since a slot between them would break M2.b.
        for first in net.columns:
            for second in net.columns:
                if first.x < second.x < first.x + COLUMN_PITCH:
                    low = max(first.box.bottom, second.box.bottom)
                    high = min(first.box.top, second.box.top)
                    if high > low:
                        draw("Metal2", pya.Box(first.box.left, low, second.box.right, high))
                        if second.box.left > first.box.right:
                            wires.add(net.name, "Metal2", "joins", pya.Box(first.box.right, low, second.box.left, high))
                    elif low - high < METAL2_SPACE:
                        raise InputError(f"two columns of {net.name} at x = {first.x / 1000:.3f} um end too close")
        for side in "pn":
            for strip in net.strips[side]:
                if any(column.strip is strip or column.x == strip.x and side in column.reach
                       for column in net.columns):
                    pad = pya.Box(strip.x - TRUNK // 2, strip.y - VIA_REACH,
                                  strip.x + TRUNK // 2, strip.y + VIA_REACH)
                    draw("Metal1", pad)
                    wires.add(net.name, "Metal1", "pads", pad)
        wires.count(net.name, "vias", len(net.vias))

    wires.beside("Metal1", parallel["Metal1"], "y")
    wires.beside("Metal2", parallel["Metal2"], "x")

    # pins and probe labels
    def crossing_column(name):
        net = nets[name]
        return next(column for column in net.columns if column.strip is net.crossing or column.strip is None)

    ports = {
        "VSS": sides[0],
        "VDDH": rail,
        "VDDL": vddl.tap,
        "IN": crossing_column("IN").box,
        "OUT": crossing_column("OUT").box,
    }
    for name in PINS[cell]:
        layer = PORT_LAYERS[name]
        draw(f"{layer}.pin", ports[name])
        top.shapes(layout.layer(*LAYERS[f"{layer}.text"])).insert(pya.Text(name, pya.Trans(ports[name].center())))
    for name in PROBED[cell]:
        column = crossing_column(name)
        spot = pya.Point(column.x, (ring_outer.top + ring_inner.top) // 2)
        top.shapes(layout.layer(*LAYERS["Metal2.text"])).insert(pya.Text(name, pya.Trans(spot)))

    # outline and origin
    outline = top.bbox()
    draw("prBoundary", outline)
    top.transform(pya.Trans(-outline.left, -outline.bottom))

    check_metal2(layout, top)
    return layout, top, wires


def check_metal2(layout, top):
    metal2 = pya.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Metal2"]))).merged()
    for polygon in metal2.each():
        if polygon.area() * 1e-6 < METAL2_AREA:
            raise InputError(f"a Metal2 column at {polygon.bbox()} is below the {METAL2_AREA} um2 minimum area")


def main():
    try:
        layout, top, wires = build()
    except InputError as error:
        print(f"layout/level_shifter.py: {error}", file=sys.stderr)
        raise SystemExit(1)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    if wires_path is not None:
        wires.write(wires_path)
    box = top.dbbox()
    print(f"{top.name}: {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height():.1f} um2, {gds_path}")


main()
