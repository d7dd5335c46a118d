"""Sizing runs of an up-shifter on its schematic, folded as the generator folds it.

A size is the cell's CDL with some devices' W and L replaced. Each device becomes
the fingers that cellgen would draw in the row that the generator input gives it,
and each inner net gets the wiring capacitance that the cell's sizing file states,
so that the figures stand near the extracted cell's. The shifter bench measures
each size at every point of the cell's specification, and the specification's own
rows judge it.

Usage: python3 -m benches.sizing CELL [sweep | power_up | tolerance | extracted [--point NAME] [--limits FILE]]
"""

import argparse
import math
import multiprocessing
import os
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import shifter  # noqa: E402
from cellgen import cdl, model  # noqa: E402
from cellgen.template import Template  # noqa: E402
from char import ngspice  # noqa: E402

POWER_UP_PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    name: str
    process: str
    temp: float
    vdd: float
    vddl: float
    freq_hz: float


@dataclass
class Row:
    name: str
    figure: str
    points: list
    high: float = None
    low: float = None
    stretch: bool = False

    def holds(self, value):
        return (self.high is None or value <= self.high) and (self.low is None or value >= self.low)


@dataclass
class Verdict:
    size: str
    worst: dict = field(default_factory=dict)
    missed: list = field(default_factory=list)
    goals_missed: list = field(default_factory=list)


# specification
def point_name(corner, at):
    return corner if not at else corner + "".join(f"@{key}={value:g}" for key, value in sorted(at.items()))


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None


