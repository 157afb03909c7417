#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spice2sch.py   types out xschem schematics from leaf cell netlists
# ----------------------------------------------------------------------------
"""Write xschem/NAME.sch and xschem/NAME.sym from cells/NAME.spice, or check an xschem netlist against it.

    spice2sch.py write cells/ota.spice xschem
    spice2sch.py check cells/ota.spice build/xschem/ota.spice
"""

import os
import re
import sys
from pathlib import Path

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem"
DEVICES = Path("/usr/local/share/xschem/xschem_library/devices")

SYMBOLS = {
    "nfet_01v8": "sky130_fd_pr/nfet_01v8.sym",
    "nfet_01v8_lvt": "sky130_fd_pr/nfet_01v8_lvt.sym",
    "pfet_01v8": "sky130_fd_pr/pfet_01v8.sym",
    "pfet_01v8_lvt": "sky130_fd_pr/pfet_01v8_lvt.sym",
    "cap_mim_m3_1": "sky130_fd_pr/cap_mim_m3_1.sym",
    "res_high_po_0p35": "sky130_fd_pr/res_high_po_0p35.sym",
}
PIN_ORDER = {
    "mos": ["D", "G", "S", "B"],
    "cap_mim_m3_1": ["c0", "c1"],
    "res_high_po_0p35": ["M", "P", "B"],
    "capa": ["p", "m"],
}
COLUMN, ROW, PER_ROW = 420, 260, 6


# ----------------------------------------------------------------------------
# Reading the cell
# ----------------------------------------------------------------------------

class Device:
    def __init__(self, name, nodes, model, values, reason):
        self.name, self.nodes, self.model, self.values, self.reason = name, nodes, model, values, reason


def read_cell(path):
    """The subcircuit's name, ports, and its devices and group labels in file order."""
    name, ports, items = None, [], []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.strip()
        if not line or re.fullmatch(r"\*\s*-+", line):
            continue
        if line.startswith("*"):
            if name is not None:
                items.append(("label", line.lstrip("* ").strip()))
            continue
        if line.startswith("+"):
            raise SystemExit(f"{path}:{number}: continuation lines are not allowed in a leaf cell")
        body, _, reason = line.partition(" $ ")
        words = body.split()
        head = words[0].lower()
        if head == ".subckt":
            name, ports = words[1], words[2:]
        elif head == ".ends":
            break
        elif head.startswith("."):
            raise SystemExit(f"{path}:{number}: '{words[0]}' is not allowed in a leaf cell")
        elif name is None:
            raise SystemExit(f"{path}:{number}: device outside the subcircuit")
        else:
            items.append(("device", parse_device(path, number, words, reason.strip())))
    if name is None or not ports:
        raise SystemExit(f"{path}: no .subckt line")
    return name, ports, items


def parse_device(path, number, words, reason):
    values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    plain = [word for word in words[1:] if "=" not in word]
    letter = words[0][0].upper()
    if values.get("m", "1") != "1" or values.get("mult", "1") != "1" or values.get("MF", "1") != "1":
        raise SystemExit(f"{path}:{number}: a multiplier other than 1 (repeat the instance)")
    if letter == "C":
        if not words[0].lower().startswith("cest_") or len(plain) != 3:
            raise SystemExit(f"{path}:{number}: a plain capacitor must be a wire estimate named Cest_<node>")
        return Device(words[0], plain[:2], "capa", {"value": plain[2]}, reason)
    if letter != "X" or not plain:
        raise SystemExit(f"{path}:{number}: only kit devices and wire estimates are allowed")
    model = plain[-1].removeprefix("sky130_fd_pr__")
    if model not in SYMBOLS:
        raise SystemExit(f"{path}:{number}: {plain[-1]} is not among the devices this flow draws")
    for key, text in values.items():
        try:
            float(re.sub(r"[a-z]+$", "", text, flags=re.I))
        except ValueError:
            raise SystemExit(f"{path}:{number}: {key}={text} is not a plain number") from None
    kind = "mos" if "fet" in model else model
    if len(plain) - 1 != len(PIN_ORDER[kind]):
        raise SystemExit(f"{path}:{number}: {model} takes {len(PIN_ORDER[kind])} nodes")
    if kind == "mos" and not all(key in values for key in ("L", "W", "ad", "as", "pd", "ps")):
        raise SystemExit(f"{path}:{number}: a MOS needs L, W, ad, as, pd and ps")
    return Device(words[0], plain[:-1], model, values, reason)


# ----------------------------------------------------------------------------
# Symbols
# ----------------------------------------------------------------------------

