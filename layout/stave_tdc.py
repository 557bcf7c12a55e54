import re
from collections import defaultdict
from pathlib import Path

import pya

NETLIST = globals().get("netlist", "circuits/stave_tdc.sp")
OUTPUT = globals().get("output", "build/layout/stave_tdc.gds")

ACTIV, POLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
M1, VIA1, M2, VIA2, M3, VIA3, M4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
METALS = [M1, M2, M3, M4]
VIAS = [VIA1, VIA2, VIA3]

# rule values in nm
ACTIVE_SPACE = 210
MARGIN = 105          # cell edge to active; a band's pSD runs across its cells
EXIT_HALF = 450       # active edge to the centre of a vertical exit
STACK_HALF = 650      # the same for an exit with a via stack
EXIT_PITCH = 500      # two Metal2 exits side by side
STACK_PITCH = 700     # an exit beside a via stack, whose landings are 0.4 um wide
TRACK_FIRST = 285     # active edge to the first track's centre
TRACK_PITCH = 500     # poly pads and Metal2 ends on neighbouring tracks keep their spacing
TRACK_WIDTH = 210
RAIL_WIDTH = 400
ROW_BOTTOM = 520      # rail centre to the nmos active: the substrate tap's pSD keeps 0.3 um from the gates
ROW_TOP = 620         # pmos active to the rail centre: the row's pSD keeps clear of the well tap
WELL_GAP = 620
VIA = 190
PAD = 400             # a via stack's landing, large enough for the Metal2 to Metal4 area rule
TAP_PITCH = 5000
EDGE = 1600           # the supply straps lie outside it
LEAD = 1000           # room before a stage's first inverter, which keeps its middle node off the fb tap's exit

# netlist

def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.lower())
    return float(match[1]) * scale.get(match[2], 1)


def read_netlist(path):
    lines, devices = [], {}
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        if not words[0][0] in "XxRrCc" or "w=" not in line.lower():
            continue
        plain = [word for word in words[1:] if "=" not in word]
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        devices[words[0]] = {"model": plain[-1], "nets": [net.lower() for net in plain[:-1]],
                             "w": round(number(values["w"]) * 1e9), "l": round(number(values["l"]) * 1e9),
                             "ng": int(values.get("ng", 1))}
    return devices


DEVICES = read_netlist(NETLIST)
DRAWN = set()


def device(name):
    if "XM_" + name not in DEVICES:
        raise RuntimeError(f"{NETLIST} has no device XM_{name}")
    if "XM_" + name in DRAWN:
        raise RuntimeError(f"XM_{name} is drawn twice")
    DRAWN.add("XM_" + name)
    return DEVICES["XM_" + name]


def gate(name):
    return DEVICES["XM_" + name]["nets"][1]


# layout and primitives

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def um(value):
    return f"{value / 1000:g}u"


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(layer[0], 25)).insert(pya.Text(text, pya.Trans(x, y)))


def stack(cell, x, y, bottom, top):
    """Vias from metal bottom to metal top (0 is Metal1) at one point, with a landing on each metal above the first."""
    for level in range(bottom, top):
        square(cell, VIAS[level], x, y, VIA)
    for level in range(max(bottom, 1), top + 1):
        square(cell, METALS[level], x, y, PAD)


class Part:
    """A PCell variant with its Metal1 strips and gates, in its own coordinates."""

    def __init__(self, kind, params):
        self.cell = layout.create_cell(kind, "SG13_dev", params)
        self.cell_index = self.cell.cell_index()
        bounds = self.cell.bbox_per_layer(layout.layer(*ACTIV))
        self.width, self.height = bounds.right, bounds.top
        self.strips = sorted((shape.bbox() for shape in pya.Region(self.cell.begin_shapes_rec(layout.layer(*M1))).merged().each()),
                             key=lambda one: one.left)
        self.gates = sorted((shape.bbox() for shape in pya.Region(self.cell.begin_shapes_rec(layout.layer(*POLY))).merged().each()),
                            key=lambda one: one.left)


PARTS = {}


def part(name):
    found = DEVICES["XM_" + name]
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[found["model"]]
    key = (kind, found["w"], found["l"], found["ng"])
    if key not in PARTS:
        PARTS[key] = Part(kind, {"w": um(found["w"]), "l": um(found["l"]), "ng": str(found["ng"])})
    return kind, PARTS[key]


