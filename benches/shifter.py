"""The shifter bench: the figures of the plan's table for one cell at one corner.

signoff runs it once a corner with the cell's extracted netlist, and it prints
each figure as "name = value". The cell's input swings to VDDL where it has a
VDDL pin, else to VDD, so that the kit's buffer and latch run on the same bench.
A simulation that fails, or a cell that does not convert at the corner's own
supplies, ends the bench with a non-zero exit and no figures.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from char import ngspice  # noqa: E402
from char.measure import supplies, supply_power  # noqa: E402

LOAD_F = 100e-15

# Input edges, rail to rail, and the power-up ramp.
EDGE_S = 2e-9
RAMP_S = 10e-6
RAMP_END_S = 100e-6

# Conversion: each edge of X reaches within 10 % of its rail before the next edge of A.
RAIL_SHARE = 0.1
RESOLUTION_V = 0.005

ROLES = {"A": "a", "D": "a", "X": "x", "Q": "x", "VDDL": "vddl", "VDD": "vdd", "VSS": "0", "GATE": "vdd"}

FIGURES = ("tpd_lh_ns", "tpd_hl_ns", "tpd_ns", "static_power_low_pw", "static_power_high_pw",
           "static_power_pw", "energy_fj", "energy_internal_fj", "vddl_min_mv", "cap_a_ff",
           "power_up_mv")
THRESHOLDS = ("vth_rise_mv", "vth_fall_mv", "hysteresis_mv")

# Each slope of the threshold triangle lasts this many periods of the corner's event rate. The
# nodes of chb_lsup_lk_1's Schmitt input move on subthreshold currents, and at 200 periods they
# still lagged A by several millivolts, where at this rate halving it moves a threshold by under
# 0.3 mV on its schematic.
TRIANGLE_PERIODS = 51200


class BenchError(Exception):
    pass


@dataclass
class Cell:
    name: str
    ports: list

    @property
    def shifts(self):
        return "VDDL" in self.ports

    def instance(self):
        return "XDUT " + " ".join(ROLES[port] for port in self.ports) + " " + self.name


@dataclass
class Corner:
    vdd: float
    vddl: float
    freq_hz: float
    header: str
    netlist: str
    folder: Path

    @classmethod
    def from_environment(cls, environment):
        try:
            return cls(vdd=float(environment["SIGNOFF_VDD"]),
                       vddl=float(environment["SIGNOFF_VDDL"]),
                       freq_hz=float(environment["SIGNOFF_FREQ_HZ"]),
                       header=environment["SIGNOFF_HEADER"],
                       netlist=environment["SIGNOFF_NETLIST"],
                       folder=Path(environment["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set") from None
        except ValueError as error:
            raise BenchError(f"a corner value is no number: {error}") from None

    @property
    def period(self):
        return 1 / self.freq_hz


def read_cell(netlist):
    """The netlist's one subcircuit, with ports that the bench knows how to drive."""
    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f"{netlist}: no netlist")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.lower().startswith(".subckt")]
    if len(lines) != 1 or len(lines[0]) < 3:
        raise BenchError(f"{netlist}: expected one .subckt line, found {len(lines)}")
    name, ports = lines[0][1], lines[0][2:]
    unknown = [port for port in ports if port not in ROLES]
    if unknown:
        raise BenchError(f"{name}: no role for port {', '.join(unknown)}")
    for needed in (("A", "D"), ("X", "Q"), ("VDD",), ("VSS",)):
        if not any(port in ports for port in needed):
            raise BenchError(f"{name}: no port {' or '.join(needed)}")
    return Cell(name, ports)


def deck(corner, cell, body, control):
    return "\n".join([f"* shifter bench, {cell.name}",
                      f".include {corner.header}",
                      f".include {corner.netlist}",
                      *body,
                      cell.instance(),
                      ".control",
                      "set num_threads = 1",
                      *control,
                      ".endc",
                      ".end", ""])


