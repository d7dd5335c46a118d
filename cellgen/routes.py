"""A cell's committed track assignment: each net's trunks, how its terminals reach them, and its pins' access points.

The generator input holds it under [routes.NET]. The build fixes the model's routing choices to it, so
that z3 only places the shapes, and the design-time search writes it from the answer of a free model.

Usage: python3 -m cellgen.routes CELL [--write]
"""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import z3

MARKER = "# Routing and access points, written by python3 -m cellgen.routes"
REACH = re.compile(r"^(strip|drop) (\d+|rail|foot)$")
TRUNK_KEYS = {"track", "wide", "jog", "link", "metal2"}


class RouteError(Exception):
    pass


@dataclass
class Trunk:
    wide: bool
    track: int = None
    parent: object = None  # an earlier trunk's index, "rail" or "foot"
    jog: bool = None
    metal2: bool = False


@dataclass
class NetRoute:
    trunks: list
    reach: dict  # terminal label -> (drop, target), target an index, "rail" or "foot"
    access: list


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def parent_of(value, where):
    if whole(value) and value >= 0 or value in ("rail", "foot"):
        return value
    raise RouteError(f"{where}: a trunk joins an earlier trunk's index, rail or foot, not {value!r}")


def parse_trunk(item, where):
    if not isinstance(item, dict):
        raise RouteError(f"{where}: a trunk is a table such as {{wide = true}}, not {item!r}")
    unknown = set(item) - TRUNK_KEYS
    if unknown:
        raise RouteError(f"{where}: unknown key {', '.join(sorted(unknown))}")
    track = item.get("track")
    if track is not None and not whole(track):
        raise RouteError(f"{where}: track {track!r} is no track number")
    wide = item.get("wide", True if track is not None else None)
    if not isinstance(wide, bool):
        raise RouteError(f"{where}: wide is true or false")
    if "jog" in item and "link" in item:
        raise RouteError(f"{where}: a trunk joins by a jog or a link, not both")
    metal2 = item.get("metal2", False)
    if not isinstance(metal2, bool):
        raise RouteError(f"{where}: metal2 is true or false")
    if metal2 and (track is not None or wide):
        raise RouteError(f"{where}: a trunk on Metal2 lies on no track and is not wide")
    trunk = Trunk(wide, track, metal2=metal2)
    for how in ("jog", "link"):
        if how in item:
            trunk.parent = parent_of(item[how], where)
            trunk.jog = how == "jog"
    return trunk


def parse(table):
    """The routes of a generator input, read for their form alone."""
    if not isinstance(table, dict):
        raise RouteError("routes: not a table of nets")
    nets = {}
    for net, entry in table.items():
        where = f"routes.{net}"
        if not isinstance(entry, dict):
            raise RouteError(f"{where}: not a table")
        unknown = set(entry) - {"trunks", "reach", "access"}
        if unknown:
            raise RouteError(f"{where}: unknown key {', '.join(sorted(unknown))}")
        listed = entry.get("trunks", [])
        if not isinstance(listed, list):
            raise RouteError(f"{where}.trunks: not a list")
        trunks = [parse_trunk(item, f"{where}.trunks[{index}]") for index, item in enumerate(listed)]
        reach = entry.get("reach")
        if not isinstance(reach, dict) or not reach:
            raise RouteError(f"{where}.reach: no table of terminals")
        parsed = {}
        for label, how in reach.items():
            match = REACH.match(how) if isinstance(how, str) else None
            if not match:
                raise RouteError(f"{where}.reach.{label}: {how!r} is not 'strip N', 'drop N', "
                                 "'strip rail', 'drop rail' or 'drop foot'")
            target = match.group(2)
            parsed[label] = (match.group(1) == "drop", int(target) if target.isdigit() else target)
        access = entry.get("access", [])
        if not isinstance(access, list) or not all(whole(column) for column in access):
            raise RouteError(f"{where}.access: not a list of site columns")
        nets[net] = NetRoute(trunks, parsed, access)
    return nets


