"""z3 model that places a cell's fingers and routes it in Metal1 and Metal2.

Fingers sit in the template's rows on the 0.48 um column grid, packed from the
row's first legal column. Each net gets up to two Metal1 trunks on 0.42 um
tracks, and each terminal reaches one directly or by a Metal2 drop. Every
spacing comes from the rule table. The build asks one decision question at
the width committed in the cell's generator input.
"""

from dataclasses import dataclass, field
from math import ceil

import z3

# Wider than every spacing rule of the model, so pairs this far apart need no constraint.
FAR = 300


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


@dataclass
class Shape:
    layer: str
    net: object
    x0: object
    x1: object
    y0: object
    y1: object
    present: object = True
    owner: str = ""


def fold(device, row, template):
    height = row.y1 - row.y0
    count = max(1, ceil(device.w / height))
    width = device.w // count
    if width * count != device.w or width % 5:
        for count in range(count, count + 8):
            if device.w % count == 0 and (device.w // count) % 5 == 0 and device.w // count <= height:
                width = device.w // count
                break
        else:
            raise ModelError(f"{device.name}: W = {device.w} nm does not fold into equal fingers of {height} nm or less")
    rules = template.rules
    reach = device.l + 2 * rules.nm("Cnt.f") + rules.nm("Cnt.a")
    landing = rules.nm("Cnt.a") + 2 * rules.nm("Cnt.c")
    if width < landing:
        reach = max(reach, device.l + 2 * (landing // 2 + rules.nm("Gat.d")))
    span = max(2, ceil(reach / template.site))
    return [Finger(f"{device.name}_{index}" if count > 1 else device.name, device.name, row.name,
                   device.gate, device.source, device.drain, width, device.l, span)
            for index in range(count)]


class CellModel:
    def __init__(self, circuit, config, template):
        self.circuit = circuit
        self.config = config
        self.template = template
        self.rules = template.rules
        self.width = config["width_sites"] * template.site
        self.columns = config["width_sites"] - 1
        self.solver = z3.Solver()
        self.solver.set("random_seed", config.get("seed", 1))
        self.shapes = []
        self.net_ids = {}
        self.build()

    # nets
    def net(self, name):
        if name not in self.net_ids:
            self.net_ids[name] = len(self.net_ids) + 1
        return self.net_ids[name]

    def add(self, *constraints):
        self.solver.add(*constraints)

    # geometry of the template that does not move
    def frame(self):
        t = self.template
        r = self.rules
        island = self.config.get("island")
        self.rail_nets = {"VSS": "bottom", "VDD": "top"}
        vss, vdd = self.net("VSS"), self.net("VDD")
        self.shapes.append(Shape("M1", vss, -10**6, 10**6, -t.rail_half, t.rail_half, owner="rail"))
        self.shapes.append(Shape("M1", vdd, -10**6, 10**6, t.height - t.rail_half, t.height + t.rail_half, owner="rail"))
        self.shapes.append(Shape("Activ", 0, -10**6, 10**6, -t.tap_half, t.tap_half, owner="tap"))
        if not island:
            self.vddh_left = None
            return
        stripe_column = island["stripe_track"]
        if stripe_column not in t.vddl_stripe_tracks:
            raise ModelError(f"the VDDL stripe must sit on track {t.vddl_stripe_tracks}, not {stripe_column}")
        half = t.cont // 2 + r.nm("Cnt.c")
        tie_x = t.column_x(stripe_column)
        self.island_left = tie_x - half - r.nm("NW.e")
        if self.island_left < t.island_left_min:
            raise ModelError(f"island left edge {self.island_left} nm is nearer the side than {t.island_left_min} nm")
        self.island_right = t.column_x(island["last_column"]) + half + r.nm("NW.c")
        self.vddh_left = self.island_right + r.nm("NW.b1")
        vddl = self.net("VDDL")
        self.stripe_column = stripe_column
        self.tie = (tie_x - half, tie_x + half)
        y0, y1 = t.island_pmos
        self.shapes.append(Shape("Activ", vddl, tie_x - half, tie_x + half, y0, y1, owner="tie"))
        self.shapes.append(Shape("M2", vddl, tie_x - t.m2_half, tie_x + t.m2_half, 0, t.vddl_stripe_top, owner="stripe"))
        foot_left = (self.island_left - t.foot_reach - t.foot_left_offset) // t.site * t.site + t.foot_left_offset
        foot_right = -((-(self.island_right + t.foot_reach - t.foot_right_offset)) // t.site) * t.site + t.foot_right_offset
        self.foot = (foot_left, foot_right)
        self.shapes.append(Shape("M2", vddl, foot_left, foot_right, 0, t.foot_top, owner="foot"))

    def row_limits(self, row):
        """First and last contact column of a row, from the keep-outs around it."""
        t = self.template
        r = self.rules
        half = t.cont // 2 + r.nm("Cnt.c")
        side = t.envelope.nwell_overhang + r.nm("NW.d") if row.kind == "nmos" else r.nm("Act.b") // 2
        left, right = side, self.width - side
        if self.config.get("island"):
            if row.name == "lower_left":
                right = self.island_left - r.nm("NW.d")
            elif row.name == "island":
                left = self.tie[1] + r.nm("pSD.d1") + r.nm("pSD.c")
                right = self.island_right - r.nm("NW.c")
            elif row.name == "lower_right":
                left = self.island_right + r.nm("NW.d")
            elif row.name == "upper":
                right = self.vddh_left - r.nm("NW.d")
            elif row.name == "vddh":
                left = self.vddh_left + r.nm("NW.c")
        first = -((-(left + half)) // t.site)
        last = (right - half) // t.site
        return first, last

    def break_columns(self):
        """Columns between the last contact of one active and the first of the next."""
        t = self.template
        half = t.cont // 2 + self.rules.nm("Cnt.c")
        return -((-(2 * half + self.rules.nm("Act.b"))) // t.site)

    def build(self):
        t = self.template
        self.frame()
        devices = {device.name: device for device in self.circuit.devices}
        placed = []
        self.fingers = []
        self.given_flip = {}
        for row_name, entries in self.config["rows"].items():
            if row_name not in t.rows:
                raise ModelError(f"unknown row {row_name}")
            row = t.rows[row_name]
            for entry in entries:
                name = entry.lstrip("-")
                if name not in devices:
                    raise ModelError(f"generator input places {name}, which the CDL does not have")
                device = devices[name]
                if device.kind != row.kind:
                    raise ModelError(f"{name}: a {device.kind} in the {row.kind} row {row_name}")
                for index, finger in enumerate(fold(device, row, t)):
                    self.given_flip[finger.name] = entry.startswith("-") != (index % 2 == 1)
                    self.fingers.append(finger)
                placed.append(name)
        for name in devices:
            if name not in placed:
                raise ModelError(f"generator input gives no row for {name}")
        if len(placed) != len(set(placed)):
            raise ModelError("generator input places a device twice")
        for name in ("VSS", "VDD"):
            self.net(name)
        for finger in self.fingers:
            for name in (finger.gate, finger.source, finger.drain):
                self.net(name)

        self.strips = []
        self.pads = []
        self.place()
        self.known = self.placement_values()
        self.route()
        self.separate()
        self.access()

    # placement
    def place(self):
        t = self.template
        self.start = {}
        self.flip = {}
        self.left_net = {}
        self.right_net = {}
        gap = self.break_columns()
        for row_name in t.rows:
            members = [f for f in self.fingers if f.row == row_name]
            if not members:
                continue
            first, last = self.row_limits(t.rows[row_name])
            offset = self.config.get("offsets", {}).get(row_name, 0)
            order = {}
            for position, f in enumerate(members):
                s = z3.Int(f"s_{f.name}")
                flip = z3.Bool(f"flip_{f.name}")
                order[f.name] = z3.Int(f"order_{f.name}")
                self.start[f.name] = s
                self.flip[f.name] = flip
                source, drain = self.net(f.source), self.net(f.drain)
                self.left_net[f.name] = z3.If(flip, drain, source)
                self.right_net[f.name] = z3.If(flip, source, drain)
                self.add(order[f.name] >= 0, order[f.name] < len(members))
                self.add(order[f.name] == position, flip == self.given_flip[f.name])
                self.add(z3.Implies(order[f.name] == 0, s == first + offset))
                self.add(s + f.span <= last)
            self.add(z3.Distinct(*order.values()))
            for a in members:
                for b in members:
                    if a is b:
                        continue
                    shared = self.right_net[a.name] == self.left_net[b.name]
                    step = z3.If(shared, 0, gap)
                    self.add(z3.Implies(order[b.name] == order[a.name] + 1,
                                        self.start[b.name] == self.start[a.name] + a.span + step))
            self.add_actives(members)

    def landing(self, f):
        """Height of active that a contact column needs: the finger's W, or a contact with Cnt.c."""
        t = self.template
        return max(f.w, t.cont + 2 * self.rules.nm("Cnt.c"))

    def contacts(self, f):
        """Centres (y) of the contacts of one S/D column of a finger."""
        t = self.template
        r = self.rules
        row = t.rows[f.row]
        height = self.landing(f)
        pitch = t.cont + r.nm("Cnt.b")
        count = max(1, (height - 2 * r.nm("Cnt.c") - t.cont) // pitch + 1)
        first = row.y0 + height // 2 - (count - 1) * pitch // 2
        return [first + index * pitch for index in range(count)]

    def add_actives(self, members):
        t = self.template
        half = t.cont // 2 + self.rules.nm("Cnt.c")
        for f in members:
            row = t.rows[f.row]
            s = self.start[f.name]
            self.shapes.append(Shape("Activ", 0, t.site * s - half, t.site * (s + f.span) + half,
                                     row.y0, row.y0 + f.w, owner=f.name))
            if self.landing(f) > f.w:
                for column in (s, s + f.span):
                    self.shapes.append(Shape("Activ", 0, t.site * column - half, t.site * column + half,
                                             row.y0, row.y0 + self.landing(f), owner=f.name))

    # routing
    def groups(self):
        """Fingers of one device in one row share a poly strap and a single gate contact."""
        found = {}
        for f in self.fingers:
            found.setdefault((f.device, f.row), []).append(f)
        return list(found.values())

    def terminals(self):
        found = []
        for f in self.fingers:
            s = self.start[f.name]
            found.append(dict(kind="sd", finger=f, column=s, candidates=[f.source, f.drain],
                              net=self.left_net[f.name], side="left"))
            found.append(dict(kind="sd", finger=f, column=s + f.span, candidates=[f.source, f.drain],
                              net=self.right_net[f.name], side="right"))
        for group in self.groups():
            f = group[0]
            column = z3.Int(f"gate_{f.device}")
            self.add(z3.Or([column == self.start[g.name] + g.span // 2 for g in group]))
            found.append(dict(kind="gate", finger=f, group=group, column=column, candidates=[f.gate],
                              net=self.net(f.gate), side="gate"))
        if self.config.get("island"):
            found.append(dict(kind="tie", finger=None, column=self.stripe_column, candidates=["VDDL"],
                              net=self.net("VDDL"), side="tie"))
        return found

    def route(self):
        t = self.template
        tracks = t.usable_tracks()
        self.terms = self.terminals()
        self.trunk = {}
        self.trunk_used = {}
        self.links = {}
        names = []
        for term in self.terms:
            for name in term["candidates"]:
                if name not in names:
                    names.append(name)
        for name in names:
            for part in (0, 1):
                key = (name, part)
                track = z3.Int(f"track_{name}_{part}")
                low = z3.Int(f"lo_{name}_{part}")
                high = z3.Int(f"hi_{name}_{part}")
                if part == 0 and name not in self.rail_nets:
                    used = z3.BoolVal(True)
                else:
                    used = z3.Bool(f"used_{name}_{part}")
                self.add(z3.Or([track == k for k in tracks]), low >= 1, high <= self.columns, high >= low)
                self.trunk[key] = (track, low, high)
                self.trunk_used[key] = used
                y = track * t.track_y
                self.shapes.append(Shape("M1", self.net(name), low * t.site - t.m1_end, high * t.site + t.m1_end,
                                         y - t.m1_trunk_half, y + t.m1_trunk_half, present=used,
                                         owner=f"trunk_{name}_{part}"))
            self.link(name)
        single = {key: [] for key in self.trunk}
        grounded = {name: [] for name in self.rail_nets}
        for index, term in enumerate(self.terms):
            f = term["finger"]
            column = term["column"]
            x = column * t.site
            direct = z3.Bool(f"direct_{index}")
            via = z3.Int(f"via_{index}")
            reach = self.pad_tracks(term["group"]) if term["kind"] == "gate" else tracks
            where = f.name if f else "tie"
            self.add(z3.Or([via == k for k in reach]))
            reached = []
            pad_track = None
            for name in term["candidates"]:
                member = term["net"] == self.net(name)
                second = z3.Bool(f"second_{index}_{name}")
                track = z3.If(second, self.trunk[(name, 1)][0], self.trunk[(name, 0)][0])
                low = z3.If(second, self.trunk[(name, 1)][1], self.trunk[(name, 0)][1])
                high = z3.If(second, self.trunk[(name, 1)][2], self.trunk[(name, 0)][2])
                used = z3.If(second, self.trunk_used[(name, 1)], self.trunk_used[(name, 0)])
                if name in self.rail_nets:
                    if term["kind"] != "sd":
                        raise ModelError(f"{where}: a gate on the supply {name}")
                    ext = z3.Bool(f"ext_{index}_{name}")
                    joins = z3.Bool(f"joins_{index}_{name}")
                    self.add(z3.Implies(member, z3.Or(ext, joins)))
                    grounded[name].append(z3.And(member, ext, joins))
                else:
                    ext = None
                    joins = member
                self.add(z3.Implies(joins, z3.And(used, low <= column, column <= high)))
                if term["kind"] == "gate":
                    self.add(z3.Implies(z3.And(joins, direct), z3.Or([track == k for k in reach])))
                    pad_track = z3.If(direct, track, via)
                self.add(z3.Implies(z3.And(joins, z3.Not(direct)), via != track))
                for part in (0, 1):
                    chosen = second if part else z3.Not(second)
                    single[(name, part)].append(z3.And(joins, chosen, direct, column == self.trunk[(name, part)][1]))
                bottom = z3.If(via < track, via, track) * t.track_y - t.m2_end
                top = z3.If(via < track, track, via) * t.track_y + t.m2_end
                self.shapes.append(Shape("M2", self.net(name), x - t.m2_half, x + t.m2_half, bottom, top,
                                         present=z3.And(member, joins, z3.Not(direct)), owner=f"drop_{index}"))
                reached.append((z3.And(member, joins), z3.If(direct, track, via), name,
                                z3.And(member, ext) if ext is not None else None))
            if term["kind"] == "gate":
                y = pad_track * t.track_y
                self.shapes.append(Shape("M1", term["net"], x - t.m1_pad_half_x, x + t.m1_pad_half_x,
                                         y - t.m1_pad_half_y, y + t.m1_pad_half_y, owner=f"pad_{f.device}"))
                self.add_gate_poly(term["group"], column, pad_track)
                self.pads.append((index, term, pad_track))
            elif term["kind"] == "sd":
                self.add_strip(term, index, reached)
            else:
                self.add_tie_strip(term, reached)
        for key, options in single.items():
            track, low, high = self.trunk[key]
            self.add(z3.Implies(z3.And(self.trunk_used[key], high == low), z3.Or(options)))
        for name, options in grounded.items():
            self.add(z3.Implies(self.trunk_used[(name, 0)], z3.Or(options) if options else False))
            self.add(z3.Implies(self.trunk_used[(name, 1)], self.trunk_used[(name, 0)]))

    def link(self, name):
        """A second trunk of a net joins the first by a Metal2 link in a column that both span."""
        t = self.template
        first, second = self.trunk[(name, 0)], self.trunk[(name, 1)]
        used = self.trunk_used[(name, 1)]
        column = z3.Int(f"link_{name}")
        self.add(z3.Implies(used, z3.And(first[1] <= column, column <= first[2],
                                         second[1] <= column, column <= second[2], first[0] != second[0])))
        low = z3.If(first[0] < second[0], first[0], second[0])
        high = z3.If(first[0] < second[0], second[0], first[0])
        x = column * t.site
        self.shapes.append(Shape("M2", self.net(name), x - t.m2_half, x + t.m2_half,
                                 low * t.track_y - t.m2_end, high * t.track_y + t.m2_end,
                                 present=used, owner=f"link_{name}"))
        self.links[name] = (column, used)

    def strip_span(self, contacts, reached):
        """Metal1 over the contacts, stretched to the track or rail that the terminal uses."""
        t = self.template
        r = self.rules
        low = contacts[0] - t.cont // 2 - r.nm("M1.c1")
        high = contacts[-1] + t.cont // 2 + r.nm("M1.c1")
        bottom, top = low, high
        for member, track, _name, _ext in reached:
            y = track * t.track_y
            bottom = z3.If(z3.And(member, y - t.via_pad_half < bottom), y - t.via_pad_half, bottom)
            top = z3.If(z3.And(member, y + t.via_pad_half > top), y + t.via_pad_half, top)
        return bottom, top

    def add_strip(self, term, index, reached):
        t = self.template
        f = term["finger"]
        x = term["column"] * t.site
        bottom, top = self.strip_span(self.contacts(f), reached)
        for _member, _track, name, ext in reached:
            if ext is not None:
                if self.rail_nets[name] == "bottom":
                    bottom = z3.If(ext, -t.rail_half, bottom)
                else:
                    top = z3.If(ext, t.height + t.rail_half, top)
        half = t.cont // 2
        self.shapes.append(Shape("M1", term["net"], x - half, x + half, bottom, top, owner=f.name))
        self.strips.append((index, term, bottom, top))

    def add_tie_strip(self, term, reached):
        t = self.template
        y0, y1 = t.island_pmos
        pitch = t.cont + self.rules.nm("Cnt.b")
        count = (y1 - y0 - 2 * self.rules.nm("Cnt.c") - t.cont) // pitch + 1
        first = (y0 + y1) // 2 - (count - 1) * pitch // 2
        self.tie_contacts = [first + k * pitch for k in range(count)]
        bottom, top = self.strip_span(self.tie_contacts, reached)
        x = term["column"] * t.site
        half = t.cont // 2
        self.shapes.append(Shape("M1", term["net"], x - half, x + half, bottom, top, owner="tie"))
        self.tie_strip = (bottom, top)

    def strap_side(self, group):
        row = self.template.rows[group[0].row]
        below = [k for k in row.pad_tracks if k * self.template.track_y < row.y0]
        return "below" if below else "above"

    def pad_tracks(self, group):
        t = self.template
        row = t.rows[group[0].row]
        if len(group) == 1:
            return row.pad_tracks
        below = self.strap_side(group) == "below"
        return tuple(k for k in row.pad_tracks if (k * t.track_y < row.y0) == below)

    def add_gate_poly(self, group, column, pad_track):
        t = self.template
        r = self.rules
        f = group[0]
        row = t.rows[f.row]
        net = self.net(f.gate)
        endcap = r.nm("Gat.c")
        below = self.strap_side(group) == "below"
        if len(group) > 1:
            if below:
                top = row.y0 - r.nm("Gat.d")
                strap = (top - r.nm("Gat.a"), top)
            else:
                bottom = row.y0 + max(self.landing(g) for g in group) + r.nm("Gat.d")
                strap = (bottom, bottom + r.nm("Gat.a"))
        for g in group:
            centre = self.start[g.name] * t.site + g.span * t.site // 2
            low, high = row.y0 - endcap, row.y0 + g.w + endcap
            if len(group) > 1:
                low, high = (strap[0], high) if below else (low, strap[1])
            self.shapes.append(Shape("GatPoly", net, centre - g.l // 2, centre + g.l - g.l // 2, low, high,
                                     owner=g.name))
        if len(group) > 1:
            first = self.start[group[0].name] * t.site + group[0].span * t.site // 2 - group[0].l // 2
            last = self.start[group[-1].name] * t.site + group[-1].span * t.site // 2 + group[-1].l // 2
            self.shapes.append(Shape("GatPoly", net, first, last, *strap, owner=f"strap_{f.device}"))
            near = strap[1] if below else strap[0]
        else:
            near = row.y0
        x = column * t.site
        pad_y = pad_track * t.track_y
        half = t.poly_pad_half
        bottom = z3.If(pad_y < row.y0, pad_y - half, near)
        top = z3.If(pad_y < row.y0, near, pad_y + half)
        owner = f.name if len(group) == 1 else f"pad_{f.device}"
        self.shapes.append(Shape("GatPoly", net, x - half, x + half, bottom, top, owner=owner))

    def placement_values(self):
        """The packed columns, used only to skip pairs of shapes that can never meet."""
        probe = z3.Solver()
        probe.set("random_seed", self.config.get("seed", 1))
        probe.set("rlimit", self.config["rlimit"])
        probe.add(self.solver.assertions())
        if probe.check() != z3.sat:
            return {}
        model = probe.model()
        values = [(self.start[f.name], model.eval(self.start[f.name], model_completion=True)) for f in self.fingers]
        values += [(self.flip[f.name], model.eval(self.flip[f.name], model_completion=True)) for f in self.fingers]
        unique = z3.Solver()
        unique.set("rlimit", self.config["rlimit"])
        unique.add(self.solver.assertions())
        unique.add(z3.Or([variable != value for variable, value in values]))
        return dict(values) if unique.check() == z3.unsat else {}

    def x_range(self, shape):
        if not self.known:
            return None
        pairs = list(self.known.items())
        low = z3.simplify(z3.substitute(shape.x0, *pairs)) if z3.is_expr(shape.x0) else shape.x0
        high = z3.simplify(z3.substitute(shape.x1, *pairs)) if z3.is_expr(shape.x1) else shape.x1
        if z3.is_expr(low):
            low = low.as_long() if z3.is_int_value(low) else None
        if z3.is_expr(high):
            high = high.as_long() if z3.is_int_value(high) else None
        return None if low is None or high is None else (low, high)

    # spacing between every pair of shapes
    def separate(self):
        r = self.rules
        same_layer = {"M1": r.nm("M1.b"), "M2": r.nm("Mn.b"), "GatPoly": r.nm("Gat.b")}
        ranges = [self.x_range(shape) for shape in self.shapes]
        for i, a in enumerate(self.shapes):
            for j in range(i + 1, len(self.shapes)):
                b = self.shapes[j]
                if a.owner and a.owner == b.owner:
                    continue
                if ranges[i] and ranges[j] and (ranges[i][1] + FAR <= ranges[j][0] or ranges[j][1] + FAR <= ranges[i][0]):
                    continue
                if a.layer == b.layer and a.layer in same_layer:
                    self.keep_apart(a, b, same_layer[a.layer], allow_touch=True)
                elif {a.layer, b.layer} == {"GatPoly", "Activ"}:
                    poly, active = (a, b) if a.layer == "GatPoly" else (b, a)
                    if poly.owner == active.owner:
                        continue
                    self.keep_apart(poly, active, r.nm("Gat.d"), allow_touch=False)

    def keep_apart(self, a, b, space, allow_touch):
        apart = z3.Or(a.x1 + space <= b.x0, b.x1 + space <= a.x0, a.y1 + space <= b.y0, b.y1 + space <= a.y0)
        if allow_touch:
            # Same-net shapes facing each other across a gap are bridged by the writer.
            facing = z3.Or(z3.And(a.x0 <= b.x1, b.x0 <= a.x1), z3.And(a.y0 <= b.y1, b.y0 <= a.y1))
            apart = z3.Or(apart, z3.And(a.net == b.net, facing))
        constraint = z3.Implies(z3.And(a.present, b.present), apart)
        constraint = z3.simplify(constraint)
        if not z3.is_true(constraint):
            self.add(constraint)

    # pin access on the track grid
    def access(self):
        t = self.template
        r = self.rules
        self.access_points = {}
        m2 = [s for s in self.shapes if s.layer == "M2"]
        for pin in self.config["pins"]:
            if (pin, 0) not in self.trunk:
                raise ModelError(f"pin {pin} has no trunk")
            track, low, high = self.trunk[(pin, 0)]
            points = []
            for column in range(1, self.columns + 1):
                x = column * t.site
                y = track * t.track_y
                pad = Shape("M2", -1, x - t.m2_half, x + t.m2_half, y - t.m2_end, y + t.m2_end)
                clear = [z3.Implies(s.present, z3.Or(pad.x1 + r.nm("Mn.b") <= s.x0, s.x1 + r.nm("Mn.b") <= pad.x0,
                                                     pad.y1 + r.nm("Mn.b") <= s.y0, s.y1 + r.nm("Mn.b") <= pad.y0))
                         for s in m2]
                points.append((column, z3.And(low <= column, column <= high, *clear)))
            self.access_points[pin] = points
            self.add(z3.Or([ok for _, ok in points]))

    def count(self, pin):
        return z3.Sum([z3.If(ok, 1, 0) for _, ok in self.access_points[pin]])


@dataclass
class Answer:
    result: str
    rlimit: int
    rlimit_used: int
    model: object = None
    access: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)


def rlimit_count(solver):
    for key, value in solver.statistics():
        if key == "rlimit count":
            return int(value)
    return 0


def solve(cell_model):
    """Ask whether the cell fits at its committed width, then ask for two access points per pin."""
    config = cell_model.config
    name = cell_model.circuit.name
    limit = config["rlimit"]
    solver = cell_model.solver
    solver.set("rlimit", limit)
    result = solver.check()
    used = rlimit_count(solver)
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
    answer.rlimit_used = rlimit_count(solver)
    for pin in config["pins"]:
        answer.access[pin] = [column for column, ok in cell_model.access_points[pin]
                              if z3.is_true(answer.model.eval(ok, model_completion=True))]
    return answer
