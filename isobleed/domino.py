import math
from dataclasses import dataclass, field

from . import ROOT
from .circuit import RecordError, box, check_ports, devices, inputs_of, read_record
from .circuit import key as device_key
from .draw import Canvas, snap_up, tracks

PMOS = "sg13_lv_pmos"


class DrawError(Exception):
    pass


@dataclass
class Shape:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = ""

    def moved(self, dx):
        return Shape(self.layer, self.x0 + dx, self.y0, self.x1 + dx, self.y1, self.net)


# least distances between layers of shapes that are placed apart; a pair missing here has no rule
SPACINGS = {
    ("Activ", "Activ"): "Act.b",
    ("GatPoly", "GatPoly"): "Gat.b",
    ("GatPoly", "Activ"): "Gat.d",
    ("Metal1", "Metal1"): "M1.b",
    ("Cont", "Cont"): "Cnt.b",
    ("Cont", "PolyCont"): "Cnt.b",
    ("PolyCont", "PolyCont"): "Cnt.b",
    ("PolyCont", "Activ"): "Cnt.e",
    ("Cont", "GatPoly"): "Cnt.f",
}
# shapes of one net on these layers may overlap, which joins them
JOINING = {"GatPoly", "Metal1"}
EPSILON = 1e-6
# the sizing loop snaps every size to 10 nm, so gate edges and centres of any size stay on the 5 nm grid
SIZE_STEP = 0.01


class Board:
    """Shapes already placed, for finding the least x at which a new group keeps every spacing."""

    def __init__(self, rules):
        self.grid = rules["grid"]
        self.shapes = []
        self.space = {}
        for (a, b), rule in SPACINGS.items():
            self.space[(a, b)] = self.space[(b, a)] = rules[rule]

    def add(self, shapes):
        self.shapes.extend(shapes)

    def blocked(self, shape, other):
        """Open x interval of offsets at which shape, moved by it, breaks a spacing to other."""
        space = self.space.get((shape.layer, other.layer))
        if space is None:
            return []
        gap_y = max(other.y0 - shape.y1, shape.y0 - other.y1)
        if gap_y >= space - EPSILON:
            return []
        low = other.x0 - space - shape.x1
        high = other.x1 + space - shape.x0
        if shape.layer == other.layer and shape.layer in JOINING and shape.net and shape.net == other.net:
            if gap_y <= EPSILON:
                # overlapping or abutting pieces join; only a gap short of the spacing is wrong
                return [(low, other.x0 - shape.x1), (other.x1 - shape.x0, high)]
        return [(low, high)]

    def least_x(self, shapes, start):
        intervals = []
        for shape in shapes:
            for other in self.shapes:
                intervals.extend(self.blocked(shape, other))
        x = snap_up(start, self.grid)
        moved = True
        while moved:
            moved = False
            for low, high in intervals:
                if low + EPSILON < x < high - EPSILON:
                    x = snap_up(high, self.grid)
                    moved = True
        return x

    def span(self, layer, y0, y1, x, net):
        """Free x range on layer at height y0..y1 around x, kept clear of other nets by their spacing."""
        space = self.space[(layer, layer)]
        lo, hi = -math.inf, math.inf
        for other in self.shapes:
            if other.layer != layer or other.net == net:
                continue
            if max(other.y0 - y1, y0 - other.y1) >= space - EPSILON:
                continue
            if other.x1 <= x:
                lo = max(lo, other.x1 + space)
            elif other.x0 >= x:
                hi = min(hi, other.x0 - space)
            else:
                raise DrawError(f"{layer} of net {other.net} lies at x {x:.3f}, y {y0:.3f}..{y1:.3f}")
        return lo, hi


@dataclass
class Frame:
    """Heights of the row that every size shares: device bands, wiring levels and pin tracks."""
    nmos: tuple
    pmos: tuple
    levels: dict
    strap: tuple
    pins: list

    @property
    def nmos_height(self):
        return round(self.nmos[1] - self.nmos[0], 3)

    @property
    def pmos_height(self):
        return round(self.pmos[1] - self.pmos[0], 3)


# wiring levels between the bands, bottom to top, and the level that the input pins clear
LEVELS = {
    ("fl", "or"): (["dyn", "top"], "dyn"),
    ("ss", "or"): (["comb", "dyn", "top"], "dyn"),
    ("ss", "compare"): (["comb", "dyn", "top", "top2"], "top2"),
}


def frame(style, rules, template, function="or"):
    r, t = rules, template
    if (style, function) not in LEVELS:
        raise DrawError(f"no frame for {function} in style {style}")
    names, pins_above = LEVELS[(style, function)]
    devices_ = t["devices"]
    wire, space, cap = r["M1.a"], r["M1.b"], r["M1.c1"]
    # a level clears the metal of a contact row at the device edge next to it
    clear = space - (r["Cnt.c"] - cap)
    band = 2 * clear + len(names) * wire + (len(names) - 1) * space
    free = devices_["pmos_top"] - devices_["nmos_bottom"] - band
    # bands on the size grid, so that a fold width is a size the loop can choose
    step = SIZE_STEP
    nmos_height = round(math.floor(free * (1 - t["frame"]["pmos_share"]) / step + EPSILON) * step, 3)
    rail = t["rails"]["width"] / 2
    # the rails are wider than M1.e_w over more than M1.e_cr, so the strap keeps M1.e from them
    strap = (round(rail + r["M1.e"], 3), round(rail + r["M1.e"] + wire, 3))
    if style == "ss":
        # a drain over the FOOT strap keeps one contact above it
        least = strap[1] + space + cap + r["Cnt.a"] + r["Cnt.c"] - devices_["nmos_bottom"]
        nmos_height = max(nmos_height, round(math.ceil(least / step - EPSILON) * step, 3))
    nmos_top = round(devices_["nmos_bottom"] + nmos_height, 3)
    pmos_bottom = round(nmos_top + band, 3)
    if nmos_top > devices_["nmos_top"] + EPSILON or pmos_bottom < devices_["pmos_bottom"] - EPSILON:
        raise DrawError(f"the {style} frame puts NMOS up to {nmos_top} and PMOS from {pmos_bottom}, "
                        f"outside {devices_['nmos_top']} and {devices_['pmos_bottom']}")
    levels = {}
    y = nmos_top + clear
    for name in names:
        levels[name] = (round(y, 3), round(y + wire, 3))
        y += wire + space
    # pin pads sit on Metal2 tracks above the levels that cross the legs, clear of the VDD rail
    across = r["V1.a"] / 2 + r["V1.c"]
    top = t["row"]["height"] - rail - space - across
    # two tracks, so that neighbouring inputs alternate between them
    pins = tracks(levels[pins_above][1] + space + across, top, t["pins"]["track_pitch_y"])[:2]
    if not pins:
        raise DrawError(f"the {style} frame leaves no pin track above its {pins_above} level")
    return Frame((devices_["nmos_bottom"], nmos_top), (pmos_bottom, devices_["pmos_top"]), levels, strap, pins)