def position(net, target, rail, count, where):
    """The model's index of a trunk that the routes name, where a rail or the foot is index 0."""
    if target in ("rail", "foot"):
        if rail != target:
            raise RouteError(f"{where}: net {net} has no {target}")
        return 0
    if target >= count:
        raise RouteError(f"{where}: trunk {target} is past net {net}'s {count} trunk{'s' * (count != 1)}")
    return target + (1 if rail else 0)


def constraints(cell_model, routes):
    """Each committed choice as a labelled constraint on the model's routing variables."""
    template = cell_model.template
    pins = cell_model.config["pins"]
    fixed = []
    unknown = set(routes) - set(cell_model.trunks)
    if unknown:
        raise RouteError(f"the routes name net {', '.join(sorted(unknown))}, which has no trunk in the cell")
    for net, trunks in cell_model.trunks.items():
        route = routes[net]
        rail = None
        if trunks and trunks[0]["rail"]:
            rail = "foot" if trunks[0]["rail"] == "foot" else "rail"
        listed = trunks[1:] if rail else trunks
        count = len(route.trunks)

        # Trunks, their tracks and their links
        for index, (trunk, spec) in enumerate(zip(listed, route.trunks)):
            where = f"routes.{net}.trunks[{index}]"
            if trunk["track"] is not None:
                if spec.track is None:
                    raise RouteError(f"{where}: the first trunk of pin {net} lies on a track")
                if spec.track not in template.pin_tracks():
                    tracks = template.pin_tracks()
                    raise RouteError(f"{where}: track {spec.track} is beyond the row, "
                                     f"whose pin tracks run {tracks[0]} to {tracks[-1]}")
                if not spec.wide:
                    raise RouteError(f"{where}: a pin's trunk carries vias and is wide")
                fixed.append((where, trunk["track"] == spec.track))
            elif spec.track is not None:
                raise RouteError(f"{where}: only a pin's first trunk lies on a track")
            fixed.append((where, trunk["wide"] == spec.wide))
            if trunk.get("metal2") is not None:
                fixed.append((where, trunk["metal2"] == spec.metal2))
            elif spec.metal2:
                raise RouteError(f"{where}: net {net} is not among the generator input's metal2_trunks")
            if not z3.is_true(trunk["used"]):
                fixed.append((where, trunk["used"]))
            if "parent" in trunk:
                if spec.parent is None:
                    raise RouteError(f"{where}: a later trunk joins an earlier one by a jog or a link")
                if whole(spec.parent) and spec.parent >= index:
                    raise RouteError(f"{where}: trunk {spec.parent} is not an earlier trunk of net {net}")
                parent = position(net, spec.parent, rail, count, where)
                fixed.append((where, z3.And(trunk["parent"] == parent, trunk["jog"] == spec.jog)))
            elif spec.parent is not None:
                raise RouteError(f"{where}: the first trunk joins no other")

        # Terminals
        terms = {term.label: term for term in cell_model.nets[net] if term.kind != "tie"}
        missing = sorted(set(terms) - set(route.reach))
        if missing:
            raise RouteError(f"routes.{net}.reach: no entry for terminal {', '.join(missing)}")
        extra = sorted(set(route.reach) - set(terms))
        if extra:
            raise RouteError(f"routes.{net}.reach: net {net} has no terminal {', '.join(extra)}")
        for label, (drop, target) in route.reach.items():
            where = f"routes.{net}.reach.{label}"
            if target == "foot" and not drop:
                raise RouteError(f"{where}: a terminal reaches the VDDL foot by a drop")
            term = terms[label]
            fixed.append((where, z3.And(term.choice == position(net, target, rail, count, where),
                                        term.drop == drop)))

        # Access points
        if net in pins:
            if not route.access:
                raise RouteError(f"routes.{net}.access: pin {net} commits no access point")
            points = dict(cell_model.access_points[net])
            for column in route.access:
                if column not in points:
                    raise RouteError(f"routes.{net}.access: column {column} is not a site column "
                                     f"inside the cell, 1 to {max(points)}")
                fixed.append((f"routes.{net}.access[{column}]", points[column]))
        elif route.access:
            raise RouteError(f"routes.{net}.access: {net} is no pin")
    return fixed


# Writing the answer of a free model