def corner_points(limits):
    """Each corner of the specification as a point."""
    corners = {}
    for corner in limits.get("corner", []):
        params = corner.get("params", {})
        try:
            corners[corner["name"]] = Point(corner["name"], corner["process"], float(corner["temp"]),
                                            float(corner["vdd"]), float(params["vddl"]), float(params["freq_hz"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"corner {corner.get('name', '?')}: cannot read {error}") from None
    return corners


def points_and_rows(limits, cell):
    """The cell's rows, and the corners and VDD points that they name."""
    corners = corner_points(limits)
    points = {}
    rows = []
    for spec in limits.get("spec", []):
        owner, _, figure = spec.get("figure", "").partition(".")
        if owner != cell:
            continue
        if figure not in shifter.FIGURES + shifter.THRESHOLDS:
            raise SizingError(f"{spec['name']}: the shifter bench prints no {figure}")
        at = spec.get("at", {})
        if set(at) - {"vdd"}:
            raise SizingError(f"{spec['name']}: a sizing point can move VDD only, not {', '.join(sorted(at))}")
        names = []
        for corner in spec.get("corners", list(corners)):
            if corner not in corners:
                raise SizingError(f"{spec['name']}: no corner {corner}")
            name = point_name(corner, at)
            base = corners[corner]
            points[name] = Point(name, base.process, base.temp, float(at.get("vdd", base.vdd)), base.vddl, base.freq_hz)
            names.append(name)
        if "max" not in spec and "min" not in spec:
            raise SizingError(f"{spec['name']}: no max or min")
        rows.append(Row(spec["name"], figure, names, spec.get("max"), spec.get("min"), bool(spec.get("stretch"))))
    if not rows:
        raise SizingError(f"the specification has no row for {cell}")
    return list(points.values()), rows


# netlist
def parse_overrides(text):
    """{"MN1": (w_nm, l_nm, fingers)} from "MN1=3.6u/300n MN2=4.5u:5"; None keeps the CDL's value."""
    overrides = {}
    for item in text.split():
        name, sep, size = item.partition("=")
        if not sep or not size:
            raise SizingError(f"cannot read the size '{item}'")
        size, _, count = size.partition(":")
        width, _, length = size.partition("/")
        try:
            overrides[name] = (cdl.value_nm(width, name) if width else None,
                               cdl.value_nm(length, name) if length else None,
                               int(count) if count else None)
        except (cdl.CdlError, ValueError) as error:
            raise SizingError(f"cannot read the size '{item}': {error}") from None
    return overrides


def placement(cell, root=None):
    """The rows and finger counts of the cell's generator input, or of its sizing file before it is drawn."""
    folder = (root or ROOT) / "cells" / cell
    path = folder / f"{cell}.toml"
    if not path.is_file():
        path = folder / "sizing" / "sizing.toml"
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    if path.name == "sizing.toml":
        config = config.get("placement", {})
    if "rows" not in config:
        raise SizingError(f"{path}: no rows to fold the devices into")
    return config


def folded(cell, overrides, wiring_ff, root=None):
    """The cell's subcircuit with each device split into the fingers that the generator draws."""
    folder = (root or ROOT) / "cells" / cell
    circuit = cdl.read(folder / f"{cell}.cdl")
    config = placement(cell, root)
    template = Template()
    row_of = {entry.lstrip("-"): name for name, entries in config["rows"].items()
              for entry in entries if not entry.startswith("+")}
    unknown = set(overrides) - {device.name for device in circuit.devices}
    if unknown:
        raise SizingError(f"{cell} has no device {', '.join(sorted(unknown))}")
    lines = [f".SUBCKT {cell} {' '.join(circuit.ports)}"]
    for device in circuit.devices:
        width, length, count = overrides.get(device.name, (None, None, None))
        if not width and not count:
            # A new W folds afresh, any other size as the generator input asks.
            count = config.get("fingers", {}).get(device.name)
        device.w = width or device.w
        device.l = length or device.l
        if device.name not in row_of:
            raise SizingError(f"the generator input gives no row for {device.name}")
        try:
            fingers = model.fold(device, template.rows[row_of[device.name]], template, count)
        except model.ModelError as error:
            raise SizingError(str(error)) from None
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                     f"w={fingers[0].w}n l={device.l}n m={len(fingers)} ng=1 pre_layout=0")
    nets = {net for device in circuit.devices for net in (device.drain, device.gate, device.source)}
    for net, femtofarads in wiring_ff.items():
        if net not in nets:
            raise SizingError(f"wiring on {net}, which no device of {cell} touches")
        lines.append(f"CW{net} {net} VSS {femtofarads}f")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


# runs
def header(folder, process, temp):
    path = folder / "header.spice"
    path.write_text(f".lib {ngspice.kit_models() / 'cornerMOSlv.lib'} mos_{process}\n.temp {temp:g}\n"
                    ".option seed=1\n")
    return str(path)


def bench_corner(size, point, netlist_text, out):
    folder = Path(out) / size / point.name.replace("@", "_")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dut.spice").write_text(netlist_text)
    return shifter.Corner(vdd=point.vdd, vddl=point.vddl, freq_hz=point.freq_hz,
                          header=header(folder, point.process, point.temp),
                          netlist=str(folder / "dut.spice"), folder=folder)


def measure(job):
    """One size at one point: its figures, or the bench's reason where it does not convert.

    The input's thresholds join the figures where a row of the cell asks for them.
    """
    size, point, netlist_text, out, *wanted = job
    corner = bench_corner(size, point, netlist_text, out)
    try:
        cell = shifter.read_cell(corner.netlist)
        figures = shifter.measure(cell, corner)
        if wanted and wanted[0]:
            figures.update(shifter.threshold_figures(cell, corner))
        return size, point.name, figures
    except shifter.BenchError as error:
        return size, point.name, f"miss: {str(error).split(': ', 1)[-1]}"
    except ngspice.SimulationError as error:
        return size, point.name, f"error: {error}"


def summarise(sizes, rows, results):
    """Each size's worst value against every row; a run that is missing or failed is an error."""
    verdicts = []
    for size in sizes:
        verdict = Verdict(size)
        for row in rows:
            values = []
            for point in row.points:
                if (size, point) not in results:
                    raise SizingError(f"{size}: no run at {point}")
                figures = results[size, point]
                if isinstance(figures, str):
                    if not figures.startswith("miss: "):
                        raise SizingError(f"{size} at {point}: {figures}")
                    values.append((math.nan, point))
                    continue
                value = figures.get(row.figure) if isinstance(figures, dict) else None
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise SizingError(f"{size} at {point}: {row.figure} is {value!r}, no number")
                values.append((value, point))
            if any(math.isnan(value) for value, _ in values):
                worst = (math.nan, next(point for value, point in values if math.isnan(value)))
            elif row.high is not None:
                worst = max(values)
            else:
                worst = min(values)
            verdict.worst[row.name] = worst
            if math.isnan(worst[0]) or not row.holds(worst[0]):
                (verdict.goals_missed if row.stretch else verdict.missed).append(row.name)
        verdicts.append(verdict)
    return verdicts


def table(verdicts, rows):
    lines = []
    for verdict in verdicts:
        lines.append(f"{verdict.size}: " + ("meets every row" if not verdict.missed
                                            else f"misses {', '.join(verdict.missed)}"))
        for row in rows:
            value, point = verdict.worst[row.name]
            bound = f"max {row.high:g}" if row.high is not None else f"min {row.low:g}"
            shown = "does not convert" if math.isnan(value) else f"{value:.4g}"
            state = "goal" if row.stretch else "row"
            mark = "missed" if row.name in verdict.missed + verdict.goals_missed else "met"
            lines.append(f"    {row.name:<40} {shown:>16} at {point:<28} {state:<4} {bound:<9} {mark}")
    return lines


def sizes_of(sizing, sweep):
    sizes = [("chosen", "")]
    if sweep:
        sizes += list(sizing.get("candidates", {}).items())
    return sizes


def read_sizing(cell, root=None):
    path = (root or ROOT) / "cells" / cell / "sizing" / "sizing.toml"
    sizing = read_limits(path)
    for key in ("limits", "wiring_ff"):
        if key not in sizing:
            raise SizingError(f"{path}: no {key}")
    return sizing


def pool_map(function, jobs):
    with multiprocessing.Pool(int(os.environ.get("JOBS", os.cpu_count()))) as pool:
        return pool.map(function, jobs)


def sweep(cell, sizing, names, out):
    points, rows = points_and_rows(read_limits(ROOT / sizing["limits"]), cell)
    wanted = os.environ.get("POINTS", "").split()
    if wanted:
        points = [point for point in points if point.name in wanted]
        rows = [row for row in rows if set(row.points) <= {point.name for point in points}]
    thresholds = any(row.figure in shifter.THRESHOLDS for row in rows)
    jobs = [(name, point, folded(cell, parse_overrides(text), sizing["wiring_ff"]), out, thresholds)
            for name, text in names for point in points]
    results = {(size, point): figures for size, point, figures in pool_map(measure, jobs)}
    for (size, point), figures in results.items():
        if isinstance(figures, dict):
            print(f"{size:<10} {point:<28} " + " ".join(f"{key}={value:.4g}" for key, value in figures.items()))
        else:
            print(f"{size:<10} {point:<28} {figures}")
    print()

    # A size with a failed run is named, and the sweep fails once every size is printed.
    verdicts, failed = [], []
    for name, _ in names:
        try:
            verdicts += summarise([name], rows, results)
        except SizingError as error:
            failed.append(str(error))
    for line in table(verdicts, rows):
        print(line)
    for message in failed:
        print(f"run failed: {message}")
    if failed:
        raise SizingError(f"{len(failed)} of {len(names)} sizes have a failed run")


def tolerance_job(job):
    size, point, netlist_text, out = job
    corner = bench_corner(size, point, netlist_text, out)
    try:
        rise, fall = shifter.thresholds(shifter.read_cell(corner.netlist), corner)
    except ngspice.SimulationError as error:
        return size, point.name, f"error: {error}"
    return size, point.name, (rise - fall) * 1e3


def tolerance(cell, sizing, out):
    """The hysteresis at each corner with each stated device's W at both ends of its tolerance.

    A device keeps the finger count that the generator input states, so that only W moves.
    """
    table = sizing.get("tolerance")
    if not isinstance(table, dict) or not table.get("devices") or not isinstance(table.get("share"), (int, float)):
        raise SizingError("the sizing file states no [tolerance] with devices and share")
    circuit = cdl.read(ROOT / "cells" / cell / f"{cell}.cdl")
    widths = {device.name: device.w for device in circuit.devices}
    fingers = placement(cell).get("fingers", {})
    variants = {"nominal": {}}
    for device in table["devices"]:
        if device not in widths:
            raise SizingError(f"{cell} has no device {device}")
        if device not in fingers:
            raise SizingError(f"the generator input states no finger count for {device}")
        for sign, factor in (("low", 1 - table["share"]), ("high", 1 + table["share"])):
            # Each finger keeps the 5 nm grid, so the total rounds to the grid times the finger count.
            grid = 5 * fingers[device]
            width = round(widths[device] * factor / grid) * grid
            variants[f"{device}_{sign}"] = {device: (width, None, fingers[device])}
    limits = read_limits(ROOT / sizing["limits"])
    corners = list(corner_points(limits).values())
    jobs = [(name, point, folded(cell, overrides, sizing["wiring_ff"]), out)
            for name, overrides in variants.items() for point in corners]
    found = {}
    for size, point, value in pool_map(tolerance_job, jobs):
        if isinstance(value, str):
            raise SizingError(f"{size} at {point}: {value}")
        found[size, point] = value
        print(f"{size:<14} {point:<20} hysteresis {value:.2f} mV")
    for point in corners:
        values = [found[name, point.name] for name in variants]
        print(f"{point.name}: window {min(values):.2f} to {max(values):.2f} mV")
    return found


def power_up_job(job):
    process, netlist_text, out = job
    folder = Path(out) / "power_up" / process
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dut.spice").write_text(netlist_text)
    corner = shifter.Corner(vdd=1.2, vddl=0.0, freq_hz=1e7, header=header(folder, process, 25),
                            netlist=str(folder / "dut.spice"), folder=folder)
    return process, shifter.power_up(shifter.read_cell(corner.netlist), corner)["x_end"]


def wiring_of(netlist_text, supplies=("VDD", "VDDL", "VSS")):
    """Each signal net's wiring capacitance in fF, every capacitor on it counted whole."""
    totals = {}
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise SizingError(f"cannot read the capacitor line '{line}'")
        try:
            farads = float(words[3])
        except ValueError:
            raise SizingError(f"cannot read the capacitor line '{line}'") from None
        for net in words[1:3]:
            if net.upper() not in supplies:
                totals[net.upper()] = totals.get(net.upper(), 0.0) + farads * 1e15
    return totals


def extracted_netlist(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise SizingError(f"{path}: no extracted netlist; run make extract first")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.sizing")
    parser.add_argument("cell")
    parser.add_argument("mode", nargs="?", default="chosen",
                        choices=("chosen", "sweep", "power_up", "extracted", "tolerance"))
    parser.add_argument("--point", help="extracted mode: the point to compare at (default: the first)")
    parser.add_argument("--limits", help="extracted mode: take the point from this specification")
    parser.add_argument("--layout", action="store_true", help="power_up mode: on the extracted netlist")
    args = parser.parse_args(argv)
    out = Path(os.environ.get("OUT", f"/tmp/{args.cell}_sizing"))
    try:
        sizing = read_sizing(args.cell)
        if args.mode in ("chosen", "sweep"):
            sweep(args.cell, sizing, sizes_of(sizing, args.mode == "sweep"), out)
        elif args.mode == "tolerance":
            tolerance(args.cell, sizing, out)
        elif args.mode == "power_up":
            text = extracted_netlist(args.cell) if args.layout else folded(args.cell, {}, sizing["wiring_ff"])
            for process, level in pool_map(power_up_job, [(p, text, out) for p in POWER_UP_PROCESSES]):
                print(f"{process}: X = {level * 1e3:.4f} mV")
        else:
            compare(args, sizing, out)
    except (SizingError, cdl.CdlError, ngspice.SimulationError, OSError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


def compare(args, sizing, out):
    """tpd and static power of the folded schematic and of the extracted cell at one point."""
    limits = read_limits(ROOT / (args.limits or sizing["limits"]))
    points = corner_points(limits)
    if not args.limits:
        points.update((point.name, point) for point in points_and_rows(limits, args.cell)[0])
    name = args.point or next(iter(points), None)
    if name not in points:
        raise SizingError(f"no point {name}; the points are {', '.join(points)}")
    point = points[name]
    jobs = [("schematic", point, folded(args.cell, {}, sizing["wiring_ff"]), out),
            ("extracted", point, extracted_netlist(args.cell), out)]
    drawn = wiring_of(jobs[1][2])
    for net in sorted(set(drawn) | set(sizing["wiring_ff"])):
        print(f"wiring on {net}: {sizing['wiring_ff'].get(net, 0):.2f} fF in the sizing file, "
              f"{drawn.get(net, 0):.2f} fF extracted")
    found = {size: figures for size, _, figures in pool_map(measure, jobs)}
    for size, figures in found.items():
        shown = figures if isinstance(figures, str) else " ".join(f"{key}={figures[key]:.4g}" for key in shifter.FIGURES)
        print(f"{size:<10} {point.name}: {shown}")
    if all(isinstance(figures, dict) for figures in found.values()):
        for key in ("tpd_ns", "static_power_pw"):
            print(f"{key}: extracted / schematic = {found['extracted'][key] / found['schematic'][key]:.3f}")


if __name__ == "__main__":
    sys.exit(main())
