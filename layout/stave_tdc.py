import re
from collections import defaultdict
from pathlib import Path

import pya

NETLIST = globals().get("netlist", "circuits/stave_tdc.sp")
OUTPUT = globals().get("output", "build/layout/stave_tdc.gds")

ACTIV, POLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TM1 = (125, 0), (126, 0)
METALS = [M1, M2, M3, M4, M5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

# rule values in nm
ACTIVE_SPACE = 210
MARGIN = 105          # cell edge to active; a band's pSD runs across its cells
EXIT_HALF = 450       # active edge to the centre of a vertical exit
STACK_HALF = 650      # the same for an exit with a via stack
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
        devices[words[0]] = {"model": plain[-1], "nets": plain[:-1],
                             "w": round(number(values["w"]) * 1e9), "l": round(number(values["l"]) * 1e9),
                             "ng": int(values.get("ng", 1))}
    return devices


DEVICES = read_netlist(NETLIST)


DRAWN = set()


def device(name):
    if "XM_" + name not in DEVICES:
        raise RuntimeError(f"{NETLIST} has no device XM_{name}")
    DRAWN.add("XM_" + name)
    return DEVICES["XM_" + name]


def has(name):
    return "XM_" + name in DEVICES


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


PCELLS = {}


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


def part(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = Part(kind, params)
    return PCELLS[key]


# devices and slots

class Mos:
    """One transistor of the netlist, with the nets that the layout gives its source, gate and drain."""

    def __init__(self, name, s, g, d, flip=False):
        self.name, self.s, self.g, self.d, self.flip = name, s, g, d, flip
        found = device(name)
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[found["model"]]
        drawn = [d, g, s, "vss" if kind == "nmos" else "vddd"]
        if [net.lower() for net in found["nets"]] != drawn:
            raise RuntimeError(f"XM_{name} is {' '.join(found['nets'])} in {NETLIST}, the layout draws {' '.join(drawn)}")
        self.kind = kind
        self.part = part(kind, w=um(found["w"]), l=um(found["l"]), ng=str(found["ng"]))


class Exit:
    """A vertical Metal2 from a net's track to the band's rail on side "n" or "p", or a via stack up to another metal."""

    def __init__(self, net, side=None, at=None, metal=2):
        self.net, self.side, self.at, self.metal = net, side, at, metal


class Slot:
    def __init__(self, n=None, p=None):
        self.n, self.p = n, p


def inverter(name, source, out, flip=False):
    """The nmos and pmos of one inverter, XM_<name>_n and XM_<name>_p."""
    return Slot(Mos(f"{name}_n", "vss", source, out, flip), Mos(f"{name}_p", "vddd", source, out, flip))


class Band:
    """A row of nmos under a row of pmos, with horizontal Metal1 tracks between them, one net a track piece."""

    def __init__(self, name, slots, levels, reach=None, width=None):
        self.name, self.slots, self.levels, self.reach = name, slots, levels, reach or {}
        self.place(width)

    def place(self, width):
        last = None
        for slot in self.slots:
            if isinstance(slot, Exit):
                half = STACK_HALF if slot.metal > 2 else EXIT_HALF
                start = MARGIN - ACTIVE_SPACE + half if last is None else last[1] + 500 if last[0] == "exit" else last[1] + half
                slot.x = max(start, slot.at or 0)
                last = ("exit", slot.x, half)
            else:
                slot.x = MARGIN if last is None else last[1] + last[2] if last[0] == "exit" else last[1] + ACTIVE_SPACE
                last = ("active", slot.x + max(one.part.width for one in (slot.n, slot.p) if one))
        self.natural = last[1] + (last[2] - ACTIVE_SPACE if last[0] == "exit" else 0) + MARGIN
        self.width = width or self.natural
        if self.width < self.natural:
            raise RuntimeError(f"{self.name} needs {self.natural} nm, more than the {self.width} nm it is given")

    def heights(self):
        rows = {"n": [0], "p": [0]}
        for slot in self.slots:
            for row in ("n", "p"):
                if isinstance(slot, Slot) and getattr(slot, row):
                    rows[row].append(getattr(slot, row).part.height)
        return max(rows["n"]), max(rows["p"]), max(self.levels.values()) + 1

    def exit(self, net):
        return next(slot for slot in self.slots if isinstance(slot, Exit) and slot.net == net)

    def draw(self, geometry):
        cell = layout.create_cell(self.name)
        track = geometry.track
        ends, metal2, poly = defaultdict(list), [], []
        self.drops = defaultdict(list)
        for slot in self.slots:
            if isinstance(slot, Exit):
                ends[slot.net].append(slot.x)
                y = track(self.levels[slot.net])
                square(cell, VIA1, slot.x, y, VIA)
                if slot.metal > 2:
                    stack(cell, slot.x, y, 1, slot.metal - 1)
                    metal2.append((slot.net, pya.Box(slot.x - PAD // 2, y - PAD // 2, slot.x + PAD // 2, y + PAD // 2)))
                else:
                    far = -100 if slot.side == "n" else geometry.height + 100
                    line = pya.Box(slot.x - 100, min(y - 145, far), slot.x + 100, max(y + 145, far))
                    box(cell, M2, line.left, line.bottom, line.right, line.top)
                    metal2.append((slot.net, line))
                    if slot.net == {"n": "vss", "p": "vddd"}[slot.side]:
                        square(cell, VIA1, slot.x, 0 if slot.side == "n" else geometry.height, VIA)
                continue
            shared = {}
            for row, mos in (("n", slot.n), ("p", slot.p)):
                if not mos:
                    continue
                piece = mos.part
                y0 = geometry.n_bottom if row == "n" else geometry.p_top - piece.height
                flip = pya.Trans(pya.Trans.M90, slot.x + piece.width, y0) if mos.flip else pya.Trans(slot.x, y0)
                cell.insert(pya.CellInstArray(piece.cell_index, flip))
                rail = "vss" if row == "n" else "vddd"
                for index, strip in enumerate(piece.strips):
                    strip = flip * strip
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
                        y = far - 145
                        box(cell, M1, x - 105, far - 440, x + 105, far)
                    else:
                        far = min(strip.bottom, strip.top - 440)
                        y = far + 145
                        box(cell, M1, x - 105, far, x + 105, far + 440)
                    box(cell, M1, min(x, strip.center().x) - 80, y - 130, max(x, strip.center().x) + 80, y + 130)
                    square(cell, VIA1, x, y, VIA)
                    level_y = track(self.level(net))
                    line = pya.Box(x - 100, min(y, level_y) - 145, x + 100, max(y, level_y) + 145)
                    box(cell, M2, line.left, line.bottom, line.right, line.top)
                    if x not in ends[net]:
                        square(cell, VIA1, x, level_y, VIA)
                    metal2.append((net, line))
                    ends[net].append(x)
                    self.drops[net].append(x)
                for gate in piece.gates:
                    gate = flip * gate
                    x = next((seen for seen in shared.get(mos.g, []) if abs(seen - gate.center().x) < 500), gate.center().x)
                    shared.setdefault(mos.g, []).append(x)
                    level_y = track(self.level(mos.g))
                    reach = pya.Box(gate.left, min(gate.top if row == "n" else gate.bottom, level_y),
                                    gate.right, max(gate.top if row == "n" else gate.bottom, level_y))
                    box(cell, POLY, reach.left, reach.bottom, reach.right, reach.top)
                    poly.append((mos.g, reach))
                    pad = pya.Box(min(x - 150, gate.left), level_y - 150, max(x + 150, gate.right), level_y + 150)
                    box(cell, POLY, pad.left, pad.bottom, pad.right, pad.top)
                    poly.append((mos.g, pad))
                    if x not in ends[mos.g]:
                        square(cell, CONT, x, level_y, 160)
                    ends[mos.g].append(x)
        if any(isinstance(slot, Slot) and slot.p for slot in self.slots):
            box(cell, PSD, 0, geometry.p_bottom - 300, self.width, geometry.p_top + 300)
        metal1 = []
        for net, xs in ends.items():
            xs = xs + [{"left": 0, "right": self.width}.get(x, x) for x in self.reach.get(net, [])]
            y = track(self.level(net))
            low, high = min(xs) - 150, max(xs) + 150
            low, high = (0 if "left" in self.reach.get(net, []) else low), (self.width if "right" in self.reach.get(net, []) else high)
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

def stage(line, number, source, before=(), after=(), last=False):
    """Two inverters of a delay line, <line><number>a and b, from source to <line><number>, with exits to the
    arbiter band before or after them."""
    inner, out = f"{line}{number}_b", f"{line}{number}"
    side = "n" if line == "slow" else "p"
    slots = [Exit(net, side) for net in before]
    slots.append(inverter(f"{line}{number}a", source, inner))
    if has(f"{line}{number}b_n"):
        slots.append(inverter(f"{line}{number}b", inner, out))
    slots += [Exit(net, side) for net in after]
    return slots, {source: 0, out: 0, inner: 1}, {source: ["left"], out: [] if last else ["right"]}


def route(net, side):
    """A line's head: the net comes down or up from the detector and runs on the line's track to the first column."""
    return [Exit(net, side)], {net: 0}, {net: ["right"]}


def align(*bands):
    """Give the exits that several bands share one x, so that their vertical wires meet."""
    for _ in range(4):
        places = defaultdict(list)
        for band in bands:
            for slot in band.slots:
                if isinstance(slot, Exit) and slot.side:
                    places[slot.net].append(slot)
        shared = {net: max(one.x for one in found) for net, found in places.items() if len(found) > 1}
        if all(one.x == shared[net] for net in shared for one in places[net]):
            return
        for net, x in shared.items():
            for one in places[net]:
                one.at = x
        for band in bands:
            band.place(None)
    raise RuntimeError(f"the exits of {', '.join(band.name for band in bands)} do not line up")


def arbiter(j):
    """The StrongARM latch of bit j, clocked by fast<j> and reading slow<j+1>, with its hold latch."""
    a, fast, slow, q = f"arb{j}", f"fast{j}", f"slow{j + 1}", f"q{j}"
    x, xb, tail, late, early, qb = f"{a}_x", f"{a}_xb", f"{a}_tail", f"{a}_late_b", f"{a}_early_b", f"{q}_b"
    slots = [Exit(fast, "p"),
             Slot(Mos(f"{a}_cn", x, early, late), Mos(f"{a}_cp", "vddd", early, late)),
             Slot(Mos(f"{a}_in", tail, slow, x), Mos(f"{a}_pre", "vddd", fast, late)),
             Exit(slow, "n"),
             Slot(Mos(f"{a}_tail", "vss", fast, tail), Mos(f"{a}_equal", xb, fast, x)),
             Slot(Mos(f"{a}_ref", tail, "vref", xb), Mos(f"{a}_preb", "vddd", fast, early)),
             Slot(Mos(f"{a}_cnb", xb, late, early), Mos(f"{a}_cpb", "vddd", late, early)),
             Slot(None, Mos(f"{a}_set", "vddd", late, q)),
             Slot(None, Mos(f"{a}_clr", "vddd", early, qb)),
             Slot(Mos(f"{a}_hn", "vss", qb, q), Mos(f"{a}_hp", "vddd", qb, q)),
             Slot(Mos(f"{a}_hnb", "vss", q, qb), Mos(f"{a}_hpb", "vddd", q, qb))]
    levels = {"vref": 0, tail: 1, x: 2, q: 2, xb: 3, qb: 3, slow: 4, late: 5, early: 6, fast: 7}
    return slots, levels, {"vref": ["left", "right"]}


def pfd_half(side, clock):
    """One side of the detector: a set-reset state node, its output inverter and weak keeper."""
    arm, state, stack_node, out = f"arm_{side}", f"{side}_b", f"{side}_stack", side
    return [Slot(Mos(f"{side}_arm_n", "vss", "reset", arm)),
            Slot(Mos(f"{side}_set_n1", stack_node, clock, state), Mos(f"{side}_arm_p", "vddd", clock, arm)),
            Slot(Mos(f"{side}_set_n2", "vss", arm, stack_node), Mos(f"{side}_clear_p", "vddd", arm, state)),
            inverter(f"{side}_out", state, out),
            inverter(f"{side}_keep", out, state)]


def head():
    """Detector, reset delay, timeout and the fast line's start gate, left of the arbiters."""
    slots = [Exit("fb_in", "p")]
    slots += pfd_half("up", "ref")
    slots += pfd_half("down", "fb_in")
    source = "both"
    for n in range(1, 5):
        out = f"delay{n}" if n < 4 else "reset"
        slots.append(inverter(f"delay{n}", source, out))
        source = out
    slots += [Slot(Mos("both_n1", "vss", "up_b", "both"), Mos("both_p1", "vddd", "up_b", "both_mid")),
              Slot(Mos("both_n2", "vss", "down_b", "both"), Mos("both_p2", "both_mid", "down_b", "both")),
              inverter("timeout", "up", "late_b"),
              Exit("late_b", metal=5),
              Slot(Mos("start_n1", "start_stack", "down_b", "fast0"), Mos("start_p1", "vddd", "down_b", "fast0")),
              Slot(Mos("start_n2", "vss", "late_b", "start_stack"), Mos("start_p2", "vddd", "late_b", "fast0")),
              Exit("up", "n"), Exit("fast0", "p")]
    levels = {"up_stack": 0, "down_stack": 0, "both": 0, "start_stack": 0,
              "up_b": 1, "down_b": 2,
              "arm_up": 3, "arm_down": 3, "both_mid": 3, "delay1": 3, "delay3": 3,
              "reset": 4, "late_b": 4, "up": 5, "fb_in": 6, "delay2": 6, "ref": 7, "down": 7, "fast0": 7}
    return slots, levels, {"ref": ["left"]}


def fb_buffer():
    """The feedback clock's input buffer, in the fast line's band at the block's left edge."""
    return [inverter("fbin", "fb", "fb_in_b"), inverter("fbout", "fb_in_b", "fb_in"), Exit("fb_in", "p")], \
        {"fb": 0, "fb_in": 0, "fb_in_b": 1}, {"fb": ["left"]}


def mim(top, name, x, y, bottom_at, side=-1, middle=None):
    """The MIM capacitor XC_<name> beside the via stack at (x, y), left of it (side -1) or right (+1), its top plate
    taken to that stack and its bottom plate stretched down to Metal1 at bottom_at."""
    middle = y if middle is None else middle
    found = DEVICES["XC_" + name]
    DRAWN.add("XC_" + name)
    width, length = found["w"], found["l"]
    piece = layout.create_cell("cmim", "SG13_dev", {"w": um(width), "l": um(length)})
    # the landing keeps 0.6 um of TopMetal1 from the MIM, and its Metal5 island clears the bottom plate
    near = x + side * (820 + 600 + 50)
    left = near - width if side < 0 else near
    top.insert(pya.CellInstArray(piece.cell_index(), pya.Trans(left, middle - length // 2)))
    square(top, M5, x, y, 620)
    square(top, TOPVIA1, x, y, 420)
    square(top, TM1, x, y, 1640)
    box(top, TM1, x, y - 820, near + side * (110 + 820), y + 820)
    bx, by = bottom_at
    box(top, M5, bx - 300, by, bx + 300, middle)
    stack(top, bx, by, 0, 4)


def vref_divider(top, x, y, rails):
    """The arbiters' reference divider, XR_vref_top over XR_vref_bottom, each folded into rppd segments of at most
    10 um that lie across the block right of the last column, joined in series at alternate ends. The node between
    them is at the left end of row y."""
    rows = []
    for name, sign in (("XR_vref_top", 1), ("XR_vref_bottom", -1)):
        found = DEVICES[name]
        DRAWN.add(name)
        count = -(-found["l"] // 10000)
        rows += [(found["w"], found["l"] // count // 10 * 10, y + sign * (750 + 1500 * n)) for n in range(count)]
    rows.sort(key=lambda row: -row[2])
    heads = []
    for width, length, row in rows:
        piece = layout.create_cell("rppd", "SG13_dev", {"w": um(width), "l": um(length), "b": "0"})
        top.insert(pya.CellInstArray(piece.cell_index(), pya.Trans(pya.Trans.R270, x, row + width // 2)))
        heads.append((x - 280, x + length + 280, row))
    middle = next(n for n, row in enumerate(rows) if row[2] < y) - 1
    sides = [(n - middle) % 2 for n in range(len(rows) - 1)]
    for n, side in enumerate(sides):
        box(top, M1, heads[n][side] - 150, heads[n][2], heads[n][side] + 150, heads[n + 1][2])
    vss, vddd = rails
    first, last = heads[0][1 - sides[0]], heads[-1][1 - sides[-1]]
    box(top, M1, first - 150, heads[0][2], first + 150, vddd)
    box(top, M1, last - 150, heads[-1][2], last + 150, vss)


def build():
    columns = len({found[1] for name in DEVICES if (found := re.fullmatch(r"XM_arb(\d+)_\w+", name))})
    arbiters = {j: Band(f"arbiter{j}", *arbiter(j)) for j in range(columns)}
    slow = {j: Band(f"slow_stage{j + 1}", *stage("slow", j + 1, f"slow{j}" if j else "up", after=[f"slow{j + 1}"]))
            for j in range(columns)}
    fast = {j: Band(f"fast_stage{j + 1}", *stage("fast", j + 1, f"fast{j}", before=[f"fast{j}"])) for j in range(columns)}
    for j in range(columns):
        align(arbiters[j], slow[j], fast[j])
    pitch = -(-max(band.natural for band in [*slow.values(), *fast.values(), *arbiters.values()]) // 100) * 100
    for band in [*slow.values(), *fast.values(), *arbiters.values()]:
        band.place(pitch)
    ends = [Band(f"slow_stage{n}", *stage("slow", n, f"slow{n - 1}", last=not has(f"slow{n + 1}a_n"))) for n in range(columns + 1, 100) if has(f"slow{n}a_n")]

    buffer = Band("fb_buffer", *fb_buffer())
    detector = Band("detector", *head())
    slow_head, fast_head = Band("slow_head", *route("up", "n")), Band("fast_head", *route("fast0", "p"))
    align(buffer, detector, slow_head, fast_head)
    edge = 1600                                   # the supply straps lie left of it
    x0 = edge + detector.natural
    for band in (slow_head, fast_head):
        band.place(x0 - edge)
    end = x0 + columns * pitch
    for band in ends:
        end += band.natural

    bands = {"fast": [buffer, fast_head, *fast.values()], "arbiter": [detector, *arbiters.values()],
             "slow": [slow_head, *slow.values(), *ends]}
    geometry = {name: Geometry(members) for name, members in bands.items()}
    for name, members in bands.items():
        for band in members:
            band.draw(geometry[name])
    y1 = geometry["fast"].height
    y2 = y1 + geometry["arbiter"].height
    y3 = y2 + geometry["slow"].height

    top = layout.create_cell("stave_tdc")

    def place(band, x, y, mirror=False):
        top.insert(pya.CellInstArray(band.cell.cell_index(), pya.Trans(pya.Trans.M0 if mirror else pya.Trans.R0, x, y)))

    place(buffer, edge, 0)
    place(fast_head, edge, 0)
    place(detector, edge, y2, True)
    place(slow_head, edge, y2)
    for c in range(columns):
        place(fast[c], x0 + c * pitch, 0)
        place(arbiters[c], x0 + c * pitch, y2, True)
        place(slow[c], x0 + c * pitch, y2)
    x = x0 + columns * pitch
    for band in ends:
        place(band, x, y2)
        x += band.natural

    # supplies: rails, taps, wells and straps
    right = end + 1400
    for y in (0, y1, y2, y3):
        box(top, M1, 0, y - RAIL_WIDTH // 2, right, y + RAIL_WIDTH // 2)
    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "0.36u"})
    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "0.52u"})
    for x in range(edge, right - 1000, TAP_PITCH):
        for y in (0, y2):
            top.insert(pya.CellInstArray(ptap.cell_index(), pya.Trans(x, y - 180)))
        for y in (y1, y3):
            top.insert(pya.CellInstArray(ntap.cell_index(), pya.Trans(x, y - 260)))
    fast_well = geometry["fast"].p_bottom - 310
    box(top, NWELL, 0, fast_well, right, y2 - geometry["arbiter"].p_bottom + 310)
    box(top, NWELL, 0, y2 + geometry["slow"].p_bottom - 310, right, y3 + 500)
    for x in (400, end + 400):
        box(top, M2, x - 150, -200, x + 150, y2 + 200)
        for y in (0, y2):
            square(top, VIA1, x, y, VIA)
    for x in (1000, end + 1000):
        box(top, M2, x - 150, y1 - 200, x + 150, y3 + 200)
        for y in (y1, y3):
            square(top, VIA1, x, y, VIA)

    # ports: the inputs at the left edge, the code at the top edge
    fb_y = geometry["fast"].track(0)
    ref_y = y2 - geometry["arbiter"].track(detector.levels["ref"])
    for name, y in (("fb", fb_y), ("ref", ref_y)):
        box(top, M1, 0, y - TRACK_WIDTH // 2, edge + 10, y + TRACK_WIDTH // 2)
        label(top, M1, name, 100, y)
    label(top, M1, "vss", 100, 0)
    label(top, M1, "vddd", 100, y1)
    # each bit leaves on Metal3 from its hold latch's drain
    for j, band in arbiters.items():
        q = f"q{j}"
        x, y = x0 + j * pitch + max(band.drops[q]), y2 - geometry["arbiter"].track(band.levels[q])
        square(top, VIA2, x, y, VIA)
        box(top, M3, x - 100, y - 145, x + 100, y3 + 500)
        label(top, M3, q, x, y3 + 400)

    # the timeout's capacitor over the detector
    exit = detector.exit("late_b")
    x, y = edge + exit.x, y2 - geometry["arbiter"].track(detector.levels["late_b"])
    mim(top, "timeout", x, y, (x - 3000, y2))

    # the reference divider and its capacitor right of the last column
    if "XR_vref_top" in DEVICES:
        vref_y = y2 - geometry["arbiter"].track(0)
        box(top, M1, x0 + columns * pitch, vref_y - TRACK_WIDTH // 2, end + 2300, vref_y + TRACK_WIDTH // 2)
        box(top, M1, right, -RAIL_WIDTH // 2, end + 15000, RAIL_WIDTH // 2)
        box(top, M1, right, y3 - RAIL_WIDTH // 2, end + 15000, y3 + RAIL_WIDTH // 2)
        vref_divider(top, end + 2580, vref_y, (0, y3))
        stack(top, end + 1800, vref_y, 0, 4)
        mim(top, "vref", end + 1800, vref_y, (end + 14000, 0), side=1, middle=y3 // 2)

    if left := sorted(set(DEVICES) - DRAWN):
        raise RuntimeError(f"the layout does not draw {', '.join(left)} of {NETLIST}")
    print(f"columns {columns} at a pitch of {pitch / 1000:g} um from x = {x0 / 1000:g} um; bands fast {y1 / 1000:g}, "
          f"arbiter {(y2 - y1) / 1000:g} and slow {(y3 - y2) / 1000:g} um high")
    return top


top = build()
Path(OUTPUT).parent.mkdir(parents=True, exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width() :.2f} x {top.dbbox().height():.2f} um")
