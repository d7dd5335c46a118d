"""Decks and measurements of one characterisation point.

A point drives the input with a straight ramp whose 20 to 80 % time is the
table's slew, up and then down, into a load on the output. It gives both
delays and slews by the kit's thresholds, the energy of each output edge, and
the charge into the input on each edge.
"""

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
    """A non-inverting cell from input to output, whose input may be on VDDL."""
    name: str
    ports: list
    netlist: str
    input: str = "A"
    output: str = "X"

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
    """Ramp time, settling window, and the times of the rising ramp, the falling ramp and the end.

    The window leaves the output time to settle after each ramp, before the opposite edge.
    """
    ramp = ramp_time(slew)
    window = corner.settle_s + 2 * ramp
    up = START_S
    down = up + ramp + window
    return ramp, window, up, down, down + ramp + window


# Largest step that still resolves the output's edges at the cold corner, whose window is microseconds long
LONGEST_STEP_S = 1e-9


def time_steps(ramp, window):
    """Print step and largest step of a transient; ngspice shortens steps at the ramp's corners."""
    return min(ramp, window) / 50, min(window / 1000, LONGEST_STEP_S)


def point_deck(cell, corner, slew, load):
    swing = cell.swing(corner)
    ramp, window, up, down, stop = schedule(slew, corner)
    step, longest = time_steps(ramp, window)
    body = [*supplies(cell, corner.vdd, corner.vddl),
            f"VA a 0 pwl(0 0 {up} 0 {up + ramp} {swing} {down} {swing} {down + ramp} 0)",
            f"CL x 0 {load}"]
    vdd = corner.vdd
    # Run a little past the last measurement, which ngspice cannot take at the final time point.
    control = [f"tran {step} {stop + window / 100} 0 {longest}",
               f"let p_supply = {supply_power(cell)}",
               f"meas tran a_rise when v(a)={DELAY_SHARE * swing} rise=1",
               f"meas tran a_fall when v(a)={DELAY_SHARE * swing} fall=1",
               f"meas tran x_rise when v(x)={DELAY_SHARE * vdd} rise=1",
               f"meas tran x_fall when v(x)={DELAY_SHARE * vdd} fall=1 td={down}",
               f"meas tran x_rise_low when v(x)={SLEW_LOW * vdd} rise=1",
               f"meas tran x_rise_high when v(x)={SLEW_HIGH * vdd} rise=1",
               f"meas tran x_fall_high when v(x)={SLEW_HIGH * vdd} fall=1 td={down}",
               f"meas tran x_fall_low when v(x)={SLEW_LOW * vdd} fall=1 td={down}",
               f"meas tran x_up find v(x) at={down}",
               f"meas tran x_down find v(x) at={stop}",
               f"meas tran e_up integ p_supply from=0 to={down}",
               f"meas tran e_down integ p_supply from={down} to={stop}",
               f"meas tran q_up integ i(VA) from=0 to={down}",
               f"meas tran q_down integ i(VA) from={down} to={stop}",
               "let cell_rise = x_rise - a_rise",
               "let cell_fall = x_fall - a_fall",
               "let rise_transition = x_rise_high - x_rise_low",
               "let fall_transition = x_fall_low - x_fall_high"]
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
             "x_up", "x_down", "e_up", "e_down", "q_up", "q_down")
    control += [f'echo "{name} = $&{name}"' for name in names]
    return deck(f"{cell.name}, slew {slew:.4g} s, load {load:.4g} F", corner, cell, body, control), names, (
        down, stop - down)


def point(cell, corner, slew_ns, load_pf, folder, leakage_w):
    """Figures of one table point, in the Liberty's units (ns, pF, pJ)."""
    slew = slew_ns * 1e-9
    load = load_pf * 1e-12
    text, names, (window_up, window_down) = point_deck(cell, corner, slew, load)
    figures = ngspice.run(text, folder, names, name="point")
    vdd = corner.vdd
    if figures["x_up"] < SLEW_HIGH * vdd or figures["x_down"] > SLEW_LOW * vdd:
        raise ngspice.SimulationError(
            f"{cell.name}: X did not settle at slew {slew_ns} ns and load {load_pf} pF "
            f"(X = {figures['x_up']:.3f} V after the rise, {figures['x_down']:.3f} V after the fall)")
    swing = cell.swing(corner)
    return {
        "cell_rise": figures["cell_rise"] * 1e9,
        "cell_fall": figures["cell_fall"] * 1e9,
        "rise_transition": figures["rise_transition"] * 1e9,
        "fall_transition": figures["fall_transition"] * 1e9,
        # The load's C V^2 comes from the supply on the rising edge only.
        "rise_power": (figures["e_up"] - leakage_w * window_up - load * vdd ** 2) * 1e12,
        "fall_power": (figures["e_down"] - leakage_w * window_down) * 1e12,
        "rise_capacitance": -figures["q_up"] / swing * 1e12,
        "fall_capacitance": figures["q_down"] / swing * 1e12,
    }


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
    if figures["x_low"] > SLEW_LOW * corner.vdd or figures["x_high"] < SLEW_HIGH * corner.vdd:
        raise ngspice.SimulationError(f"{cell.name}: X does not follow the held input at {corner.name}")
    return {"low": figures["p_low"], "high": figures["p_high"]}


def driver_slew(cell, corner, folder, kit_netlist, slew_ns):
    """Slews at the input of two kit inverters in a row on VDDL, the second driving the cell.

    The first inverter takes a straight ramp of slew_ns, so that the second sees a
    VDDL gate's own edge.
    """
    swing = cell.swing(corner)
    ramp, window, up, down, stop = schedule(slew_ns * 1e-9, corner)
    step, longest = time_steps(ramp, window)
    body = [*supplies(cell, corner.vdd, corner.vddl),
            f".include {kit_netlist}",
            f"VIN in 0 pwl(0 0 {up} 0 {up + ramp} {swing} {down} {swing} {down + ramp} 0)",
            "XI1 mid in vddl 0 sg13g2_inv_1",
            "XI2 a mid vddl 0 sg13g2_inv_1"]
    control = [f"tran {step} {stop} 0 {longest}",
               f"meas tran a_rise_low when v(a)={SLEW_LOW * swing} rise=1",
               f"meas tran a_rise_high when v(a)={SLEW_HIGH * swing} rise=1",
               f"meas tran a_fall_high when v(a)={SLEW_HIGH * swing} fall=1",
               f"meas tran a_fall_low when v(a)={SLEW_LOW * swing} fall=1",
               "let rise = a_rise_high - a_rise_low",
               "let fall = a_fall_low - a_fall_high",
               'echo "rise = $&rise"',
               'echo "fall = $&fall"']
    figures = ngspice.run(deck(f"{cell.name} VDDL driver", corner, cell, body, control), folder,
                          ("rise", "fall"), name="driver")
    return {edge: figures[edge] * 1e9 for edge in ("rise", "fall")}
