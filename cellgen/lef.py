"""LEF macro of a generated cell, from its drawn pins and the rest of its metal."""

import klayout.db as db

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
LEF_LAYERS = {"M1": "Metal1", "M2": "Metal2"}


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def rectangles(region):
    boxes = []
    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_simple).each():
        box = polygon.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


def pin_use(pin):
    if pin == "VSS":
        return "GROUND"
    if pin in ("VDD", "VDDL"):
        return "POWER"
    return "SIGNAL"


def macro_text(name, circuit, width, height, pins, obstructions, note):
    lines = [f"# {name}, {note}", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} 0 0 ;", f"  SIZE {um(width)} BY {um(height)} ;", "  SYMMETRY X Y ;",
             "  SITE CoreSite ;"]
    for pin in circuit.ports:
        if pin not in pins:
            raise ValueError(f"{name}: port {pin} has no drawn pin")
        layer, region = pins[pin]
        direction = DIRECTIONS.get(circuit.pininfo.get(pin, "B"), "INOUT")
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {pin_use(pin)} ;"]
        if pin in ("VDD", "VSS"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", f"      LAYER {LEF_LAYERS[layer]} ;"]
        lines += [f"        RECT {um(a)} {um(b)} {um(c)} {um(d)} ;" for a, b, c, d in rectangles(region)]
        lines += ["    END", f"  END {pin}"]
    lines.append("  OBS")
    for layer in ("M1", "M2"):
        boxes = rectangles(obstructions[layer])
        if boxes:
            lines.append(f"    LAYER {LEF_LAYERS[layer]} ;")
            lines += [f"      RECT {um(a)} {um(b)} {um(c)} {um(d)} ;" for a, b, c, d in boxes]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(name, circuit, cell_model, drawing, pins, path, note):
    obstructions = {}
    for layer in ("M1", "M2"):
        rest = drawing.regions[layer].dup()
        for pin_layer, region in pins.values():
            if pin_layer == layer:
                rest -= region
        obstructions[layer] = rest.merged()
    text = macro_text(name, circuit, cell_model.width, cell_model.template.height, pins, obstructions, note)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