@dataclass
class Island:
    net: str
    route: str              # "out" to the rail side, "in" to a level, "both", or "none" for a bare series node
    width: float = 0.0      # least width, for a pad placed over it
    at: float = None        # contact centre from the left edge, where the contact may not be centred
    x: float = 0.0
    left: float = 0.0
    right: float = 0.0
    contacts: list = field(default_factory=list)


@dataclass
class Finger:
    net: str
    w: float
    l: float
    name: str
    x: float = 0.0


class Chain:
    """Devices in one diffusion, NMOS hung from the band top, PMOS standing on the band bottom."""

    def __init__(self, generator, kind, items):
        self.g = generator
        self.kind = kind
        self.islands = items[0::2]
        self.fingers = items[1::2]
        self.shapes = []

    def extent(self, w):
        f = self.g.frame
        if self.kind == "n":
            return f.nmos[1] - w, f.nmos[1]
        return f.pmos[0], f.pmos[0] + w

    def fit(self, i):
        """Neighbouring fingers, height, Gat.d steps and contact margins of island i."""
        r = self.g.rules
        contact, enclosure, to_gate = r["Cnt.a"], r["Cnt.c"], r["Cnt.f"]
        left = self.fingers[i - 1] if i > 0 else None
        right = self.fingers[i] if i < len(self.fingers) else None
        bare = self.islands[i].route == "none"
        height = max(([] if bare else [contact + 2 * enclosure]) + [f.w for f in (left, right) if f])
        steps = [r["Gat.d"] if f and height > f.w + EPSILON else 0.0 for f in (left, right)]
        inner_left = max(to_gate, steps[0] + enclosure) if left else enclosure
        inner_right = max(to_gate, steps[1] + enclosure) if right else enclosure
        return left, right, bare, height, steps, inner_left, inner_right

    def build(self, floor=None):
        g, r = self.g, self.g.rules
        contact = r["Cnt.a"]
        step = r["Gat.d"]
        x = 0.0
        for i, island in enumerate(self.islands):
            left, right, bare, height, steps, inner_left, inner_right = self.fit(i)
            if bare:
                # a series node between two gates: GatPoly spacing, and Gat.d beside any step
                width = max(island.width, r["Gat.b"], steps[0] + steps[1] + r["Act.a"])
            else:
                width = max(island.width, inner_left + contact + inner_right)
            if any(steps):
                # past a step the wider gate's diffusion still extends Act.c
                width = max(width, max(steps) + r["Act.c"])
            island.left = x
            island.right = x + width
            if island.at is None or bare:
                island.x = g.snap(x + inner_left + (width - inner_left - inner_right) / 2)
            else:
                low, high = inner_left + contact / 2, width - inner_right - contact / 2
                if not low - EPSILON <= island.at <= high + EPSILON:
                    raise DrawError(f"island {island.net}: a contact {island.at:.3f} from its edge is outside "
                                    f"{low:.3f}..{high:.3f}")
                island.x = g.snap(x + island.at)
            # activ: full height away from the gates, each gate's own height beside it
            lo, hi = self.extent(height)
            self.shapes.append(Shape("Activ", x + steps[0], lo, x + width - steps[1], hi))
            for f, edge in ((left, x), (right, x + width - step)):
                if f:
                    a, b = self.extent(f.w)
                    self.shapes.append(Shape("Activ", edge, a, edge + step, b))
            if not bare:
                self.contacts(island, lo, hi, floor)
            x += width
            if right:
                right.x = g.snap(x + right.l / 2)
                a, b = self.extent(right.w)
                self.shapes.append(Shape("Activ", x, a, x + right.l, b))
                cap = r["Gat.c"]
                self.shapes.append(Shape("GatPoly", x, a - cap, x + right.l, b + cap, right.net))
                x = right.x + right.l / 2
        return self

    def contacts(self, island, lo, hi, floor):
        r = self.g.rules
        size, space, enclosure, cap = r["Cnt.a"], r["Cnt.b"], r["Cnt.c"], r["M1.c1"]
        bottom, top = lo + enclosure, hi - enclosure
        inward = (self.kind == "n") == (island.route == "in")
        if floor is not None and island.route == "in" and self.kind == "n":
            bottom = max(bottom, floor)
        count = int((top - bottom + space) / (size + space) + EPSILON)
        if count < 1:
            raise DrawError(f"island {island.net} has no room for a contact between {bottom:.3f} and {top:.3f}")
        span = count * size + (count - 1) * space
        start = top - span if inward else bottom
        start = self.g.snap(start)
        for k in range(count):
            y = start + k * (size + space)
            island.contacts.append((y, y + size))
            self.shapes.append(Shape("Cont", island.x - size / 2, y, island.x + size / 2, y + size, island.net))
        self.shapes.append(Shape("Metal1", island.x - size / 2, island.contacts[0][0] - cap,
                                 island.x + size / 2, island.contacts[-1][1] + cap, island.net))

    def moved(self, dx):
        self.shapes = [s.moved(dx) for s in self.shapes]
        for island in self.islands:
            island.x += dx
            island.left += dx
            island.right += dx
        for finger in self.fingers:
            finger.x += dx
        return self


