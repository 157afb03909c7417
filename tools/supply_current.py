#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply_current.py   windowed peaks of the avdd current
# ----------------------------------------------------------------------------
"""Read the avdd current that benches/supply_current.sp wrote into its run
folder and print its mean and its peak-to-mean ratio over 10, 50 and 250 ns
windows, then write the 10 ns averages as supply_current.csv beside it.

    supply_current.py [FOLDER]      (default $SIGNOFF_DIR)
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

WINDOWS_NS = (10, 50, 250)
GRID_NS = 1.0
CURVE_NS = 10
FIGURE = re.compile(r"^\s*(window_start|window_stop)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


class SupplyError(ValueError):
    pass


def read_current(path):
    """(time, current drawn from avdd) from a wrdata file, current positive"""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SupplyError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 100 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        raise SupplyError(f"{path} holds no usable current record")
    time, current = data[:, 0], -data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise SupplyError(f"{path}: time does not rise")
    return time, current


def window_means(time, current, start, stop, window):
    """Mean current over every window of the given length inside start to stop"""
    if stop - start < window:
        raise SupplyError("the conversion is shorter than the window")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    opens = np.arange(start, stop - window, GRID_NS * 1e-9)
    return opens, (np.interp(opens + window, time, charge) - np.interp(opens, time, charge)) / window


def figures(time, current, start, stop):
    if not time[0] <= start < stop <= time[-1] + 1e-12:
        raise SupplyError(f"the conversion {start:g} to {stop:g} s is not inside the record")
    _, whole = window_means(time, current, start, stop, stop - start - GRID_NS * 1e-9)
    mean = float(whole[0])
    if mean <= 0:
        raise SupplyError(f"mean avdd current {mean:g} A is not positive")
    result = {"i_mean_ua": mean * 1e6}
    inside = (time >= start) & (time <= stop)
    result["i_peak_ua"] = float(np.max(current[inside])) * 1e6
    for window in WINDOWS_NS:
        _, means = window_means(time, current, start, stop, window * 1e-9)
        result[f"peak_{window}ns_ratio"] = float(np.max(means)) / mean
        result[f"low_{window}ns_ratio"] = float(np.min(means)) / mean
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    try:
        log = (folder / "run.log").read_text(errors="replace")
        bounds = dict((name, float(value)) for name, value in FIGURE.findall(log))
        if set(bounds) != {"window_start", "window_stop"}:
            raise SupplyError(f"{folder / 'run.log'} gives no conversion window")
        time, current = read_current(folder / "supply_current.txt")
        result = figures(time, current, bounds["window_start"], bounds["window_stop"])
        opens, curve = window_means(time, current, bounds["window_start"], bounds["window_stop"], CURVE_NS * 1e-9)
        keep = slice(None, None, CURVE_NS)
        rows = np.column_stack([(opens[keep] - bounds["window_start"]) * 1e6, curve[keep] * 1e6])
        np.savetxt(folder / "supply_current.csv", rows, fmt="%.4f", delimiter=",",
                   header=f"time_us,i_avdd_ua_{CURVE_NS}ns", comments="")
    except SupplyError as error:
        print(f"supply_current: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
