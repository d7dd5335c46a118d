"""Decks and measurements of the characterisation points.

A point has two halves from the operating point, one for each edge of the
input, a straight ramp whose 20 to 80 % time is the table's slew, into a load
on the output. A half is a coarse run that finds the edges and a fine run
with ticks on them. The fine runs give both delays and slews by the kit's
thresholds, the energy of each output edge, and the charge into the input
during its ramp. The points of one slew share an ngspice session.
"""

import math
from dataclasses import dataclass
from pathlib import Path

from char import ngspice

# Thresholds of the kit's Liberty, as shares of a swing
DELAY_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

START_S = 1e-9


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    vddl: float
    temp: float
    freq_hz: float

    @property
    def settle_s(self):
        """Two periods of the corner's event rate, which every settled edge fits in."""
        return 2 / self.freq_hz

    def header(self):
        models = Path(ngspice.kit_models())
        return "\n".join([f"* {self.name}",
                          f".lib {models / 'cornerMOSlv.lib'} mos_{self.process}",
                          f".temp {self.temp}",
                          ".option seed=1"])


@dataclass
class Cell:
    """A cell with one arc from input to output, whose input may be on VDDL."""
    name: str
    ports: list
    netlist: str
    input: str = "A"
    output: str = "X"
    inverting: bool = False

    @property
    def shifts(self):
        return "VDDL" in self.ports

    def instance(self):
        nodes = {self.input: "a", self.output: "x", "VDDL": "vddl", "VDD": "vdd", "VSS": "0"}
        missing = [port for port in self.ports if port not in nodes]
        if missing:
            raise ngspice.SimulationError(f"{self.name}: no node for port {', '.join(missing)}")
        return "XDUT " + " ".join(nodes[port] for port in self.ports) + " " + self.name

    def swing(self, corner):
        return corner.vddl if self.shifts else corner.vdd


def supplies(cell, vdd, vddl):
    """Supply sources, with VDDL only for a cell that has the pin."""
    lines = [f"VH vdd 0 {vdd}"]
    if cell.shifts:
        lines.append(f"VL vddl 0 {vddl}")
    return lines


def supply_power(cell):
    """The power that the cell's own supplies deliver, as an ngspice expression."""
    terms = ["v(vdd)*i(VH)"]
    if cell.shifts:
        terms.append("v(vddl)*i(VL)")
    return "-(" + " + ".join(terms) + ")"


def deck(title, corner, cell, body, control):
    return "\n".join([f"* {title}", corner.header(), f".include {cell.netlist}", *body,
                      cell.instance(), ".control", "set num_threads = 1", *control, ".endc", ".end", ""])