class Generator:
    """Draws a domino cell of the isobleed row from its record, each group at the least legal x."""

    def __init__(self, record, rules=None, template=None):
        self.record = record
        self.canvas = Canvas(record["name"], rules, template)
        self.rules, self.template = self.canvas.rules, self.canvas.template
        self.style = record["style"]
        check_ports(record)
        self.devices = {d.name: d for d in devices(record)}
        self.function = record["function"]
        self.frame = self.make_frame()
        self.board = Board(self.rules)
        self.grid = self.rules["grid"]
        self.margin = snap_up(max(self.edges().values()), self.grid)
        self.risers = []
        self.check_box()

    def make_frame(self):
        return frame(self.style, self.rules, self.template, self.function)

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 3)

    # sizes and folds

    def fold_height(self, name):
        return self.frame.pmos_height if self.devices[name].model == PMOS else self.frame.nmos_height

    def fingers(self, name):
        device = self.devices[name]
        count = math.ceil(device.w / self.fold_height(name) - EPSILON)
        width = self.snap(device.w / count)
        if width < self.rules["Act.a"] - EPSILON:
            raise DrawError(f"{name}: {device.w} um in {count} fingers is narrower than Act.a")
        return count, width

    def folded(self, name, gate, first, second, routes):
        """A device as fingers whose diffusions alternate between two nets, first and last at either end."""
        count, width = self.fingers(name)
        device = self.devices[name]
        items = [Island(first, routes[first])]
        net = first
        for _ in range(count):
            net = second if net == first else first
            items += [Finger(gate, width, device.l, name), Island(net, routes[net])]
        return items

    def check_box(self):
        limits = box(self.record)
        for name, device in self.devices.items():
            for dimension, value in (("w", device.w), ("l", device.l)):
                if abs(value / SIZE_STEP - round(value / SIZE_STEP)) > EPSILON:
                    raise DrawError(f"{name}: {dimension} {value} um is off the {SIZE_STEP} um grid of sizes")
            if device.w < self.rules["Act.a"] - EPSILON:
                raise DrawError(f"{name}: w {device.w} um is narrower than Act.a")
            key = device_key(self.record, name)
            low, high = limits[key]["w"]
            if not low - EPSILON <= device.w <= high + EPSILON:
                raise DrawError(f"{name}: w {device.w} um is outside the box {low}..{high} um")
            if "l" in limits[key]:
                low, high = limits[key]["l"]
            else:
                low = high = self.rules["Gat.a"]
            if not low - EPSILON <= device.l <= high + EPSILON:
                raise DrawError(f"{name}: l {device.l} um is outside the box {low}..{high} um")
            if key in UNDER_BRIDGE:
                # the inverter's gate end cap keeps Gat.b above the FOOT bridge
                limit = round(self.frame.nmos[1] - self.bridge_level()[1] - self.rules["Gat.b"] - self.rules["Gat.c"], 3)
                if device.w > limit + EPSILON:
                    raise DrawError(f"{name}: w {device.w} um is taller than the {limit} um left above the FOOT bridge")
            if key in SINGLE and device.w > self.fold_height(name) + EPSILON:
                raise DrawError(f"{name}: w {device.w} um is taller than the {self.fold_height(name)} um "
                                f"that its column leaves, and {SINGLE[key]}")

    # placing

    def place(self, shapes, start=None):
        start = self.margin if start is None else start
        x = self.board.least_x(shapes, start)
        moved = [s.moved(x) for s in shapes]
        self.commit(moved)
        return x

    def commit(self, shapes):
        self.board.add(shapes)
        for s in shapes:
            layer = "Cont" if s.layer == "PolyCont" else s.layer
            self.canvas.rect(layer, s.x0, s.y0, s.x1, s.y1)

    def settle(self, chain, extra, start, targets=None):
        """Place a built chain with its own extra shapes and routes at the least legal x, and commit it."""
        extra = list(extra) + (self.route(chain, targets) if targets else [])
        x = self.board.least_x(chain.shapes + extra, self.margin if start is None else start)
        chain.moved(x)
        self.commit(chain.shapes + [s.moved(x) for s in extra])
        return x

    def level(self, name):
        return self.frame.levels[name]

    def centre(self, name):
        lo, hi = self.level(name)
        return round((lo + hi) / 2, 3)

    # drawing pieces, in coordinates of their own group

    def poly_contact(self, x, y, net):
        """Contact on a GatPoly pad with its Metal1 capped along x, so that it stays within a level's height."""
        r = self.rules
        half = r["Cnt.a"] / 2
        pad = half + r["Cnt.d"]
        cap = half + r["M1.c1"]
        return [
            Shape("GatPoly", x - pad, y - pad, x + pad, y + pad, net),
            Shape("PolyCont", x - half, y - half, x + half, y + half, net),
            Shape("Metal1", x - cap, y - half, x + cap, y + half, net),
        ]

    def vwire(self, x, y0, y1, net):
        half = self.rules["M1.a"] / 2
        return Shape("Metal1", x - half, min(y0, y1), x + half, max(y0, y1), net)

    def hwire(self, y0, y1, x0, x1, net):
        return Shape("Metal1", min(x0, x1), y0, max(x0, x1), y1, net)

    def poly_line(self, x, y0, y1, net, width=None):
        half = (width or self.rules["Gat.a"]) / 2
        return Shape("GatPoly", x - half, min(y0, y1), x + half, max(y0, y1), net)

    def route(self, chain, targets):
        """Metal from each island to its rail, strap or level; targets maps a net to (out, in) ends."""
        shapes = []
        for island in chain.islands:
            if island.route == "none":
                continue
            out, inner = targets[island.net]
            low, high = island.contacts[0][0], island.contacts[-1][1]
            if island.route in ("out", "both") and out is not None:
                shapes.append(self.vwire(island.x, out, high, island.net))
            if island.route in ("in", "both") and inner is not None:
                shapes.append(self.vwire(island.x, low, inner, island.net))
        return shapes

    def bar(self, fingers, kind, net):
        """GatPoly joining the inner ends of fingers, clear of their diffusion by Gat.d."""
        r = self.rules
        l = fingers[0].l
        if kind == "n":
            y0 = self.frame.nmos[1] + r["Gat.d"]
        else:
            y0 = self.frame.pmos[0] - r["Gat.d"] - r["Gat.a"]
        return Shape("GatPoly", fingers[0].x - l / 2, y0, fingers[-1].x + l / 2, y0 + r["Gat.a"], net)

    # pull-down legs

    def legs(self, inputs, source, targets, start=None):
        count, width = self.fingers("MA0")
        leg = self.devices["MA0"]
        items = [Island(source, "out")]
        drain = True
        for i in range(inputs):
            for _ in range(count):
                items.append(Finger(f"A{i}", width, leg.l, f"MA{i}"))
                items.append(Island("DYN" if drain else source, "in" if drain else "out"))
                drain = not drain
        floor = self.strap_floor() if source == "FOOT" else None
        chain = Chain(self, "n", items).build(floor)
        extra = []
        for i in range(inputs):
            group = chain.fingers[i * count:(i + 1) * count]
            if count > 1:
                extra.append(self.bar(group, "n", f"A{i}"))
            riser = group[count // 2]
            extra += self.riser(riser.x, riser.l, self.frame.nmos[1], f"A{i}")
        x = self.settle(chain, extra, start, targets)
        for riser in self.risers[-inputs:]:
            riser["x"] += x
        return chain

    def strap_floor(self):
        r = self.rules
        return self.frame.strap[1] + r["M1.b"] + r["M1.c1"]

    def riser(self, x, width, y0, net):
        """GatPoly from y0 up to the next pin track, with its contact and the contact's Metal1."""
        y = self.frame.pins[len(self.risers) % len(self.frame.pins)]
        self.risers.append({"net": net, "x": x, "y": y})
        return [self.poly_line(x, y0, y, net, width)] + self.poly_contact(x, y, net)

    def clock_riser(self, start):
        """The CLK input: a riser right of the legs from the top level, where the CLK bar joins the clocked gates."""
        l = self.rules["Gat.a"]
        pad = self.rules["Cnt.a"] / 2 + self.rules["Cnt.d"]
        shapes = self.riser(0.0, l, self.centre("top") - l / 2, "CLK")
        # the riser is as wide as its pad down to the bar, so that no GatPoly notch opens between them
        shapes.append(Shape("GatPoly", -pad, self.centre("top") - l / 2, pad, self.risers[-1]["y"], "CLK"))
        x = self.place(shapes, start)
        self.risers[-1]["x"] += x
        return x

    def pins(self):
        r, t = self.rules, self.template["pins"]
        along = r["V1.a"] / 2 + r["V1.c1"]
        across = r["V1.a"] / 2 + r["V1.c"]
        cap = r["Cnt.a"] / 2 + r["M1.c1"]
        least = r["M1.d"] / (2 * across)
        pads = []
        for pin in self.risers:
            y0, y1 = pin["y"] - across, pin["y"] + across
            same = [p["x"] for p in self.risers if p["y"] == pin["y"] and p is not pin]
            lo, hi = self.board.span("Metal1", y0, y1, pin["x"], pin["net"])
            for other in same:
                middle = (pin["x"] + other) / 2
                if other < pin["x"]:
                    lo = max(lo, middle + r["M1.b"] / 2)
                else:
                    hi = min(hi, middle - r["M1.b"] / 2)
            # a pad reaches at most one track pitch past its contact
            reach = t["track_pitch_x"] + along
            lo, hi = max(lo, pin["x"] - reach), min(hi, pin["x"] + reach)
            options = tracks(lo + along, hi - along, t["track_pitch_x"])
            if not options:
                raise DrawError(f"pin {pin['net']}: no Metal2 track between x {lo:.3f} and {hi:.3f}")
            track = min(options, key=lambda value: (abs(value - pin["x"]), value))
            left = min(pin["x"] - cap, track - along)
            right = max(pin["x"] + cap, track + along)
            if right - left < least:
                grow = least - (right - left)
                left = max(lo, left - grow)
                right = max(right, left + least)
            left, right = self.snap_out(left, right)
            if left < lo - EPSILON or right > hi + EPSILON:
                raise DrawError(f"pin {pin['net']}: a pad of {least:.3f} um does not fit between {lo:.3f} and {hi:.3f}")
            pads.append((pin["net"], left, y0, right, y1))
        for net, *box_ in pads:
            self.pin(net, *box_)

    def snap_out(self, left, right):
        return math.floor(left / self.grid + EPSILON) * self.grid, snap_up(right, self.grid)

    def pin(self, net, x0, y0, x1, y1):
        self.board.add([Shape("Metal1", x0, y0, x1, y1, net)])
        self.canvas.pin(net, x0, y0, x1, y1)

    # output stage: precharge, keeper and inverter in one PMOS diffusion

    def pull_up(self, start):
        r = self.rules
        pre_count, _ = self.fingers("MPRE")
        keep_count, _ = self.fingers("MK")
        mk = self.devices["MK"]
        pad = r["Cnt.a"] / 2 + r["Cnt.d"]
        cap = r["Cnt.a"] / 2 + r["M1.c1"]

        # precharge and keeper fingers share one run of VDD and DYN diffusions that ends on VDD, where MIP starts
        routes = {"VDD": "out", "DYN": "in", "Z": "in"}
        first = "VDD" if (pre_count + keep_count) % 2 == 0 else "DYN"
        items = self.folded("MPRE", "CLK", first, "VDD" if first == "DYN" else "DYN", routes)
        between = items[-1].net
        keeping = self.folded("MK", "Z", between, "VDD" if between == "DYN" else "DYN", routes)[1:]

        # the keeper contact moves right of the DYN column by a GatPoly dog-leg
        shift = (r["Cnt.a"] / 2 + r["M1.b"] + cap) - (r["Cnt.f"] + r["Cnt.a"] / 2 + mk.l / 2)
        shift = snap_up(max(0.0, shift), self.grid)
        # the VDD island after the keeper holds its pad clear of the first inverter gate
        # the DYN pad clears the keeper's GatPoly, pad or gate, whichever reaches further right
        keeper_right = max(shift + pad, mk.l / 2)
        keeping[-1].width = snap_up(keeper_right - mk.l / 2 + r["Gat.b"], self.grid)
        items += keeping + self.folded("MIP", "DYN", "VDD", "Z", routes)[1:]
        chain = Chain(self, "p", items).build()
        clocked = chain.fingers[:pre_count]
        keepers = chain.fingers[pre_count:pre_count + keep_count]
        keeper = keepers[-1]
        inverter = chain.fingers[pre_count + keep_count:]
        top, dyn = self.centre("top"), self.centre("dyn")
        bottom = self.frame.pmos[0]
        half = r["Gat.a"] / 2

        extra = [self.poly_line(f.x, bottom, top, "CLK", f.l) for f in clocked]
        extra.append(Shape("GatPoly", clocked[0].x - clocked[0].l / 2, top - half,
                           clocked[-1].x + clocked[-1].l / 2, top + half, "CLK"))
        # keeper fingers down to one GatPoly plate on the top level, contacted right of the last
        keeper_contact = keeper.x + shift
        extra += [self.poly_line(f.x, bottom, top, "Z", f.l) for f in keepers]
        extra.append(Shape("GatPoly", keepers[0].x - keeper.l / 2, top - pad, keeper_contact + pad, top + pad, "Z"))
        extra += self.poly_contact(keeper_contact, top, "Z")
        # inverter gates down to the DYN level, where the DYN pad sits left of the first one
        dyn_pad = self.snap(keeper.x + keeper_right + r["Gat.b"] + pad)
        extra += self.poly_contact(dyn_pad, dyn, "DYN")
        extra += [self.poly_line(f.x, bottom, dyn, "DYN", f.l) for f in inverter]
        extra.append(Shape("GatPoly", dyn_pad - pad, dyn - half, inverter[-1].x + inverter[-1].l / 2, dyn + half, "DYN"))
        rail = self.template["row"]["height"]
        x = self.settle(chain, extra, start,
                        {"VDD": (rail, None), "DYN": (None, self.level("dyn")[0]), "Z": (None, self.level("top")[0])})
        self.keeper_contact = keeper_contact + x
        self.dyn_pad = dyn_pad + x
        return chain

    def pull_down(self, start):
        """Output NMOS fingers under the inverter, their gates joined to the DYN pad's bar."""
        device = self.devices["MIN"]
        chain = Chain(self, "n", self.folded("MIN", "DYN", "VSS", "Z", {"VSS": "out", "Z": "in"})).build()
        dyn = self.centre("dyn")
        extra = [self.poly_line(f.x, self.frame.nmos[1], dyn + self.rules["Gat.a"] / 2, "DYN", f.l)
                 for f in chain.fingers]
        extra.append(Shape("GatPoly", chain.fingers[0].x - device.l / 2, dyn - self.rules["Gat.a"] / 2,
                           chain.fingers[-1].x + device.l / 2, dyn + self.rules["Gat.a"] / 2, "DYN"))
        self.settle(chain, extra, start, {"VSS": (0.0, None), "Z": (None, self.level("top")[1])})
        return chain

    def output(self, dyn_left, clock_x):
        """Pull-up row, inverter NMOS, and the DYN, Z and CLK wiring of the output stage, right of the CLK riser."""
        r = self.rules
        top, dyn = self.level("top"), self.level("dyn")
        cap = r["Cnt.a"] / 2 + r["M1.c1"]
        half = r["Gat.a"] / 2
        pull_up = self.pull_up(clock_x)
        first = pull_up.fingers[0]
        shapes = []
        shapes.append(self.hwire(dyn[0], dyn[1], dyn_left, self.dyn_pad + cap, "DYN"))
        shapes.append(Shape("GatPoly", clock_x - half, self.centre("top") - half, first.x, self.centre("top") + half, "CLK"))
        self.commit(shapes)

        pull_down = self.pull_down(clock_x)
        shapes = []
        last = max(pull_up.fingers[-1].x, pull_down.fingers[-1].x)
        shapes.append(Shape("GatPoly", self.dyn_pad, self.centre("dyn") - half, last + half,
                            self.centre("dyn") + half, "DYN"))
        z_islands = [i for i in pull_up.islands + pull_down.islands if i.net == "Z"]
        right = max(i.x for i in z_islands) + r["M1.a"] / 2
        shapes.append(self.hwire(top[0], top[1], self.keeper_contact - cap, right, "Z"))
        self.commit(shapes)
        self.output_pin(right - r["M1.a"] / 2)
        return pull_up, pull_down

    def output_pin(self, anchor):
        """Z pad from the right end of the Z comb to the nearest access point, below the comb where room allows."""
        r, t = self.rules, self.template["pins"]
        along = r["V1.a"] / 2 + r["V1.c1"]
        across = r["V1.a"] / 2 + r["V1.c"]
        half = r["M1.a"] / 2
        top = self.level("top")
        low = self.frame.nmos[1] + self.rules["M1.b"] - (r["Cnt.c"] - r["M1.c1"])
        # the pad may reach two tracks from the comb's end, because the nearest can lie under another net
        reach = 2 * t["track_pitch_x"] + along
        for y in reversed(tracks(low + across, top[1] - across, t["track_pitch_y"])):
            y0, y1 = min(y - across, top[0]), max(y + across, top[1])
            lo, hi = self.board.span("Metal1", y0, y1, anchor, "Z")
            lo, hi = max(lo, anchor - reach), min(hi, anchor + reach)
            options = tracks(lo + along, hi - along, t["track_pitch_x"])
            for track in sorted(options, key=lambda value: (abs(value - anchor), value)):
                left, right = self.snap_out(min(track - along, anchor - half), max(track + along, anchor + half))
                left, low_edge, right, high_edge = self.join("Z", left, y0, right, y1)
                room = self.board.span("Metal1", low_edge, high_edge, anchor, "Z")
                if room[0] - EPSILON <= left and right <= room[1] + EPSILON:
                    self.pin("Z", left, low_edge, right, high_edge)
                    return
        raise DrawError("pin Z: no Metal2 access point beside the output columns")

    def join(self, net, left, y0, right, y1):
        """Grow a pad until no Metal1 of its own net lies beside, above or below it closer than M1.b, a notch."""
        space = self.rules["M1.b"]
        moved = True
        while moved:
            moved = False
            for other in self.board.shapes:
                if other.layer != "Metal1" or other.net != net:
                    continue
                beside = other.y0 < y1 - EPSILON and other.y1 > y0 + EPSILON
                over = other.x0 < right - EPSILON and other.x1 > left + EPSILON
                if beside and EPSILON < other.x0 - right < space - EPSILON:
                    right, moved = other.x0, True
                elif beside and EPSILON < left - other.x1 < space - EPSILON:
                    left, moved = other.x1, True
                elif over and EPSILON < other.y0 - y1 < space - EPSILON:
                    y1, moved = other.y0, True
                elif over and EPSILON < y0 - other.y1 < space - EPSILON:
                    y0, moved = other.y1, True
        return left, y0, right, y1

    # stack-scheme parts

    def stack(self):
        """MP over the STK riser, MN beside it, and the GatPoly jumper that carries FOOT past the DYN bus."""
        r = self.rules
        mp = self.devices["MP"]
        strap = self.frame.strap
        top, dyn = self.centre("top"), self.centre("dyn")
        pad = r["Cnt.a"] / 2 + r["Cnt.d"]
        cap = r["Cnt.a"] / 2 + r["M1.c1"]
        half = r["M1.a"] / 2

        # MP, its gate to a DYN contact clear of the STK riser
        items = [Island("STK", "in"), Finger("DYN", mp.w, mp.l, "MP"), Island("FOOT", "in")]
        chain = Chain(self, "p", items).build()
        stk, gate, foot = chain.islands[0], chain.fingers[0], chain.islands[1]
        contact = max(gate.x, self.snap(stk.x + half + r["M1.b"] + cap))
        extra = [self.poly_line(gate.x, self.frame.pmos[0], dyn, "DYN", gate.l),
                 Shape("GatPoly", gate.x - gate.l / 2, dyn - pad, contact + pad, dyn + pad, "DYN")]
        extra += self.poly_contact(contact, dyn, "DYN")
        extra.append(self.vwire(stk.x, strap[0], stk.contacts[-1][1], "STK"))
        extra.append(self.vwire(foot.x, top - half, foot.contacts[-1][1], "FOOT"))
        x_stk = self.settle(chain, extra, self.margin)
        self.dyn_left = contact + x_stk - cap
        foot_x = foot.x

        # MN fingers: drains up to the DYN bus, sources down to the STK link
        count, _ = self.fingers("MN")
        items = self.folded("MN", "FOOT", "DYN", "STK", {"DYN": "in", "STK": "out"})
        mn_chain = Chain(self, "n", items).build(self.strap_floor())
        extra = [self.bar(mn_chain.fingers, "n", "FOOT")] if count > 1 else []
        extra += [self.poly_line(f.x, self.frame.nmos[1], self.frame.nmos[1] + r["Gat.d"] + r["Gat.a"], "FOOT", f.l)
                  for f in mn_chain.fingers]
        self.settle(mn_chain, extra, self.margin, {"STK": (strap[0], None), "DYN": (None, self.level("dyn")[1])})
        sources = [i for i in mn_chain.islands if i.net == "STK"]
        self.commit([self.hwire(strap[0], strap[1], stk.x + x_stk - half, max(i.x for i in sources) + half, "STK")])

        # jumper: FOOT strap below, MN gates on the way, FOOT level above
        bar_y = self.frame.nmos[1] + r["Gat.d"]
        jumper = [self.poly_line(0.0, self.centre_of(strap), top, "FOOT")]
        jumper += self.poly_contact(0.0, self.centre_of(strap), "FOOT")
        jumper += self.poly_contact(0.0, top, "FOOT")
        x = self.place(jumper)
        first = mn_chain.fingers[0]
        self.commit([Shape("GatPoly", first.x - first.l / 2, bar_y, x, bar_y + r["Gat.a"], "FOOT"),
                     self.hwire(self.level("top")[0], self.level("top")[1], foot_x - half, x + cap, "FOOT")])
        self.foot_left = x - cap
        return x

    @staticmethod
    def centre_of(span):
        return round((span[0] + span[1]) / 2, 3)

    def bleeder(self, clock_x):
        """Clocked bleeder fingers after the CLK riser: FOOT up to the comb, VSS down to the rail."""
        r = self.rules
        items = self.folded("M1", "CLK", "FOOT", "VSS", {"FOOT": "in", "VSS": "out"})
        # the first FOOT diffusion also reaches down to the strap
        items[0].route = "both"
        chain = Chain(self, "n", items).build()
        top = self.centre("top")
        half = r["Gat.a"] / 2
        extra = [self.poly_line(f.x, self.frame.nmos[1], top + half, "CLK", f.l) for f in chain.fingers]
        comb = self.level("comb")
        strap = self.frame.strap
        self.settle(chain, extra, clock_x, {"VSS": (0.0, None), "FOOT": (strap[0], comb[1])})
        last = chain.fingers[-1]
        wires = [Shape("GatPoly", clock_x - half, top - half, last.x + last.l / 2, top + half, "CLK")]
        feet = [i for i in chain.islands if i.net == "FOOT"]
        if len(feet) > 1:
            wires.append(self.hwire(comb[0], comb[1], feet[0].x - r["M1.a"] / 2, feet[-1].x + r["M1.a"] / 2, "FOOT"))
        self.commit(wires)
        return chain

    # cells

    def width(self):
        r = self.rules
        edge = self.edges()
        right = max(s.x1 + edge[s.layer] for s in self.board.shapes if s.layer in edge)
        site = self.template["row"]["site"]
        return math.ceil(right / site - EPSILON)

    def edges(self):
        """Least distance of each layer from a cell side, half its spacing to a neighbour's."""
        r = self.rules
        # PMOS diffusion also keeps pSD.c inside the row's pSD, which ends side_over past the side
        activ = max(r["Act.b"] / 2, r["pSD.c"] - self.template["psd"]["side_over"])
        return {"Activ": activ, "GatPoly": r["Gat.b"] / 2, "Metal1": r["M1.b"] / 2}

    def walls(self):
        # the walls only need to outreach any cell, so their extent is arbitrary
        far = 10.0
        self.board.add([Shape(layer, -far, -far, -edge, far, "edge") for layer, edge in self.edges().items()])

    def verify(self):
        """Shapes of two nets that overlap or touch on one layer are a short, which no size may draw."""
        pieces = [s for s in self.board.shapes if s.layer in JOINING and s.net not in ("", "edge")]
        for i, a in enumerate(pieces):
            for b in pieces[i + 1:]:
                # pieces that only touch merge as well, so touching counts
                if a.layer == b.layer and a.net != b.net and a.x0 <= b.x1 + EPSILON and b.x0 <= a.x1 + EPSILON \
                        and a.y0 <= b.y1 + EPSILON and b.y0 <= a.y1 + EPSILON:
                    raise DrawError(f"{a.layer} of {a.net} and {b.net} overlap at x {max(a.x0, b.x0):.3f}, "
                                    f"y {max(a.y0, b.y0):.3f}")

    def finish(self):
        self.verify()
        self.canvas.row(self.width())
        return self.canvas

    def footless(self):
        inputs = inputs_of(self.record)
        self.walls()
        legs = self.legs(inputs, "VSS", {"VSS": (0.0, None), "DYN": (None, self.level("dyn")[1])})
        clock_x = self.clock_riser(legs.islands[-1].right)
        self.pins()
        first = next(i for i in legs.islands if i.net == "DYN")
        self.output(first.x - self.rules["M1.a"] / 2, clock_x)
        return self.finish()

    def stack_scheme(self):
        inputs = inputs_of(self.record)
        strap = self.frame.strap
        self.walls()
        jumper = self.stack()
        legs = self.legs(inputs, "FOOT", {"FOOT": (strap[0], None), "DYN": (None, self.level("dyn")[1])}, start=jumper)
        clock_x = self.clock_riser(legs.islands[-1].right)
        bleeder = self.bleeder(clock_x)
        self.commit([self.hwire(strap[0], strap[1], self.foot_left, bleeder.islands[0].x + self.rules["M1.a"] / 2,
                                "FOOT")])
        self.pins()
        self.output(self.dyn_left, clock_x)
        return self.finish()

    # compare partition

    def bridge_level(self):
        """GatPoly under the complement inverters, Gat.d above the VSS tap, that carries FOOT past their VSS."""
        r = self.rules
        low = self.template["taps"]["half"] + r["Gat.d"]
        return low, low + r["Gat.a"]

    def foot_pad(self, start):
        """FOOT contact on the strap level, its GatPoly reaching down to the bridge level."""
        pad = self.rules["Cnt.a"] / 2 + self.rules["Cnt.d"]
        y = self.centre_of(self.frame.strap)
        shapes = self.poly_contact(0.0, y, "FOOT")
        shapes.append(Shape("GatPoly", -pad, self.bridge_level()[0], pad, y, "FOOT"))
        return self.place(shapes, start)

    def bridge(self, left, right):
        low, high = self.bridge_level()
        self.commit([Shape("GatPoly", left, low, right, high, "FOOT")])

    def inverter_block(self, bit, side, start):
        """Complement inverter of one input, NMOS under PMOS on one gate line, its output taken past the DYN bus in GatPoly.

        The A inverter has its output on the left and its supply on the right, the B inverter the other way round.
        """
        r = self.rules
        gate, out = f"{side}{bit}", f"{side}N{bit}"
        nmos, pmos = self.devices[f"MC{side}{bit}N"], self.devices[f"MC{side}{bit}P"]
        sign = 1 if side == "A" else -1
        rows = []
        for kind, device, supply in (("n", nmos, "VSS"), ("p", pmos, "VDD")):
            items = [Island(out, "in"), Finger(gate, device.w, device.l, device.name), Island(supply, "out")]
            rows.append(Chain(self, kind, items if side == "A" else items[::-1]).build())
        lower, upper = rows
        upper.moved(lower.fingers[0].x - upper.fingers[0].x)
        finger = lower.fingers[0]
        out_n = next(i for i in lower.islands if i.net == out)
        out_p = next(i for i in upper.islands if i.net == out)
        low, top1, top2 = self.centre("comb"), self.centre("top"), self.centre("top2")
        pad = r["Cnt.a"] / 2 + r["Cnt.d"]
        half = r["M1.a"] / 2
        length = max(nmos.l, pmos.l)

        extra = [self.poly_line(finger.x, self.frame.nmos[1], self.frame.pmos[0], gate, length)]
        # gate contact on the low level, on the supply side, clear of the output column; its Metal1 is capped
        # along x, because capped along y it would reach below the level towards the supply's contacts
        cap = r["Cnt.a"] / 2 + r["M1.c1"]
        contact = out_n.x + sign * (half + r["M1.b"] + cap)
        contact = self.snap(sign * max(sign * contact, sign * finger.x))
        extra += self.poly_contact(contact, low, gate)
        extra.append(Shape("GatPoly", min(finger.x, contact), low - r["Gat.a"] / 2, max(finger.x, contact),
                           low + r["Gat.a"] / 2, gate))
        # output bridge beyond the output column, clear of the gate line
        bridge = self.snap(finger.x - sign * (length / 2 + r["Gat.b"] + pad))
        extra += [self.poly_line(bridge, low, top2, out)]
        extra += self.poly_contact(bridge, low, out) + self.poly_contact(bridge, top2, out)
        extra.append(self.hwire(self.level("comb")[0], self.level("comb")[1], bridge, out_n.x, out))
        extra.append(self.hwire(self.level("top2")[0], self.level("top2")[1], bridge, out_p.x, out))
        if side == "B":
            # the B output leaves on the top level, so its two upper pads are one GatPoly plate
            extra += self.poly_contact(bridge, top1, out)
            extra.append(Shape("GatPoly", bridge - pad, top1 - pad, bridge + pad, top2 + pad, out))
        rail = self.template["row"]["height"]
        extra += self.route(lower, {out: (None, self.level("comb")[1]), "VSS": (0.0, None)})
        extra += self.route(upper, {out: (None, self.level("top2")[0]), "VDD": (rail, None)})
        shapes = lower.shapes + upper.shapes + extra
        x = self.board.least_x(shapes, start)
        self.commit([s.moved(x) for s in shapes])
        right = max(s.x1 for s in shapes if s.layer in ("Activ", "GatPoly")) + x
        return {"gate": contact + x, "out": out_p.x + x, "bridge": bridge + x, "right": right}

    def compare_legs(self, bit, start):
        """The two XOR legs of one bit in one diffusion: FOOT, MXnB, MXnA, DYN, MYnA, MYnB, FOOT."""
        r = self.rules
        mxa, mxb = self.devices[f"MX{bit}A"], self.devices[f"MX{bit}B"]
        mya, myb = self.devices[f"MY{bit}A"], self.devices[f"MY{bit}B"]
        pad = r["Cnt.a"] / 2 + r["Cnt.d"]
        half = r["M1.a"] / 2
        # MXnA's low contact sits left of the DYN column, so MIDX widens to keep its pad clear of MXnB's gate
        to_column = mxa.l / 2 + r["Cnt.f"] + r["Cnt.a"] / 2
        cap = r["Cnt.a"] / 2 + r["M1.c1"]
        shift = snap_up(max(0.0, cap + r["M1.b"] + half - to_column), self.grid)
        midx = snap_up(shift + pad + r["Gat.b"] - mxa.l / 2, self.grid)
        # MYnA's upper contact is centred, so MIDY keeps its pad clear of MYnB's gate
        midy = snap_up(pad + r["Gat.b"] - mya.l / 2, self.grid)
        items = [Island("FOOT", "out"), Finger(f"BN{bit}", mxb.w, mxb.l, mxb.name),
                 Island(f"MIDX{bit}", "none", width=midx), Finger(f"A{bit}", mxa.w, mxa.l, mxa.name),
                 Island("DYN", "in"), Finger(f"AN{bit}", mya.w, mya.l, mya.name),
                 Island(f"MIDY{bit}", "none", width=midy), Finger(f"B{bit}", myb.w, myb.l, myb.name),
                 Island("FOOT", "out")]
        chain = Chain(self, "n", items).build(self.strap_floor())
        g1, g2, g3, g4 = chain.fingers
        low, top1, top2 = self.centre("comb"), self.centre("top"), self.centre("top2")
        base = self.frame.nmos[1]
        extra = [self.poly_line(g1.x, base, top1, g1.net, g1.l)] + self.poly_contact(g1.x, top1, g1.net)
        a_contact = self.snap(g2.x - shift)
        extra += self.poly_contact(a_contact, low, g2.net)
        extra.append(Shape("GatPoly", a_contact, low - r["Gat.a"] / 2, g2.x, low + r["Gat.a"] / 2, g2.net))
        extra += self.riser(g2.x, g2.l, base, g2.net)
        extra += [self.poly_line(g3.x, base, top2, g3.net, g3.l)] + self.poly_contact(g3.x, top2, g3.net)
        extra += self.poly_contact(g4.x, low, g4.net)
        extra += self.riser(g4.x, g4.l, base, g4.net)
        strap = self.frame.strap
        x = self.settle(chain, extra, start, {"FOOT": (strap[0], None), "DYN": (None, self.level("dyn")[1])})
        for riser in self.risers[-2:]:
            riser["x"] += x
        return chain, a_contact + x

    def compare(self):
        r = self.rules
        bits = inputs_of(self.record)
        strap = self.frame.strap
        comb, top1, top2 = self.level("comb"), self.level("top"), self.level("top2")
        half = r["M1.a"] / 2
        cap = r["Cnt.a"] / 2 + r["M1.c1"]
        self.walls()
        jumper = self.stack()

        # FOOT runs on the strap under the legs and on a GatPoly bridge under the inverters
        first = self.foot_pad(jumper)
        straps = [(self.foot_left, first + cap)]
        a_block = self.inverter_block(0, "A", first)
        pad = self.foot_pad(a_block["right"])
        self.bridge(first, pad)
        wires = []
        for bit in range(bits):
            chain, a_contact = self.compare_legs(bit, pad)
            g1, g2, g3, g4 = chain.fingers
            before = self.foot_pad(chain.islands[-1].right)
            straps.append((pad - cap, before + cap))
            b_block = self.inverter_block(bit, "B", before)
            wires += [
                self.hwire(comb[0], comb[1], a_block["gate"], a_contact, f"A{bit}"),
                self.hwire(top2[0], top2[1], a_block["out"], g3.x, f"AN{bit}"),
                self.hwire(comb[0], comb[1], g4.x, b_block["gate"], f"B{bit}"),
                self.hwire(top1[0], top1[1], g1.x, b_block["bridge"], f"BN{bit}"),
            ]
            right = b_block["right"]
            if bit + 1 < bits:
                a_block = self.inverter_block(bit + 1, "A", right)
                right = a_block["right"]
            pad = self.foot_pad(right)
            self.bridge(before, pad)
        self.commit(wires)

        clock_x = self.clock_riser(pad)
        bleeder = self.bleeder(clock_x)
        straps.append((pad - cap, bleeder.islands[0].x + half))
        self.commit([self.hwire(strap[0], strap[1], a, b, "FOOT") for a, b in straps])
        self.pins()
        self.output(self.dyn_left, clock_x)
        return self.finish()

SINGLE = {
    "MP": "MP is drawn as one finger over the STK riser",
    "MXA": "a series leg is one finger, so that its middle node stays one diffusion",
    "MXB": "a series leg is one finger, so that its middle node stays one diffusion",
    "MYA": "a series leg is one finger, so that its middle node stays one diffusion",
    "MYB": "a series leg is one finger, so that its middle node stays one diffusion",
    "MCAP": "a complement inverter is one finger",
    "MCBP": "a complement inverter is one finger",
    "MCAN": "a complement inverter is one finger",
    "MCBN": "a complement inverter is one finger",
}
UNDER_BRIDGE = ("MCAN", "MCBN")
RECIPES = {("fl", "or"): "footless", ("ss", "or"): "stack_scheme", ("ss", "compare"): "compare"}


def generator_for(record, rules=None, template=None):
    if record.get("function") == "latch":
        # the static latch has its own frame and recipe, built on the classes above
        from .latch import Latch
        return Latch(record, rules, template)
    return Generator(record, rules, template)


def build(record, rules=None, template=None):
    generator = generator_for(record, rules, template)
    if generator.function == "latch":
        return generator.draw()
    recipe = RECIPES.get((generator.style, generator.function))
    if recipe is None:
        raise DrawError(f"{record['name']}: no layout for {generator.function} in style {generator.style}")
    return getattr(generator, recipe)()


def write(name, root=ROOT):
    record = read_record(root / "cells" / f"{name}.toml")
    canvas = build(record)
    path = canvas.write(root / "build" / "gds" / f"{name}.gds")
    print(f"wrote {path.relative_to(root)}")
    return path
