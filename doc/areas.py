"""Sum of device areas of each block, from the schematics in cells/ (python3 doc/areas.py).

Counts, for every kit device, the drawn size its instance line gives: MOS gate area
(w x l x m, w being the total width over its fingers), rppd, rsil and rhigh body area
(w x l x (b + 1) x m), cap_cmim plate area (w x l x m) and npn13G2 emitter area
(Nx x le x we x m, le and we from the kit's model card unless the line sets them).
Leaves out everything else that a layout holds: diffusion, contacts, wells, guard rings,
the HBT's base and collector around its emitters, resistor heads, spacing and routing.
The coil is a model (models/coil.spice) with no drawn shape, so it is not counted, and
the cw_* wire loads are estimates, not devices. The numbers are therefore a floor for
each block's area, not its footprint.
"""

import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
TOP = "pll_top"
PARENTS = ("pll_top", "vco", "divider")
MODELS = ("coil",)

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTORS = ("rppd", "rsil", "rhigh")
CAPACITORS = ("cap_cmim",)
HBTS = ("npn13G2",)
KIT = MOS + RESISTORS + CAPACITORS + HBTS
CLASSES = ("mos", "resistor", "mim", "hbt_emitter")

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)


class AreaError(Exception):
    pass


def number(text, params):
    """Value of a SPICE number or {expression} with the given parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    elif text.startswith("'") and text.endswith("'"):
        text = text[1:-1]

    def scaled(match):
        value = float(match.group(1))
        unit = (match.group(2) or "").lower()
        return repr(value * SUFFIX.get(unit, 1.0))

    expression = NUMBER.sub(scaled, text)
    names = {"sqrt": math.sqrt, "max": max, "min": min, "abs": abs}
    names.update(params)
    try:
        value = eval(expression, {"__builtins__": {}}, names)
    except Exception as error:
        raise AreaError(f"cannot evaluate '{text}': {error}") from None
    return float(value)


def logical_lines(path):
    """Lines with continuations joined and comments (* and ; and $) removed."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"{path.name}: continuation with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(folder):
    """{name: (defaults, instance lines)} of every .subckt in the folder's .spice files."""
    subcircuits = {}
    for path in sorted(folder.glob("*.spice")):
        current = None
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise AreaError(f"{path.name}: .subckt {words[1]} inside {current}")
                current = words[1]
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                subcircuits[current] = (defaults, [])
            elif keyword == ".ends":
                current = None
            elif keyword in (".nodeset", ".ic"):
                continue
            elif current is None:
                raise AreaError(f"{path.name}: '{line}' outside a subcircuit")
            elif keyword.startswith("x") or keyword.startswith("c"):
                subcircuits[current][1].append(line)
            else:
                raise AreaError(f"{path.name}: unread line '{line}'")
    return subcircuits


def kit_defaults():
    """le and we of npn13G2 from the kit's model card."""
    if not os.environ.get("PDK_ROOT"):
        raise AreaError("PDK_ROOT is not set")
    card = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib"
    if not card.exists():
        raise AreaError(f"{card} not found: set PDK_ROOT")
    text = card.read_text(errors="replace")
    block = re.search(r"\.subckt npn13G2 c b e bn\s*\n(.*?)\n\s*Q", text, re.S)
    if not block:
        raise AreaError("npn13G2's parameters not found in its model card")
    values = dict(re.findall(r"(\w+)=([\d.e+-]+)", block.group(1)))
    return {"le": float(values["le"]), "we": float(values["we"])}


def device_area(model, settings, hbt):
    """(class, area in um2) of one kit device from its evaluated settings."""
    count = settings.get("m", 1.0)
    if model in MOS:
        return "mos", settings["w"] * settings["l"] * count * 1e12
    if model in RESISTORS:
        return "resistor", settings["w"] * settings["l"] * (settings.get("b", 0.0) + 1) * count * 1e12
    if model in CAPACITORS:
        return "mim", settings["w"] * settings["l"] * count * 1e12
    nx = settings.get("nx", 1.0)
    le = settings.get("le", hbt["le"])
    we = settings.get("we", hbt["we"])
    return "hbt_emitter", nx * le * we * count * 1e12