# devices and slots

class Mos:
    """One transistor of the netlist, with the nets that the layout gives its source, gate and drain."""

    def __init__(self, name, s, g, d):
        self.name, self.s, self.g, self.d = name, s, g, d
        found = device(name)
        self.kind, self.part = part(name)
        bulk = "vss" if self.kind == "nmos" else "vddd"
        # source and drain may be drawn either way round, which keeps the drops of one slot apart
        if found["nets"] not in ([d, g, s, bulk], [s, g, d, bulk]):
            drawn = [d, g, s, bulk]
            raise RuntimeError(f"XM_{name} is {' '.join(found['nets'])} in {NETLIST}, the layout draws {' '.join(drawn)}")


class Exit:
    """A vertical Metal2 from a net's track to the band's edge on side "n", "p" or both, or a via stack up to
    another metal. An exit without a net keeps its place free for a wire of a neighbouring band. The tracks of
    the nets in also reach the exit as well, and centre places it that far from the middle of the band."""

    def __init__(self, net, side=None, at=None, metal=2, half=None, also=(), centre=None):
        self.net, self.side, self.at, self.metal, self.also, self.centre = net, side, at, metal, also, centre
        self.half = half or (STACK_HALF if metal > 2 else EXIT_HALF)


class Slot:
    def __init__(self, n=None, p=None, width=0):
        self.n, self.p = n, p
        self.width = max([width] + [one.part.width for one in (n, p) if one])


class Spacer:
    """Where a band takes the room it is given beyond its natural width."""


def inverter(name, source, out):
    """The nmos and pmos of one inverter, XM_<name>_n and XM_<name>_p."""
    return Slot(Mos(f"{name}_n", "vss", source, out), Mos(f"{name}_p", "vddd", source, out))


def width_of(name):
    return part(name)[1].width


