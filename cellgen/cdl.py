"""Reader for the hand-written CDL of a cell: one subcircuit of MOS devices."""

import re
from dataclasses import dataclass, field

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class CdlError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: int
    l: int
    m: int = 1

    @property
    def kind(self):
        return MODELS[self.model]


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    pininfo: dict = field(default_factory=dict)


def value_nm(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise CdlError(f"{where}: cannot read the value '{text}'")
    return round(float(match.group(1)) * SUFFIX[match.group(2)] * 1e9)


def logical_lines(text):
    """Join '+' continuations and keep the number of each line's first physical line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise CdlError(f"line {number}: continuation with nothing to continue")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return lines


def read(path):
    text = open(path).read()
    circuits = []
    current = None
    for number, line in logical_lines(text):
        where = f"{path}:{number}"
        if not line:
            continue
        upper = line.upper()
        if upper.startswith("*.PININFO"):
            if current is None:
                raise CdlError(f"{where}: PININFO outside a subcircuit")
            for item in line.split()[1:]:
                name, _, direction = item.partition(":")
                if direction not in ("I", "O", "B"):
                    raise CdlError(f"{where}: cannot read the pin '{item}'")
                current.pininfo[name] = direction
        elif line.startswith("*"):
            continue
        elif upper.startswith(".SUBCKT"):
            words = line.split()
            if len(words) < 2 or current is not None:
                raise CdlError(f"{where}: cannot read the subcircuit line")
            current = Subcircuit(words[1], words[2:])
        elif upper.startswith(".ENDS"):
            if current is None:
                raise CdlError(f"{where}: .ENDS without .SUBCKT")
            circuits.append(current)
            current = None
        elif upper.startswith("M"):
            if current is None:
                raise CdlError(f"{where}: device outside a subcircuit")
            current.devices.append(read_device(line, where))
        else:
            raise CdlError(f"{where}: cannot read the line '{line}'")
    if current is not None:
        raise CdlError(f"{path}: subcircuit {current.name} has no .ENDS")
    if len(circuits) != 1:
        raise CdlError(f"{path}: expected one subcircuit, found {len(circuits)}")
    return circuits[0]


def read_device(line, where):
    words = line.split()
    if len(words) < 6 or "=" in "".join(words[:6]):
        raise CdlError(f"{where}: a MOS line needs a name, four nets and a model")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in MODELS:
        raise CdlError(f"{where}: unknown model '{model}'")
    params = {}
    for item in words[6:]:
        key, sep, value = item.partition("=")
        if not sep or not value:
            raise CdlError(f"{where}: cannot read the parameter '{item}'")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise CdlError(f"{where}: {name} has no {key}")
    m = params.get("m", "1")
    ng = params.get("ng", "1")
    if not m.isdigit() or int(m) < 1 or ng != "1":
        raise CdlError(f"{where}: {name} needs a whole m and ng=1")
    return Device(name, drain, gate, source, bulk, model,
                  value_nm(params["w"], where), value_nm(params["l"], where), int(m))
