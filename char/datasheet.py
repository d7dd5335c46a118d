"""Write a shifter's one-page datasheet from the shifter bench, run by signoff sim.

The cell's bench and the kit's reference benches run at every corner of the
configuration, on extracted netlists. The page names the commit and the date
of the run, and states each run that gave no figures with signoff's reason.
What the bench does not run, such as other temperatures and input rates, comes
from the cell's own notes, cells/CELL/datasheet.md.
"""

import argparse
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

FIGURES = [
    ("tpd_lh_ns", "delay, A rising to X rising", "ns", 2),
    ("tpd_hl_ns", "delay, A falling to X falling", "ns", 2),
    ("tpd_ns", "delay, larger edge", "ns", 2),
    ("static_power_low_pw", "static power, A low", "pW", 0),
    ("static_power_high_pw", "static power, A high", "pW", 0),
    ("static_power_pw", "static power, mean", "pW", 0),
    ("energy_fj", "energy per transition", "fJ", 1),
    ("energy_internal_fj", "energy per transition less the load's", "fJ", 1),
    ("vddl_min_mv", "lowest input level that converts", "mV", 0),
    ("cap_a_ff", "input capacitance", "fF", 2),
    ("power_up_mv", "X after power-up with VDDL at 0 V", "mV", 1),
]

# Printed by a bench run with --thresholds, and shown where the cell's bench gives them.
THRESHOLD_FIGURES = [
    ("vth_rise_mv", "input threshold, A rising", "mV", 1),
    ("vth_fall_mv", "input threshold, A falling", "mV", 1),
    ("hysteresis_mv", "hysteresis", "mV", 1),
]

RUN = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+)(?: vdd=(?P<vdd>[0-9.]+))?: (?P<rest>.*)$")
VALUE = re.compile(r"^(?P<name>[a-z_0-9]+)=(?P<value>[-+0-9.eE]+)$")


class DatasheetError(Exception):
    pass


def parse_sim(text):
    """Runs of signoff sim's output: (bench, corner, vdd or None) -> figures, or the reason none came."""
    runs = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("row ") or line.startswith("Not a sign-off"):
            continue
        match = RUN.match(line)
        if not match:
            raise DatasheetError(f"unparsed line of signoff sim: {line}")
        key = (match["bench"], match["corner"], float(match["vdd"]) if match["vdd"] else None)
        rest = match["rest"]
        pairs = [VALUE.match(item) for item in rest.split(", ")]
        if all(pairs):
            runs[key] = {pair["name"]: float(pair["value"]) for pair in pairs}
        elif "exited with" in rest or "no value" in rest:
            runs[key] = rest.split("; see ")[0]
        else:
            raise DatasheetError(f"unparsed run of signoff sim: {line}")
    return runs


def simulate(config, bench):
    result = subprocess.run(["signoff", "sim", config, bench], capture_output=True, text=True)
    runs = parse_sim(result.stdout)
    if not any(key[0] == bench for key in runs):
        raise DatasheetError(f"signoff sim gave no run of bench {bench}: {result.stderr.strip()}")
    return runs


def lef_size(path, cell):
    text = Path(path).read_text()
    match = re.search(rf"MACRO {re.escape(cell)}\b.*?SIZE ([0-9.]+) BY ([0-9.]+)", text, re.S)
    if not match:
        raise DatasheetError(f"{path}: no SIZE for {cell}")
    return float(match.group(1)), float(match.group(2))


def provenance():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    # The datasheets themselves do not count, since one run writes several in turn.
    status = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc/datasheets"],
                            capture_output=True, text=True)
    if commit.returncode != 0:
        raise DatasheetError("not in a git checkout, so the run cannot be named")
    changed = " with uncommitted changes" if status.stdout.strip() else ""
    return f"commit {commit.stdout.strip()}{changed}", datetime.date.today().isoformat()


def value(figures, name, digits):
    if isinstance(figures, str):
        return "no figure"
    if name not in figures:
        return "not measured"
    return f"{figures[name]:.{digits}f}"


def title(cell):
    """The first line of the cell's schematic, which names what it is."""
    path = Path(f"cells/{cell}/{cell}.cdl")
    first = path.read_text().splitlines()[0] if path.is_file() else ""
    if not first.startswith("*"):
        raise DatasheetError(f"{path}: no title line")
    return first.lstrip("* ").rstrip(".")