def ramp_time(slew):
    """Rail-to-rail time of a straight ramp whose 20 to 80 % time is slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def schedule(slew, corner):
    """Ramp time, settling window, the ramp's start and the end of one half of a point.

    Each half starts from the operating point with the input held, so that the cell starts
    settled, as signoff's arcs check starts it. The window leaves the output time to switch
    and settle after the ramp, and the half's energy is counted over all of it.
    """
    ramp = ramp_time(slew)
    window = corner.settle_s + 2 * ramp
    up = START_S
    return ramp, window, up, up + ramp + window


# Integration: gear. A coarse run with a loose truncation error tolerance finds the edges, and
# the fine run puts ticks on each of them and holds the rest of the run to TRTOL.
TRTOL = 0.01
COARSE_TRTOL = 1.0


def options(trtol=TRTOL):
    return f".option method=gear trtol={trtol!r} chgtol=1e-16"


# Time points over the 20 to 80 % part of every edge that a run measures, and the largest step
# as a share of the settling window.
EDGE_STEPS = 50
WINDOW_STEPS = 50

# Ticks over the 20 to 80 % part of an edge in a fine run. ngspice restarts its step at every
# breakpoint and takes about four time points a tick, so the first fine run asks for SPARSE_TICKS
# and gets EDGE_STEPS points on most edges. A rerun for an edge still short asks for DENSE_TICKS,
# a margin over EDGE_STEPS for an edge found a little faster than the run before it saw it.
SPARSE_TICKS = 15
DENSE_TICKS = 1.25 * EDGE_STEPS

# Fine runs after the first, before a point whose edges are still short of points fails
FINE_RUNS = 2

# ngspice leaves a PWL as it was, without a word, when an alter line gives it about a thousand
# numbers or more (500 ticks did, 450 did not), so a run asks for no more ticks than this.
MOST_TICKS = 300


@dataclass(frozen=True)
class Region:
    """A stretch of a run that ngspice steps through no coarser than step."""
    start: float
    stop: float
    step: float


@dataclass(frozen=True)
class Edge:
    """The 20 % and 80 % crossings of one measured edge, in time order, and the time points between."""
    name: str
    first: float
    last: float
    points: float

    @property
    def span(self):
        return self.last - self.first


def ticks(regions, corners=()):
    """Time points, each region cut into equal steps no longer than its own.

    A point closer than a fifth of the finest step to one kept before it, or to a corner of the
    input's own PWL, is left out, because ngspice stops with "timestep too small" between two
    breakpoints that lie a rounding error apart.
    """
    if not regions:
        return []
    times = set()
    for region in regions:
        count = max(1, math.ceil((region.stop - region.start) / region.step))
        for k in range(count + 1):
            times.add(float(f"{region.start + k * (region.stop - region.start) / count:.12g}"))
    gap = min(region.step for region in regions) / 5
    kept = []
    for time in sorted(time for time in times if time > 0):
        if kept and time - kept[-1] < gap or any(abs(time - corner) < gap for corner in corners):
            continue
        kept.append(time)
    return kept


def pwl(pairs):
    return "[ " + " ".join(f"{time:.12g} {value:.12g}" for time, value in pairs) + " ]"


def tick_pwl(regions, corners, describe):
    """The tick source's PWL: a corner at every tick, each a breakpoint where ngspice takes a point.

    The source sits at 0 V on a node of its own, so it sets the step inside the regions and
    touches nothing else. Without regions its one corner lies past every run.
    """
    times = ticks(regions, corners)
    if len(times) > MOST_TICKS:
        raise ngspice.SimulationError(f"{describe}: a fine run asks for {len(times)} ticks, "
                                      f"more than the {MOST_TICKS} that one alter line holds")
    return pwl([(0, 0)] + [(time, 0) for time in times] if times else [(0, 0), (1, 0)])


def edge_region(edge, ticks=DENSE_TICKS):
    """A fine region over an edge and half its span on each side, with ticks over its span."""
    span = max(edge.span, 0.0)
    return Region(max(0.0, edge.first - span / 2), edge.last + span / 2, span / ticks)


def input_region(slew, ramp, up, ticks=DENSE_TICKS):
    """A fine region over the input's ramp, with ticks over its 20 to 80 % time."""
    return Region(up, up + ramp, slew / ticks)


def short(edges):
    """Edges with fewer than EDGE_STEPS time points between their 20 % and 80 % crossings."""
    return [edge for edge in edges if edge.points < EDGE_STEPS]


def resolved(describe, run, edges_of, fine_for, start=None):
    """A coarse run to find the edges, then fine runs with a fine region over each edge, and fail if still short.

    run(regions, trtol) gives a run's figures, edges_of(figures) the edges that it measured, and
    fine_for(edge, ticks) the fine region of an edge. Regions in start, when given, stand in for
    the ones that the coarse run would give. The figures come back with the regions of the run
    that gave them.
    """
    if start is None:
        start = [fine_for(edge, SPARSE_TICKS) for edge in edges_of(run([], COARSE_TRTOL))]
    regions = list(start)
    for attempt in range(FINE_RUNS + 1):
        figures = run(regions, TRTOL)
        missed = short(edges_of(figures))
        if not missed:
            return figures, regions
        if attempt < FINE_RUNS:
            kept = [region for region in regions
                    if not any(region.start <= edge.last and edge.first <= region.stop for edge in missed)]
            regions = kept + [fine_for(edge, DENSE_TICKS) for edge in missed]
    worst = min(missed, key=lambda edge: edge.points)
    raise ngspice.SimulationError(
        f"{describe}: the {worst.name} edge of {worst.span * 1e12:.3g} ps has {worst.points:.0f} time points "
        f"after {FINE_RUNS} fine runs, fewer than {EDGE_STEPS}")


def session_deck(title, corner, cell, lines):
    """The netlist of a session, with the tick source that each run sets by alter."""
    return "\n".join([f"* {title}", corner.header(), options(), f".include {cell.netlist}",
                      *supplies(cell, corner.vdd, corner.vddl), *lines,
                      "VTICK tick 0 pwl(0 0 1 0)",
                      "RTICK tick 0 1k",
                      cell.instance(), ".end", ""])


