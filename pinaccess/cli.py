"""Command line of the pin-access checker."""

import argparse
import shlex
import sys
from pathlib import Path

from . import access, layout, report
from .rules import CheckError, Rules


def check(path, rules):
    cell = layout.read(path)
    return report.Result(cell, access.find(cell, rules))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m pinaccess",
                                     description="Count the Metal2 access points of each cell's signal pins.")
    parser.add_argument("gds", nargs="+", type=Path, help="built GDS of one cell")
    parser.add_argument("--out", required=True, type=Path, help="Markdown report to write")
    parser.add_argument("--rules", type=Path, help="DRC rule JSON, by default the kit's")
    parser.add_argument("--fail", choices=("miss", "hard"), default="miss",
                        help="exit 1 on any miss, or only on a pin with no access point")
    args = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "pinaccess", *argv])

    try:
        rules = Rules(args.rules)
        results = [check(path, rules) for path in args.gds]
        text = report.markdown(results, rules, command)
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    except CheckError as error:
        print(f"pinaccess: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"pinaccess: {args.out}: cannot write the report ({error.strerror})", file=sys.stderr)
        return 2

    for result in results:
        counts = ", ".join(f"{pin} {count}" for pin, count in result.counts().items())
        misses = result.misses()
        print(f"{result.cell.name}: {counts} access points. "
              + (f"Misses {', '.join(misses)}." if misses else "No misses."))
    if args.fail == "hard":
        return 1 if any(0 in result.counts().values() for result in results) else 0
    return 1 if any(result.misses() for result in results) else 0
