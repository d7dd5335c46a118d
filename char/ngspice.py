"""Run ngspice in a folder of its own and read the figures it prints.

A deck runs once in batch mode, or a session keeps one ngspice open in pipe
mode for many runs of one netlist. Each run prints its figures as "name =
value" lines. A run that ngspice fails, that reports an error, or whose
output lacks an expected figure or holds one that is no number raises
SimulationError, so no figure is ever read as zero.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# ngspice goes on after some of these and may still exit 0. The first that a run prints names
# its cause, so the ones that stop a simulation come first.
FAILURES = (
    re.compile(r"Timestep too small"),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"^\s*Error\b", re.IGNORECASE),
    re.compile(r"\berror:", re.IGNORECASE),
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
    for pattern in FAILURES:
        for line in text.splitlines():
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
    try:
        if result.returncode != 0:
            cause = next((line.strip() for pattern in FAILURES for line in output.splitlines()
                          if pattern.search(line)), "no error line")
            raise SimulationError(f"{folder}/{name}.sp: ngspice exited with {result.returncode}: {cause}")
        return parse(output, expect, f"{folder}/{name}.sp")
    except SimulationError as error:
        # Keep the failed run, since the worker's next run of the same name overwrites it.
        kept = folder / f"{name}.failed"
        kept.mkdir(exist_ok=True)
        shutil.copyfile(folder / f"{name}.sp", kept / f"{name}.sp")
        shutil.copyfile(folder / f"{name}.out", kept / f"{name}.out")
        raise SimulationError(f"{error} (kept in {kept})") from None


# A line that no command or figure prints, which ends each block of a session.
SENTINEL = "@@ngspice block done@@"


class Session:
    """One ngspice in pipe mode on one deck, for many runs without loading the models again.

    Each block of commands ends with an echo of SENTINEL, and its output is read up to that
    line. ngspice that exits mid-block, or output without the expected figures, fails.
    """

    def __init__(self, deck, folder, name="session"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        init = self.folder / ".spiceinit"
        if not init.exists():
            shutil.copyfile(spiceinit(), init)
        if shutil.which("ngspice") is None:
            raise SimulationError("ngspice is not on PATH")
        self.name = name
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = open(self.folder / f"{name}.out", "w")
        environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT)
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.blocks = 0
        try:
            self.run(["set num_threads = 1"], ())
        except SimulationError:
            self.close()
            raise

    def run(self, commands, expect):
        """Send one block of commands and return the expected figures that it prints."""
        self.blocks += 1
        source = f"{self.folder}/{self.name}.sp, block {self.blocks}"
        try:
            self.process.stdin.write("\n".join([*commands, f'echo "{SENTINEL}"']) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{source}: ngspice has exited") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise SimulationError(f"{source}: ngspice exited before the block ended")
            if line.strip() == SENTINEL:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        return parse(output, expect, source)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        self.process.wait()
        if not self.log.closed:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
