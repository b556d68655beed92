import math

from .domino import EPSILON, JOINING, SIZE_STEP, Chain, DrawError, Finger, Frame, Generator, Island, Shape
from .draw import tracks

# gate columns left to right: name, NMOS device, PMOS device, NMOS gate net, PMOS gate net
COLUMNS = [
    ("clock", "MCN", "MCP", "CLK", "CLK"),
    ("data", "MDN", "MDP", "D", "D"),
    ("pass", "MTN", "MTP", "CLK", "CLKN"),
    ("feedback", "MFN2", "MFP2", "CLKN", "CLK"),
    ("hold", "MFN1", "MFP1", "SB", "SB"),
]
# diffusions between and beside the columns: NMOS net, PMOS net, route
ISLANDS = [
    ("CLKN", "CLKN", "in"),
    ("VSS", "VDD", "out"),
    ("DN", "DN", "in"),
    ("S", "S", "in"),
    ("XN", "XP", "none"),
    ("VSS", "VDD", "out"),
]
# two-finger inverters either side of their output, between the feedback inverter's supply and the output
# inverter: S to SB, which closes the storage loop, and SB to QN, which drives the output inverter
PAIRS = [("sense", "MSN", "MSP", "S", "SB"), ("driver", "MBN", "MBP", "SB", "QN")]
OUTPUT = ("MQN", "MQP")


