"""Run one ngspice deck in a folder of its own and read the figures it prints.

Decks print each figure as a "name = value" line. A run that ngspice fails,
that reports an error, or whose output lacks an expected figure or holds one
that is no number raises SimulationError, so no figure is ever read as zero.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# ngspice goes on after some of these and may still exit 0.
FAILURES = (
    re.compile(r"^\s*Error\b", re.IGNORECASE),
    re.compile(r"\berror:", re.IGNORECASE),
    re.compile(r"Timestep too small"),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"\bfailed\b"),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
)


class SimulationError(Exception):
    pass


def spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(pdk_root) / KIT / "libs.tech/ngspice/.spiceinit"
    if not path.is_file():
        raise SimulationError(f"{path}: the kit's .spiceinit is missing")
    return path


def kit_models():
    return spiceinit().parent / "models"


def parse(text, expect, source="ngspice output"):
    """Figures named in expect, from "name = value" lines; the last line of a name wins."""
    for line in text.splitlines():
        for pattern in FAILURES:
            if pattern.search(line):
                raise SimulationError(f"{source}: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    figures = {}
    for name in expect:
        if name not in found:
            raise SimulationError(f"{source}: no line '{name} = number'")
        try:
            value = float(found[name])
        except ValueError:
            raise SimulationError(f"{source}: {name} = {found[name]} is no number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{source}: {name} = {found[name]} is not finite")
        figures[name] = value
    return figures


def run(deck, folder, expect, name="run"):
    """Write deck as folder/name.sp, run ngspice on one thread there, and return the expected figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists():
        shutil.copyfile(spiceinit(), init)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{folder}/{name}.sp: ngspice exited with {result.returncode}")
    return parse(output, expect, f"{folder}/{name}.sp")
