"""z3 model that routes a cell's placed fingers in Metal1 and Metal2.

The generator input gives each row's finger order, flips and offset, and the
fingers are packed at the rules' contacted pitch on the 5 nm grid. z3 then
places the gate contacts and the Metal1 trunks, links and Metal2 drops, under
the rule table's spacings, and finds Via1 access points for the pins on the
track crossings. The build asks one decision question at the committed width.
"""

from dataclasses import dataclass, field
from math import ceil

import z3

from . import routes as assignment

GRID = 5
BIG = 10 ** 6

# Shapes of the row that the writer draws itself.
FRAME = ("rail_VSS", "rail_VDD", "tap", "vddh_tap")


class ModelError(Exception):
    pass


@dataclass
class Finger:
    name: str
    device: str
    row: str
    gate: str
    source: str
    drain: str
    w: int
    l: int
    span: int
    flip: bool = False
    xl: int = 0
    y0: int = 0
    y1: int = 0

    @property
    def xr(self):
        return self.xl + self.span

    @property
    def gx(self):
        return self.xl + self.span // 2

    @property
    def left_net(self):
        return self.drain if self.flip else self.source

    @property
    def right_net(self):
        return self.source if self.flip else self.drain


@dataclass
class Rect:
    layer: str
    net: str
    x0: object
    x1: object
    y0: object
    y1: object
    present: object = True
    owner: str = ""
    bounds: tuple = (-BIG, BIG)
    on_foot: object = False
    finger: str = ""


@dataclass
class Terminal:
    kind: str
    net: str
    x: object
    core: tuple
    owner: str
    bounds: tuple
    bottom: object = None
    top: object = None
    label: str = ""
    choice: object = None
    drop: object = None