def row_deck(cell, corner):
    """The netlist of a row's session: its input and load are set by alter before each run."""
    return session_deck(f"{cell.name}, a row of points", corner, cell, ["VA a 0 pwl(0 0 1 0)", "CL x 0 1f"])


FIGURES = ("delay", "transition", "start", "points", "input_start", "input_points", "x_end", "energy", "charge")


def half_commands(cell, corner, slew, load, rising, regions, trtol=TRTOL):
    """One half of a point: A ramps up (rising) or down from the operating point with A held.

    The output follows A in a non-inverting cell and moves against it in an inverting one.
    ngspice echoes six digits, so each time goes out as a difference of two nearby times.
    """
    swing = cell.swing(corner)
    ramp, window, up, stop = schedule(slew, corner)
    corners = (up, up + ramp)
    describe = f"{cell.name} at {corner.name}, slew {slew * 1e9:.4g} ns and load {load * 1e12:.4g} pF"
    commands = [f"option trtol={trtol!r}",
                f"alter CL = {load!r}",
                f"alter @VA[pwl] = {pwl(input_corners(rising, swing, ramp, window, up, stop))}",
                f"alter @VTICK[pwl] = {tick_pwl(regions, corners, describe)}",
                f"tran {min(ramp, window) / EDGE_STEPS!r} {stop + window / 100!r} 0 {window / WINDOW_STEPS!r}",
                *measures(cell, corner, slew, rising),
                "destroy all"]
    return commands, describe


def input_corners(rising, swing, ramp, window, up, stop):
    low, high = (0.0, swing) if rising else (swing, 0.0)
    return [(0, low), (up, low), (up + ramp, high), (stop + window, high)]


def measures(cell, corner, slew, rising):
    """The measurements of one half and the echoes of FIGURES."""
    swing = cell.swing(corner)
    vdd = corner.vdd
    ramp, _window, up, stop = schedule(slew, corner)
    output_rises = rising != cell.inverting
    a_edge = "rise" if rising else "fall"
    x_edge = "rise" if output_rises else "fall"
    a_first, a_last = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
    x_first, x_last = (SLEW_LOW, SLEW_HIGH) if output_rises else (SLEW_HIGH, SLEW_LOW)
    commands = [f"let p_supply = {supply_power(cell)}",
                f"meas tran a_half when v(a)={DELAY_SHARE * swing!r} {a_edge}=1",
                f"meas tran a_first when v(a)={a_first * swing!r} {a_edge}=1",
                f"meas tran a_last when v(a)={a_last * swing!r} {a_edge}=1",
                f"meas tran x_half when v(x)={DELAY_SHARE * vdd!r} {x_edge}=1",
                f"meas tran x_first when v(x)={x_first * vdd!r} {x_edge}=1",
                f"meas tran x_last when v(x)={x_last * vdd!r} {x_edge}=1",
                f"meas tran x_end find v(x) at={stop!r}",
                f"meas tran energy integ p_supply from=0 to={stop!r}",
                f"meas tran charge integ i(VA) from={up!r} to={up + ramp!r}",
                "let delay = x_half - a_half",
                "let transition = x_last - x_first",
                f"let start = x_first - {up!r}",
                "let points = mean((time ge x_first) * (time le x_last)) * length(time)",
                f"let input_start = a_first - {up!r}",
                "let input_points = mean((time ge a_first) * (time le a_last)) * length(time)"]
    return commands + [f'echo "{name} = $&{name}"' for name in FIGURES]


def half(session, cell, corner, slew, load, rising, start=None):
    """The figures of one half of a point, resolved to EDGE_STEPS points on every edge, and its regions."""
    ramp, _window, up, stop = schedule(slew, corner)
    output_rises = rising != cell.inverting

    def run(regions, trtol):
        return session.run(half_commands(cell, corner, slew, load, rising, regions, trtol)[0], FIGURES)

    def edges(figures):
        return [Edge(f"{'rising' if output_rises else 'falling'} output", up + figures["start"],
                     up + figures["start"] + figures["transition"], figures["points"]),
                Edge(f"{'rising' if rising else 'falling'} input", up + figures["input_start"],
                     up + figures["input_start"] + slew, figures["input_points"])]

    def fine(edge, ticks):
        return input_region(slew, ramp, up, ticks) if edge.name.endswith("input") else edge_region(edge, ticks)

    describe = half_commands(cell, corner, slew, load, rising, [])[1]
    figures, regions = resolved(describe, run, edges, fine, start)
    figures["stop"] = stop
    return figures, regions


