#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spectrum.py   output spectrum of a model SNDR record
# ----------------------------------------------------------------------------
"""Draws the spectrum of the record that `make sndr` left in a run folder."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import measure  # noqa: E402
from bench import RECORD_POINTS, SAMPLE_RATE, TONE_HZ  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the model bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", default="doc/spectrum.png")
    args = parser.parse_args(argv)

    record = Path(args.run) / "record.npy"
    if not record.is_file():
        print(f"spectrum: {record} is missing", file=sys.stderr)
        return 1
    codes = np.load(record)
    if codes.size != RECORD_POINTS:
        print(f"spectrum: {record} holds {codes.size} codes, not {RECORD_POINTS}", file=sys.stderr)
        return 1
    cycles = measure.coherent_cycles(RECORD_POINTS, SAMPLE_RATE, TONE_HZ)
    sndr = measure.sndr_db(codes, cycles)

    power = measure.spectrum(codes)
    power_dbfs = 10 * np.log10(power / power[cycles] + 1e-30) - 1.0
    frequency = np.arange(power.size) * SAMPLE_RATE / RECORD_POINTS

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    axis.plot(frequency[1:] / 1e3, power_dbfs[1:], linewidth=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-140, 5)
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"Model output spectrum, {RECORD_POINTS} codes, {args.corner}: SNDR {sndr:.1f} dB (make sndr)")
    figure.tight_layout()
    figure.savefig(args.out)
    plt.close(figure)
    print(f"spectrum: {args.out}, SNDR {sndr:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