def transient(cell, corner, level, name, timed=False):
    """Two periods of a square wave on A at the given input level; figures from the second.

    With timed, also the delays from A at 50 % of its swing to X at 50 % of VDD. X's
    crossing is sought from the start of A's edge, since a fast cell can cross
    within the time step that holds A's own crossing.
    """
    period = corner.period
    start = period / 4
    rise = period + start
    fall = rise + period / 2
    stop = 2 * period + start + EDGE_S / 2
    # The pulse's corners are breakpoints, so the step need not resolve its 2 ns edges.
    step = period / 4000
    body = [*supplies(cell, corner.vdd, level),
            f"VA a 0 pulse(0 {level} {start} {EDGE_S} {EDGE_S} {period / 2 - EDGE_S} {period})",
            f"CL x 0 {LOAD_F}"]
    control = [f"tran {step} {stop} 0 {step}",
               f"meas tran x_high find v(x) at={fall}",
               f"meas tran x_low find v(x) at={stop - EDGE_S / 2}",
               f"let p_supply = {supply_power(cell)}",
               f"meas tran e_cycle integ p_supply from={period} to={2 * period}",
               f"meas tran q_rise integ i(VA) from={rise} to={fall}",
               f"meas tran q_fall integ i(VA) from={fall} to={2 * period + start}"]
    expect = ["x_high", "x_low", "e_cycle", "q_rise", "q_fall"]
    if timed:
        control += [f"meas tran a_rise when v(a)={level / 2} rise=1 td={period}",
                    f"meas tran a_fall when v(a)={level / 2} fall=1 td={period}",
                    f"meas tran x_rise when v(x)={corner.vdd / 2} rise=1 td={rise}",
                    f"meas tran x_fall when v(x)={corner.vdd / 2} fall=1 td={fall}",
                    "let tpd_lh = x_rise - a_rise",
                    "let tpd_hl = x_fall - a_fall"]
        expect += ["tpd_lh", "tpd_hl"]
    control += [f'echo "{figure} = $&{figure}"' for figure in expect]
    figures = ngspice.run(deck(corner, cell, body, control), corner.folder, name=name, expect=expect)
    figures["converts"] = (figures["x_high"] >= (1 - RAIL_SHARE) * corner.vdd
                           and figures["x_low"] <= RAIL_SHARE * corner.vdd)
    return figures


def static(cell, corner):
    """Power from the cell's supplies at the operating point with A held low and high."""
    level = input_level(cell, corner)
    body = [*supplies(cell, corner.vdd, level), "VA a 0 0"]
    power = supply_power(cell)
    control = ["op",
               f"let p_low = {power}",
               "let x_at_low = v(x)",
               "echo \"p_low = $&p_low\"",
               "echo \"x_at_low = $&x_at_low\"",
               f"alter VA dc = {level}",
               "op",
               f"let p_high = {power}",
               "let x_at_high = v(x)",
               "echo \"p_high = $&p_high\"",
               "echo \"x_at_high = $&x_at_high\""]
    figures = ngspice.run(deck(corner, cell, body, control), corner.folder, name="static",
                          expect=("p_low", "x_at_low", "p_high", "x_at_high"))
    if figures["x_at_low"] > RAIL_SHARE * corner.vdd or figures["x_at_high"] < (1 - RAIL_SHARE) * corner.vdd:
        raise BenchError(f"{cell.name}: X does not follow A when held "
                         f"(X = {figures['x_at_low']:.3f} V low, {figures['x_at_high']:.3f} V high)")
    return figures


def power_up(cell, corner):
    """X after VDD ramps up with VDDL and A at 0 V."""
    body = [f"VH vdd 0 pwl(0 0 {RAMP_S} {corner.vdd})", "VA a 0 0", f"CL x 0 {LOAD_F}"]
    if cell.shifts:
        body.insert(1, "VL vddl 0 0")
    control = [f"tran {RAMP_S / 1000} {RAMP_END_S}",
               f"meas tran x_end find v(x) at={RAMP_END_S}",
               "echo \"x_end = $&x_end\""]
    return ngspice.run(deck(corner, cell, body, control), corner.folder, name="power_up",
                       expect=("x_end",))


# Steps over each slope of the triangle, finer on each try. A Schmitt input flips at its trip
# point faster than ngspice can shorten a step of a two-thousandth of a slope at the cold corner,
# where it stopped with "timestep too small".
TRIANGLE_STEPS = (2000, 20000, 200000)


