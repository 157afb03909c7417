#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_budget.py   error budget of the model at 10 and 12 bits
# ----------------------------------------------------------------------------
"""Split the model's error for a coherent -1 dBFS tone into quantization,
kT/C noise, decision noise and the static errors of the fitted parameters,
at 10 and 12 bits, from the parameters.json of model bench runs.

    noise_budget.py RUN_FOLDER [RUN_FOLDER ...]
"""

import argparse
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import bench  # noqa: E402
import damsac_model as model  # noqa: E402
import measure  # noqa: E402

ABSOLUTE_ZERO = 1e-9


class BudgetError(ValueError):
    pass


def read_parameters(folder):
    path = Path(folder) / "parameters.json"
    if not path.is_file():
        raise BudgetError(f"{path} is missing")
    try:
        return model.Parameters(**json.loads(path.read_text()))
    except (TypeError, ValueError) as error:
        raise BudgetError(f"{path}: {error}") from None


def error_rms(params):
    """rms of everything but the tone in a record, in volts at the integrator output

    The record draws its noise from the bench's own seed, so a term left out
    is set to zero in the parameters (a temperature near zero for kT/C).
    """
    codes, cycles = bench.sndr_record(params)
    sndr = measure.sndr_db(codes, cycles)
    amplitude = model.VREF * 10 ** (bench.TONE_DBFS / 20) / params.gain
    return amplitude / math.sqrt(2) / 10 ** (sndr / 20)


def budget(params, bits):
    """{term: rms volts} at the given bits; each term is what it adds to quantization"""
    at_bits = dataclasses.replace(params, bits=bits)
    ideal = model.Parameters(bits=bits, temperature=ABSOLUTE_ZERO)
    quantization = error_rms(ideal)
    terms = {
        "ktc": dataclasses.replace(ideal, temperature=params.temperature, cvar=params.cvar, cint=params.cint,
                                   coff=params.coff, c1=params.c1, c2=params.c2, cstore=params.cstore),
        "decision": dataclasses.replace(ideal, decision_noise=params.decision_noise),
        "static": dataclasses.replace(at_bits, temperature=ABSOLUTE_ZERO, decision_noise=0.0),
    }
    result = {"quantization": quantization}
    for name, case in terms.items():
        total = error_rms(case)
        result[name] = math.sqrt(max(total ** 2 - quantization ** 2, 0.0))
    result["total"] = error_rms(at_bits)
    result["sndr_db"] = 20 * math.log10(model.VREF * 10 ** (bench.TONE_DBFS / 20) / math.sqrt(2) / result["total"])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs", nargs="+", help="model bench run folders holding parameters.json")
    args = parser.parse_args(argv)
    try:
        rows = [(Path(run).name, bits, budget(read_parameters(run), bits)) for run in args.runs for bits in (10, 12)]
    except (BudgetError, measure.RecordError) as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    print(f"{'run':<28} {'bits':>4} {'quant':>7} {'kT/C':>7} {'decision':>9} {'static':>7} {'total':>7} {'SNDR':>7}")
    for name, bits, row in rows:
        print(f"{name:<28} {bits:>4} " + " ".join(f"{1e6 * row[key]:7.0f}" for key in
              ("quantization", "ktc", "decision", "static", "total")) + f" {row['sndr_db']:7.2f}")
    print("(uV rms at the integrator output; each term is what it adds to quantization alone)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
