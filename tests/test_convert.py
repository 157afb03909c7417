# ----------------------------------------------------------------------------
# test_convert.py   known-answer tests of the conversion runner
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import convert  # noqa: E402

CASES = Path(__file__).parent / "cases"
KNOWN = ["tt_1v80_27c", "ss_1v62_0c"]


def test_parse_reads_each_input_with_its_own_figures():
    runs = convert.parse_runs((CASES / "convert_sim_two.txt").read_text())
    assert sorted(runs) == [-0.3508, 0.4008]
    assert runs[-0.3508]["code"] == 287 and runs[0.4008]["code"] == 768
    assert runs[-0.3508]["error_lsb"] == 0.015 and runs[0.4008]["error_lsb"] == -0.02
    assert runs[-0.3508]["residue1"] == -0.35


def test_parse_keeps_inputs_apart_in_either_order():
    lines = (CASES / "convert_sim_two.txt").read_text().splitlines()
    swapped = convert.parse_runs("\n".join([lines[1], lines[0]]))
    assert swapped[0.4008]["code"] == 768 and swapped[-0.3508]["code"] == 287


@pytest.mark.parametrize("case", ["convert_sim_garbled.txt", "convert_sim_nocode.txt", "convert_sim_failed.txt"])
def test_parse_refuses_bad_output(case):
    with pytest.raises(convert.ConvertError):
        convert.parse_runs((CASES / case).read_text())


def test_parse_refuses_empty_output():
    with pytest.raises(convert.ConvertError):
        convert.parse_runs("Not a sign-off.\n")


def test_residues_print_in_millivolts_in_order():
    lines = convert.residue_lines({"residue2": -0.2, "residue1": 0.4})
    assert lines[0].split()[-2:] == ["400.000", "mV"] and "decision  1" in lines[0]
    assert lines[1].split()[-2:] == ["-200.000", "mV"]


@pytest.mark.parametrize("vin, gain", [(0.09, 8), (-0.1, 8), (0.8, 1), (-0.4, 2)])
def test_request_inside_full_scale_passes(vin, gain):
    convert.check_request(vin, gain, 10, "tt_1v80_27c", KNOWN)


@pytest.mark.parametrize("vin, gain, bits, corner", [
    (0.11, 8, 10, "tt_1v80_27c"),
    (-0.81, 1, 10, "tt_1v80_27c"),
    (0.0, 0, 10, "tt_1v80_27c"),
    (0.0, 9, 10, "tt_1v80_27c"),
    (0.0, 2.5, 10, "tt_1v80_27c"),
    (0.0, 1, 5, "tt_1v80_27c"),
    (0.0, 1, 11, "tt_1v80_27c"),
    (0.0, 1, 10, "nokit_1v80_27c"),
])
def test_request_outside_range_is_refused(vin, gain, bits, corner):
    with pytest.raises(convert.ConvertError):
        convert.check_request(vin, gain, bits, corner, KNOWN)


def test_refused_request_runs_nothing(monkeypatch):
    def must_not_run(*_):
        raise AssertionError("a refused request reached the simulator")

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(convert, "simulate", must_not_run)
    assert convert.main(["one", "--vin", "0.2", "--gain", "8"]) != 0
    assert convert.main(["one", "--corner", "nokit_1v80_27c"]) != 0


def test_corners_come_from_the_limits():
    names = convert.corners(ROOT / "signoff/damsac.limits.toml")
    assert "tt_1v80_27c" in names and "ff_1v98_70c" in names and len(names) == 5
    assert convert.typical_inputs(ROOT / "signoff/damsac.limits.toml") == [-0.70, -0.3508, 0.01, 0.4008, 0.75]