def thresholds(cell, corner, periods=TRIANGLE_PERIODS):
    """Levels of A at which X crosses VDD/2 as A rises slowly to its swing and falls back."""
    level = input_level(cell, corner)
    slope = periods * corner.period
    start = slope / 100
    body = [*supplies(cell, corner.vdd, level),
            f"VA a 0 pwl(0 0 {start} 0 {start + slope} {level} {start + 2 * slope} 0)",
            f"CL x 0 {LOAD_F}"]
    for steps in TRIANGLE_STEPS:
        control = [f"tran {slope / (2 * steps)} {start + 2 * slope} 0 {slope / steps}",
                   f"meas tran vth_rise find v(a) when v(x)={corner.vdd / 2} rise=1",
                   f"meas tran vth_fall find v(a) when v(x)={corner.vdd / 2} fall=1",
                   'echo "vth_rise = $&vth_rise"',
                   'echo "vth_fall = $&vth_fall"']
        try:
            figures = ngspice.run(deck(corner, cell, body, control), corner.folder, name="thresholds",
                                  expect=("vth_rise", "vth_fall"))
            return figures["vth_rise"], figures["vth_fall"]
        except ngspice.SimulationError as error:
            if steps == TRIANGLE_STEPS[-1] or "Timestep too small" not in str(error):
                raise


def threshold_figures(cell, corner):
    """The thresholds and their difference, in mV, under the names that the bench prints."""
    rise, fall = thresholds(cell, corner)
    return {"vth_rise_mv": rise * 1e3, "vth_fall_mv": fall * 1e3, "hysteresis_mv": (rise - fall) * 1e3}


def input_level(cell, corner):
    return corner.vddl if cell.shifts else corner.vdd


def bisection_steps(high):
    return max(1, math.ceil(math.log2(high / RESOLUTION_V)))


def vddl_min(cell, corner):
    """Lowest input level that converts, by bisection between 0 V and VDD to RESOLUTION_V.

    No cell converts at 0 V, where A does not move, so only the upper end is simulated first.
    """
    high = corner.vdd
    if not transient(cell, corner, high, "convert_top")["converts"]:
        raise BenchError(f"{cell.name}: does not convert with its input at VDD = {high} V")
    low = 0.0
    for step in range(bisection_steps(high)):
        middle = (low + high) / 2
        if transient(cell, corner, middle, f"convert_{step}")["converts"]:
            high = middle
        else:
            low = middle
    return high


def measure(cell, corner):
    figures = {}
    level = input_level(cell, corner)

    # Conversion at the corner, then the delays and the cycle
    check = transient(cell, corner, level, "convert")
    if not check["converts"]:
        raise BenchError(f"{cell.name}: does not convert at the corner "
                         f"(X = {check['x_high']:.3f} V high, {check['x_low']:.3f} V low)")
    cycle = transient(cell, corner, level, "cycle", timed=True)
    for edge in ("tpd_lh", "tpd_hl"):
        if not 0 < cycle[edge] < corner.period / 2:
            raise BenchError(f"{cell.name}: {edge} = {cycle[edge]:.4g} s lies outside half a period")
        figures[f"{edge}_ns"] = cycle[edge] * 1e9
    figures["tpd_ns"] = max(figures["tpd_lh_ns"], figures["tpd_hl_ns"])

    # Static power with A held
    held = static(cell, corner)
    figures["static_power_low_pw"] = held["p_low"] * 1e12
    figures["static_power_high_pw"] = held["p_high"] * 1e12
    mean_w = (held["p_low"] + held["p_high"]) / 2
    figures["static_power_pw"] = mean_w * 1e12

    # Energy per transition, then less the load and the static part
    per_transition = cycle["e_cycle"] / 2
    figures["energy_fj"] = per_transition * 1e15
    load = LOAD_F * corner.vdd ** 2 / 2
    figures["energy_internal_fj"] = (per_transition - load - mean_w * corner.period / 2) * 1e15

    # Input capacitance, charge over swing; ngspice counts a source's current into its + node.
    charge = (-cycle["q_rise"] + cycle["q_fall"]) / 2
    figures["cap_a_ff"] = charge / level * 1e15

    figures["vddl_min_mv"] = vddl_min(cell, corner) * 1e3
    figures["power_up_mv"] = power_up(cell, corner)["x_end"] * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/shifter.py")
    parser.add_argument("--thresholds", action="store_true",
                        help="also print the input's switching thresholds and their difference")
    options = parser.parse_args(argv)
    try:
        corner = Corner.from_environment(os.environ)
        cell = read_cell(corner.netlist)
        figures = measure(cell, corner)
        names = FIGURES
        if options.thresholds:
            figures.update(threshold_figures(cell, corner))
            names += THRESHOLDS
    except (BenchError, ngspice.SimulationError) as error:
        print(f"shifter bench: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
