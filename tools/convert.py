#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# convert.py   runs damsac conversions and prints codes
# ----------------------------------------------------------------------------
"""Run the convert bench through `signoff sim` and print each code with its error.

    convert.py typ
    convert.py one --vin -0.035 --gain 8 --bits 10 --corner ss_1v62_70c
"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "signoff/damsac.toml"
LIMITS = Path("signoff/damsac.limits.toml")
TYPICAL = "tt_1v80_27c"
FULL_SCALE = 0.8
RESIDUES = 12
CODE_BITS = 12
FULL_BITS = 10
TWELVE_BITS = 12
BITS_RANGE = (6, 12)


class ConvertError(Exception):
    """A request that must not run, or a run whose output cannot be read."""


# ----------------------------------------------------------------------------
# Requests
# ----------------------------------------------------------------------------

def corners(limits=LIMITS):
    return [corner["name"] for corner in tomllib.loads(Path(limits).read_text())["corner"]]


def row(name, limits=LIMITS):
    for spec in tomllib.loads(Path(limits).read_text())["spec"]:
        if spec["name"] == name:
            return spec
    raise ConvertError(f"{limits} has no row {name}")


def typical_inputs(limits=LIMITS):
    return list(row("codes_typ", limits)["at"]["vin"])


def netlist_kind(config=CONFIG):
    """What the conversions simulate: the extracted core once it has a layout, else the schematic."""
    for cell in tomllib.loads(Path(config).read_text()).get("cell", []):
        if cell.get("name") == "core" and cell.get("layout"):
            return "extracted core"
    return "schematic"


def check_request(vin, gain, bits, corner, known):
    """Refuse a request outside the converter's range before anything runs."""
    if gain != int(gain) or not 1 <= gain <= 8:
        raise ConvertError(f"GAIN={gain:g} is outside 1 to 8")
    if bits != int(bits) or not BITS_RANGE[0] <= bits <= BITS_RANGE[1]:
        raise ConvertError(f"BITS={bits:g} is outside {BITS_RANGE[0]} to {BITS_RANGE[1]}")
    if abs(vin) > FULL_SCALE / gain:
        raise ConvertError(f"VIN={vin:g} V is outside full scale at gain x{int(gain)} (+-{FULL_SCALE / gain:g} V)")
    if corner not in known:
        raise ConvertError(f"CORNER={corner} is not one of {', '.join(known)}")


# ----------------------------------------------------------------------------
# Ideal codes
# ----------------------------------------------------------------------------

def code_centre(vin, gain, bits):
    """The N-bit code whose centre an ideal converter would place at vin, as a real number."""
    lsb = 2 * FULL_SCALE / 2 ** bits / gain
    return 2 ** (bits - 1) + vin / lsb - 0.5


def error_lsb(code, vin, gain, bits):
    """Error of an MSB-aligned 12-bit output code, in LSBs of the N-bit conversion."""
    return code / 2 ** (CODE_BITS - bits) - code_centre(vin, gain, bits)


# ----------------------------------------------------------------------------
# Output of signoff sim
# ----------------------------------------------------------------------------

def parse_line(line, bench="convert"):
    """(label, {figure: value}) from one summary line of `signoff sim`, or None for other lines."""
    match = re.match(rf"{bench} (.*?): (.*)$", line)
    if not match:
        return None
    if "runs failed" in match[2] or "=" not in match[2]:
        raise ConvertError(f"the run failed: {line}")
    figures = {}
    for name, value in re.findall(r"(\w+)=(\S+?)(?:,|$|\s)", match[2]):
        if ".." in value:
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            raise ConvertError(f"{name}={value} is not a number in: {line}") from None
    return match[1], figures


def parse_runs(text):
    """{vin: {figure: value}} from the summary lines that `signoff sim` prints for the convert bench."""
    runs = {}
    for line in text.splitlines():
        parsed = parse_line(line)
        if parsed is None:
            continue
        label, figures = parsed
        where = re.search(r"vin=(\S+?)(?:[ ,)]|$)", label)
        if not where:
            raise ConvertError(f"no vin in the line: {line}")
        for needed in ("code", "error_lsb"):
            if needed not in figures:
                raise ConvertError(f"no {needed} in: {line}")
        runs[float(where[1])] = figures
    if not runs:
        raise ConvertError("signoff sim printed no convert run")
    return runs


def residue_lines(figures, bits=RESIDUES):
    found = [(k, figures[f"residue{k}"]) for k in range(1, bits + 1) if f"residue{k}" in figures]
    return [f"  residue before decision {k:2d}: {value * 1e3:9.3f} mV" for k, value in found]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(corner, at):
    command = ["signoff", "sim", CONFIG, "convert", "--corner", corner, "--samples", "0"]
    for name, values in at.items():
        command += ["--at", f"{name}={','.join(f'{value:g}' for value in values)}"]
    done = subprocess.run(command, capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    if "convert " not in done.stdout:
        raise ConvertError(f"signoff sim failed:\n{done.stdout}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("mode", choices=["typ", "one"])
    parser.add_argument("--vin", type=float, default=0.01)
    parser.add_argument("--gain", type=float, default=1)
    parser.add_argument("--bits", type=float, default=10)
    parser.add_argument("--corner", default=TYPICAL)
    args = parser.parse_args(argv)
    try:
        if args.mode == "typ":
            inputs = typical_inputs()
            for bits in (FULL_BITS, TWELVE_BITS):
                runs = parse_runs(simulate(TYPICAL, {"vin": inputs, "gain": [1], "bits": [bits]}))
                print(f"{bits} bits at {TYPICAL}, {netlist_kind()}")
                print(f"{'vin (V)':>10} {'code':>6} {'error (LSB)':>12}")
                for vin in inputs:
                    if vin not in runs:
                        raise ConvertError(f"no run at vin={vin}")
                    code = runs[vin]["code"] / 2 ** (CODE_BITS - bits)
                    print(f"{vin:10.4f} {code:6.0f} {runs[vin]['error_lsb']:12.2f}")
                print()
            return 0
        check_request(args.vin, args.gain, args.bits, args.corner, corners())
        runs = parse_runs(simulate(args.corner, {"vin": [args.vin], "gain": [args.gain], "bits": [args.bits]}))
        figures = next(iter(runs.values()))
        bits = int(args.bits)
        code = figures["code"]
        error = error_lsb(code, args.vin, args.gain, bits)
        print(f"vin {args.vin:g} V, gain x{args.gain:g}, {bits} bits, {args.corner}, {netlist_kind()}")
        print(f"  code[11:0] {code:.0f} ({code / 2 ** (CODE_BITS - bits):.0f} of {2 ** bits}), "
              f"error {error:.2f} LSB of {bits} bits (bench {figures['error_lsb']:.2f})")
        print("\n".join(residue_lines(figures, bits)))
        return 0
    except ConvertError as error:
        print(f"convert: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
