"""Design-time width search: the narrowest width at which the model answers sat.

Usage: python3 -m cellgen.widths CELL [--cdl FILE --config FILE]

It asks the model at the committed width and at each narrower one, with the
committed seed and the routes free under the search's rlimit, and stops at the
first that is not sat. The answer is for the designer to commit, and
``python3 -m cellgen.routes`` then writes the routes at that width; the build
never searches.
"""

import argparse
import sys
import tomllib

from . import cdl, model
from .template import Template


def search(circuit, config, template, report=print):
    """Widths asked, each with its answer, and the narrowest that was sat."""
    answers = []
    narrowest = None
    width = config["width_sites"]
    free = model.free_config(config)
    while width > 0:
        trial = dict(free, width_sites=width)
        try:
            answer = model.solve(model.CellModel(circuit, trial, template))
            line = (width, "sat", answer.rlimit_used, answer.misses)
            narrowest = width
        except model.ModelError as error:
            line = (width, str(error), None, None)
        answers.append(line)
        report(f"{circuit.name}: {width} sites: {line[1]}"
               + (f", {line[2]} of {free['rlimit']} rlimit used" if line[2] is not None else "")
               + (f", one access point only on {', '.join(line[3])}" if line[3] else ""))
        if line[1] != "sat":
            break
        width -= 1
    return narrowest, answers


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cellgen.widths")
    parser.add_argument("cell")
    parser.add_argument("--cdl")
    parser.add_argument("--config")
    args = parser.parse_args(argv)
    cdl_path = args.cdl or f"cells/{args.cell}/{args.cell}.cdl"
    config_path = args.config or f"cells/{args.cell}/{args.cell}.toml"
    try:
        circuit = cdl.read(cdl_path)
        with open(config_path, "rb") as handle:
            config = tomllib.load(handle)
        narrowest, _ = search(circuit, config, Template())
    except (OSError, cdl.CdlError, model.ModelError, tomllib.TOMLDecodeError) as error:
        print(f"widths: {error}", file=sys.stderr)
        return 2
    if narrowest is None:
        print(f"{args.cell}: not sat at the committed width of {config['width_sites']} sites")
        return 1
    print(f"{args.cell}: narrowest sat width {narrowest} sites, committed {config['width_sites']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
