"""The designer's DRC loop: the kit's run_drc.py on one freshly written cell.

Usage: python3 -m cellgen.drc CELL [--gds build/gds/CELL.gds]
"""

import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .rules import kit_root

DECK = "libs.tech/klayout/tech/drc/run_drc.py"


def markers(report):
    """Rule name and place of each marker in a KLayout report database."""
    root = ElementTree.parse(report).getroot()
    found = []
    for item in root.iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        values = [value.text or "" for value in item.iter("value")]
        found.append((rule, values[0] if values else ""))
    return found


def run(cell, gds, run_dir):
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no layout, build the cell first")
    run_dir.mkdir(parents=True, exist_ok=True)
    python = os.environ.get("PYTHON_EXE", sys.executable)
    command = [python, str(kit_root() / DECK), f"--path={gds.resolve()}", f"--topcell={cell}",
               f"--run_dir={run_dir.resolve()}", "--no_density"]
    done = subprocess.run(command, capture_output=True, text=True)
    (run_dir / "run_drc.out").write_text(done.stdout + done.stderr)
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise RuntimeError(f"run_drc.py wrote no report (exit {done.returncode}), see {run_dir / 'run_drc.out'}")
    found = []
    for report in reports:
        found += markers(report)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cellgen.drc")
    parser.add_argument("cell")
    parser.add_argument("--gds")
    args = parser.parse_args(argv)
    gds = Path(args.gds or f"build/gds/{args.cell}.gds")
    try:
        found = run(args.cell, gds, Path("build/drc") / args.cell)
    except (OSError, RuntimeError, ElementTree.ParseError) as error:
        print(f"drc: {error}", file=sys.stderr)
        return 2
    for rule, place in found:
        print(f"{args.cell}: {rule} at {place}")
    print(f"{args.cell}: {len(found)} DRC markers")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
