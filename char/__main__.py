"""Characterise a configuration's cells from their extracted netlists and write Liberty.

Every corner of the configuration gets one library, named as its [[corner]] lib.
All ngspice sessions go to a pool of workers, each with its own run folder,
and a session runs the points of one input slew in turn.
A failed or unparsed run stops the characterisation with no library written.
"""

import argparse
import concurrent.futures
import multiprocessing
import os
import re
import sys
import threading
import time
import tomllib
from pathlib import Path

from char import liberty, measure, ngspice, tables

GENERATOR = "char (channelbridge characteriser) with ngspice"

# The VDDL driver's first inverter sees the kit's slowest grid slew.
DRIVER_INPUT_SLEW_NS = tables.KIT_SLEWS[-1]


class ConfigError(Exception):
    pass


def read_config(path):
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
        limits = tomllib.loads(Path(config["include"]).read_text())
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{path}: {error}") from None
    libs = {corner["name"]: corner.get("lib", []) for corner in config.get("corner", [])}
    corners = []
    for entry in limits.get("corner", []):
        params = entry.get("params", {})
        if len(libs.get(entry["name"], [])) != 1:
            raise ConfigError(f"{path}: corner {entry['name']} needs one lib to write")
        try:
            corner = measure.Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                    float(params["vddl"]), float(entry["temp"]), float(params["freq_hz"]))
        except KeyError as missing:
            raise ConfigError(f"{path}: corner {entry['name']} has no {missing.args[0]}") from None
        corners.append((corner, Path(libs[entry["name"]][0]).name))
    if not corners:
        raise ConfigError(f"{path}: no corners")
    ports = {cell["name"]: cell["ports"].split() for cell in config.get("cell", [])}
    library = config["library"]
    cells = []
    for name in library["cells"]:
        if name not in ports:
            raise ConfigError(f"{path}: cell {name} states no ports")
        lef = Path(library["lef"][0].replace("{cell}", name))
        cells.append((name, ports[name], lef))
    return corners, cells


