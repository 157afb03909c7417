#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sampler_cell.py   types out the regular Cvar sampler netlist
# ----------------------------------------------------------------------------
"""Write cells/sampler.spice: 8 Cvar units a side in groups of 1, 1, 2 and 4, each unit with its own switches."""

import sys
from pathlib import Path

NMOS = "sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1"
PMOS = "sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1"
UNIT = "sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1"
GROUPS = [(0, 1, None), (1, 1, "gain0"), (2, 2, "gain1"), (3, 4, "gain2")]
PORTS = "vinp vinn vcm sump sumn sl slb conv convb gain2 gain1 gain0 avdd avss"


def gate(name, a, b, on, off, reason=None):
    """A low-threshold transmission gate between a and b, closed while on is high."""
    tail = f" $ {reason}" if reason else ""
    return [f"XMN{name} {a} {on} {b} avss {NMOS}{tail}", f"XMP{name} {a} {off} {b} avdd {PMOS}"]


def first(reasons, key, text):
    """The reason the first time a kind of device appears, nothing after."""
    if key in reasons:
        return None
    reasons.add(key)
    return text


def cell():
    reasons = set()
    lines = ["* " + "-" * 76, "* sampler.spice   Cvar gain array, typed out by tools/sampler_cell.py", "* " + "-" * 76,
             f".subckt sampler {PORTS}", "", "* gain decode"]
    for bit in ("gain0", "gain1", "gain2"):
        lines.append(f"XMN{bit} {bit}b {bit} avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1"
                     + (" $ static complement, minimum size" if bit == "gain0" else ""))
        lines.append(f"XMP{bit} {bit}b {bit} avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1")
    for side, source, summing in (("p", "vinp", "sump"), ("n", "vinn", "sumn")):
        for group, count, bit in GROUPS:
            lines += ["", f"* group {group} {side} side"]
            right = summing if bit is None else f"top{group}{side}"
            for unit in range(count):
                bottom = f"bot{group}{side}{unit}"
                lines.append(f"XC{group}{side}{unit} {right} {bottom} {UNIT}"
                             + (f" $ {first(reasons, 'c', '1 pF unit, top plate on the summing side')}" if 'c' not in reasons else ""))
                lines += gate(f"in{group}{side}{unit}", source, bottom, "sl", "slb",
                              first(reasons, "in", "input switch, 7.5 us to settle 8 pF, so minimum size"))
                lines += gate(f"cm{group}{side}{unit}", bottom, "vcm", "conv", "convb",
                              first(reasons, "cm", "bottom plate to vcm for the charge transfer"))
                lines.append(f"Cest_{bottom} {bottom} avss 5f" + (f" $ {first(reasons, 'est', 'wire estimate')}" if "est" not in reasons else ""))
            if bit:
                lines += gate(f"sel{group}{side}", right, summing, bit, f"{bit}b", first(reasons, "sel", "static gain select, off-state leakage counts at ff"))
                lines += gate(f"idle{group}{side}", right, "vcm", f"{bit}b", bit, first(reasons, "idle", "unused group held at vcm"))
        lines.append(f"Cest_{summing} {summing} avss 20f" + (" $ summing node wire across the array" if side == "p" else ""))
    lines += ["", ".ends sampler", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(sys.argv[1] if len(sys.argv) > 1 else "cells/sampler.spice").write_text(cell())