def pins_of(symbol):
    """Pin name -> (x, y) at the centre of each pin box of a .sym file."""
    path = DEVICES / symbol if "/" not in symbol else KIT / symbol
    found = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", path.read_text(), re.M):
        x1, y1, x2, y2 = map(float, match.groups()[:4])
        found[match[5]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return found


def symbol_for(device):
    return "capa.sym" if device.model == "capa" else SYMBOLS[device.model]


def attributes(device):
    """The instance attributes that reproduce the cell's line through the kit symbol's format."""
    values = device.values
    if device.model == "capa":
        return f"name={device.name} m=1 value={values['value']}"
    if "fet" in device.model:
        width = float(values["W"])
        extra = {"nf": values.get("nf", "1"), "nrd": f"{0.29 / width:.4g}", "nrs": f"{0.29 / width:.4g}", "sa": "0", "sb": "0", "sd": "0"}
        keys = ["L", "W", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"]
        merged = {**extra, **values}
        text = " ".join(f"{key}={merged[key]}" for key in keys)
        return f"name={device.name[1:]} {text} mult=1 model={device.model} spiceprefix=X"
    if device.model == "cap_mim_m3_1":
        return f"name={device.name[1:]} model=cap_mim_m3_1 W={values['W']} L={values['L']} MF=1 spiceprefix=X"
    return f"name={device.name[1:]} L={values['L']} model={device.model} mult=1 spiceprefix=X"


def text(line, x, y, size=0.25, layer=None):
    safe = line.replace("{", "(").replace("}", ")")
    extra = f"layer={layer}" if layer is not None else ""
    return f"T {{{safe}}} {x:g} {y:g} 0 0 {size} {size} {{{extra}}}\n"


# ----------------------------------------------------------------------------
# Schematic and symbol
# ----------------------------------------------------------------------------

def schematic(name, ports, items, source):
    out = [HEADER]
    out.append(text(f"{name}: typed out by tools/spice2sch.py from {source}; edit the cell netlist, not this file", -200, -400, 0.4, 4))
    for index, port in enumerate(ports):
        out.append(f"C {{devices/iopin.sym}} -200 {index * 40 - 300:g} 0 0 {{name=p{index + 1} lab={port}}}\n")
    column, row = 0, 0
    for kind, item in items:
        if kind == "label":
            if column:
                row, column = row + 1, 0
            out.append(text(item, 0, row * ROW - 120, 0.4, 8))
            continue
        x, y = column * COLUMN + 100, row * ROW
        symbol = symbol_for(item)
        out.append(f"C {{{symbol}}} {x:g} {y:g} 0 0 {{{attributes(item)}}}\n")
        kind_pins = PIN_ORDER["mos" if "fet" in item.model else item.model]
        pins = pins_of(symbol)
        for index, (pin, node) in enumerate(zip(kind_pins, item.nodes)):
            px, py = pins[pin]
            out.append(f"C {{devices/lab_pin.sym}} {x + px:g} {y + py:g} 0 {1 if px > 0 else 0} "
                       f"{{name=l_{item.name}_{index} sig_type=std_logic lab={node}}}\n")
        if item.reason:
            out.append(text(item.reason, x + 60, y + 40, 0.2, 13))
        column += 1
        if column == PER_ROW:
            row, column = row + 1, 0
    return "".join(out)


def symbol(name, ports):
    height = 20 * len(ports) + 20
    out = [HEADER.replace("K {}", f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}}')]
    out.append(f"L 4 -130 -20 130 -20 {{}}\nL 4 -130 {height:g} 130 {height:g} {{}}\n")
    out.append(f"L 4 -130 -20 -130 {height:g} {{}}\nL 4 130 -20 130 {height:g} {{}}\n")
    for index, port in enumerate(ports):
        y = index * 20
        out.append(f"B 5 -152.5 {y - 2.5:g} -147.5 {y + 2.5:g} {{name={port} dir=inout}}\n")
        out.append(f"L 7 -150 {y:g} -130 {y:g} {{}}\n")
        out.append(text(port, -125, y - 6, 0.2))
    out.append(text("@symname", -60, height + 5, 0.3))
    out.append(text("@name", 135, -20, 0.2))
    return "".join(out)


# ----------------------------------------------------------------------------
# Check of the xschem netlist against the cell
# ----------------------------------------------------------------------------

def netlist_devices(path):
    """{name: (nodes, model, values)} and the ports of the netlist's subcircuit, as ngspice would read them."""
    lines = Path(path).read_text().replace("\n*+", " ").replace("\n+", " ").splitlines()
    ports, found = None, {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head in (".subckt", "**.subckt"):
            ports = words[2:]
        elif head[0] in "xc" and ports is not None:
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            found[words[0].lower()] = (plain, values)
    return ports, found


def check(cell, netlist):
    name, ports, items = read_cell(cell)
    got_ports, got = netlist_devices(netlist)
    problems = []
    if got_ports != ports:
        problems.append(f"ports {got_ports} differ from {ports}")
    wanted = {item.name.lower(): item for kind, item in items if kind == "device"}
    if set(wanted) != set(got):
        problems.append(f"devices differ: only in cell {sorted(set(wanted) - set(got))}, only in netlist {sorted(set(got) - set(wanted))}")
    for key, item in wanted.items():
        if key not in got:
            continue
        plain, values = got[key]
        model = "" if item.model == "capa" else "sky130_fd_pr__" + item.model
        nodes = plain[:-1] if model else plain[:2]
        if nodes != item.nodes or (model and plain[-1] != model):
            problems.append(f"{item.name}: {plain} against {item.nodes} {model}")
        for field, value in item.values.items():
            if field != "value" and values.get(field) != value:
                problems.append(f"{item.name}: {field}={values.get(field)} against {value}")
    if problems:
        raise SystemExit(f"{netlist} does not match {cell}:\n  " + "\n  ".join(problems[:20]))
    print(f"{netlist}: {len(wanted)} devices and {len(ports)} ports match {cell}")


def main(argv):
    if len(argv) != 4 or argv[1] not in ("write", "check"):
        raise SystemExit(__doc__)
    if argv[1] == "check":
        check(argv[2], argv[3])
        return
    name, ports, items = read_cell(argv[2])
    folder = Path(argv[3])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sch").write_text(schematic(name, ports, items, argv[2]))
    (folder / f"{name}.sym").write_text(symbol(name, ports))


if __name__ == "__main__":
    main(sys.argv)
