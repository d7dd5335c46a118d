"""Command line of the pin-access checker."""

import argparse
import shlex
import sys
import tomllib
from pathlib import Path

from . import access, layout, report
from .rules import CheckError, Rules


def check(path, rules):
    cell = layout.read(path)
    return report.Result(cell, access.find(cell, rules))


def committed_counts(pattern, name):
    """Access points per pin that a cell's generator input commits, under [routes.PIN] access."""
    path = Path(pattern.replace("{cell}", name))
    try:
        config = tomllib.loads(path.read_text())
    except OSError as error:
        raise CheckError(f"{path}: cannot read the generator input ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: {error}") from None
    routes = config.get("routes")
    if not isinstance(routes, dict):
        raise CheckError(f"{path}: commits no routes")
    counts = {}
    for pin in config.get("pins", []):
        access = routes.get(pin, {}).get("access") if isinstance(routes.get(pin), dict) else None
        if not isinstance(access, list) or not access:
            raise CheckError(f"{path}: pin {pin} commits no access point")
        counts[pin] = len(access)
    return counts


def short_of_committed(result, counts):
    """Pins whose layout has fewer access points than the generator input commits."""
    found = result.counts()
    return [f"{pin} {found.get(pin, 0)} of {count}" for pin, count in counts.items() if found.get(pin, 0) < count]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m pinaccess",
                                     description="Count the Metal2 access points of each cell's signal pins.")
    parser.add_argument("gds", nargs="+", type=Path, help="built GDS of one cell")
    parser.add_argument("--out", required=True, type=Path, help="Markdown report to write")
    parser.add_argument("--rules", type=Path, help="DRC rule JSON, by default the kit's")
    parser.add_argument("--fail", choices=("miss", "hard"), default="miss",
                        help="exit 1 on any miss, or only on a pin with no access point")
    parser.add_argument("--committed", metavar="PATTERN",
                        help="generator input of each cell, such as cells/{cell}/{cell}.toml; exit 1 where a pin "
                             "has fewer access points than it commits")
    args = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "pinaccess", *argv])

    try:
        rules = Rules(args.rules)
        results = [check(path, rules) for path in args.gds]
        committed = {result.cell.name: committed_counts(args.committed, result.cell.name)
                     for result in results} if args.committed else {}
        text = report.markdown(results, rules, command)
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    except CheckError as error:
        print(f"pinaccess: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"pinaccess: {args.out}: cannot write the report ({error.strerror})", file=sys.stderr)
        return 2

    short = False
    for result in results:
        counts = ", ".join(f"{pin} {count}" for pin, count in result.counts().items())
        misses = result.misses()
        print(f"{result.cell.name}: {counts} access points. "
              + (f"Misses {', '.join(misses)}." if misses else "No misses."))
        if result.cell.name in committed:
            fewer = short_of_committed(result, committed[result.cell.name])
            if fewer:
                short = True
                print(f"{result.cell.name}: fewer access points than committed: {', '.join(fewer)}.")
    if short:
        return 1
    if args.fail == "hard":
        return 1 if any(0 in result.counts().values() for result in results) else 0
    return 1 if any(result.misses() for result in results) else 0
