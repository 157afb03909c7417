#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_bench.py   builds and runs the controller bench or reset test
# ----------------------------------------------------------------------------
"""Build a controller bench from source, run it and pass on its figures.

    ctrl_bench.py ctrl  [--dir FOLDER]   Verilator bench, prints failures = N
    ctrl_bench.py reset [--dir FOLDER]   Icarus reset test, prints unknown_outputs = N

The folder defaults to $SIGNOFF_DIR, else build/ctrl/BENCH.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = "rtl/damsac_ctrl.sv"
MINUTES = 10
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


class BenchError(Exception):
    """A bench that did not build, did not run, or printed no readable figure."""


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def commands(bench, folder):
    """Build and run commands of one bench, with the figure that it prints last."""
    work = Path(folder) / "obj"
    # Lint warnings do not stop the build, because a planted fault may leave
    # one and must still be judged by what it does.
    if bench == "ctrl":
        build = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal",
                 "--x-assign", "unique", "--x-initial", "unique",
                 "--top-module", "damsac_ctrl_tb", "--Mdir", str(work), "-o", "damsac_ctrl_tb",
                 "tb/damsac_ctrl_tb.sv", RTL]
        run = [str(work / "damsac_ctrl_tb"), "+verilator+rand+reset+2", "+verilator+seed+7"]
        return build, run, "failures"
    if bench == "reset":
        image = work / "damsac_ctrl_reset_tb.vvp"
        build = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "damsac_ctrl_reset_tb",
                 "-o", str(image), "tb/damsac_ctrl_reset_tb.sv", RTL]
        run = ["vvp", "-n", str(image)]
        return build, run, "unknown_outputs"
    raise BenchError(f"no bench {bench}")


def execute(command, log):
    """Run one command, keep its output in log and return (status, output)."""
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=60 * MINUTES)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}") from error
    Path(log).write_text(done.stdout)
    return done.returncode, done.stdout


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def figure(text, name):
    """The count that the bench printed as its last figure line."""
    figures = [FIGURE.match(line) for line in text.splitlines()]
    figures = [match for match in figures if match]
    if not figures:
        raise BenchError(f"the bench printed no figure, {name} expected last")
    last_name, value = figures[-1].groups()
    if last_name != name:
        raise BenchError(f"the last figure is {last_name}, not {name}")
    if sum(match.group(1) == name for match in figures) != 1:
        raise BenchError(f"{name} is printed more than once")
    if not re.fullmatch(r"[0-9]+", value):
        raise BenchError(f"{name} is '{value}', not a count")
    return int(value)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["ctrl", "reset"])
    parser.add_argument("--dir", help="build and run folder")
    args = parser.parse_args(argv)

    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or f"build/ctrl/{args.bench}")
    try:
        build, run, name = commands(args.bench, folder)
        shutil.rmtree(folder / "obj", ignore_errors=True)
        (folder / "obj").mkdir(parents=True)

        status, output = execute(build, folder / "build.log")
        if status != 0:
            print("\n".join(output.splitlines()[-30:]), file=sys.stderr)
            raise BenchError(f"build failed with status {status}, see {folder / 'build.log'}")

        status, output = execute(run, folder / "run.log")
        print(output, end="")
        if status != 0:
            raise BenchError(f"run failed with status {status}, see {folder / 'run.log'}")
        figure(output, name)
    except BenchError as error:
        print(f"ctrl_bench.py {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