def supply_order(runs, cell, corners):
    """What the power-up levels mean for the order in which the supplies come up."""
    low = all(runs[(cell, corner, None)]["power_up_mv"] < 0.1 * 1e3 * corner_vdd(corner)
              for corner in corners)
    if low:
        return ("X stays low at every corner, so a core that reads it before VDDL is up sees no "
                "request. The supply order still stands: the core reads X only once VDDL is good.")
    return ("X settles high at some corner, so the core must not read X until VDDL is up: bring "
            "VDDL up before VDD, or hold X's loads with a core-side isolation enable until VDDL is good.")


def notes(cell):
    """The cell's notes, heading -> text, each set under the page's section of that heading."""
    path = Path(f"cells/{cell}/datasheet.md")
    if not path.is_file():
        return {}
    sections = {}
    heading = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("## "):
            heading = line[3:].strip()
            if heading in sections:
                raise DatasheetError(f"{path}:{number}: heading '{heading}' comes twice")
            sections[heading] = []
        elif heading is not None:
            sections[heading].append(line)
        elif line.strip() and not (line.startswith("<!--") and line.rstrip().endswith("-->")):
            raise DatasheetError(f"{path}:{number}: text before the first heading")
    texts = {heading: "\n".join(lines).strip() for heading, lines in sections.items()}
    empty = [heading for heading, text in texts.items() if not text]
    if empty:
        raise DatasheetError(f"{path}: no text under '{empty[0]}'")
    return texts


def add_notes(lines, cell_notes):
    """Set each note at the end of its section, and fail on a note whose heading the page lacks."""
    headings = [line[3:] for line in lines if line.startswith("## ")]
    stray = [heading for heading in cell_notes if heading not in headings]
    if stray:
        raise DatasheetError(f"the cell's notes have a section '{stray[0]}', which the page lacks")
    placed = []
    current = None
    for line in lines + ["## "]:
        if line.startswith("## "):
            if current in cell_notes:
                while placed[-1] == "":
                    placed.pop()
                placed += ["", cell_notes[current], ""]
            current = line[3:]
        placed.append(line)
    return placed[:-1]


def corner_vdd(corner):
    """VDD of a corner named as the kit names its libraries, such as slow_1p08V_125C."""
    match = re.search(r"_(\d+)p(\d+)V_", corner)
    if not match:
        raise DatasheetError(f"corner {corner} does not name its VDD")
    return float(f"{match.group(1)}.{match.group(2)}")


def page(cell, commands, runs, corners, references, beside, sizes, run_name, date, cell_notes=None):
    made_by = " and ".join(f"`{command}`" for command in commands)
    lines = [f"# {cell}",
             "",
             f"This page is generated by char.datasheet from {made_by} on the extracted "
             f"netlists, at {run_name} on {date}. Do not edit it by hand.",
             "",
             "## Function",
             "",
             f"{title(cell)}. A swings between VSS and VDDL, and X between VSS and VDD, "
             "so the cell carries a signal from the always-on VDDL domain up to the core.",
             "",
             "## Pins",
             "",
             "| pin | direction | domain |",
             "|---|---|---|",
             "| A | input | VDDL |",
             "| X | output | VDD |",
             "| VDDL | supply | low supply, 0.36 to 0.44 V |",
             "| VDD | supply | high supply, 1.08 to 1.32 V |",
             "| VSS | ground | |",
             "",
             "## Size",
             "",
             "| cell | width (um) | height (um) | area (um2) |",
             "|---|---|---|---|"]
    for name in [cell, *beside, *references]:
        w, h = sizes[name]
        lines.append(f"| {name} | {w:.2f} | {h:.2f} | {w * h:.2f} |")

    # Figures at each corner
    lines += ["",
              "## Figures",
              "",
              "The shifter bench drives 0.1 pF from X, with a square wave on A at each corner's input "
              "rate (10 MHz, and 100 kHz at a cold corner) whose edges take 2 ns from rail to rail. The kit's buffer and latch (transparent, GATE tied to VDD) run on "
              "the same bench with their input at VDD, so their lowest converting level is an input "
              "level, not a VDDL.",
              ""]
    columns = [(cell, corner, None) for corner in corners]
    columns += [key for key in runs if key[0] == cell and key[2] is not None and not isinstance(runs[key], str)]
    columns += [key for key in runs if key[0] in beside and not isinstance(runs[key], str)]
    columns += [(name, corner, None) for name in references for corner in corners]
    headings = [f"{name}, {corner}" + (f", VDD {vdd} V" if vdd else "") for name, corner, vdd in columns]
    lines.append("| figure | unit | " + " | ".join(headings) + " |")
    lines.append("|---|---|" + "---|" * len(columns))
    shown = FIGURES + [figure for figure in THRESHOLD_FIGURES
                       if any(isinstance(runs[key], dict) and figure[0] in runs[key] for key in columns)]
    for name, label, unit, digits in shown:
        row = [value(runs[key], name, digits) for key in columns]
        lines.append(f"| {label} | {unit} | " + " | ".join(row) + " |")

    # Runs that gave no figures
    failed = [(key, reason) for key, reason in sorted(runs.items(), key=lambda item: str(item[0]))
              if key[0] == cell and isinstance(reason, str)]
    points = [key for key in runs if key[0] == cell and key[2] is not None]
    lines += ["", "## Where it does not convert", ""]
    if failed:
        lines.append("| corner | VDD | result |")
        lines.append("|---|---|---|")
        for (bench, corner, vdd), reason in failed:
            lines.append(f"| {corner} | {vdd if vdd else 'the corner'} V | {reason.split(': ', 2)[-1]} |")
        lines.append("")
    else:
        lines += ["The cell converted in every run of this page.", ""]
    lines.append(f"This run covers the configuration's corners ({', '.join(corners)}) and "
                 f"{len(points)} more with VDD at its maximum, and no other corner.")

    # Power-up
    lines += ["", "## Power-up and supply order", "",
              "With VDDL and A held at 0 V while VDD ramps to its corner's value in 10 us, X settles at "
              + " and ".join(f"{value(runs[(cell, corner, None)], 'power_up_mv', 1)} mV at {corner}"
                             for corner in corners)
              + ". " + supply_order(runs, cell, corners)]
    return "\n".join(add_notes(lines, cell_notes or {})) + "\n"