def walk(name, params, subcircuits, hbt, found, group, skipped):
    """Adds each kit device of subcircuit name to found[group][class]."""
    defaults, lines = subcircuits[name]
    scope = {key: number(value, params) for key, value in defaults.items()}
    scope.update(params)
    for line in lines:
        words = line.split()
        if words[0].lower().startswith("c"):
            if not words[0].lower().startswith("cw_"):
                raise AreaError(f"{name}: capacitor {words[0]} is not a wire load")
            continue
        positional = [word for word in words[1:] if "=" not in word]
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = positional[-1]
        if model in KIT:
            values = {key.lower(): number(value, scope) for key, value in settings.items()
                      if key.lower() in ("w", "l", "m", "b", "nx", "le", "we")}
            for needed in (("w", "l") if model not in HBTS else ()):
                if needed not in values:
                    raise AreaError(f"{name}: {words[0]} has no {needed}")
            kind, area = device_area(model, values, hbt)
            found.setdefault(group, dict.fromkeys(CLASSES, 0.0))[kind] += area
        elif model in subcircuits:
            if "m" in (key.lower() for key in settings):
                raise AreaError(f"{name}: m= on the project's own subcircuit {model}")
            inner = {key: number(value, scope) for key, value in settings.items()}
            child = group if group not in PARENTS else model
            walk(model, inner, subcircuits, hbt, found, child, skipped)
        elif model in MODELS:
            skipped.add(f"{model} (in {name})")
        else:
            raise AreaError(f"{name}: {words[0]} uses {model}, neither a kit device nor a subcircuit")


def instances(name, subcircuits, counts):
    """How many times each block appears under name."""
    for line in subcircuits[name][1]:
        words = line.split()
        model = [word for word in words[1:] if "=" not in word][-1]
        if model in subcircuits:
            counts[model] = counts.get(model, 0) + 1
            if model in PARENTS:
                instances(model, subcircuits, counts)
    return counts


def main():
    try:
        subcircuits = read_subcircuits(CELLS)
        hbt = kit_defaults()
        blocks = {}
        skipped = set()
        for name in subcircuits:
            if name in PARENTS or not any(name == cell.stem for cell in CELLS.glob("*.spice")):
                continue
            found = {}
            walk(name, {}, subcircuits, hbt, found, name, skipped)
            blocks[name] = found.get(name, dict.fromkeys(CLASSES, 0.0))
        whole = {}
        walk(TOP, {}, subcircuits, hbt, whole, TOP, skipped)
        counts = instances(TOP, subcircuits, {})
    except AreaError as error:
        sys.exit(f"areas: {error}")

    print("| block | in pll_top | MOS gate | resistor body | MIM plate | HBT emitter | sum, one instance |")
    print("|---|---|---|---|---|---|---|")
    for name in sorted(blocks):
        row = blocks[name]
        print(f"| {name} | {counts.get(name, 0)} | " + " | ".join(f"{row[kind]:.0f}" for kind in CLASSES)
              + f" | {sum(row.values()):.0f} |")
    for parent in PARENTS:
        if parent in whole and parent != TOP:
            row = whole[parent]
            print(f"| {parent}, own devices | 1 | " + " | ".join(f"{row[kind]:.0f}" for kind in CLASSES)
                  + f" | {sum(row.values()):.0f} |")
    total = dict.fromkeys(CLASSES, 0.0)
    for row in whole.values():
        for kind in CLASSES:
            total[kind] += row[kind]
    print(f"| pll_top, every instance | | " + " | ".join(f"{total[kind]:.0f}" for kind in CLASSES)
          + f" | {sum(total.values()):.0f} |")
    print()
    print("areas in um2; npn13G2 emitter "
          f"{hbt['le'] * 1e6:g} x {hbt['we'] * 1e6:g} um from the kit's model card")
    print("not counted: " + ", ".join(sorted(skipped)) + ", and every cw_* wire load")


if __name__ == "__main__":
    main()