def fold(device, row, template, fingers=None):
    """Split a device into equal fingers that fit its row, on the 5 nm grid, or into the count asked."""
    height = row.y1 - row.y0
    count = fingers or max(1, ceil(device.w / height))
    for count in range(count, count + (1 if fingers else 8)):
        width = device.w // count
        if width * count == device.w and width % GRID == 0 and width <= height:
            break
    else:
        raise ModelError(f"{device.name}: W = {device.w} nm does not fold into "
                         f"{f'{fingers} ' if fingers else ''}equal fingers of {height} nm or less on the {GRID} nm grid")
    r = template.rules
    span = device.l + 2 * r.nm("Cnt.f") + template.cont
    if width < 2 * template.cont_land:
        # The contact landing of a narrow finger keeps Gat.d from its gate.
        span = max(span, device.l + 2 * (template.cont_land + r.nm("Gat.d")))
    span = -(-span // (2 * GRID)) * 2 * GRID
    return [Finger(f"{device.name}_{index}" if count > 1 else device.name, device.name, row.name,
                   device.gate, device.source, device.drain, width, device.l, span)
            for index in range(count)]


def grid_int(name):
    return GRID * z3.Int(name)


def smaller(a, b):
    return z3.If(a < b, a, b)


def larger(a, b):
    return z3.If(a > b, a, b)


class CellModel:
    def __init__(self, circuit, config, template):
        self.circuit = circuit
        self.fixed = None
        if config.get("routes") is not None:
            try:
                config = dict(config, routes=assignment.parse(config["routes"]))
            except assignment.RouteError as error:
                raise ModelError(f"{circuit.name}: {error}") from None
        self.config = config
        self.template = template
        self.rules = template.rules
        self.width = config["width_sites"] * template.site
        self.solver = z3.Solver()
        self.solver.set("random_seed", config.get("seed", 1))
        self.rects = []
        self.vias = []
        self.build()

    def add(self, *constraints):
        self.solver.add(*constraints)

    def rect(self, layer, net, x0, x1, y0, y1, present=True, owner="", bounds=None):
        if bounds is None:
            bounds = (x0, x1) if isinstance(x0, int) and isinstance(x1, int) else (-BIG, BIG)
        shape = Rect(layer, net, x0, x1, y0, y1, present, owner, bounds)
        self.rects.append(shape)
        return shape

    def via_at(self, net, x, y, present, owner, bounds):
        t = self.template
        half = t.via // 2
        self.vias.append(self.rect("Via1", net, x - half, x + half, y - half, y + half, present, owner, bounds))
        mx, my = t.via_m2_half
        return self.rect("M2", net, x - mx, x + mx, y - my, y + my, present, owner, bounds)

    def build(self):
        self.frame()
        self.place()
        self.actives()
        self.gates()
        self.route()
        self.separate()
        self.access()
        if self.config.get("routes") is not None:
            try:
                self.fixed = assignment.constraints(self, self.config["routes"])
            except assignment.RouteError as error:
                raise ModelError(f"{self.circuit.name}: {error}") from None

    # fixed geometry of the row
    def frame(self):
        t = self.template
        r = self.rules
        self.rect("M1", "VSS", -BIG, BIG, -t.rail_half, t.rail_half, owner="rail_VSS")
        self.rect("M1", "VDD", -BIG, BIG, t.height - t.rail_half, t.height + t.rail_half, owner="rail_VDD")
        self.rect("Activ", "", -BIG, BIG, -t.tap_half, t.tap_half, owner="tap")
        self.island = self.config.get("island")
        self.vddh_left = None
        if not self.island:
            self.rect("Activ", "", -BIG, BIG, *t.vddh_tap, owner="vddh_tap")
            return
        track = self.island.get("stripe_track")
        if track not in t.vddl_stripe_tracks:
            raise ModelError(f"the VDDL stripe must sit on track {' or '.join(map(str, t.vddl_stripe_tracks))}, not {track}")
        self.tie_x = track * t.site
        self.island_left = self.tie_x - t.cont_land - r.nm("NW.e")
        if self.island_left < t.island_left_min:
            raise ModelError(f"island left edge {self.island_left} nm is nearer the side than {t.island_left_min} nm")

    def tie(self):
        """The island's N+ tie under the VDDL stripe, and the stripe and foot."""
        t = self.template
        y0, y1 = t.island_pmos
        x = self.tie_x
        self.rect("Activ", "VDDL", x - t.cont_land, x + t.cont_land, y0, y1, owner="tie")
        contacts = self.contact_rows(y0, y1)
        core = (contacts[0] - t.m1_cap, contacts[-1] + t.m1_cap)
        self.tie_contacts = contacts
        terminal = Terminal("tie", "VDDL", x, core, "tie", (x, x), label="tie")
        via_y = (y0 + y1) // 2 // GRID * GRID
        self.via_at("VDDL", x, via_y, True, "stripe", (x, x))
        vx, vy = t.via_m1_half
        self.rect("M1", "VDDL", x - vx, x + vx, via_y - vy, via_y + vy, owner="tie", bounds=(x - vx, x + vx))
        self.rect("M2", "VDDL", x - t.via_m2_half[0], x + t.via_m2_half[0], 0, t.vddl_stripe_top, owner="stripe")
        left = (self.island_left - t.foot_reach - t.foot_left_offset) // t.site * t.site + t.foot_left_offset
        right = -(-(self.island_right + t.foot_reach - t.foot_right_offset) // t.site) * t.site + t.foot_right_offset
        if left < 0 or right > self.width:
            raise ModelError(f"the VDDL foot from {left} to {right} nm leaves the cell")
        self.foot = (left, right)
        self.rect("M2", "VDDL", left, right, 0, t.foot_top, owner="foot")
        return terminal

    def contact_rows(self, y0, y1, limit=None, align="middle"):
        """Contact centres over a column of active, as many as fit, or up to a limit at one end."""
        t = self.template
        r = self.rules
        count = max(1, (y1 - y0 - 2 * r.nm("Cnt.c") - t.cont) // t.cont_pitch + 1)
        if limit is not None and limit < count:
            count = limit
            low = y0 + r.nm("Cnt.c") + t.cont // 2
            high = y1 - r.nm("Cnt.c") - t.cont // 2 - (count - 1) * t.cont_pitch
            first = low if align == "bottom" else high
        else:
            first = (y0 + y1) // 2 - (count - 1) * t.cont_pitch // 2
            first = first // GRID * GRID
        return [first + index * t.cont_pitch for index in range(count)]

    # placement from the generator input
    def place(self):
        t = self.template
        r = self.rules
        devices = {device.name: device for device in self.circuit.devices}
        placed = []
        self.fingers = []
        self.chains = []
        rows = self.config["rows"]
        for name in rows:
            if name not in t.rows:
                raise ModelError(f"unknown row {name}")
            if t.rows[name].island != bool(self.island) and name not in ("vddh", "vddh_low"):
                raise ModelError(f"row {name} is for cells {'with' if t.rows[name].island else 'without'} a VDDL island")
        order = ["island", "lower_left", "lower_right", "upper", "vddh", "vddh_low", "lower"]
        for name in sorted(rows, key=order.index):
            row = t.rows[name]
            entries = rows[name]
            fingers = []
            gaps = {}
            extra = 0
            for entry in entries:
                if entry.startswith("+"):
                    extra += int(entry[1:])
                    continue
                device_name = entry.lstrip("-")
                if device_name not in devices:
                    raise ModelError(f"generator input places {device_name}, which the CDL does not have")
                device = devices[device_name]
                if device.kind != row.kind:
                    raise ModelError(f"{device_name}: a {device.kind} in the {row.kind} row {name}")
                count = self.config.get("fingers", {}).get(device_name)
                for index, finger in enumerate(fold(device, row, t, count)):
                    finger.flip = entry.startswith("-") != (index % 2 == 1)
                    if row.align == "bottom":
                        finger.y0, finger.y1 = row.y0, row.y0 + finger.w
                    else:
                        finger.y0, finger.y1 = row.y1 - finger.w, row.y1
                    gaps[finger.name] = extra
                    extra = 0
                    fingers.append(finger)
                placed.append(device_name)
            left, right = self.row_limits(row, fingers)
            x = left + self.config.get("offsets", {}).get(name, 0) + t.cont_land
            chain = []
            for finger in fingers:
                if chain:
                    previous = chain[-1]
                    if previous.right_net == finger.left_net and not gaps[finger.name]:
                        x = previous.xr
                    else:
                        self.chains.append(chain)
                        chain = []
                        x = previous.xr + 2 * t.cont_land + r.nm("Act.b") + gaps[finger.name]
                else:
                    x += gaps[finger.name]
                finger.xl = x
                chain.append(finger)
                self.fingers.append(finger)
            if chain:
                self.chains.append(chain)
                if chain[-1].xr + t.cont_land > right:
                    raise ModelError(f"{self.circuit.name}: does it fit in {self.config['width_sites']} sites? "
                                     f"the placement answers no: row {name} reaches {chain[-1].xr + t.cont_land} nm, "
                                     f"past its limit of {right} nm")
            if name == "island":
                self.island_right = (chain[-1].xr if chain else self.tie_x) + t.cont_land + r.nm("NW.c")
                self.vddh_left = self.island_right + r.nm("NW.b1")
        for name in devices:
            if name not in placed:
                raise ModelError(f"generator input gives no row for {name}")
        if len(placed) != len(set(placed)):
            raise ModelError("generator input places a device twice")
        if self.island:
            if "island" not in rows:
                raise ModelError("a cell with a VDDL island needs an island row")
            self.rect("Activ", "", self.vddh_tap_left(), BIG, *t.vddh_tap, owner="vddh_tap")
        self.check_actives()

    def vddh_tap_left(self):
        """Start of the VDDH tap, half a site off the site grid, so that any neighbour's tap end keeps Act.b."""
        t = self.template
        left = self.vddh_left + self.rules.nm("NW.e")
        return -(-(left - t.site // 2) // t.site) * t.site + t.site // 2

    def check_actives(self):
        """Fingers of different chains keep Act.b, which the placement alone decides."""
        t = self.template
        space = self.rules.nm("Act.b")
        boxes = []
        for index, chain in enumerate(self.chains):
            low, high = self.active_span(chain)
            boxes.append((chain[0].xl - t.cont_land, chain[-1].xr + t.cont_land, low, high, chain[0].name))
        for i, a in enumerate(boxes):
            for b in boxes[i + 1:]:
                if not (a[1] + space <= b[0] or b[1] + space <= a[0] or a[3] + space <= b[2] or b[3] + space <= a[2]):
                    raise ModelError(f"the actives of {a[4]} and {b[4]} are nearer than Act.b")

    def row_limits(self, row, fingers):
        """Left and right active edges that a row may use."""
        t = self.template
        r = self.rules
        if row.kind == "nmos":
            low = min((f.y0 for f in fingers), default=row.y0)
            high = max((f.y1 for f in fingers), default=row.y1)
            side = t.nmos_side(low, high)
        else:
            side = max(r.nm("Act.b") // 2, r.nm("pSD.c") - t.psd_side)
        left, right = side, self.width - side
        if row.name == "lower_left":
            right = self.island_left - r.nm("NW.d")
        elif row.name == "island":
            left = self.tie_x + t.cont_land + r.nm("pSD.d1") + r.nm("pSD.c")
            right = self.width
        elif row.name == "lower_right":
            left = self.island_right + r.nm("NW.d")
        elif row.name == "upper":
            right = self.vddh_left - r.nm("NW.d")
        elif row.kind == "pmos" and self.island:
            left = self.vddh_left + r.nm("NW.c")
        return left, right

    def actives(self):
        t = self.template
        self.finger_chain = {}
        gap = self.rules.nm("Gat.d")
        for index, chain in enumerate(self.chains):
            for position, f in enumerate(chain):
                self.finger_chain[f.name] = index
                owner = f"chain_{index}"
                left = chain[position - 1] if position else None
                right = chain[position + 1] if position + 1 < len(chain) else None
                # Where a finger is taller than its neighbour, its active keeps Gat.d from the neighbour's gate.
                cuts = sorted({f.y0, f.y1} | {y for g in (left, right) if g for y in (g.y0, g.y1) if f.y0 < y < f.y1})
                for y0, y1 in zip(cuts, cuts[1:]):
                    x0, x1 = f.xl - t.cont_land, f.xr + t.cont_land
                    if left and not (left.y0 <= y0 and y1 <= left.y1):
                        x0 = max(x0, left.gx + left.l - left.l // 2 + gap)
                    if right and not (right.y0 <= y0 and y1 <= right.y1):
                        x1 = min(x1, right.gx - right.l // 2 - gap)
                    self.rect("Activ", "", x0, x1, y0, y1, owner=owner)
                if f.w < 2 * t.cont_land:
                    for x in (f.xl, f.xr):
                        y0 = f.y0 if t.rows[f.row].align == "bottom" else f.y1 - 2 * t.cont_land
                        self.rect("Activ", "", x - t.cont_land, x + t.cont_land, y0, y0 + 2 * t.cont_land, owner=owner)
        self.terminals = []
        columns = []
        for index, chain in enumerate(self.chains):
            first = chain[0]
            columns.append((index, first.xl, first.left_net, [first], f"{first.name}.{'d' if first.flip else 's'}"))
            for position, f in enumerate(chain):
                beside = [f] + ([chain[position + 1]] if position + 1 < len(chain) else [])
                columns.append((index, f.xr, f.right_net, beside, f"{f.name}.{'s' if f.flip else 'd'}"))
        uses = {}
        for _index, _x, net, _beside, _label in columns:
            uses[net] = uses.get(net, 0) + 1
        for net in {f.gate for f in self.fingers}:
            uses[net] = uses.get(net, 0) + 1
        keep = set(self.config["pins"]) | {"VSS", "VDD", "VDDL"}
        for index, x, net, beside, label in columns:
            # A node between two fingers that nothing else uses stays plain diffusion, as in a kit NAND.
            if len(beside) == 2 and uses[net] == 1 and net not in keep:
                continue
            align = t.rows[beside[0].row].align
            height = min(max(f.w, 2 * t.cont_land) for f in beside)
            if align == "bottom":
                y0, y1 = beside[0].y0, beside[0].y0 + height
            else:
                y0, y1 = beside[0].y1 - height, beside[0].y1
            limit = self.config.get("contacts", {}).get(beside[0].row)
            side = self.config.get("contact_side", {}).get(beside[0].row, align)
            contacts = self.contact_rows(y0, y1, limit, side)
            core = (contacts[0] - t.m1_cap, contacts[-1] + t.m1_cap)
            term = Terminal("sd", net, x, core, f"sd_{index}_{x}", (x, x), label=label)
            term.contacts = contacts
            self.terminals.append(term)
        if self.island:
            self.terminals.append(self.tie())

    # gates: each device's fingers in a row, or each gate line, share a poly bar and one contact
    def gate_groups(self):
        """Fingers that share one poly network and one contact: a device's fingers in a row, or a gate line."""
        devices = {device.name: device for device in self.circuit.devices}
        line_of = {}
        names = []
        for index, line in enumerate(self.config.get("gate_lines", [])):
            if not isinstance(line, list) or len(line) < 2:
                raise ModelError(f"gate_lines[{index}]: a gate line names two devices or more, not {line!r}")
            for device in line:
                if device not in devices:
                    raise ModelError(f"gate_lines[{index}]: the CDL has no device {device}")
                if device in line_of:
                    raise ModelError(f"gate_lines: {device} stands in two gate lines")
                line_of[device] = index
            gates = {devices[device].gate for device in line}
            if len(gates) > 1:
                raise ModelError(f"gate_lines[{index}]: {', '.join(line)} have the gates {', '.join(sorted(gates))}, "
                                 f"and a gate line joins one net")
            names.append("+".join(line))
        groups = {}
        for f in self.fingers:
            key = ("line", line_of[f.device]) if f.device in line_of else (f.device, f.row)
            groups.setdefault(key, []).append(f)
        named = []
        for key, members in groups.items():
            if key[0] == "line":
                name = names[key[1]]
            else:
                device, row_name = key
                name = device if len([k for k in groups if k[0] == device]) == 1 else f"{device}_{row_name}"
            named.append((name, sorted(members, key=lambda f: f.gx)))
        return named

    def active_span(self, fingers):
        """Lowest and highest active edge of fingers, with the contact landing of a narrow finger."""
        t = self.template
        low = min(f.y0 if f.w >= 2 * t.cont_land or t.rows[f.row].align == "bottom" else f.y1 - 2 * t.cont_land
                  for f in fingers)
        high = max(f.y1 if f.w >= 2 * t.cont_land or t.rows[f.row].align == "top" else f.y0 + 2 * t.cont_land
                   for f in fingers)
        return low, high

    def band(self, name, members):
        """Lower and upper active edge of the band in which a gate line of two rows runs.

        The band keeps clear of every finger in the chains of both rows, not only the line's own, since
        Gat.d is not asked between a line and its own chains.
        """
        rows = sorted({f.row for f in members}, key=lambda row: self.template.rows[row].y0)
        if len(rows) != 2:
            raise ModelError(f"gate line {name}: its devices stand in {len(rows)} rows, and a line joins two")
        chains = {self.finger_chain[f.name] for f in members}
        lower = [f for index in chains for f in self.chains[index] if f.row == rows[0]]
        upper = [f for index in chains for f in self.chains[index] if f.row == rows[1]]
        low, high = self.active_span(lower)[1], self.active_span(upper)[0]
        if self.config.get("gate_side", {}).keys() & {f.device for f in members}:
            raise ModelError(f"gate line {name}: a line of two rows runs between them, so it takes no gate_side")
        return rows[0], low, high

    def gates(self):
        t = self.template
        r = self.rules
        self.groups = []
        for name, members in self.gate_groups():
            net = members[0].gate
            reach = self.config.get("pad_reach", 2 * t.site)
            low, high = members[0].gx - reach, members[-1].gx + reach
            x = grid_int(f"pad_x_{name}")
            y = grid_int(f"pad_y_{name}")
            self.add(x >= max(low, t.poly_pad_half), x <= min(high, self.width - t.poly_pad_half),
                     y >= t.tap_half + r.nm("Gat.d") + t.poly_pad_half,
                     y <= t.height - t.poly_pad_half - r.nm("Cnt.b"))
            half = t.poly_bar_half
            bar = grid_int(f"bar_y_{name}")
            gap = r.nm("Gat.d")
            cap = r.nm("Gat.c")
            if len({f.row for f in members}) == 1:
                # The bar that joins the gates may run at another height than the contact, joined by a stub,
                # so that it can pass between two rows where no contact fits.
                active_low, active_high = self.active_span(members)
                below = bar < active_low
                self.add(z3.Or(bar <= active_low - half - gap, bar >= active_high + half + gap))
                sides = {self.config.get("gate_side", {}).get(f.device) for f in members} - {None}
                if len(sides) > 1:
                    raise ModelError(f"gate line {name}: its devices ask for gate sides {', '.join(sorted(sides))}")
                if sides:
                    side = sides.pop()
                    if side not in ("above", "below"):
                        raise ModelError(f"{name}: gate_side is above or below, not {side}")
                    self.add(below if side == "below" else z3.Not(below))
                self.add(z3.If(below, y <= active_low - t.poly_pad_half - gap, y >= active_high + t.poly_pad_half + gap))
                spans = {f.name: (z3.If(below, bar - half, f.y0 - cap), z3.If(below, f.y1 + cap, bar + half))
                         for f in members}
            else:
                # A line of two rows runs each finger across the band between them to one bar, as a kit
                # cell runs one poly line through the NMOS and the PMOS of an input.
                lower_row, band_low, band_high = self.band(name, members)
                self.add(bar >= band_low + half + gap, bar <= band_high - half - gap,
                         y >= band_low + t.poly_pad_half + gap, y <= band_high - t.poly_pad_half - gap)
                spans = {f.name: (f.y0 - cap, bar + half) if f.row == lower_row else (bar - half, f.y1 + cap)
                         for f in members}
            bounds = (low - t.poly_pad_half, high + t.poly_pad_half)
            owner = f"gate_{name}"
            for f in members:
                y0, y1 = spans[f.name]
                self.rect("GatPoly", net, f.gx - f.l // 2, f.gx + f.l - f.l // 2, y0, y1, owner=owner,
                          bounds=(f.gx - f.l, f.gx + f.l)).finger = f.row
            first, last = members[0], members[-1]
            self.rect("GatPoly", net, smaller(first.gx - first.l // 2, x - half), larger(last.gx + last.l - last.l // 2, x + half),
                      bar - half, bar + half, owner=owner, bounds=bounds)
            self.rect("GatPoly", net, x - half, x + half, smaller(bar, y) - half, larger(bar, y) + half,
                      owner=owner, bounds=bounds)
            pad = t.poly_pad_half
            self.rect("GatPoly", net, x - pad, x + pad, y - pad, y + pad, owner=owner, bounds=bounds)
            self.rect("Cont", net, x - t.cont // 2, x + t.cont // 2, y - t.cont // 2, y + t.cont // 2,
                      owner=owner, bounds=bounds)
            core = (y - t.m1_cap, y + t.m1_cap)
            term = Terminal("gate", net, x, core, owner, bounds, label=f"{name}.g")
            self.terminals.append(term)
            self.groups.append((name, members, x, y))

    # routing
    def route(self):
        t = self.template
        nets = {}
        for term in self.terminals:
            nets.setdefault(term.net, []).append(term)
        pins = self.config["pins"]
        for pin in pins:
            if pin not in nets:
                raise ModelError(f"pin {pin} is not a net of the cell")
        trunks_of = self.config.get("trunks", {})
        assigned = self.config.get("routes")
        self.trunks = {}
        self.nets = nets
        self.rail = {"VSS": 0, "VDD": t.height}
        metal2_nets = self.config.get("metal2_trunks", [])
        for net, terms in sorted(nets.items()):
            foot = net == "VDDL" and bool(self.island)
            rail = net in self.rail or foot
            count = trunks_of.get(net, 1 if rail else 2)
            if net in metal2_nets and (rail or net in pins and count < 2):
                raise ModelError(f"{self.circuit.name}: net {net} may have no trunk on Metal2, since "
                                 f"{'a rail net keeps its trunks on Metal1' if rail else 'a pin keeps its first trunk on a track'}")
            if not rail and len(terms) == 1 and net not in pins:
                self.lone(terms[0])
                continue
            if assigned is not None:
                # A committed assignment draws the trunks that it lists and no more.
                if net not in assigned:
                    raise ModelError(f"{self.circuit.name}: the routes give no entry for net {net}")
                count = len(assigned[net].trunks)
            trunks = []
            if foot:
                # The VDDL foot is this net's rail, on Metal2, and the tie reaches it through the stripe.
                trunks.append(dict(y=0, lo=self.foot[0], hi=self.foot[1], used=z3.BoolVal(True), rail="foot"))
            elif rail:
                trunks.append(dict(y=self.rail[net], lo=-BIG, hi=BIG, used=z3.BoolVal(True), rail=True))
            for index in range(count):
                key = f"{net}_{index}"
                # A trunk that carries no via may be M1.a wide instead of a via pad's width.
                wide = z3.Bool(f"wide_{key}")
                half = z3.If(wide, t.trunk_half, t.m1_half)
                slack = t.trunk_half - t.m1_half
                track = None
                if not rail and index == 0 and net in pins:
                    track = z3.Int(f"track_{key}")
                    self.add(z3.Or([track == k for k in t.pin_tracks()]), wide)
                    y = t.track_y * track
                else:
                    y = grid_int(f"y_{key}")
                    self.add(y >= t.trunk_low - z3.If(wide, 0, slack), y <= t.trunk_high + z3.If(wide, 0, slack))
                lo, hi = grid_int(f"lo_{key}"), grid_int(f"hi_{key}")
                used = z3.BoolVal(True) if (index == 0 and not rail) else z3.Bool(f"used_{key}")
                metal2 = None
                if net in metal2_nets and track is None:
                    metal2 = z3.Bool(f"metal2_{key}")
                if metal2 is None:
                    self.add(lo >= 0, hi <= self.width, z3.Implies(used, hi - lo >= z3.If(wide, t.m1_length_min, t.strip_length_min)))
                    self.rect("M1", net, lo, hi, y - half, y + half, used, f"trunk_{key}")
                else:
                    # A Metal2 trunk meets its drops and links on Metal2, so it carries no via of its own.
                    on_metal1 = z3.And(used, z3.Not(metal2))
                    self.add(lo >= 0, hi <= self.width,
                             z3.Implies(on_metal1, hi - lo >= z3.If(wide, t.m1_length_min, t.strip_length_min)),
                             z3.Implies(z3.And(used, metal2), z3.And(hi - lo >= t.m2_length_min, z3.Not(wide))))
                    self.rect("M1", net, lo, hi, y - half, y + half, on_metal1, f"trunk_{key}")
                    m2_half = t.via_m2_half[0]
                    self.rect("M2", net, lo, hi, y - m2_half, y + m2_half, z3.And(used, metal2), f"trunk2_{key}")
                trunks.append(dict(y=y, lo=lo, hi=hi, used=used, rail=False, key=key, wide=wide, track=track,
                                   metal2=metal2))
            for index in range(1, len(trunks)):
                if not trunks[index]["rail"]:
                    self.link(net, trunks, index)
            for position, term in enumerate(terms):
                if term.kind == "tie":
                    self.lone(term)
                    continue
                self.attach(term, trunks, f"{net}_{position}")
            self.trunks[net] = trunks

    def lone(self, term):
        """A strip that joins no trunk, long enough for M1.d on its own."""
        t = self.template
        term.bottom, term.top = term.core
        if term.core[1] - term.core[0] < t.strip_length_min:
            middle = (term.core[0] + term.core[1]) // 2
            term.bottom = middle - t.strip_length_min // 2 // GRID * GRID
            term.top = term.bottom + t.strip_length_min
        self.strip(term)

    def strip(self, term):
        t = self.template
        self.rect("M1", term.net, term.x - t.m1_half, term.x + t.m1_half, term.bottom, term.top, owner=term.owner,
                  bounds=(term.bounds[0] - t.m1_half, term.bounds[1] + t.m1_half))

    def link(self, net, trunks, index):
        """A later trunk joins an earlier one by a Metal1 jog or a Metal2 link with two vias."""
        t = self.template
        trunk = trunks[index]
        key = trunk["key"]
        parent = z3.Int(f"parent_{key}")
        self.add(parent >= 0, parent < index)
        x = grid_int(f"link_x_{key}")
        jog = z3.Bool(f"jog_{key}")
        trunk["parent"], trunk["jog"] = parent, jog
        self.add(x >= t.m2_edge + t.via_m2_half[0], x <= self.width - t.m2_edge - t.via_m2_half[0])
        parent_y = z3.IntVal(0)
        on_foot = z3.BoolVal(False)
        # Where the net may have Metal2 trunks, a link has no via at an end that meets one.
        metal2_net = any(other.get("metal2") is not None for other in trunks[:index + 1])
        parent_metal2 = z3.BoolVal(False)
        for choice in range(index):
            other = trunks[choice]
            chosen = z3.And(trunk["used"], parent == choice)
            parent_y = z3.If(parent == choice, other["y"], parent_y)
            self.add(z3.Implies(chosen, other["used"]))
            if other["rail"] == "foot":
                on_foot = parent == choice
                self.add(z3.Implies(chosen, z3.And(z3.Not(jog), self.within_foot(x))))
            elif not other["rail"]:
                self.add(z3.Implies(chosen, z3.And(other["lo"] <= x - t.via_m1_half[1], x + t.via_m1_half[1] <= other["hi"])))
                if other.get("metal2") is None:
                    self.add(z3.Implies(z3.And(chosen, z3.Not(jog)), other["wide"]))
                else:
                    parent_metal2 = z3.Or(parent_metal2, z3.And(parent == choice, other["metal2"]))
                    self.add(z3.Implies(z3.And(chosen, z3.Not(jog), z3.Not(other["metal2"])), other["wide"]))
        self.add(z3.Implies(trunk["used"], z3.And(trunk["lo"] <= x - t.via_m1_half[1], x + t.via_m1_half[1] <= trunk["hi"])))
        low, high = smaller(trunk["y"], parent_y), larger(trunk["y"], parent_y)
        self.rect("M1", net, x - t.m1_half, x + t.m1_half, low, high, z3.And(trunk["used"], jog), f"jog_{key}")
        m2 = z3.And(trunk["used"], z3.Not(jog))
        if not metal2_net:
            self.add(z3.Implies(m2, trunk["wide"]))
            self.add(z3.Implies(m2, high - low >= t.via_space))
            self.wire2(net, x, low, high, m2, f"link_{key}", (0, self.width), on_foot)
            return
        own_metal2 = trunk["metal2"] if trunk.get("metal2") is not None else z3.BoolVal(False)
        self.add(z3.Implies(z3.And(trunk["used"], jog), z3.And(z3.Not(own_metal2), z3.Not(parent_metal2))))
        self.add(z3.Implies(z3.And(m2, z3.Not(own_metal2)), trunk["wide"]))
        self.add(z3.Implies(m2, high - low >= t.via_space))
        own_low = trunk["y"] <= parent_y
        self.wire2(net, x, low, high, m2, f"link_{key}", (0, self.width), on_foot,
                   bare_low=z3.If(own_low, own_metal2, parent_metal2),
                   bare_high=z3.If(own_low, parent_metal2, own_metal2))

    def within_foot(self, x):
        half = self.template.via_m2_half[0]
        return z3.And(self.foot[0] <= x - half, x + half <= self.foot[1])

    def wire2(self, net, x, low, high, present, owner, bounds, on_foot=z3.BoolVal(False), bare_low=None,
              bare_high=None):
        """Metal2 between two vias, long enough for Mn.d, or from a via down into the VDDL foot.

        An end that meets a Metal2 trunk (bare_low, bare_high) has no via and ends at the trunk's far edge.
        """
        t = self.template
        end = t.via_m2_half[1]
        bottom, top = grid_int(f"m2_lo_{owner}"), grid_int(f"m2_hi_{owner}")
        if bare_low is None and bare_high is None:
            self.via_at(net, x, low, z3.And(present, z3.Not(on_foot)), owner, bounds)
            self.via_at(net, x, high, present, owner, bounds)
            self.add(z3.Implies(present, z3.And(top >= high + end, top - bottom >= t.m2_length_min)))
            self.add(z3.Implies(z3.And(present, z3.Not(on_foot)), bottom <= low - end))
        else:
            bare_low = bare_low if bare_low is not None else z3.BoolVal(False)
            bare_high = bare_high if bare_high is not None else z3.BoolVal(False)
            trunk = t.via_m2_half[0]
            self.via_at(net, x, low, z3.And(present, z3.Not(on_foot), z3.Not(bare_low)), owner, bounds)
            self.via_at(net, x, high, z3.And(present, z3.Not(bare_high)), owner, bounds)
            self.add(z3.Implies(present, z3.And(top >= high + z3.If(bare_high, trunk, end), top - bottom >= t.m2_length_min)))
            self.add(z3.Implies(z3.And(present, z3.Not(on_foot)), bottom <= low - z3.If(bare_low, trunk, end)))
        self.add(z3.Implies(z3.And(present, on_foot), bottom == 0))
        half = t.via_m2_half[0]
        shape = self.rect("M2", net, x - half, x + half, bottom, top, present, owner, (bounds[0] - half, bounds[1] + half))
        shape.on_foot = on_foot

    def attach(self, term, trunks, key):
        """A terminal reaches one of its net's trunks by its own strip or by a Metal2 drop."""
        t = self.template
        choice = z3.Int(f"to_{key}")
        drop = z3.Bool(f"drop_{key}")
        term.choice, term.drop = choice, drop
        self.add(choice >= 0, choice < len(trunks))
        term.bottom, term.top = grid_int(f"bottom_{key}"), grid_int(f"top_{key}")
        # A strip that joins a trunk or a rail shares its area. One that only drops to Metal2 needs M1.d alone.
        self.add(term.bottom <= term.core[0], term.top >= term.core[1],
                 term.bottom >= -t.rail_half, term.top <= t.height + t.rail_half,
                 z3.Implies(drop, term.top - term.bottom >= t.strip_length_min))
        via_y = grid_int(f"via_{key}")
        trunk_y = z3.IntVal(0)
        on_foot = z3.BoolVal(False)
        to_metal2 = []
        for index, trunk in enumerate(trunks):
            chosen = choice == index
            trunk_y = z3.If(chosen, trunk["y"], trunk_y)
            self.add(z3.Implies(chosen, trunk["used"]))
            if trunk["rail"] == "foot":
                on_foot = chosen
                self.add(z3.Implies(chosen, z3.And(drop, self.within_foot(term.x))))
            elif trunk["rail"]:
                reach = z3.If(trunk["y"] == 0, term.bottom <= 0, term.top >= t.height)
                self.add(z3.Implies(z3.And(chosen, z3.Not(drop)), reach))
            else:
                metal2 = trunk.get("metal2")
                if metal2 is None:
                    self.add(z3.Implies(z3.And(chosen, drop), trunk["wide"]))
                else:
                    # A terminal reaches a Metal2 trunk by its drop alone.
                    self.add(z3.Implies(z3.And(chosen, metal2), drop),
                             z3.Implies(z3.And(chosen, drop, z3.Not(metal2)), trunk["wide"]))
                    to_metal2.append(z3.And(chosen, metal2))
                margin = z3.If(drop, t.via_m1_half[1], t.m1_half)
                self.add(z3.Implies(chosen, z3.And(trunk["lo"] <= term.x - margin, term.x + margin <= trunk["hi"])))
                self.add(z3.Implies(z3.And(chosen, z3.Not(drop)),
                                    z3.And(term.bottom <= trunk["y"], trunk["y"] <= term.top)))
        self.add(z3.Implies(drop, z3.And(term.bottom <= via_y, via_y <= term.top)))
        self.add(z3.Implies(drop, z3.Or(via_y - trunk_y >= t.via_space, trunk_y - via_y >= t.via_space)))
        vx, vy = t.via_m1_half
        self.rect("M1", term.net, term.x - vx, term.x + vx, via_y - vy, via_y + vy, drop, f"{term.owner}_pad",
                  (term.bounds[0] - vx, term.bounds[1] + vx))
        low, high = smaller(via_y, trunk_y), larger(via_y, trunk_y)
        if not to_metal2:
            self.wire2(term.net, term.x, low, high, drop, f"drop_{key}", term.bounds, on_foot)
        else:
            bare = z3.Or(to_metal2)
            self.wire2(term.net, term.x, low, high, drop, f"drop_{key}", term.bounds, on_foot,
                       bare_low=z3.And(bare, trunk_y <= via_y), bare_high=z3.And(bare, trunk_y > via_y))
        self.strip(term)

    # spacing between every pair of shapes
    def separate(self):
        r = self.rules
        t = self.template
        spacing = {"M1": (r.nm("M1.b"), r.nm("M1.a")), "M2": (r.nm("Mn.b"), r.nm("Mn.a")),
                   "GatPoly": (r.nm("Gat.b"), r.nm("Gat.a"))}
        by_layer = {}
        for shape in self.rects:
            by_layer.setdefault(shape.layer, []).append(shape)
        for layer, (space, width) in spacing.items():
            shapes = by_layer.get(layer, [])
            for i, a in enumerate(shapes):
                for b in shapes[i + 1:]:
                    if layer == "M2" and a.owner and a.owner == b.owner:
                        continue
                    # The fingers of a line from its two rows meet only inside its bar, where they may
                    # overlap each other in part.
                    if layer == "GatPoly" and a.owner == b.owner and a.finger and b.finger and a.finger != b.finger:
                        continue
                    if self.far(a, b, space):
                        continue
                    wide = space
                    if layer == "M1" and (a.owner.startswith("rail") or b.owner.startswith("rail")):
                        wide = r.nm("M1.e")
                    # Two trunks of one net that merge side by side stay no wider than M1.e.w, since
                    # a wider line would ask M1.e of every trunk that runs beside it.
                    merged = None
                    if layer == "M1" and a.owner.startswith("trunk_") and b.owner.startswith("trunk_"):
                        merged = r.nm("M1.e.w")
                    self.keep_apart(a, b, wide, width if a.net == b.net and a.net else None, merged)
        actives = by_layer.get("Activ", [])
        for poly in by_layer.get("GatPoly", []):
            for active in actives:
                if poly.owner.startswith("gate_") and self.own_chain(poly, active):
                    continue
                if not self.far(poly, active, r.nm("Gat.d")):
                    self.keep_apart(poly, active, r.nm("Gat.d"), None)
        contacts = by_layer.get("Cont", [])
        for i, a in enumerate(contacts):
            for b in contacts[i + 1:]:
                if self.far(a, b, r.nm("Cnt.b")):
                    continue
                same = z3.And(a.x0 == b.x0, a.y0 == b.y0) if a.net == b.net else z3.BoolVal(False)
                self.add(z3.Or(same, self.apart(a, b, r.nm("Cnt.b"))))
        vias = self.vias
        for i, a in enumerate(vias):
            for b in vias[i + 1:]:
                if a.net != b.net or (a.owner and a.owner == b.owner) or self.far(a, b, r.nm("V1.b")):
                    continue
                same = z3.And(a.x0 == b.x0, a.y0 == b.y0)
                self.add(z3.Implies(z3.And(a.present, b.present), z3.Or(same, self.apart(a, b, r.nm("V1.b")))))
        # Half a spacing from each side, so that any neighbour may abut. The plan keeps Metal2 a whole spacing in.
        edges = {"M1": r.nm("M1.b") // 2, "GatPoly": r.nm("Gat.b") // 2, "M2": t.m2_edge}
        for layer, edge in edges.items():
            for shape in by_layer.get(layer, []):
                if shape.owner.startswith("rail") or shape.owner == "foot":
                    continue
                edge = -(-edge // GRID) * GRID
                self.add(z3.Implies(shape.present, z3.And(shape.x0 >= edge, shape.x1 <= self.width - edge)))

        # Metal2 keeps half a spacing inside the top edge, where the mirrored row's Metal2 does the same, and a
        # whole spacing inside the bottom edge, which the VDDL foot of the row below may reach anywhere.
        half = -(-r.nm("Mn.b") // 2 // GRID) * GRID
        for shape in by_layer.get("M2", []):
            if shape.owner in ("foot", "stripe"):
                continue
            self.add(z3.Implies(z3.And(shape.present, z3.Not(shape.on_foot)), shape.y0 >= r.nm("Mn.b")),
                     z3.Implies(shape.present, shape.y1 <= t.height - half))

    def own_chain(self, poly, active):
        name = poly.owner[len("gate_"):]
        for group_name, members, _x, _y in self.groups:
            if group_name == name:
                return active.owner in {f"chain_{self.finger_chain[f.name]}" for f in members}
        return False

    @staticmethod
    def far(a, b, space):
        return a.bounds[1] + space + 10 <= b.bounds[0] or b.bounds[1] + space + 10 <= a.bounds[0]

    @staticmethod
    def apart(a, b, space):
        return z3.Or(a.x1 + space <= b.x0, b.x1 + space <= a.x0, a.y1 + space <= b.y0, b.y1 + space <= a.y0)

    def keep_apart(self, a, b, space, width, merged=None):
        apart = self.apart(a, b, space)
        if width is not None:
            # Same-net shapes may merge, but only across a full wire width, so that no neck or notch forms.
            across_x = z3.And(a.x1 >= b.x0 + width, b.x1 >= a.x0 + width, a.y1 > b.y0, b.y1 > a.y0)
            across_y = z3.And(a.y1 >= b.y0 + width, b.y1 >= a.y0 + width, a.x1 > b.x0, b.x1 > a.x0)
            if merged is not None:
                across_x = z3.And(across_x, larger(a.y1, b.y1) - smaller(a.y0, b.y0) <= merged)
            apart = z3.Or(apart, across_x, across_y)
        constraint = z3.simplify(z3.Implies(z3.And(a.present, b.present), apart))
        if not z3.is_true(constraint):
            self.add(constraint)

    # pin access on the track crossings
    def access(self):
        t = self.template
        r = self.rules
        self.access_points = {}
        m2 = [s for s in self.rects if s.layer == "M2"]
        mx, my = t.via_m2_half
        for pin in self.config["pins"]:
            trunk = self.trunks[pin][0]
            points = []
            for column in range(1, self.width // t.site):
                x = column * t.site
                y = trunk["y"]
                pad = Rect("M2", pin, x - mx, x + mx, y - my, y + my, bounds=(x - mx, x + mx))
                clear = [z3.Implies(s.present, self.apart(pad, s, r.nm("Mn.b")))
                         for s in m2 if not self.far(pad, s, r.nm("Mn.b"))]
                reach = t.via_m1_half[1]
                points.append((column, z3.And(trunk["lo"] <= x - reach, x + reach <= trunk["hi"], *clear)))
            self.access_points[pin] = points
            if self.config.get("routes") is None:
                self.add(z3.Or([ok for _, ok in points]))

    def count(self, pin):
        return z3.Sum([z3.If(ok, 1, 0) for _, ok in self.access_points[pin]])

    # the solved shapes, for the writer
    def realise(self, model):
        def value(expr):
            if isinstance(expr, int):
                return expr
            return model.eval(expr, model_completion=True).as_long()

        shapes = []
        for s in self.rects:
            if s.owner in FRAME:
                continue
            if s.present is not True and not z3.is_true(model.eval(s.present, model_completion=True)):
                continue
            x0, x1 = value(s.x0), value(s.x1)
            shapes.append((s.layer, s.net, x0, value(s.y0), x1, value(s.y1), s.owner))
        contacts = []
        for term in self.terminals:
            if term.kind == "sd":
                contacts += [(term.x, y) for y in term.contacts]
            elif term.kind == "tie":
                contacts += [(term.x, y) for y in self.tie_contacts]
        return shapes, contacts


@dataclass
class Answer:
    result: str
    rlimit: int
    rlimit_used: int
    model: object = None
    access: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    seconds: float = 0.0


def rlimit_count(solver):
    for key, value in solver.statistics():
        if key == "rlimit count":
            return int(value)
    return 0


def free_config(config):
    """The generator input for a search with the assignment free, under the search's own rlimit."""
    free = {key: value for key, value in config.items() if key != "routes"}
    free["rlimit"] = config.get("search_rlimit", config["rlimit"])
    free.setdefault("seed", 1)
    return free


def question(cell_model):
    """The generator input, cell name, rlimit and solver of a question, and z3's count before it.

    z3 counts resources for the whole process, so a solve's use is the rise of that count.
    """
    limit = cell_model.config["rlimit"]
    cell_model.solver.set("rlimit", limit)
    return cell_model.config, cell_model.circuit.name, limit, cell_model.solver, rlimit_count(cell_model.solver)


def solve(cell_model):
    """Ask whether the cell fits at its committed width: with its committed routes, or with them free."""
    if cell_model.fixed is not None:
        return solve_fixed(cell_model)
    return solve_free(cell_model)


def solve_fixed(cell_model):
    """The build's question: place the shapes of the committed routes and access points.

    Where z3 answers unsat, the question is asked again with each committed choice as an
    assumption, so that the message can name a choice that the answer rests on.
    """
    config, name, limit, solver, start = question(cell_model)
    solver.push()
    solver.add([constraint for _, constraint in cell_model.fixed])
    result = solver.check()
    used = rlimit_count(solver) - start
    if result == z3.sat:
        answer = Answer("sat", limit, used, solver.model())
        for pin in config["pins"]:
            answer.access[pin] = sorted(config["routes"][pin].access)
        answer.misses = [pin for pin in config["pins"] if len(answer.access[pin]) < 2]
        return answer
    why = solver.reason_unknown() if result == z3.unknown else "no layout exists under the model's rules"
    solver.pop()
    rests = ""
    if result == z3.unsat:
        literals = []
        for index, (_, constraint) in enumerate(cell_model.fixed):
            literals.append(z3.Bool(f"committed_{index}"))
            solver.add(z3.Implies(literals[-1], constraint))
        if solver.check(*literals) == z3.unsat:
            core = {str(item) for item in solver.unsat_core()}
            labels = [label for index, (label, _) in enumerate(cell_model.fixed) if f"committed_{index}" in core]
            if labels:
                rests = f"; the answer rests on {labels[0]}"
    raise ModelError(f"{name}: does it fit in {config['width_sites']} sites with its committed routes? "
                     f"z3 answered {result} ({why}) with rlimit {limit}, {used} used{rests}")


def solve_free(cell_model):
    """Ask whether the cell fits at its committed width, then ask for two access points per pin."""
    config, name, limit, solver, start = question(cell_model)
    result = solver.check()
    used = rlimit_count(solver) - start
    if result != z3.sat:
        why = solver.reason_unknown() if result == z3.unknown else "no layout exists under the model's rules"
        raise ModelError(f"{name}: does it fit in {config['width_sites']} sites? z3 answered {result} "
                         f"({why}) with rlimit {limit}, {used} used")
    answer = Answer("sat", limit, used, solver.model())

    # staged query: two access points on every pin
    solver.push()
    solver.add([cell_model.count(pin) >= 2 for pin in config["pins"]])
    staged = solver.check()
    if staged == z3.sat:
        answer.model = solver.model()
    solver.pop()
    if staged != z3.sat:
        for pin in config["pins"]:
            solver.push()
            solver.add(cell_model.count(pin) >= 2)
            if solver.check() != z3.sat:
                answer.misses.append(pin)
            solver.pop()
    answer.rlimit_used = rlimit_count(solver) - start
    for pin in config["pins"]:
        answer.access[pin] = [column for column, ok in cell_model.access_points[pin]
                              if z3.is_true(answer.model.eval(ok, model_completion=True))]
    return answer
