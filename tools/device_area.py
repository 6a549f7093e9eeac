#!/usr/bin/env python3
# ============================================================================
# device_area.py      device footprints of the blocks, from their netlists
# ============================================================================

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from netlist import joined_lines  # noqa: E402

# footprint margins around a device's drawn body, in um
MOS_END_UM       = 0.20   # poly end cap beyond active, each side
MOS_CONTACT_UM   = 0.50   # contacted source or drain between fingers
RES_SIDE_UM      = 0.20   # resistor body to its implant edge, each side
RES_HEAD_UM      = 0.50   # contact head at each end
CAP_EDGE_UM      = 0.30   # cmim bottom-plate enclosure, each side

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim")

# estimated wire loads of a schematic, which take no area of their own
WIRE_LOADS = ("cparasitic",)

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)
PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class AreaError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise AreaError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def footprint_um2(model, params):
    """Footprint of one device, multiplier included."""
    try:
        width = number(params["w"]) * 1e6
        length = number(params["l"]) * 1e6
    except KeyError as missing:
        raise AreaError(f"{model} without {missing}")
    copies = number(params.get("m", "1"))
    if model.startswith("sg13_lv_"):
        fingers = number(params.get("ng", "1"))
        finger_width = width / fingers
        along = fingers * length + (fingers + 1) * MOS_CONTACT_UM
        return copies * (finger_width + 2 * MOS_END_UM) * along
    if model in ("rppd", "rsil"):
        return copies * (width + 2 * RES_SIDE_UM) * (length + 2 * RES_HEAD_UM)
    if model == "cap_cmim":
        return copies * (width + 2 * CAP_EDGE_UM) * (length + 2 * CAP_EDGE_UM)
    raise AreaError(f"no footprint for {model}")


def read_netlist(text):
    """{subckt: [(kind, name, params)]}, kind a device model or a subckt."""
    cells = {}
    current = None
    for line in joined_lines(text):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        match = SUBCKT.match(line)
        if match:
            current = match.group(1)
            cells[current] = []
            continue
        if ENDS.match(line):
            current = None
            continue
        if current is None or not line[0] in "xX":
            continue
        words = [word for word in line.split() if "=" not in word]
        params = {key.lower(): value for key, value in PARAM.findall(line)}
        if len(words) < 2:
            raise AreaError(f"unparsed line: {line}")
        cells[current].append((words[-1], words[0], params))
    if not cells:
        raise AreaError("no .subckt in the netlist")
    return cells


def cell_area_um2(cells, name, trail=()):
    if name in trail:
        raise AreaError(f"{name} contains itself")
    if name not in cells:
        raise AreaError(f"no .subckt {name}")
    total = 0.0
    for kind, instance, params in cells[name]:
        if kind in DEVICES:
            total += footprint_um2(kind, params)
        elif kind in WIRE_LOADS:
            continue
        elif kind in cells:
            total += number(params.get("m", "1")) * cell_area_um2(cells, kind, trail + (name,))
        else:
            raise AreaError(f"{name}: {instance} is a {kind}, neither a device nor a cell here")
    return total


def main(argv):
    if len(argv) < 3:
        print("usage: device_area.py NETLIST CELL [CELL ...]", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            cells = read_netlist(handle.read())
        for name in argv[2:]:
            print(f"{name} = {cell_area_um2(cells, name):.0f}")
    except (OSError, AreaError) as error:
        print(f"device_area.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