def value(model, expr):
    result = model.eval(expr, model_completion=True)
    return z3.is_true(result) if z3.is_bool(result) else result.as_long()


def from_answer(cell_model, answer):
    """The routes that a free model's answer chose, with unused trunks left out."""
    model = answer.model
    routes = {}
    for net, trunks in cell_model.trunks.items():
        rail = None
        if trunks and trunks[0]["rail"]:
            rail = "foot" if trunks[0]["rail"] == "foot" else "rail"
        offset = 1 if rail else 0
        kept = [index for index in range(offset, len(trunks)) if value(model, trunks[index]["used"])]
        renumber = {index: number for number, index in enumerate(kept)}

        def name(index):
            return rail if index < offset else renumber[index]
        listed = []
        for index in kept:
            trunk = trunks[index]
            item = {}
            if trunk["track"] is not None:
                item["track"] = value(model, trunk["track"])
            else:
                item["wide"] = value(model, trunk["wide"])
            if trunk.get("metal2") is not None and value(model, trunk["metal2"]):
                item["metal2"] = True
            if "parent" in trunk:
                item["jog" if value(model, trunk["jog"]) else "link"] = name(value(model, trunk["parent"]))
            listed.append(item)
        reach = {}
        for term in cell_model.nets[net]:
            if term.kind == "tie":
                continue
            how = "drop" if value(model, term.drop) else "strip"
            reach[term.label] = f"{how} {name(value(model, term.choice))}"
        entry = {"trunks": listed, "reach": reach}
        if net in cell_model.config["pins"]:
            entry["access"] = list(answer.access[net])
        routes[net] = entry
    return routes


def literal(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, int):
        return str(item)
    if isinstance(item, str):
        return f'"{item}"'
    if isinstance(item, list):
        return "[" + ", ".join(literal(part) for part in item) + "]"
    return "{" + ", ".join(f"{key} = {literal(part)}" for key, part in item.items()) + "}"


def dump(routes, note):
    lines = [MARKER + f" {note}."]
    for net in sorted(routes):
        entry = routes[net]
        lines += ["", f"[routes.{net}]"]
        if "access" in entry:
            lines.append(f"access = {literal(entry['access'])}")
        lines.append(f"trunks = {literal(entry['trunks'])}")
        lines.append("reach = {" + ", ".join(f'"{label}" = "{how}"' for label, how in entry["reach"].items()) + "}")
    return "\n".join(lines) + "\n"


def replace(text, section):
    """The generator input with its written routes, if any, replaced by section."""
    head = text.split(MARKER, 1)[0].rstrip("\n")
    if "[routes." in head:
        raise RouteError("the generator input has routes that the search did not write; remove them first")
    return head + "\n\n" + section


def main(argv=None):
    from . import cdl, model
    from .template import Template

    parser = argparse.ArgumentParser(prog="python3 -m cellgen.routes")
    parser.add_argument("cell")
    parser.add_argument("--write", action="store_true", help="write the routes into the generator input")
    args = parser.parse_args(argv)
    path = Path(f"cells/{args.cell}/{args.cell}.toml")
    try:
        text = path.read_text()
        config = tomllib.loads(text)
        circuit = cdl.read(f"cells/{args.cell}/{args.cell}.cdl")
        free = model.free_config(config)
        cell_model = model.CellModel(circuit, free, Template())
        answer = model.solve(cell_model)
    except (OSError, tomllib.TOMLDecodeError, cdl.CdlError, model.ModelError, RouteError) as error:
        print(f"routes: {error}", file=sys.stderr)
        return 1
    section = dump(from_answer(cell_model, answer),
                   f"at {config['width_sites']} sites with seed {free['seed']} and rlimit {free['rlimit']}")
    print(f"{args.cell}: sat with {answer.rlimit_used} of {free['rlimit']} rlimit; access points "
          + ", ".join(f"{pin} {len(columns)}" for pin, columns in answer.access.items())
          + (f"; fewer than two on {', '.join(answer.misses)}" if answer.misses else ""))
    if args.write:
        path.write_text(replace(text, section))
    else:
        print(section)
    return 0


if __name__ == "__main__":
    sys.exit(main())
