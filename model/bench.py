#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py   block simulations, then the converter model
# ----------------------------------------------------------------------------
"""Command bench of the converter model.

Run by signoff once for each corner and mismatch sample, from the project's
root. It simulates the front end and the Phi2 loop through SIGNOFF_HEADER and
SIGNOFF_NETLIST, builds the model's parameters from them, and prints the
model's figures at 10 and 12 bits. With SIGNOFF_VIN set it also converts
that input on transistors at SIGNOFF_BITS (10 unless set) and prints the
model's noiseless code less the transistor code. With SIGNOFF_RAMP_POINTS set
it converts a slow ramp at SIGNOFF_BITS and writes the linearity record of
the sample into its folder.
"""

import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import damsac_model as model  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

SAMPLE_RATE = 25e3
TONE_HZ = 1e3
RECORD_POINTS = 4096
TONE_DBFS = -1.0
NOISE_SEED = 20261224
VIN_A = 0.4
RECORD_BITS = (10, 12)

MIM_FARAD_PER_UM2 = 2e-15

FRONTEND_FIGURES = ["out_a", "out_b", "pre_b"] + [f"before{k}" for k in range(1, 11)]
SUBTRACTING_STEPS = 2
MISFIT_LIMIT = 1e-3
LOOP_FIGURES = ["ota_gain", "pre_gain", "ota_noise_v", "pre_noise_v"]
FIGURE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck_text(title, body_path, header, netlist, params=None, replace=None):
    """A run deck: the bench body behind the run's models and cells"""
    lines = [title, f".include {header}", f".include {netlist}"]
    body = body_path.read_text().splitlines()[1:]
    for line in body:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and replace and match.group(1) in replace:
            line = f".include {replace[match.group(1)]}"
        elif match:
            line = f".include {(body_path.parent / match.group(1)).resolve()}"
        elif params and line.lower().startswith(".param"):
            for name, value in params.items():
                line = re.sub(rf"\b{name}\s*=\s*[^\s]+", f"{name}={value}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice exited with {status} on {path}; see {log}")
    for marker in ("Error:", "error:", "simulation(s) aborted", "Timestep too small"):
        if marker in text:
            raise BenchError(f"ngspice reported '{marker.strip()}' in {log}")
    return text


def figures(text, names, source):
    """Last value printed under each name; every name must be there and finite"""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{source}: no value printed for {name}")
        value = float(found[name])
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} is {found[name]}")
        values[name] = value
    return values


# ----------------------------------------------------------------------------
# Capacitors, for kT/C
# ----------------------------------------------------------------------------