class Band:
    """A row of nmos under a row of pmos, with horizontal Metal1 tracks between them, one net a track piece."""

    def __init__(self, name, slots, levels, reach=None):
        self.name, self.slots, self.levels, self.reach = name, slots, levels, reach or {}
        self.place()

    def place(self, width=None):
        last = None
        for slot in self.slots:
            if isinstance(slot, Spacer):
                continue
            if isinstance(slot, Exit):
                if last is None:
                    start = MARGIN - ACTIVE_SPACE + slot.half
                elif last[0] == "exit":
                    start = last[1] + (EXIT_PITCH if slot.half == last[2] == EXIT_HALF else STACK_PITCH)
                else:
                    start = last[1] + slot.half
                slot.x = max(start, slot.at or 0)
                last = ("exit", slot.x, slot.half)
            else:
                slot.x = MARGIN if last is None else last[1] + last[2] if last[0] == "exit" else last[1] + ACTIVE_SPACE
                last = ("active", slot.x + slot.width)
        self.natural = last[1] + (last[2] - ACTIVE_SPACE if last[0] == "exit" else 0) + MARGIN
        self.width = width or self.natural
        if self.width < self.natural:
            raise RuntimeError(f"{self.name} needs {self.natural} nm, more than the {self.width} nm it is given")
        spacer = next((n for n, slot in enumerate(self.slots) if isinstance(slot, Spacer)), None)
        if spacer is not None:
            for slot in self.slots[spacer:]:
                if not isinstance(slot, Spacer):
                    slot.x += self.width - self.natural

    def heights(self):
        rows = {"n": [0], "p": [0]}
        for slot in self.slots:
            for row in ("n", "p"):
                if isinstance(slot, Slot) and getattr(slot, row):
                    rows[row].append(getattr(slot, row).part.height)
        return max(rows["n"]), max(rows["p"]), max(self.levels.values()) + 1

    def exit(self, net, metal=None):
        return next(slot for slot in self.slots if isinstance(slot, Exit) and slot.net == net and metal in (None, slot.metal))

    def draw(self, geometry):
        cell = layout.create_cell(self.name)
        track = geometry.track
        self.geometry = geometry
        ends, metal2, poly = defaultdict(list), [], []
        self.drops = defaultdict(list)
        for slot in self.slots:
            if isinstance(slot, Spacer):
                continue
            if isinstance(slot, Exit):
                for net in slot.also:
                    ends[net].append(slot.x)
                if slot.net is None:
                    continue
                ends[slot.net].append(slot.x)
                y = track(self.level(slot.net))
                square(cell, VIA1, slot.x, y, VIA)
                if slot.metal > 2:
                    stack(cell, slot.x, y, 1, slot.metal - 1)
                    metal2.append((slot.net, pya.Box(slot.x - PAD // 2, y - PAD // 2, slot.x + PAD // 2, y + PAD // 2)))
                else:
                    low = -100 if slot.side in ("n", "both") else y - 145
                    high = geometry.height + 100 if slot.side in ("p", "both") else y + 145
                    line = pya.Box(slot.x - 100, low, slot.x + 100, high)
                    box(cell, M2, line.left, line.bottom, line.right, line.top)
                    metal2.append((slot.net, line))
                    # the via sits 50 nm inside the rail, which leaves the Metal2 its endcap
                    if slot.net == {"n": "vss", "p": "vddd"}.get(slot.side):
                        square(cell, VIA1, slot.x, 50 if slot.side == "n" else geometry.height - 50, VIA)
                continue
            shared = {}
            for row, mos in (("n", slot.n), ("p", slot.p)):
                if not mos:
                    continue
                piece = mos.part
                y0 = geometry.n_bottom if row == "n" else geometry.p_top - piece.height
                place = pya.Trans(slot.x, y0)
                cell.insert(pya.CellInstArray(piece.cell_index, place))
                rail = "vss" if row == "n" else "vddd"
                for index, strip in enumerate(piece.strips):
                    strip = place * strip
                    net = mos.s if index % 2 == 0 else mos.d
                    if net == rail:
                        far = 0 if row == "n" else geometry.height
                        box(cell, M1, strip.left, far, strip.right, strip.bottom + 100 if row == "n" else strip.top - 100)
                        continue
                    # the pmos lands where the nmos of the same net does, so that one via takes both
                    x = next((seen for seen in shared.get(net, []) if abs(seen - strip.center().x) < 500), strip.center().x)
                    shared.setdefault(net, []).append(x)
                    # a landing of at least 0.44 um keeps the Metal1 area rule on short strips
                    if row == "n":
                        far = max(strip.top, strip.bottom + 440)
                        y, near = far - 145, far - 440
                    else:
                        far = min(strip.bottom, strip.top - 440)
                        y, near = far + 145, far + 440
                    box(cell, M1, x - 105, near, x + 105, far)
                    # the joint is as tall as the landing, so that a strip that lands a little aside leaves no notch
                    box(cell, M1, min(x, strip.center().x) - 80, near, max(x, strip.center().x) + 80, far)
                    square(cell, VIA1, x, y, VIA)
                    level_y = track(self.level(net))
                    line = pya.Box(x - 100, min(y, level_y) - 145, x + 100, max(y, level_y) + 145)
                    box(cell, M2, line.left, line.bottom, line.right, line.top)
                    if x not in ends[net]:
                        square(cell, VIA1, x, level_y, VIA)
                    metal2.append((net, line))
                    ends[net].append(x)
                    self.drops[net].append(x)
                for finger in piece.gates:
                    finger = place * finger
                    x = next((seen for seen in shared.get(mos.g, []) if abs(seen - finger.center().x) < 500), finger.center().x)
                    shared.setdefault(mos.g, []).append(x)
                    level_y = track(self.level(mos.g))
                    reach = pya.Box(finger.left, min(finger.top if row == "n" else finger.bottom, level_y),
                                    finger.right, max(finger.top if row == "n" else finger.bottom, level_y))
                    box(cell, POLY, reach.left, reach.bottom, reach.right, reach.top)
                    poly.append((mos.g, reach))
                    pad = pya.Box(min(x - 150, finger.left), level_y - 150, max(x + 150, finger.right), level_y + 150)
                    box(cell, POLY, pad.left, pad.bottom, pad.right, pad.top)
                    poly.append((mos.g, pad))
                    if x not in ends[mos.g]:
                        square(cell, CONT, x, level_y, 160)
                    ends[mos.g].append(x)
        if any(isinstance(slot, Slot) and slot.p for slot in self.slots):
            box(cell, PSD, 0, geometry.p_bottom - 300, self.width, geometry.p_top + 300)
        metal1 = []
        for net, xs in ends.items():
            sides = self.reach.get(net, [])
            xs = xs + [{"left": 0, "right": self.width}[side] for side in sides]
            y = track(self.level(net))
            low = 0 if "left" in sides else min(xs) - 150
            high = self.width if "right" in sides else max(xs) + 150
            if high - low < 500:  # the Metal1 area rule
                low, high = (high - 500, high) if high == self.width else (low, low + 500)
            line = pya.Box(low, y - TRACK_WIDTH // 2, high, y + TRACK_WIDTH // 2)
            box(cell, M1, line.left, line.bottom, line.right, line.top)
            metal1.append((net, line))
        for layer, shapes, space in (("Metal1", metal1, 180), ("Metal2", metal2, 210), ("GatPoly", poly, 180)):
            for n, (net, one) in enumerate(shapes):
                for other, two in shapes[n + 1:]:
                    if one.enlarged(space - 1, space - 1).overlaps(two) and (net != other or not one.touches(two)):
                        raise RuntimeError(f"{self.name}: {net} and {other} come too close on {layer} at {one.center()}")
        self.cell = cell
        return cell

    def level(self, net):
        if net not in self.levels:
            raise RuntimeError(f"{self.name}: the net {net} has no track")
        return self.levels[net]


class Geometry:
    """Heights of one band, shared by every cell drawn in it."""

    def __init__(self, bands):
        n, p, count = (max(values) for values in zip(*(band.heights() for band in bands)))
        self.n_bottom = ROW_BOTTOM
        self.first = ROW_BOTTOM + n + TRACK_FIRST
        p_bottom = max(self.first + (count - 1) * TRACK_PITCH + TRACK_FIRST, ROW_BOTTOM + n + WELL_GAP)
        self.p_bottom, self.p_top = p_bottom, p_bottom + p
        self.height = self.p_top + ROW_TOP

    def track(self, level):
        return self.first + level * TRACK_PITCH


# pieces

def tap_places(out, first):
    """The places where a tap leaves towards its arbiter: the first in the ref line and the last in the fb line,
    1.5 um apart, so that both lines' tracks are alike and the taps pass their arbiter with q and q_b between them."""
    return [Exit(out, "p") if first else Exit(None), Exit(None), Exit(None), Exit(None) if first else Exit(out, "p")]


def stage(line, number, source, first):
    """Two inverters of a delay line from source to <line><number>, drawn running right, with a gate load on the
    middle node in a slow stage and the room for it in a fast one."""
    inner, out = f"{line}{number}_b", f"{line}{number}"
    if f"XM_{line}{number}_load" in DEVICES:
        load = Slot(Mos(f"{line}{number}_load", "vss", inner, "vss"))
    else:
        load = Slot(width=width_of(f"slow{number}_load"))
    slots = [Slot(width=LEAD), inverter(f"{line}{number}a", source, inner), Spacer(), load,
             inverter(f"{line}{number}b", inner, out), *tap_places(out, first)]
    return slots, {source: 0, out: 0, inner: 1}, {source: ["left"], out: ["right"]}


def end_load(name, source, timeout):
    """An end-load inverter, drawn like a stage's first inverter; the ref slow line's also starts the timeout."""
    out = f"{name}_b"
    slots = [Slot(width=LEAD), inverter(name, source, out),
             Exit(out, metal=4) if timeout else Exit(None, half=STACK_HALF)]
    return slots, {source: 0, out: 1}, {source: ["left"]}


DRIVES = ("ref_drive", "fb_drive")


def crossings(drive, real, middle):
    """Two via-stack places, one for each drive's Metal3 to the other line's head, with the timeout's place
    halfway between them. A band draws the stack of the drive it sends or takes, keeps the other place free,
    and runs the drive's track over both."""
    first, second = (Exit(one if one == real else None, metal=3, also=[drive]) for one in DRIVES)
    return [first, middle, second]


def head(own, first):
    """A line head: the wide head pmos with its release stack and the timeout branch, driven from the PFD half
    below it, with the other side's drive on the timeout branch."""
    drive, other, tie = gate(f"{own}_head_p"), gate(f"{own}_head_no"), gate(f"{own}_head_nt")
    out, stack_node, rise = f"{own}_head", f"{own}_head_stack", f"{own}_head_rise"
    slots = [Exit(drive, "p"),
             # the ref head ties its timeout branch off in the room of the fb head's timeout stack
             *crossings(other, other, Exit(tie, "p", half=STACK_HALF) if tie == "vddd" else Exit(tie, metal=3)),
             Slot(Mos(f"{own}_head_n", stack_node, drive, out), Mos(f"{own}_head_p", "vddd", drive, out)),
             Slot(Mos(f"{own}_head_nt", "vss", tie, stack_node), Mos(f"{own}_head_pt", rise, tie, "vddd")),
             Slot(Mos(f"{own}_head_no", stack_node, other, "vss"), Mos(f"{own}_head_po", rise, other, out)),
             *tap_places(out, first)]
    levels = {out: 0, stack_node: 1, drive: 2, rise: 2, other: 3, tie: 4}
    return slots, levels, {out: ["left", "right"]}


def on_gate(prefix, net):
    return next(name[3:] for name, found in DEVICES.items()
                if name.startswith("XM_" + prefix) and found["nets"][1] == net)


def pfd_half(clock, side, first):
    """One half of the PFD: the input buffer, a set-reset state node with its output inverter and weak keeper,
    the line head's drive, and this side's part of the reset gate and delay. The delay's pmos sits in the
    first half and its room in the other."""
    buffered, drive = f"{clock}_input", f"{clock}_drive"
    state, arm, stack_node = f"{side}_b", f"arm_{side}", f"{side}_stack"
    reset = gate(f"{side}_arm_n")
    both_n, both_p, delay_n = on_gate("both_n", side), on_gate("both_p", side), on_gate("delay_n", drive)
    drain, _, source, _ = DEVICES["XM_" + both_n]["nets"]
    delay_far = next(net for net in DEVICES["XM_" + delay_n]["nets"][::2] if net != "delay_stack")
    delay_p = Mos("delay_p", "vddd", "both_b", reset) if first else None
    slots = [Exit(clock, metal=3),
             inverter(f"{clock}_input1", clock, f"{buffered}_b"),
             inverter(f"{clock}_input2", f"{buffered}_b", buffered),
             Slot(Mos(f"{side}_arm_n", "vss", reset, arm), Mos(f"{side}_arm_p", "vddd", buffered, arm)),
             Slot(Mos(f"{side}_set_n1", stack_node, buffered, state), Mos(f"{side}_clear_p", "vddd", arm, state)),
             Slot(Mos(f"{side}_set_n2", "vss", arm, stack_node)),
             inverter(f"{side}_out", state, side),
             inverter(f"{side}_keep", side, state),
             inverter(drive, side, drive),
             Exit(drive, "p"),
             *crossings(drive, drive, Exit(None, metal=3)),
             Slot(Mos(both_n, source, side, drain), Mos(both_p, "vddd", side, "both_b")),
             Slot(Mos(delay_n, delay_far, drive, "delay_stack"), delay_p, width=width_of("delay_p")),
             Exit("both_b", "n"), Exit("both_stack", "n"), Exit(reset, "n"), Exit("delay_stack", "n")]
    levels = {clock: 0, reset: 0, buffered: 1, side: 1, "delay_stack": 1, f"{buffered}_b": 2, arm: 2, drive: 2,
              stack_node: 3, "both_stack": 3, state: 4, "both_b": 4}
    return slots, levels


def arbiter(j, half):
    """Half of arbiter j: its side's tap at the foot of a cross-coupled nmos pair, the pmos holder, the series
    release pmos, and the set or clear pmos with its part of the hold latch. The fb half is the ref half turned
    about the arbiter's centre, so both taps pass the same wires. Both taps run through both halves in the middle,
    where they reach the release pmos of the other half."""
    a = f"arb{j}"
    ref, fb = gate(f"{a}_in"), gate(f"{a}_inb")
    names = ["in", "cn", "cp", "release1", "release2", "set", "hn"]
    nets = {"mine": ref, "other": fb, "x": f"{a}_x", "xb": f"{a}_xb", "q": f"q{j}", "qb": f"q{j}_b",
            "stack": f"{a}_stack", "release": f"{a}_release"}
    if half == "fb":
        names = ["inb", "cnb", "cpb", "releaseb1", "releaseb2", "clr", "hnb"]
        nets.update(mine=fb, other=ref, x=nets["xb"], xb=nets["x"], q=nets["qb"], qb=nets["q"],
                    stack=f"{a}_stackb", release=f"{a}_releaseb")
    device_in, cn, cp, release1, release2, set_, hn = (f"{a}_{name}" for name in names)
    mine, other, x, xb, q, qb, stack_node, release = (nets[key] for key in
                                                     ("mine", "other", "x", "xb", "q", "qb", "stack", "release"))
    slots = [Slot(Mos(cn, stack_node, xb, x), Mos(cp, "vddd", xb, x)),
             Slot(Mos(device_in, "vss", mine, stack_node), Mos(release2, release, mine, x)),
             Exit(x, "n", centre=-1250), Exit(mine, "both", centre=-750),
             Exit(q, "n", centre=-250), Exit(qb, "n"),
             Exit(other, "both"), Exit(xb, "n"),
             Slot(None, Mos(release1, "vddd", other, release)),
             Slot(None, Mos(set_, "vddd", x, q)),
             Slot(Mos(hn, "vss", qb, q), None)]
    levels = {stack_node: 0, qb: 0, mine: 1, other: 1, x: 2, xb: 3, release: 4, q: 5}
    return slots, levels


def align(pairs, twins):
    """Give the exits that bands at the given offsets share one x, so that their vertical wires meet, and twin
    bands the same places."""
    for _ in range(10):
        groups = defaultdict(list)
        for band, offset in pairs:
            for slot in band.slots:
                if isinstance(slot, Exit) and slot.net and (slot.side or slot.metal > 2):
                    groups[slot.net, slot.side or slot.metal].append((slot, offset))
        for one, two in twins:
            for index, pair in enumerate(zip(one.slots, two.slots)):
                if isinstance(pair[0], Exit):
                    groups[one.name, index] += [(slot, 0) for slot in pair]
        shared = {key: max(one.x + offset for one, offset in found) for key, found in groups.items() if len(found) > 1}
        if all(one.x + offset == shared[key] for key in shared for one, offset in groups[key]):
            return
        for key, x in shared.items():
            for one, offset in groups[key]:
                one.at = max(one.at or 0, x - offset)
        for band, _ in pairs:
            band.place()
    raise RuntimeError(f"the exits of {', '.join(band.name for band, _ in pairs)} do not line up")


def build():
    columns = len({found[1] for name in DEVICES if (found := re.fullmatch(r"XM_arb(\d+)_in", name))})
    taps = {j: (gate(f"arb{j}_in"), gate(f"arb{j}_inb")) for j in range(columns)}
    centre = next(j for j, (ref, fb) in taps.items() if ref.endswith("_head"))

    # stage columns
    line_bands = {}
    for j in range(columns):
        if j == centre:
            continue
        for band, tap in zip(("ref", "fb"), taps[j]):
            name, number = re.fullmatch(r"([a-z]+)(\d+)", tap).groups()
            line_bands[band, j] = Band(f"{band}_{tap}", *stage(name, number, gate(f"{tap}a_n"), band == "ref"))
    arbiters = {(half, j): Band(f"arbiter{j}_{half}", *arbiter(j, half))
                for j in range(columns) for half in ("ref", "fb")}
    pitch = -(-max(band.natural for band in [*line_bands.values(), *arbiters.values()]) // 100) * 100
    while True:
        for band in arbiters.values():
            for slot in band.slots:
                if isinstance(slot, Exit) and slot.centre is not None:
                    slot.at = pitch // 2 + slot.centre
            band.place()
        centred = [slot.x == slot.at for band in arbiters.values() for slot in band.slots
                   if isinstance(slot, Exit) and slot.centre is not None]
        if all(centred) and all(band.natural <= pitch for band in arbiters.values()):
            break
        pitch += 100
    for band in [*line_bands.values(), *arbiters.values()]:
        band.place(pitch)
    # the middle of a column's tap exits to its end
    last = columns - 1
    tail = pitch - (line_bands["ref", last].exit(taps[last][0]).x + line_bands["fb", last].exit(taps[last][1]).x) // 2

    # heads over and under the PFD halves, which fill the gap beside the centre arbiter
    heads = {"ref": Band("ref_head", *head("ref", True)), "fb": Band("fb_head", *head("fb", False))}
    pfds = {"ref": Band("pfd_up", *pfd_half("ref", "up", True)), "fb": Band("pfd_down", *pfd_half("fb", "down", False))}
    offset = tail - pitch // 2
    align([(heads["ref"], 0), (heads["fb"], 0), (pfds["ref"], offset), (pfds["fb"], offset)],
          [(heads["ref"], heads["fb"]), (pfds["ref"], pfds["fb"])])
    middle = max(max(band.natural for band in heads.values()), max(band.natural for band in pfds.values()) + 2 * tail)
    middle = -(-middle // 100) * 100
    for band in heads.values():
        band.slots[-4].at = middle - tail - 3 * EXIT_PITCH // 2
        band.place(middle)
    for band in pfds.values():
        band.place(middle - 2 * tail)

    # line ends
    ends = {}
    for side, j in (("left", 0), ("right", columns - 1)):
        for band, tap in zip(("ref", "fb"), taps[j]):
            name = next(found[3:-2] for found, one in DEVICES.items()
                        if re.fullmatch(rf"XM_\w+_{side}_n", found) and one["nets"][1] == tap)
            ends[band, side] = Band(f"{band}_{name}", *end_load(name, tap, f"{name}_b" == gate("fb_head_nt")))
    end_width = max(max(band.natural for band in ends.values()), pitch // 2 - tail)
    for band in ends.values():
        band.place(end_width)

    line_group = [*line_bands.values(), *heads.values(), *ends.values()]
    arbiter_group = [*arbiters.values(), *pfds.values()]
    lines, arbiter_rows = Geometry(line_group), Geometry(arbiter_group)
    for band in line_group:
        band.draw(lines)
    for band in arbiter_group:
        band.draw(arbiter_rows)
    y1 = lines.height
    y2 = y1 + arbiter_rows.height
    y3 = y2 + arbiter_rows.height
    y4 = y3 + lines.height

    top = layout.create_cell("stave_tdc")

    def place(band, x, y, mirror_x, mirror_y):
        rotation = {(False, False): pya.Trans.R0, (True, False): pya.Trans.M90,
                    (False, True): pya.Trans.M0, (True, True): pya.Trans.R180}[mirror_x, mirror_y]
        band.trans = pya.Trans(rotation, x + (band.width if mirror_x else 0), y)
        top.insert(pya.CellInstArray(band.cell.cell_index(), band.trans))

    # the ref line over the arbiter halves and the fb line under them, the left columns mirrored
    x = EDGE + end_width
    column_x = {}
    for j in range(columns):
        column_x[j] = x
        x += middle if j == centre else pitch
    right = x + end_width
    for band, y, mirror_y in (("fb", 0, False), ("ref", y4, True)):
        place(ends[band, "left"], EDGE, y, True, mirror_y)
        place(ends[band, "right"], x, y, False, mirror_y)
        place(heads[band], column_x[centre], y, False, mirror_y)
        for j in range(columns):
            if j != centre:
                place(line_bands[band, j], column_x[j], y, j < centre, mirror_y)
    for j in range(columns):
        width = middle if j == centre else pitch
        start = column_x[j] + (tail - pitch // 2 if j < centre else width - tail - pitch // 2)
        place(arbiters["ref", j], start, y2, j < centre, False)
        place(arbiters["fb", j], start, y2, j >= centre, True)
        if j == centre:
            place(pfds["ref"], start - (middle - 2 * tail), y2, False, False)
            place(pfds["fb"], start - (middle - 2 * tail), y2, False, True)

    def track_point(band, net, x=None):
        """A point of the net's track in the top cell, at its exit or at x."""
        x = band.exit(net).x if x is None else x
        return band.trans * pya.Point(x, band.geometry.track(band.level(net)))

    metal3 = []

    def riser(net, start, end):
        line = pya.Box(start.x - 100, min(start.y, end.y) - 145, start.x + 100, max(start.y, end.y) + 145)
        box(top, M3, line.left, line.bottom, line.right, line.top)
        metal3.append((net, line))

    # supplies: rails, taps, wells and straps
    for y in (0, y1, y2, y3, y4):
        box(top, M1, 0, y - RAIL_WIDTH // 2, right + EDGE, y + RAIL_WIDTH // 2)
    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "0.36u"})
    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "0.52u"})
    for x in range(EDGE, right - 1000, TAP_PITCH):
        for y in (0, y2, y4):
            top.insert(pya.CellInstArray(ptap.cell_index(), pya.Trans(x, y - 180)))
        for y in (y1, y3):
            top.insert(pya.CellInstArray(ntap.cell_index(), pya.Trans(x, y - 260)))
    box(top, NWELL, 0, lines.p_bottom - 310, right + EDGE, y2 - arbiter_rows.p_bottom + 310)
    box(top, NWELL, 0, y2 + arbiter_rows.p_bottom - 310, right + EDGE, y4 - lines.p_bottom + 310)
    for x in (400, right + 400):
        box(top, M2, x - 150, -200, x + 150, y4 + 200)
        for y in (0, y2, y4):
            square(top, VIA1, x, y, VIA)
    for x in (1000, right + 1000):
        box(top, M2, x - 150, y1 - 200, x + 150, y3 + 200)
        for y in (y1, y3):
            square(top, VIA1, x, y, VIA)

    # the drives cross to the other head
    for one, other in (("ref", "fb"), ("fb", "ref")):
        drive = f"{one}_drive"
        riser(drive, track_point(pfds[one], drive, pfds[one].exit(drive, 3).x), track_point(heads[other], drive))
    # the timeout runs back from the ref slow line's end on Metal4 over the top rail, away from the taps
    tie = gate("fb_head_nt")
    start, end = track_point(ends["ref", "right"], tie), track_point(heads["fb"], tie)
    box(top, M4, start.x - PAD // 2, start.y - PAD // 2, start.x + PAD // 2, y4 + PAD // 2)
    box(top, M4, end.x - PAD // 2, y4 - PAD // 2, start.x + PAD // 2, y4 + PAD // 2)
    square(top, VIA3, end.x, y4, VIA)
    square(top, M3, end.x, y4, PAD)
    metal3.append((tie, pya.Box(end.x - PAD // 2, y4 - PAD // 2, end.x + PAD // 2, y4 + PAD // 2)))
    riser(tie, pya.Point(end.x, y4), end)

    # ports
    for clock, band, edge in (("ref", pfds["ref"], y4 + 500), ("fb", pfds["fb"], -500)):
        start = track_point(band, clock)
        riser(clock, start, pya.Point(start.x, edge))
        label(top, M3, clock, start.x, edge + (-100 if edge > 0 else 100))
    label(top, M1, "vss", 100, 0)
    label(top, M1, "vddd", 100, y1)
    for j in range(columns):
        band = arbiters["ref", j]
        q = f"q{j}"
        start = track_point(band, q, max(band.drops[q]))
        square(top, VIA2, start.x, start.y, VIA)
        riser(q, start, pya.Point(start.x, y4 + 500))
        label(top, M3, q, start.x, y4 + 400)
    for band in [*line_group, *arbiter_group]:
        for slot in band.slots:
            if isinstance(slot, Exit) and slot.net and slot.metal > 2:
                point = track_point(band, slot.net, slot.x)
                metal3.append((slot.net, pya.Box(point.x - PAD // 2, point.y - PAD // 2,
                                                 point.x + PAD // 2, point.y + PAD // 2)))
    for n, (net, one) in enumerate(metal3):
        for other, two in metal3[n + 1:]:
            if net != other and one.enlarged(209, 209).overlaps(two):
                raise RuntimeError(f"{net} and {other} come too close on Metal3 at {one.center()}")

    if left := sorted(set(DEVICES) - DRAWN):
        raise RuntimeError(f"the layout does not draw {', '.join(left)} of {NETLIST}")
    print(f"columns {columns} at a pitch of {pitch / 1000:g} um, the centre column {middle / 1000:g} um; "
          f"line bands {y1 / 1000:g} um and arbiter halves {(y2 - y1) / 1000:g} um high")
    return top


top = build()
Path(OUTPUT).parent.mkdir(parents=True, exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width() :.2f} x {top.dbbox().height():.2f} um")