def sheet(config, cell, references, beside, lef, out_pattern):
    # Read the notes first, so that a garbled file fails before the runs.
    cell_notes = notes(cell)
    kit_lef = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    sizes = {cell: lef_size(lef.replace("{cell}", cell), cell)}
    sizes.update({name: lef_size(kit_lef, name) for name in references})
    runs = {}
    commands = [f"signoff sim {config}"]
    for bench in [cell, *references]:
        runs.update(simulate(config, bench))
    for other_config, bench in beside:
        runs.update(simulate(other_config, bench))
        sizes[bench] = lef_size(lef.replace("{cell}", bench), bench)
        commands.append(f"signoff sim {other_config} {bench}")
    corners = [corner for corner in dict.fromkeys(key[1] for key in runs if key[0] == cell)]
    for key in [(bench, corner, None) for bench in [cell, *references] for corner in corners]:
        if key not in runs:
            raise DatasheetError(f"no run of {key[0]} at {key[1]}")
    run_name, date = provenance()
    out = Path(out_pattern.replace("{cell}", cell))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(page(cell, commands, runs, corners, references, [bench for _, bench in beside], sizes,
                        run_name, date, cell_notes))
    return out


def main(argv=None):
    from char.__main__ import ConfigError, read_config

    parser = argparse.ArgumentParser(prog="python3 -m char.datasheet")
    parser.add_argument("config")
    parser.add_argument("cells", nargs="*", help="by default every cell of the configuration")
    parser.add_argument("--references", nargs="*", default=["sg13g2_buf_1", "sg13g2_dlhq_1"])
    parser.add_argument("--beside", nargs="*", default=[], metavar="CONFIG:BENCH",
                        help="another configuration's cell to set beside, as its bench runs there")
    parser.add_argument("--lef", default="lef/{cell}.lef")
    parser.add_argument("--out", default="doc/datasheets/{cell}.md")
    options = parser.parse_args(argv)
    try:
        cells = options.cells or [name for name, _ports, _lef in read_config(options.config)[1]]
        beside = [tuple(item.rsplit(":", 1)) for item in options.beside]
        if any(len(pair) != 2 for pair in beside):
            raise DatasheetError("--beside takes CONFIG:BENCH")
        for cell in cells:
            print(f"wrote {sheet(options.config, cell, options.references, beside, options.lef, options.out)}")
    except (OSError, KeyError, DatasheetError, ConfigError) as error:
        print(f"char.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
