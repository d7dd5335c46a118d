"""Dump the detailed router's access points of the project's cells in a block, as JSON.

Run by `openroad -python -no_init -exit`, with the database in PIN_ACCESS_ODB and the
output in PIN_ACCESS_OUT. The router keeps one set of points for each placement
pattern of a master, in the master's frame as that pattern orients it.
"""

import collections
import json
import os
import sys

from openroad import Design, Tech

odb_path = os.environ.get("PIN_ACCESS_ODB")
out_path = os.environ.get("PIN_ACCESS_OUT")
if not odb_path or not out_path or not os.path.isfile(odb_path):
    print(f"pin_access_openroad: no database at PIN_ACCESS_ODB={odb_path}", file=sys.stderr)
    sys.exit(1)

tech = Tech()
design = Design(tech)
design.readDb(odb_path)
design.evalTclString("pin_access -verbose 0")
block = design.getBlock()
dbu = block.getDbUnitsPerMicron()

points = collections.defaultdict(lambda: collections.defaultdict(list))
for access_point in block.getAccessPoints():
    mpin = access_point.getMPin()
    if mpin is None:
        continue
    mterm = mpin.getMTerm()
    master = mterm.getMaster().getName()
    if not master.startswith("chb_") or mterm.getSigType() != "SIGNAL":
        continue
    x, y = access_point.getPoint()
    points[master][mterm.getName()].append([x / dbu, y / dbu, access_point.getLayer().getName()])

placed = collections.defaultdict(set)
for inst in block.getInsts():
    if inst.getMaster().getName().startswith("chb_"):
        placed[inst.getMaster().getName()].add(inst.getOrient())

if not points:
    print("pin_access_openroad: the router found no access point on any chb_ cell", file=sys.stderr)
    sys.exit(1)
with open(out_path, "w") as out:
    json.dump({"database": odb_path,
               "cells": {master: {"orientations": sorted(placed[master]), "pins": pins}
                         for master, pins in points.items()}}, out, indent=1, sort_keys=True)
print(f"pin_access_openroad: wrote {out_path}")
