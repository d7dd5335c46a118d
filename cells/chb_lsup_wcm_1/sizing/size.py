"""Size chb_lsup_wcm_1 with the shifter bench on its schematic, devices as the layout folds them.

Each device becomes its fingers (m = count, w = the finger width of its row), and
each inner net gets the wiring capacitance that chb_lsup_dcvs_1's extraction gave
nets of its kind, so that the figures stand near what extraction will give.
Every run goes under OUT (default /tmp/chb_lsup_wcm_1_sizing).
"""

import math
import multiprocessing
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from benches import shifter  # noqa: E402
from char import ngspice  # noqa: E402

CELL = "chb_lsup_wcm_1"

# Largest finger of each device's row, in um (Row template)
FINGER_UM = {"MPI": 0.57, "MNI": 0.96, "MN1": 0.96, "MN2": 0.96, "MNO": 0.96,
             "MP1": 1.24, "MP2": 1.24, "MP3": 1.24, "MPO": 1.24}

# Wiring per net, from chb_lsup_dcvs_1's extraction: about 2.5 to 4.5 fF an inner net
WIRING_F = {"A": 4.5e-15, "AN": 2.5e-15, "G": 2.5e-15, "S": 3e-15, "Q": 4.5e-15, "X": 2e-15}

# name, process, temperature, VDD, VDDL, input frequency
CORNERS = [
    ("typ", "tt", 25, 1.20, 0.40, 1e7),
    ("slow", "ss", 125, 1.08, 0.36, 1e7),
    ("cold", "ss", -40, 1.08, 0.36, 1e5),
    ("slow_1p32", "ss", 125, 1.32, 0.36, 1e7),
    ("cold_1p32", "ss", -40, 1.32, 0.36, 1e5),
]

DEVICE = re.compile(r"^(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$")


def value(text):
    scale = {"u": 1e-6, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def netlist(overrides):
    """The CDL with overrides such as {"MN1": (2.7e-6, None)}, devices split into fingers, and wiring."""
    lines = []
    for line in (HERE.parent / f"{CELL}.cdl").read_text().splitlines():
        match = DEVICE.match(line)
        if not match:
            if not line.startswith("*.PININFO") and not line.upper().startswith(".ENDS"):
                lines.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        params = dict(item.split("=") for item in rest.split())
        width, length = value(params["w"]), value(params["l"])
        if name in overrides:
            width, length = overrides[name][0], overrides[name][1] or length
        fingers = max(1, math.ceil(round(width / (FINGER_UM[name] * 1e-6), 6)))
        if length > 0.5e-6:
            fingers = 1
        lines.append(f"X{name} {drain} {gate} {source} {bulk} {model} w={width / fingers:.4g} "
                     f"l={length:.4g} m={fingers} ng=1")
    lines += [f"CW{net} {net} VSS {farads}" for net, farads in WIRING_F.items()]
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def parse(text):
    """Overrides from "MN1=2.7u MP2=1u/0.5u"."""
    overrides = {}
    for item in text.split():
        name, size = item.split("=")
        width, _, length = size.partition("/")
        overrides[name] = (value(width), value(length) if length else None)
    return overrides


def run(job):
    name, overrides, corner = job
    label, process, temp, vdd, vddl, freq = corner
    folder = Path(os.environ.get("OUT", "/tmp/chb_lsup_wcm_1_sizing")) / name / label
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dut.spice").write_text(netlist(overrides))
    (folder / "header.spice").write_text(
        f".lib {ngspice.kit_models() / 'cornerMOSlv.lib'} mos_{process}\n.temp {temp}\n.option seed=1\n")
    bench = shifter.Corner(vdd=vdd, vddl=vddl, freq_hz=freq, header=str(folder / "header.spice"),
                           netlist=str(folder / "dut.spice"), folder=folder)
    try:
        figures = shifter.measure(shifter.read_cell(folder / "dut.spice"), bench)
    except (shifter.BenchError, ngspice.SimulationError) as error:
        return name, label, str(error).split(": ")[-1]
    return name, label, figures


def power_up_run(process):
    """X after VDD ramps to 1.20 V with VDDL and A at 0 V, at 25 C and one MOS corner."""
    folder = Path(os.environ.get("OUT", "/tmp/chb_lsup_wcm_1_sizing")) / "power_up" / process
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dut.spice").write_text(netlist({}))
    (folder / "header.spice").write_text(
        f".lib {ngspice.kit_models() / 'cornerMOSlv.lib'} mos_{process}\n.temp 25\n.option seed=1\n")
    bench = shifter.Corner(vdd=1.2, vddl=0.0, freq_hz=1e7, header=str(folder / "header.spice"),
                           netlist=str(folder / "dut.spice"), folder=folder)
    return process, shifter.power_up(shifter.read_cell(folder / "dut.spice"), bench)["x_end"]


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "power_up":
        with multiprocessing.Pool(5) as pool:
            for process, level in pool.map(power_up_run, ["tt", "ss", "ff", "sf", "fs"]):
                print(f"{process}: X = {level * 1e3:.4f} mV")
        return
    sizes = [("chosen", "")]
    if len(sys.argv) > 1 and sys.argv[1] == "sweep":
        for line in (HERE / "candidates.txt").read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                name, _, text = line.partition(" ")
                sizes.append((name, text.strip()))
    # CORNERS="cold cold_1p32" narrows a sweep to the corners that still decide.
    wanted = os.environ.get("CORNERS", "").split()
    corners = [corner for corner in CORNERS if not wanted or corner[0] in wanted]
    jobs = [(name, parse(text), corner) for name, text in sizes for corner in corners]
    with multiprocessing.Pool(int(os.environ.get("JOBS", os.cpu_count()))) as pool:
        results = pool.map(run, jobs)
    print(f"{'size':<10} {'corner':<10} {'tpd_lh':>9} {'tpd_hl':>9} {'static':>8} {'vddl_min':>8} "
          f"{'e_int':>7} {'power_up':>9}")
    for name, label, figures in results:
        if isinstance(figures, str):
            print(f"{name:<10} {label:<10} {figures}")
            continue
        print(f"{name:<10} {label:<10} {figures['tpd_lh_ns']:9.2f} {figures['tpd_hl_ns']:9.2f} "
              f"{figures['static_power_pw']:8.0f} {figures['vddl_min_mv']:8.0f} "
              f"{figures['energy_internal_fj']:7.1f} {figures['power_up_mv']:9.1f}")

    # Each size's worst figures: cold corners, the others, and the typical corner's own
    print(f"\n{'size':<10} {'cold tpd':>9} {'tpd':>7} {'typ static':>10} {'vddl_min':>8} {'typ e_int':>9} {'power_up':>9}")
    for name, _text in sizes:
        mine = {label: figures for size, label, figures in results if size == name}
        if any(isinstance(figures, str) for figures in mine.values()) or "typ" not in mine:
            failed = [label for label, figures in mine.items() if isinstance(figures, str)]
            print(f"{name:<10} does not convert at {', '.join(failed)}")
            continue
        cold = max(f["tpd_ns"] for label, f in mine.items() if label.startswith("cold"))
        rest = max(f["tpd_ns"] for label, f in mine.items() if not label.startswith("cold"))
        print(f"{name:<10} {cold:9.0f} {rest:7.2f} {mine['typ']['static_power_pw']:10.0f} "
              f"{max(f['vddl_min_mv'] for f in mine.values()):8.0f} {mine['typ']['energy_internal_fj']:9.1f} "
              f"{max(f['power_up_mv'] for f in mine.values()):9.1f}")


if __name__ == "__main__":
    main()
