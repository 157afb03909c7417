#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# corners.py   conversions at every corner, mismatch run and phase gaps
# ----------------------------------------------------------------------------
"""Run the inputs of codes_corners at every corner, the fixed-seed mismatch run
of offset_mismatch and the phase-driver check at every corner, one signoff sim
each, and print each run as it finishes, then one table.

    corners.py [--jobs N]
"""

import argparse
import concurrent.futures
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

import convert

OUT = Path("build/corners")
GAP_MIN_NS, GAP_MAX_NS = 3.0, 30.0
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def sample_figures(out, bench):
    """{sample folder: {figure: value}} from the run logs of a sampled run."""
    samples = {}
    for log in sorted(Path(out).glob(f"spec/{bench}/*sample*/run.log"),
                      key=lambda path: int(re.search(r"sample_(\d+)", path.parent.name)[1])):
        figures = dict((name, float(value)) for name, value in FIGURE.findall(log.read_text(errors="replace")))
        if "code" not in figures or "error_lsb" not in figures:
            raise convert.ConvertError(f"{log} holds no code")
        samples[log.parent.name] = figures
    if not samples:
        raise convert.ConvertError(f"no sample runs under {out}")
    return samples


def sim(bench, corner, out, samples=0, at=None):
    # a sampled run is one job of many runs, so it gets cores of its own
    cores = min(samples, os.cpu_count()) if samples else 1
    command = ["signoff", "sim", convert.CONFIG, bench, "--corner", corner, "--samples", str(samples),
               "-j", str(cores), "--out", str(out)]
    for name, value in (at or {}).items():
        command += ["--at", f"{name}={value:g}"]
    done = subprocess.run(command, capture_output=True, text=True)
    lines = [parsed for line in done.stdout.splitlines()
             if (parsed := convert.parse_line(line, bench)) is not None]
    # A row of the configuration missed in this run (codes_typ judging a
    # 12-bit error, say) is not a failed run: the table judges its own limits.
    output = done.stdout + done.stderr
    rows_missed = any(line.startswith("row ") and ", missed " in line for line in done.stdout.splitlines())
    ran = done.returncode == 0 or (rows_missed and "SIGNOFF ERROR" not in output)
    if not ran or not lines:
        raise convert.ConvertError(f"{' '.join(command)} failed:\n{output}")
    if samples:
        lines = list(sample_figures(out, bench).items())
    return lines


def jobs_list(corners, inputs, mismatch_corner):
    # gain and bits are set too, or the rows at other gains would add their own runs
    # The mismatch run goes first, since it is the longest job.
    plain = {"gain": 1, "bits": convert.FULL_BITS}
    jobs = [("convert", mismatch_corner, convert.row("offset_mismatch")["samples"], {"vin": 0.0, **plain})]
    for bits in (convert.FULL_BITS, convert.TWELVE_BITS):
        jobs += [("convert", corner, 0, {"vin": vin, "gain": 1, "bits": bits}) for corner in corners for vin in inputs]
    jobs += [("phasedrv_check", corner, 0, {}) for corner in corners]
    return jobs


def run_all(jobs, workers):
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for index, (bench, corner, samples, at) in enumerate(jobs):
            out = OUT / f"{bench}_{index:02d}"
            futures[pool.submit(sim, bench, corner, out, samples, at)] = (bench, corner, samples, at)
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            lines = future.result()
            results[job_key(job)] = lines
            for label, figures in lines:
                shown = {k: figures[k] for k in ("code", "error_lsb", "gap_min_ns", "gap_max_ns") if k in figures}
                print(f"done  {job[0]} {label}: " + ", ".join(f"{k}={v:g}" for k, v in shown.items()), flush=True)
    return results


def job_key(job):
    bench, corner, samples, at = job
    return bench, corner, samples, tuple(sorted(at.items()))


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table(jobs, results, limits):
    lines = []
    for bits, limit in limits.items():
        lines += ["", f"Conversions at {bits} bits at every corner (convert bench, {convert.netlist_kind()})", ""]
        lines.append(f"{'corner':<14} {'vin (V)':>9} {'code':>6} {'error (LSB)':>12}")
        worst = 0.0
        for job in jobs:
            bench, corner, samples, at = job
            if bench != "convert" or samples or at["bits"] != bits:
                continue
            (label, figures), = results[job_key(job)]
            worst = max(worst, abs(figures["error_lsb"]))
            code = figures["code"] / 2 ** (convert.CODE_BITS - bits)
            lines.append(f"{corner:<14} {at['vin']:9.4f} {code:6.0f} {figures['error_lsb']:12.2f}")
        lines.append(f"worst |error| {worst:.2f} LSB of {bits} bits against {limit:g} LSB: "
                     f"{'met' if worst <= limit else 'MISSED'}")

    lines += ["", f"Fixed-seed mismatch run at vin = 0 (convert bench, {convert.netlist_kind()})", ""]
    lines.append(f"{'run':<40} {'code':>6} {'error (LSB)':>12}")
    for job in jobs:
        if job[0] == "convert" and job[2]:
            errors = []
            for label, figures in results[job_key(job)]:
                errors.append(figures["error_lsb"])
                code = figures["code"] / 2 ** (convert.CODE_BITS - convert.FULL_BITS)
                lines.append(f"{label:<40} {code:6.0f} {figures['error_lsb']:12.2f}")
            mismatch_limit = convert.row("offset_mismatch")["max"]
            worst = max(abs(error) for error in errors)
            lines.append(f"mean {statistics.mean(errors):.2f} LSB, sigma {statistics.pstdev(errors):.2f} LSB, "
                         f"worst |error| {worst:.2f} LSB against {mismatch_limit:g} LSB: "
                         f"{'met' if worst <= mismatch_limit else 'MISSED'}")

    lines += ["", f"Phase-driver gaps (phasedrv_check bench, limits {GAP_MIN_NS:g} to {GAP_MAX_NS:g} ns)", ""]
    lines.append(f"{'corner':<14} {'gap min (ns)':>13} {'gap max (ns)':>13} {'edge max (ns)':>14}")
    for job in jobs:
        if job[0] == "phasedrv_check":
            (label, figures), = results[job_key(job)]
            inside = GAP_MIN_NS <= figures["gap_min_ns"] and figures["gap_max_ns"] <= GAP_MAX_NS
            lines.append(f"{job[1]:<14} {figures['gap_min_ns']:13.2f} {figures['gap_max_ns']:13.2f} "
                         f"{figures['edge_max_ns']:14.2f}  {'met' if inside else 'MISSED'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    try:
        spec = convert.row("codes_corners")
        jobs = jobs_list(convert.corners(), spec["at"]["vin"], convert.TYPICAL)
        print(f"{len(jobs)} runs on {args.jobs} cores", flush=True)
        results = run_all(jobs, args.jobs)
        limits = {convert.FULL_BITS: spec["max"],
                  convert.TWELVE_BITS: convert.row("codes12_corners", convert.CONFIG)["max"]}
        print("\n".join(table(jobs, results, limits)))
    except convert.ConvertError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
