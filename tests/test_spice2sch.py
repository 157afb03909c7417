# ----------------------------------------------------------------------------
# test_spice2sch.py   tests of the schematic writer and its netlist check
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import spice2sch  # noqa: E402

CASES = Path(__file__).parent / "cases"
CELLS = ["bias", "ota", "cmfb", "caparray", "sampler", "refsw", "intsw", "preamp", "latch", "phasedrv"]


def test_schematic_holds_every_device_and_label():
    name, ports, items = spice2sch.read_cell(CASES / "tiny_cell.spice")
    text = spice2sch.schematic(name, ports, items, "tests/cases/tiny_cell.spice")
    assert (name, ports) == ("tiny", ["in", "out", "avdd", "avss"])
    assert len(re.findall(r"^C \{sky130_fd_pr/[np]fet_01v8\.sym\}", text, re.M)) == 2
    assert len(re.findall(r"^C \{capa\.sym\}", text, re.M)) == 1
    assert len(re.findall(r"^C \{devices/lab_pin\.sym\}", text, re.M)) == 10
    assert len(re.findall(r"^C \{devices/iopin\.sym\}", text, re.M)) == 4
    assert "minimum size" in text and "W=0.84" in text


def test_check_accepts_the_matching_netlist(tmp_path, capsys):
    spice2sch.check(CASES / "tiny_cell.spice", CASES / "tiny_cell_netlist.spice")
    assert "3 devices and 4 ports match" in capsys.readouterr().out


@pytest.mark.parametrize("before, after", [
    ("XMN out in avss", "XMN in out avss"),
    ("W=0.84", "W=1.68"),
    ("**.subckt tiny in out avdd avss", "**.subckt tiny out in avdd avss"),
    ("Cest_out out avss 2f m=1\n", ""),
])
def test_check_refuses_a_changed_netlist(tmp_path, before, after):
    netlist = tmp_path / "tiny.spice"
    netlist.write_text((CASES / "tiny_cell_netlist.spice").read_text().replace(before, after, 1))
    with pytest.raises(SystemExit):
        spice2sch.check(CASES / "tiny_cell.spice", netlist)


@pytest.mark.parametrize("before, after", [
    (" m=1 $ minimum size", " m=2 $ minimum size"),
    ("ps=1.42 m=1", "ps=1.42\n+ m=1"),
    ("L=0.15 W=0.42", "L={lmin} W=0.42"),
    ("Cest_out", "Cload"),
    ("sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__pfet_g5v0d10v5 "),
])
def test_reader_refuses_a_cell_outside_the_rules(tmp_path, before, after):
    cell = tmp_path / "tiny.spice"
    cell.write_text((CASES / "tiny_cell.spice").read_text().replace(before, after, 1))
    with pytest.raises(SystemExit):
        spice2sch.read_cell(cell)


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_is_the_writer_output(cell):
    name, ports, items = spice2sch.read_cell(ROOT / "cells" / f"{cell}.spice")
    assert (ROOT / "xschem" / f"{cell}.sch").read_text() == spice2sch.schematic(name, ports, items, f"cells/{cell}.spice")
    assert (ROOT / "xschem" / f"{cell}.sym").read_text() == spice2sch.symbol(name, ports)


def test_committed_sampler_is_the_generator_output():
    sys.path.insert(0, str(ROOT / "tools"))
    import sampler_cell
    assert (ROOT / "cells/sampler.spice").read_text() == sampler_cell.cell()