def subcircuits(netlist_text):
    cells, name = {}, None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            cells[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            cells[name].append(line)
    return cells


def mim_units(lines):
    """(node, node, farad) of each MIM capacitor among the lines, drawn area only"""
    units = []
    for line in lines:
        if "cap_mim_m3_1" not in line.lower():
            continue
        words = line.split()
        sizes = dict(re.findall(r"\b([wl])\s*=\s*([0-9.eE+-]+)", line, re.IGNORECASE))
        sizes = {key.lower(): float(value) for key, value in sizes.items()}
        if "w" not in sizes or "l" not in sizes:
            raise BenchError(f"MIM capacitor without W and L: {line}")
        units.append((words[1].lower(), words[2].lower(), MIM_FARAD_PER_UM2 * sizes["w"] * sizes["l"]))
    return units


def capacitor(units, plates, cell):
    for first, second, farad in units:
        if {first, second} == set(plates):
            return farad
    raise BenchError(f"no MIM capacitor between {plates[0]} and {plates[1]} in {cell}")


def capacitances(netlist_path, gain):
    cells = subcircuits(Path(netlist_path).read_text())
    for cell in ("core", "sampler", "preamp"):
        if cell not in cells:
            raise BenchError(f"cell {cell} is not in {netlist_path}")

    # the core may be extracted flat or list its caparray
    core_lines = cells["core"] + cells.get("caparray", [])
    core = mim_units(core_lines)
    sampler = mim_units(cells["sampler"])
    preamp = mim_units(cells["preamp"])
    if not sampler or not preamp:
        raise BenchError("no MIM capacitors in the sampler or the preamplifier")

    return {
        "c1": capacitor(core, ("x1p", "vcm"), "core"),
        "c2": capacitor(core, ("x2p", "y2p"), "core"),
        "cint": capacitor(core, ("sump", "zp"), "core"),
        "coff": capacitor(core, ("ginp", "sump"), "core"),
        "cvar": gain * sampler[0][2],
        "cstore": capacitor(preamp, ("gate_p", "net1"), "preamp"),
    }


# ----------------------------------------------------------------------------
# Parameters from the block simulations
# ----------------------------------------------------------------------------

def fit_steps(front):
    """Least-squares fit of the nine steps of frame A to A r^k + E

    Steps 1 and 2 subtract, the rest add. For each trial r the fit is linear
    in A and the two E, so r is scanned and then refined about the best.
    """
    levels = np.array([front[f"before{k}"] for k in range(1, 11)])
    moves = -np.diff(levels)
    moves[SUBTRACTING_STEPS:] = -moves[SUBTRACTING_STEPS:]
    k = np.arange(1, moves.size + 1)
    subtracting = (k <= SUBTRACTING_STEPS).astype(float)

    def solve(ratio):
        design = np.column_stack([ratio ** k, subtracting, 1.0 - subtracting])
        coefficients, *_ = np.linalg.lstsq(design, moves, rcond=None)
        return coefficients, moves - design @ coefficients

    def misfit(ratio):
        return float(np.sum(solve(ratio)[1] ** 2))

    trials = np.linspace(0.49, 0.51, 2001)
    best = trials[int(np.argmin([misfit(ratio) for ratio in trials]))]
    for width in (1e-5, 1e-6, 1e-7):
        trials = np.linspace(best - width, best + width, 41)
        best = trials[int(np.argmin([misfit(ratio) for ratio in trials]))]
    if best in (0.49, 0.51):
        raise BenchError(f"the steps of frame A fit no halving ratio between 0.49 and 0.51: {moves}")
    (amplitude, subtract_e, add_e), residue = solve(best)
    rms = float(np.sqrt(np.mean(residue ** 2)))
    if rms > MISFIT_LIMIT:
        raise BenchError(f"the steps of frame A miss the step equation by {rms * 1e3:.3f} mV rms: {moves}")
    return float(best), float(amplitude), float(subtract_e), float(add_e), rms


def parameters(front, loop, caps, temperature):
    params = model.Parameters(temperature=temperature, ota_gain=loop["ota_gain"], **caps)

    # input transfer: frames at VIN_A and at zero
    params.transfer_offset = front["out_b"]
    transfer = (front["out_a"] - front["out_b"]) / VIN_A
    params.cvar_cint = transfer / model.closed_loop(1.0, params)

    # Each step, Phi1 and Phi2, moves the output by A r^k + E, where A = 0.8 C2/Cint
    # and E is the charge of the step's switches, one E for each polarity.
    ratio, amplitude, subtract_e, add_e, misfit = fit_steps(front)
    params.share_p = params.share_n = ratio
    params.c2_cint = amplitude / model.VREF / model.closed_loop(1.0, params)
    params.subtract_charge = -subtract_e
    params.add_charge = add_e
    params.step_misfit = misfit

    # comparator zero, referred to the integrator output
    params.comp_offset = front["pre_b"] / loop["pre_gain"] - front["out_b"]

    # noise at each decision: the OTA's and the preamplifier's, .noise estimates
    params.decision_noise = loop["pre_noise_v"] / loop["pre_gain"]
    return params


def print_parameters(params, loop):
    rows = [
        ("cvar_cint", params.cvar_cint),
        ("c2_cint", params.c2_cint),
        ("share", params.share_p),
        ("halving_error_pct", 100 * (params.share_p + params.share_n - 1.0)),
        ("step_misfit_uv", 1e6 * params.step_misfit),
        ("subtract_charge_mv", 1e3 * params.subtract_charge),
        ("add_charge_mv", 1e3 * params.add_charge),
        ("polarity_charge_mv", 1e3 * (params.subtract_charge - params.add_charge)),
        ("ota_gain_db", 20 * math.log10(params.ota_gain)),
        ("transfer_offset_mv", 1e3 * params.transfer_offset),
        ("comp_offset_mv", 1e3 * params.comp_offset),
        ("pre_gain", loop["pre_gain"]),
        ("ota_noise_uv", 1e6 * loop["ota_noise_v"]),
        ("decision_noise_uv", 1e6 * params.decision_noise),
        ("ktc_total_uv", 1e6 * ktc_total(params)),
    ]
    for name, value in rows:
        print(f"{name} = {value:.6g}")


def ktc_total(params):
    """rms of the kT/C noise at the first decision, from the model itself"""
    record = np.zeros(20000)
    noisy = model.transfer(model.sample(record, params, np.random.default_rng(NOISE_SEED)), params)
    quiet = model.transfer(model.sample(record, params), params)
    return float(np.std(noisy.vout - quiet.vout))


# ----------------------------------------------------------------------------
# Figures of the model
# ----------------------------------------------------------------------------

def sndr_record(params):
    """Codes of the coherent tone at params.bits, and its cycle count"""
    cycles = measure.coherent_cycles(RECORD_POINTS, SAMPLE_RATE, TONE_HZ)
    amplitude = model.VREF * 10 ** (TONE_DBFS / 20) / params.gain
    vin = measure.tone(RECORD_POINTS, cycles, amplitude)
    codes = model.convert(vin, params, np.random.default_rng(NOISE_SEED))
    return codes, cycles


def transistor_code(vin, bits, folder, header, netlist):
    """One conversion of vin on transistors, as the convert bench runs it"""
    damsac = (ROOT / "spice" / "damsac.spice").read_text()
    ctrl = (ROOT / "spice" / "ctrl.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "ctrl.spice").write_text(ctrl)
    (folder / "damsac.spice").write_text(damsac)
    deck = deck_text("One damsac conversion for the model's agreement", BENCHES / "convert.sp",
                     header, netlist, params={"vin": vin, "gain": 1, "bits": bits},
                     replace={"../spice/damsac.spice": folder / "damsac.spice"})
    text = run_ngspice(deck, folder, "convert")
    code = int(round(figures(text, ["code"], "convert")["code"]))

    # The bench prints code[11:0]; the model aligns to 10 bits up to 10.
    return code >> (12 - max(bits, model.FULL_SCALE_BITS))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    front_text = run_ngspice(deck_text("Front end of the converter model", BENCHES / "model_frontend.sp",
                                       header, netlist, params={"vin_a": VIN_A}), folder, "frontend")
    loop_text = run_ngspice(deck_text("Phi2 loop of the converter model", BENCHES / "model_loops.sp",
                                      header, netlist), folder, "loops")
    front = figures(front_text, FRONTEND_FIGURES, "frontend")
    loop = figures(loop_text, LOOP_FIGURES, "loops")
    caps = capacitances(netlist, gain=1)

    params = parameters(front, loop, caps, temperature)
    print_parameters(params, loop)
    (folder / "parameters.json").write_text(json.dumps(params.__dict__, indent=2) + "\n")

    vin = os.environ.get("SIGNOFF_VIN")
    ramp = os.environ.get("SIGNOFF_RAMP_POINTS")
    bits = int(float(os.environ.get("SIGNOFF_BITS", "10")))
    if bits not in range(6, 13):
        raise BenchError(f"bits = {bits} is outside 6 to 12")
    at_bits = dataclasses.replace(params, bits=bits)
    if vin is not None:
        model_code = int(model.convert(np.array([float(vin)]), at_bits)[0])
        circuit_code = transistor_code(float(vin), bits, folder, header, netlist)
        lsb_codes = 2 ** (max(bits, model.FULL_SCALE_BITS) - bits)
        print(f"model_code = {model_code}")
        print(f"transistor_code = {circuit_code}")
        print(f"code_delta_lsb = {(model_code - circuit_code) / lsb_codes:g}")
    else:
        if ramp is not None:
            points = int(float(ramp))
            ramp_vin = np.linspace(-model.VREF, model.VREF, points, endpoint=False)
            codes = model.convert(ramp_vin, at_bits, np.random.default_rng(NOISE_SEED))
            codes = codes >> (max(bits, model.FULL_SCALE_BITS) - bits)
            result = measure.code_density(codes, full_codes=2 ** bits)
            np.savez_compressed(folder / "linearity.npz", codes=result["codes"], dnl=result["dnl"], inl=result["inl"])
            for name in ("inl", "dnl"):
                print(f"{name}_min_lsb = {np.min(result[name]):.4g}")
                print(f"{name}_max_lsb = {np.max(result[name]):.4g}")
            print(f"missing_codes = {result['missing_codes']}")

        # 10 bits print as sndr_db and enob, 12 bits as sndr12_db and enob12
        for record_bits in RECORD_BITS:
            codes, cycles = sndr_record(dataclasses.replace(params, bits=record_bits))
            suffix = "" if record_bits == model.FULL_SCALE_BITS else str(record_bits)
            if ramp is None:
                np.save(folder / f"record{suffix}.npy", codes)
            sndr = measure.sndr_db(codes, cycles)
            print(f"sndr{suffix}_db = {sndr:.4g}")
            print(f"enob{suffix} = {measure.enob(sndr):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.RecordError, KeyError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