def lef_area(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ConfigError(f"{path}: {error}") from None
    match = re.search(rf"MACRO {re.escape(name)}\b.*?SIZE ([0-9.]+) BY ([0-9.]+)", text, re.S)
    if not match:
        raise ConfigError(f"{path}: no SIZE for {name}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


# Each worker takes one run folder for its life.
_folder = None


def _start_worker(folders):
    global _folder
    _folder = folders.get()


def _job(job):
    kind, cell, corner, args = job
    if kind == "leakage":
        return job, measure.leakage(cell, corner, _folder)
    if kind == "driver":
        return job, measure.driver_slew(cell, corner, _folder, *args)
    slew, loads, leakage_w = args
    return job, measure.row(cell, corner, slew, loads, _folder, leakage_w)


class Runner:
    def __init__(self, root, workers):
        self.manager = multiprocessing.Manager()
        folders = self.manager.Queue()
        for k in range(workers):
            folder = Path(root) / f"worker{k}"
            folder.mkdir(parents=True, exist_ok=True)
            folders.put(str(folder))
        self.pool = multiprocessing.Pool(workers, initializer=_start_worker, initargs=(folders,))
        self.count = 0
        self.lock = threading.Lock()

    def map(self, jobs):
        results = {}
        for job, figures in self.pool.imap_unordered(_job, jobs):
            results[(job[0], job[1].name, job[2].name, job[3])] = figures
        with self.lock:
            self.count += len(jobs)
        return results

    def close(self):
        self.pool.close()
        self.pool.join()
        self.manager.shutdown()


def grid(runner, cell, corner, slews, loads, leakage_w):
    """Every point of slews by loads, one job a slew, whose session runs its loads in turn."""
    jobs = [("row", cell, corner, (slew, tuple(loads), leakage_w)) for slew in slews]
    found = runner.map(jobs)
    return {(slew, load): found[("row", cell.name, corner.name, (slew, tuple(loads), leakage_w))][load]
            for slew in slews for load in loads}


def probes(points, index, others, along_slew):
    """Figures at index values of one axis, for each probed value of the other."""
    values = {}
    for other in others:
        key = (lambda value: (value, other)) if along_slew else (lambda value: (other, value))
        values[other] = {name: [points[key(value)][name] for value in index] for name in tables.TIMING}
    return values


def refine(runner, cell, corner, slews, loads, points, leakage_w):
    """Add midpoints where a table bends along either axis, probed at three values of the other."""
    def probe_values(index):
        return sorted({index[0], index[len(index) // 2], index[-1]})

    mid_slews = [tables.midpoint(a, b) for a, b in zip(slews, slews[1:])]
    mid_loads = [tables.midpoint(a, b) for a, b in zip(loads, loads[1:])]
    at_loads = probe_values(loads)
    at_slews = probe_values(slews)
    extra = grid(runner, cell, corner, mid_slews, at_loads, leakage_w)
    extra.update(grid(runner, cell, corner, at_slews, mid_loads, leakage_w))

    added_slews, added_loads = [], []
    on_grid = probes(points, slews, at_loads, along_slew=True)
    middles = probes(extra, mid_slews, at_loads, along_slew=True)
    for load in at_loads:
        added_slews += tables.bends(slews, on_grid[load], middles[load])
    on_grid = probes(points, loads, at_slews, along_slew=False)
    middles = probes(extra, mid_loads, at_slews, along_slew=False)
    for slew in at_slews:
        added_loads += tables.bends(loads, on_grid[slew], middles[slew])
    return tables.merged(slews, added_slews), tables.merged(loads, added_loads)


def capacitance(points, name):
    values = [figures[name] for figures in points.values()]
    return (sum(values) / len(values), min(values), max(values))


def characterise(runner, cell, corner, area, kit_netlist, report):
    leak = runner.map([("leakage", cell, corner, ())])[("leakage", cell.name, corner.name, ())]
    leakage_w = max(leak["low"], leak["high"])

    # Input slews: the kit's grid, or from a measured VDDL driver for a pin on VDDL
    if cell.shifts:
        args = (kit_netlist, DRIVER_INPUT_SLEW_NS)
        driver = runner.map([("driver", cell, corner, args)])[("driver", cell.name, corner.name, args)]
        driver_ns = max(driver.values())
        slews = tables.vddl_slews(driver_ns)
        report(f"{cell.name} {corner.name}: VDDL driver slew {driver['rise']:.3f} ns rising, "
               f"{driver['fall']:.3f} ns falling")
    else:
        slews = tables.KIT_SLEWS
    loads = tables.KIT_LOADS

    # Grid, then the points where a table bends
    points = grid(runner, cell, corner, slews, loads, leakage_w)
    new_slews, new_loads = refine(runner, cell, corner, slews, loads, points, leakage_w)
    if (new_slews, new_loads) != (slews, loads):
        report(f"{cell.name} {corner.name}: added slews {sorted(set(new_slews) - set(slews))}, "
               f"loads {sorted(set(new_loads) - set(loads))}")
        missing = {}
        for slew in new_slews:
            for load in new_loads:
                if (slew, load) not in points:
                    missing.setdefault(slew, []).append(load)
        jobs = [("row", cell, corner, (slew, tuple(loads), leakage_w)) for slew, loads in missing.items()]
        found = runner.map(jobs)
        for slew, loads in missing.items():
            for load in loads:
                points[(slew, load)] = found[("row", cell.name, corner.name, (slew, tuple(loads), leakage_w))][load]
        slews, loads = new_slews, new_loads

    names = tables.TIMING + ("rise_power", "fall_power")
    arc = liberty.Arc(slews, loads, {name: [[points[(slew, load)][name] for load in loads] for slew in slews]
                                     for name in names})
    domain = "vddl" if cell.shifts else "vdd"
    return liberty.CellData(
        name=cell.name, area=area, shifts=cell.shifts, input=cell.input, output=cell.output,
        leakage_low_pw=leak["low"] * 1e12, leakage_high_pw=leak["high"] * 1e12,
        rise_capacitance=capacitance(points, "rise_capacitance"),
        fall_capacitance=capacitance(points, "fall_capacitance"),
        arc=arc, template=f"{cell.name}_{domain}_{len(slews)}x{len(loads)}")


def kit_netlist():
    path = ngspice.spiceinit().parents[2] / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise ConfigError(f"{path}: the kit's cell netlist is missing")
    return path


def cores():
    """The cores that this process may run on, which a CI job under taskset limits."""
    return len(os.sched_getaffinity(0))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m char")
    parser.add_argument("config")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--workers", type=int, default=cores(),
                        help="ngspice sessions at once, by default the cores that this process may use")
    options = parser.parse_args(argv)

    started = time.monotonic()
    runner = None
    try:
        corners, cells = read_config(options.config)
        netlist = kit_netlist()
        runner = Runner(options.runs, options.workers)
        libraries = []
        for corner, file_name in corners:
            library = liberty.Library(Path(file_name).stem, corner.process, corner.vdd, corner.vddl,
                                      corner.temp, GENERATOR)
            for name, ports, lef in cells:
                extracted = Path(options.extracted) / f"{name}.spice"
                if not extracted.is_file():
                    raise ConfigError(f"{extracted}: no extracted netlist (run signoff extract)")
                cell = measure.Cell(name, ports, str(extracted.resolve()))
                library.cells.append((cell, lef_area(lef, name)))
            libraries.append((corner, file_name, library))

        # Each corner's cells go through their steps in a thread of their own, so that the workers
        # find sessions of another corner to run while one corner waits for its last.
        def one_corner(corner, library):
            library.cells = [characterise(runner, cell, corner, area, netlist, print)
                             for cell, area in library.cells]
        with concurrent.futures.ThreadPoolExecutor(len(libraries)) as threads:
            for done in [threads.submit(one_corner, corner, library) for corner, _, library in libraries]:
                done.result()
        written = []
        for _corner, file_name, library in libraries:
            out = Path(options.out) / file_name
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(liberty.write(library))
            written.append(out)
    except (ConfigError, ngspice.SimulationError, tables.TableError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    finally:
        if runner:
            runner.close()
    for out in written:
        print(f"wrote {out}")
    print(f"char: {runner.count} ngspice sessions on {options.workers} workers in "
          f"{time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