# A row's output edge is drawn from the two loads before, as long as the next load lies no
# further past the last than this many times the step between those two.
PREDICT_REACH = 2.0


def predicted(seen, load):
    """The output edge at load on a straight line through the last two of seen, (load, Edge) in load order.

    None when seen holds fewer than two edges or load lies too far past them to draw the line.
    """
    if len(seen) < 2:
        return None
    (load_0, edge_0), (load_1, edge_1) = seen[-2:]
    if not load_0 < load_1 < load or load - load_1 > PREDICT_REACH * (load_1 - load_0):
        return None
    share = (load - load_1) / (load_1 - load_0)
    first = edge_1.first + share * (edge_1.first - edge_0.first)
    last = edge_1.last + share * (edge_1.last - edge_0.last)
    if last <= first:
        return None
    return Edge(edge_1.name, first, last, 0)


def row(cell, corner, slew_ns, loads_pf, folder, leakage_w):
    """Figures of the points of one input slew, in the Liberty's units (ns, pF, pJ), keyed by load.

    A load whose output edges can be drawn from the loads before it takes its fine regions from
    them and skips the coarse run.
    """
    slew = slew_ns * 1e-9
    swing = cell.swing(corner)
    vdd = corner.vdd
    ramp, _window, up, _stop = schedule(slew, corner)
    points = {}
    seen = {True: [], False: []}
    with ngspice.Session(row_deck(cell, corner), folder, name="row") as session:
        for load_pf in loads_pf:
            load = load_pf * 1e-12
            halves = {}
            for rising in (True, False):
                drawn = predicted(seen[rising], load)
                start = None if drawn is None else [input_region(slew, ramp, up, SPARSE_TICKS),
                                                    edge_region(drawn, SPARSE_TICKS)]
                halves[rising], _regions = half(session, cell, corner, slew, load, rising, start)
                first = up + halves[rising]["start"]
                seen[rising].append((load, Edge("output", first, first + halves[rising]["transition"], 0)))
            output_rise = halves[not cell.inverting]
            output_fall = halves[cell.inverting]
            if output_rise["x_end"] < SLEW_HIGH * vdd or output_fall["x_end"] > SLEW_LOW * vdd:
                raise ngspice.SimulationError(
                    f"{cell.name}: X did not settle at slew {slew_ns} ns and load {load_pf} pF "
                    f"(X = {output_rise['x_end']:.3f} V high, {output_fall['x_end']:.3f} V low)")

            # The load's C V^2 comes from the supply in the half where the output rises.
            points[load_pf] = {
                "cell_rise": output_rise["delay"] * 1e9,
                "cell_fall": output_fall["delay"] * 1e9,
                "rise_transition": output_rise["transition"] * 1e9,
                "fall_transition": output_fall["transition"] * 1e9,
                "rise_power": (output_rise["energy"] - leakage_w * output_rise["stop"] - load * vdd ** 2) * 1e12,
                "fall_power": (output_fall["energy"] - leakage_w * output_fall["stop"]) * 1e12,
                # Charge into the input during its own ramp, as the kit's tables take it, without the
                # Miller charge that the output's later edge pushes back through the gate.
                "rise_capacitance": halves[True]["charge"] / -swing * 1e12,
                "fall_capacitance": halves[False]["charge"] / swing * 1e12,
            }
    return points


def reference_half(cell, corner, slew_ns, load_pf, rising, folder, factor=10):
    """One half of a point with every step factor times finer, to judge the figures of half().

    The half runs first as half() runs it. Then a batch deck, whose tick source has no alter line
    to outgrow, runs it again with a largest step, a truncation error tolerance and a tick
    spacing over the input's ramp and the output's edge all factor times smaller.
    """
    slew, load = slew_ns * 1e-9, load_pf * 1e-12
    with ngspice.Session(row_deck(cell, corner), folder, name="row") as session:
        ours, _regions = half(session, cell, corner, slew, load, rising)
    swing = cell.swing(corner)
    ramp, window, up, stop = schedule(slew, corner)
    output = Edge("output", up + ours["start"], up + ours["start"] + ours["transition"], EDGE_STEPS)
    regions = [Region(region.start, region.stop, region.step / factor)
               for region in (input_region(slew, ramp, up), edge_region(output))]
    times = ticks(regions, (up, up + ramp))
    corners = input_corners(rising, swing, ramp, window, up, stop)
    body = [options(TRTOL / factor), *supplies(cell, corner.vdd, corner.vddl),
            "VA a 0 pwl(" + " ".join(f"{time:.12g} {value:.12g}" for time, value in corners) + ")",
            f"CL x 0 {load!r}",
            "VTICK tick 0 pwl(0 0",
            *[f"+ {time:.12g} 0" for time in times],
            "+ )",
            "RTICK tick 0 1k"]
    control = [f"tran {min(ramp, window) / (EDGE_STEPS * factor)!r} {stop + window / 100!r} 0 "
               f"{window / (WINDOW_STEPS * factor)!r}",
               *measures(cell, corner, slew, rising)]
    text = deck(f"{cell.name}, reference half", corner, cell, body, control)
    return ours, ngspice.run(text, folder, FIGURES, name="reference")