class Latch(Generator):
    """The static latch: one NMOS and one PMOS diffusion under shared gate columns, wired between them.

    Left to right: CLKN, the clock inverter, VSS, the D inverter, DN, the transfer gate, S, the clocked
    feedback pair, the bare series node, the feedback inverter, VSS, the two fingers of the S to SB
    inverter either side of SB, VSS, the two fingers of the SB to QN inverter either side of QN, VSS,
    then the output inverter's fingers.
    The transfer gate and the clocked feedback pair have split columns (CLK below and CLKN above, and the
    reverse), which cross in the channel: CLK in GatPoly at the jog level, CLKN in Metal1 past S.
    """

    # frame

    def make_frame(self):
        r, t = self.rules, self.template
        devices_ = t["devices"]
        wire, space = r["M1.a"], r["M1.b"]
        pitch = wire + space
        clear = space - (r["Cnt.c"] - r["M1.c1"])
        pad = r["Cnt.a"] / 2 + r["Cnt.d"]
        # a contact pad beside a gate line, or beside the CLK jog above and below it
        to_line = pad + r["Gat.b"] + r["Gat.a"] / 2
        channel = 2 * clear + wire + 2 * pitch + 2 * to_line
        free = devices_["pmos_top"] - devices_["nmos_bottom"] - channel
        step = SIZE_STEP
        nmos_height = round(math.floor(free * (1 - t["frame"]["pmos_share"]) / step + EPSILON) * step, 3)
        nmos_top = round(devices_["nmos_bottom"] + nmos_height, 3)
        pmos_bottom = round(nmos_top + channel, 3)
        if nmos_height < r["Act.a"] - EPSILON or nmos_top > devices_["nmos_top"] + EPSILON \
                or pmos_bottom < devices_["pmos_bottom"] - EPSILON or pmos_bottom > devices_["pmos_top"] - r["Act.a"]:
            raise DrawError(f"the latch frame puts NMOS up to {nmos_top} and PMOS from {pmos_bottom}, "
                            f"outside the template's device bounds")

        # the crossing under S: S out below and above, CLKN metal from k to n, the CLK jog at m
        y = {}
        y["sa"] = nmos_top + clear + wire / 2
        y["k"] = y["sa"] + pitch
        y["m"] = y["k"] + to_line
        y["n"] = y["m"] + to_line
        y["sb"] = y["n"] + pitch

        # left of DN: the CLK wire on the lowest pin track, the D contact and the CLKN wire above it
        across = r["V1.a"] / 2 + r["V1.c"]
        metal_edge = r["Cnt.c"] - r["M1.c1"]
        pitch_y = t["pins"]["track_pitch_y"]
        low = nmos_top - metal_edge + space + across
        high = pmos_bottom + metal_edge - space - across
        found = tracks(low, high, pitch_y)
        if len(found) < 2:
            raise DrawError("the latch frame leaves fewer than two pin tracks between its bands")
        y["clk"], y["pin_d"] = found[0], found[1]
        # each pad Gat.b clear of the next, because the hop pads sit only Gat.b past the D line
        y["d"] = y["clk"] + 2 * pad + r["Gat.b"]
        y["cn"] = y["d"] + 2 * pad + r["Gat.b"]
        # the Q wire runs on a pin track, its contact pad Gat.b clear of the S pads below and above
        between = 2 * pad + r["Gat.b"]
        choice = tracks(y["sa"] + between, y["sb"] - between, pitch_y)
        if not choice:
            raise DrawError("the latch frame leaves no pin track for Q between its S wires")
        middle = (y["sa"] + y["sb"]) / 2
        y["q"] = min(choice, key=lambda value: (abs(value - middle), value))
        y = {name: round(value, 3) for name, value in y.items()}

        checks = [
            (abs(y["d"] - y["pin_d"]) <= across + r["Cnt.a"] / 2 + EPSILON, "the D contact misses its pin track"),
            (y["cn"] - wire / 2 - space >= max(y["d"] + r["Cnt.a"] / 2, y["pin_d"] + across) - EPSILON,
             "the CLKN wire is closer than M1.b to the D pad"),
            (y["cn"] + wire / 2 + space <= pmos_bottom + metal_edge + EPSILON,
             "the CLKN wire is closer than M1.b to the PMOS contacts"),
            (y["cn"] - r["Gat.a"] / 2 - (y["m"] + r["Gat.a"] / 2) >= r["Gat.b"] - EPSILON,
             "the CLKN run is closer than Gat.b to the CLK jog"),
            (y["cn"] + r["Gat.a"] / 2 >= y["n"] - pad - EPSILON, "the CLKN run misses the transfer gate's pad"),
        ]
        for good, message in checks:
            if not good:
                raise DrawError(f"latch frame: {message}")
        levels = {name: (round(value - wire / 2, 3), round(value + wire / 2, 3)) for name, value in y.items()}
        self.y = y
        return Frame((devices_["nmos_bottom"], nmos_top), (pmos_bottom, devices_["pmos_top"]), levels, None,
                     [y["clk"], y["pin_d"]])

    # sizes

    def split(self, device, count):
        """Finger widths of a device in count fingers, which may differ by one grid step.

        They add up to its width exactly; equal fingers rounded to the grid miss a narrow device's width
        by more than LVS allows.
        """
        units = round(device.w / self.grid)
        each, rest = divmod(units, count)
        return [round((each + (k < rest)) * self.grid, 3) for k in range(count)]

    def output_fingers(self):
        """Finger count and the finger widths of each output device, whose NMOS and PMOS share gate columns."""
        nmos, pmos = (self.devices[name] for name in OUTPUT)
        count = max(math.ceil(nmos.w / self.frame.nmos_height - EPSILON),
                    math.ceil(pmos.w / self.frame.pmos_height - EPSILON))
        widths = []
        for device in (nmos, pmos):
            widths.append(self.split(device, count))
            if min(widths[-1]) < self.rules["Act.a"] - EPSILON:
                raise DrawError(f"{device.name}: {device.w} um in {count} fingers, as many as its pair needs, "
                                f"is narrower than Act.a")
        return count, widths

    def pair_fingers(self, names):
        """The two finger widths of each device of a two-finger inverter."""
        widths = []
        for name in names:
            device = self.devices[name]
            widths.append(self.split(device, 2))
            if min(widths[-1]) < self.rules["Act.a"] - EPSILON:
                raise DrawError(f"{name}: {device.w} um in two fingers is narrower than Act.a")
            if max(widths[-1]) > self.fold_height(name) + EPSILON:
                raise DrawError(f"{name}: {device.w} um in two fingers is taller than the "
                                f"{self.fold_height(name)} um band")
        return widths

    def check_box(self):
        super().check_box()
        for _, *names, _, _ in COLUMNS:
            for name in names:
                device = self.devices[name]
                if device.w > self.fold_height(name) + EPSILON:
                    raise DrawError(f"{name}: w {device.w} um is taller than the {self.fold_height(name)} um "
                                    f"band, and every latch device but the three inverters after S is one finger")
        for _, *names, _, _ in PAIRS:
            self.pair_fingers(names)
        self.output_fingers()

    # rows

    def items(self, kind):
        """Island and finger list of one diffusion."""
        index = 0 if kind == "n" else 1
        out = []
        for i, (*nets, route) in enumerate(ISLANDS):
            out.append(Island(nets[index], route))
            if i < len(COLUMNS):
                _, *names = COLUMNS[i]
                device = self.devices[names[index]]
                out.append(Finger(names[2 + index], device.w, device.l, device.name))
        supply = "VSS" if kind == "n" else "VDD"
        for _, *names, gate, drain in PAIRS:
            device = self.devices[names[index]]
            first, second = self.pair_fingers(names)[index]
            out += [Finger(gate, first, device.l, f"{device.name}0"), Island(drain, "in"),
                    Finger(gate, second, device.l, f"{device.name}1"), Island(supply, "out")]
        count, widths = self.output_fingers()
        device = self.devices[OUTPUT[index]]
        for k in range(count):
            out.append(Finger("QN", widths[index][k], device.l, f"{device.name}{k}"))
            out.append(Island("Q" if k % 2 == 0 else supply, "in" if k % 2 == 0 else "out"))
        return out

    def plan(self):
        """Gate centres and island widths that both diffusions share, with the room the channel wiring needs."""
        r = self.rules
        rows = [Chain(self, kind, self.items(kind)) for kind in ("n", "p")]
        count = len(rows[0].islands)
        lefts, rights, widths = [], [], []
        for i in range(count):
            left = right = width = 0.0
            for row in rows:
                _, _, bare, _, steps, inner_left, inner_right = row.fit(i)
                if bare:
                    need = max(r["Gat.b"], steps[0] + steps[1] + r["Act.a"])
                else:
                    need = inner_left + r["Cnt.a"] + inner_right
                if any(steps):
                    need = max(need, max(steps) + r["Act.c"])
                left = max(left, inner_left + r["Cnt.a"] / 2)
                right = max(right, inner_right + r["Cnt.a"] / 2)
                width = max(width, need)
            lefts.append(left)
            rights.append(right)
            # steps on opposite sides in the two diffusions: a contact column that suits both
            widths.append(width if rows[0].islands[i].route == "none" else max(width, left + right))
        lengths = [max(row.fingers[i].l for row in rows) for i in range(len(rows[0].fingers))]

        pad = r["Cnt.a"] / 2 + r["Cnt.d"]
        cap = r["Cnt.a"] / 2 + r["M1.c1"]
        # a contact's Metal1 beside an island's column, and a contact pad beside a gate line
        beside_column = r["M1.a"] / 2 + r["M1.b"] + cap
        beside_line = pad + r["Gat.b"]

        gates, contacts, at = [], [], []

        def gate(least, i):
            # centre of the next gate: at least least, and no closer than island i's own width allows
            edge = (gates[-1] + lengths[i - 1] / 2) if gates else 0.0
            centre = max(least, edge + widths[i] + lengths[i] / 2)
            gates.append(self.snap_up(centre))
            return gates[-1]

        # CLKN, then the clock line; its contact sits right of the line, clear of the CLKN column
        contacts.append(self.snap_up(lefts[0]))
        g_clock = gate(contacts[0] + rights[0] + lengths[0] / 2, 0)
        clock_contact = self.snap_up(max(g_clock, contacts[0] + beside_column))

        # VSS, then the D line clear of the clock contact's pad
        g_data = gate(clock_contact + beside_line + lengths[1] / 2, 1)

        # DN: the two hop pads left of its column, the column right next to the transfer gate
        hop = self.snap_up(g_data + lengths[1] / 2 + beside_line)
        dn = self.snap_up(max(hop + beside_column, g_data + lengths[1] / 2 + lefts[2]))
        g_pass = gate(dn + rights[2] + lengths[2] / 2, 2)
        pass_contact = self.snap_up(max(g_pass, dn + beside_column))

        # S, then the feedback column clear of the transfer gate's CLKN pad; the feedback NMOS contact sits
        # left of its line, clear of the hold line, and so clear of the pass line too
        g_feedback = gate(max(pass_contact + beside_line + lengths[3] / 2,
                              g_pass + lengths[2] / 2 + 2 * beside_line - lengths[3] / 2 - widths[4]), 3)

        # the bare series node, then the hold line; its SB pad sits clear of the feedback column
        g_hold = gate(0.0, 4)
        feedback_contact = self.snap_down(min(g_feedback, g_hold - lengths[4] / 2 - beside_line))
        hold_contact = self.snap_up(max(g_hold, g_feedback + lengths[3] / 2 + beside_line,
                                        feedback_contact + 2 * pad + r["Gat.b"]))

        # VSS: the S pads left of the first S line, clear of the hold line; that line clear of the SB pad, and
        # the SB column right of it clear of the S pads
        sense_contact = self.snap_up(g_hold + lengths[4] / 2 + beside_line)
        least = max(hold_contact + beside_line + lengths[5] / 2,
                    sense_contact + beside_column - lefts[6] - lengths[5] / 2)
        gate(least, 5)
        gate(0.0, 6)

        def fed(first):
            # a pad right of the line before, clear of it, with the line's own output column clear of the pad
            contact = self.snap_up(gates[-1] + lengths[first - 1] / 2 + beside_line)
            gate(contact + beside_column - lefts[first + 1] - lengths[first] / 2, first)
            return contact

        # SB to the driver's lines, and QN to the output lines
        driver_contact = fed(7)
        gate(0.0, 8)
        queue_contact = fed(9)
        for i in range(10, len(lengths)):
            gate(0.0, i)

        # island widths and contact places from the gate centres
        edges = [0.0] + [g + lengths[i] / 2 for i, g in enumerate(gates)]
        starts = [g - lengths[i] / 2 for i, g in enumerate(gates)] + [None]
        for i in range(count):
            if starts[i] is not None:
                widths[i] = round(starts[i] - edges[i], 3)
            if i == 0:
                at.append(contacts[0])
            elif i == 2:
                at.append(round(dn - edges[i], 3))
            else:
                # centred in the room that both diffusions leave, so that the two contacts share a column
                at.append(self.snap_down((lefts[i] + widths[i] - rights[i]) / 2))
        return {"widths": widths, "at": at, "gates": gates, "hop": hop, "clock": clock_contact,
                "pass": pass_contact, "feedback": feedback_contact, "hold": hold_contact, "sense": sense_contact,
                "driver": driver_contact, "queue": queue_contact}

    def snap_up(self, value):
        return round(math.ceil(round(value / self.grid, 6)) * self.grid, 3)

    def snap_down(self, value):
        return round(math.floor(round(value / self.grid, 6)) * self.grid, 3)

    def rows(self, plan):
        """Both diffusions built on the plan, checked to share every gate and contact column."""
        built = []
        for kind in ("n", "p"):
            items = self.items(kind)
            for island, width, at in zip(items[0::2], plan["widths"], plan["at"]):
                island.width, island.at = width, at
            built.append(Chain(self, kind, items).build())
        nmos, pmos = built
        columns = [(a, b) for a, b in zip(nmos.islands, pmos.islands) if a.route != "none"]
        for a, b in list(zip(nmos.fingers, pmos.fingers)) + columns:
            if abs(a.x - b.x) > EPSILON:
                raise DrawError(f"latch: NMOS and PMOS columns part at x {a.x:.3f} and {b.x:.3f}")
        for finger, centre in zip(nmos.fingers, plan["gates"]):
            if abs(finger.x - centre) > EPSILON:
                raise DrawError(f"latch: gate {finger.name} drawn at {finger.x:.3f}, planned at {centre:.3f}")
        return nmos, pmos

    # drawing

    def level(self, name):
        return self.frame.levels[name]

    def pad(self, x, name, net):
        return self.poly_contact(x, self.y[name], net)

    def dog_leg(self, line, contact, name, net):
        """GatPoly from a gate line to its contact beside it, one line width high."""
        half = self.rules["Gat.a"] / 2
        y = self.y[name]
        return Shape("GatPoly", min(line, contact) - half, y - half, max(line, contact) + half, y + half, net)

    def wire(self, name, x0, x1, net):
        lo, hi = self.level(name)
        return self.hwire(lo, hi, x0, x1, net)

    def channel(self, plan, nmos, pmos):
        r, y = self.rules, self.y
        top, bottom = self.frame.nmos[1], self.frame.pmos[0]
        half = r["Gat.a"] / 2
        g = nmos.fingers
        clock, data, passing, feedback, hold = g[:5]
        sense, driver, outputs = g[5:7], g[7:9], g[9:]
        islands = list(zip(nmos.islands, pmos.islands))
        clkn, _, dn, s = islands[:4]
        sb, qn = islands[6], islands[8]
        queue = [pair for pair in islands[10:] if pair[0].net == "Q"]
        out = []

        # full gate lines: clock, data, hold and the fingers of the three inverters, each group on one bar
        for finger in [clock, data, hold] + sense + driver + outputs:
            out.append(self.poly_line(finger.x, top, bottom, finger.net, finger.l))
        for group in (sense, driver, outputs):
            if len(group) > 1:
                out.append(self.bar(group, "n", group[0].net))

        # the clock inverter: CLK contact right of its line, CLKN column through the channel
        out += self.pad(plan["clock"], "clk", "CLK") + [self.dog_leg(clock.x, plan["clock"], "clk", "CLK")]
        out.append(self.vwire(clkn[0].x, clkn[0].contacts[0][0], clkn[1].contacts[-1][1], "CLKN"))
        out.append(self.wire("clk", plan["clock"], plan["hop"], "CLK"))
        out.append(self.wire("cn", clkn[0].x, plan["hop"], "CLKN"))

        # D contact on its line; DN column; the hop pads that take CLK and CLKN under DN in GatPoly
        out += self.pad(data.x, "d", "D")
        out.append(self.vwire(dn[0].x, dn[0].contacts[0][0], dn[1].contacts[-1][1], "DN"))
        out += self.pad(plan["hop"], "clk", "CLK") + self.pad(plan["hop"], "cn", "CLKN")
        out.append(self.dog_leg(plan["hop"], passing.x, "clk", "CLK"))
        out.append(self.dog_leg(plan["hop"], passing.x, "cn", "CLKN"))

        # the crossing: CLK up the pass line and along the jog to the feedback PMOS, CLKN down the other way
        out.append(self.poly_line(passing.x, top, y["m"] + half, "CLK", passing.l))
        out.append(Shape("GatPoly", passing.x - passing.l / 2, y["m"] - half, feedback.x + feedback.l / 2,
                         y["m"] + half, "CLK"))
        out.append(self.poly_line(feedback.x, y["m"] - half, bottom, "CLK", feedback.l))
        out.append(self.poly_line(passing.x, y["n"], bottom, "CLKN", passing.l))
        out += self.pad(plan["pass"], "n", "CLKN") + [self.dog_leg(passing.x, plan["pass"], "n", "CLKN")]
        out.append(self.poly_line(feedback.x, top, y["k"], "CLKN", feedback.l))
        out += self.pad(plan["feedback"], "k", "CLKN") + [self.dog_leg(feedback.x, plan["feedback"], "k", "CLKN")]
        out.append(self.wire("n", plan["pass"], s[0].x, "CLKN"))
        out.append(self.vwire(s[0].x, self.level("k")[0], self.level("n")[1], "CLKN"))
        out.append(self.wire("k", s[0].x, plan["feedback"], "CLKN"))

        # S leaves below and above the crossing for the first S line, which joins its two ends
        out.append(self.vwire(s[0].x, s[0].contacts[0][0], self.level("sa")[1], "S"))
        out.append(self.vwire(s[1].x, self.level("sb")[0], s[1].contacts[-1][1], "S"))
        for name in ("sa", "sb"):
            out.append(self.wire(name, s[0].x, plan["sense"], "S"))
            out += self.pad(plan["sense"], name, "S") + [self.dog_leg(sense[0].x, plan["sense"], name, "S")]

        # on the Q level the SB wire from the hold line's contact past the SB column to the driver's contact;
        # the QN wire from its column to the output's contact runs on the level of the upper CLKN contact,
        # clear of the Q pin
        out += self.pad(plan["hold"], "q", "SB") + [self.dog_leg(hold.x, plan["hold"], "q", "SB")]
        out += self.pad(plan["driver"], "q", "SB") + [self.dog_leg(driver[0].x, plan["driver"], "q", "SB")]
        out.append(self.vwire(sb[0].x, sb[0].contacts[0][0], sb[1].contacts[-1][1], "SB"))
        out.append(self.wire("q", plan["hold"], plan["driver"], "SB"))
        out += self.pad(plan["queue"], "n", "QN") + [self.dog_leg(outputs[0].x, plan["queue"], "n", "QN")]
        out.append(self.vwire(qn[0].x, qn[0].contacts[0][0], qn[1].contacts[-1][1], "QN"))
        out.append(self.wire("n", qn[0].x - r["M1.a"] / 2, plan["queue"], "QN"))

        # the Q columns, joined on the Q level
        for lower, upper in queue:
            out.append(self.vwire(lower.x, lower.contacts[0][0], upper.contacts[-1][1], "Q"))
        if len(queue) > 1:
            out.append(self.wire("q", queue[0][0].x - r["M1.a"] / 2, queue[-1][0].x + r["M1.a"] / 2, "Q"))

        # supplies
        rail = self.template["row"]["height"]
        for lower, upper in islands:
            if lower.route == "out":
                out.append(self.vwire(lower.x, 0.0, lower.contacts[-1][1], "VSS"))
                out.append(self.vwire(upper.x, upper.contacts[0][0], rail, "VDD"))
        return out

    def check_spacing(self, shapes):
        """Metal1 and GatPoly of two nets closer than their spacing in both x and y, which no size may draw."""
        space = {"Metal1": self.rules["M1.b"], "GatPoly": self.rules["Gat.b"]}
        pieces = [s for s in shapes if s.layer in JOINING and s.net]
        for i, a in enumerate(pieces):
            for b in pieces[i + 1:]:
                if a.layer != b.layer or a.net == b.net:
                    continue
                gap_x = max(b.x0 - a.x1, a.x0 - b.x1)
                gap_y = max(b.y0 - a.y1, a.y0 - b.y1)
                if gap_x < space[a.layer] - EPSILON and gap_y < space[a.layer] - EPSILON:
                    raise DrawError(f"latch: {a.layer} of {a.net} and {b.net} closer than {space[a.layer]} um "
                                    f"at x {max(a.x0, b.x0):.3f}, y {max(a.y0, b.y0):.3f}")

    def pin_places(self, plan, nmos):
        """Pads of D on its contact, CLK on its wire and Q on the first Q column, each on a pin track."""
        data = nmos.fingers[1]
        queue = next(i for i in nmos.islands[10:] if i.net == "Q")
        return [
            {"net": "CLK", "x": round((plan["clock"] + plan["hop"]) / 2, 3), "y": self.y["clk"]},
            {"net": "D", "x": data.x, "y": self.y["pin_d"]},
            {"net": "Q", "x": queue.x, "y": self.y["q"]},
        ]

    def draw(self):
        self.walls()
        plan = self.plan()
        nmos, pmos = self.rows(plan)
        shapes = nmos.shapes + pmos.shapes + self.channel(plan, nmos, pmos)
        self.check_spacing(shapes)
        x = self.board.least_x(shapes, self.margin)
        nmos.moved(x)
        pmos.moved(x)
        self.commit([s.moved(x) for s in shapes])
        moved = dict(plan, clock=plan["clock"] + x, hop=plan["hop"] + x)
        self.risers = self.pin_places(moved, nmos)
        self.pins()
        return self.finish()