def point(cell, corner, slew_ns, load_pf, folder, leakage_w):
    """Figures of one table point, in the Liberty's units (ns, pF, pJ)."""
    return row(cell, corner, slew_ns, [load_pf], folder, leakage_w)[load_pf]


def leakage(cell, corner, folder):
    """Power from the cell's supplies with the input held low and high, in W."""
    swing = cell.swing(corner)
    power = supply_power(cell)
    body = [*supplies(cell, corner.vdd, corner.vddl), "VA a 0 0"]
    # Echo each state's figures before the next op, whose plot does not hold them.
    control = ["op", f"let p_low = {power}", "let x_low = v(x)",
               'echo "p_low = $&p_low"', 'echo "x_low = $&x_low"',
               f"alter VA dc = {swing}", "op", f"let p_high = {power}", "let x_high = v(x)",
               'echo "p_high = $&p_high"', 'echo "x_high = $&x_high"']
    names = ("p_low", "x_low", "p_high", "x_high")
    figures = ngspice.run(deck(f"{cell.name} leakage", corner, cell, body, control), folder, names,
                          name="leakage")
    low, high = (figures["x_high"], figures["x_low"]) if cell.inverting else (figures["x_low"], figures["x_high"])
    if low > SLEW_LOW * corner.vdd or high < SLEW_HIGH * corner.vdd:
        raise ngspice.SimulationError(f"{cell.name}: X does not follow the held input at {corner.name}")
    return {"low": figures["p_low"], "high": figures["p_high"]}


def driver_slew(cell, corner, folder, kit_netlist, slew_ns):
    """Slews at the input of two kit inverters in a row on VDDL, the second driving the cell.

    The first inverter takes a straight ramp of slew_ns, so that the second sees a
    VDDL gate's own edge. Each edge of A starts from the operating point, as a point's halves do.
    """
    swing = cell.swing(corner)
    slew = slew_ns * 1e-9
    ramp, window, up, stop = schedule(slew, corner)
    deck = session_deck(f"{cell.name} VDDL driver", corner, cell,
                        [f".include {kit_netlist}", "VIN in 0 pwl(0 0 1 0)",
                         "XI1 mid in vddl 0 sg13g2_inv_1", "XI2 a mid vddl 0 sg13g2_inv_1"])
    names = ("transition", "start", "points")
    slews = {}
    with ngspice.Session(deck, folder, name="driver") as session:
        # A rises as the first inverter's input does, since the two inverters keep the sense.
        for rising in (True, False):
            edge = "rise" if rising else "fall"
            first, last = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
            describe = f"{cell.name} VDDL driver at {corner.name}, {edge}"

            def run(regions, trtol):
                commands = [f"option trtol={trtol!r}",
                            f"alter @VIN[pwl] = {pwl(input_corners(rising, swing, ramp, window, up, stop))}",
                            f"alter @VTICK[pwl] = {tick_pwl(regions, (up, up + ramp), describe)}",
                            f"tran {min(ramp, window) / EDGE_STEPS!r} {stop!r} 0 {window / WINDOW_STEPS!r}",
                            f"meas tran a_first when v(a)={first * swing!r} {edge}=1",
                            f"meas tran a_last when v(a)={last * swing!r} {edge}=1",
                            "let transition = a_last - a_first",
                            f"let start = a_first - {up!r}",
                            "let points = mean((time ge a_first) * (time le a_last)) * length(time)"]
                commands += [f'echo "{name} = $&{name}"' for name in names] + ["destroy all"]
                return session.run(commands, names)

            def edges(figures):
                return [Edge(f"{'rising' if rising else 'falling'} driver", up + figures["start"],
                             up + figures["start"] + figures["transition"], figures["points"])]

            figures, _regions = resolved(describe, run, edges, edge_region)
            slews[edge] = figures["transition"] * 1e9
    return slews
