# ----------------------------------------------------------------------------
# test_convert.py   known-answer tests of the conversion runner
# ----------------------------------------------------------------------------
import re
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


def test_residues_stop_at_the_last_decision():
    figures = {f"residue{k}": 0.001 * k for k in range(1, 13)}
    assert len(convert.residue_lines(figures, 6)) == 6
    assert "decision 12" in convert.residue_lines(figures, 12)[-1]


@pytest.mark.parametrize("vin, gain, bits", [(0.09, 8, 10), (-0.1, 8, 6), (0.8, 1, 12), (-0.4, 2, 11)])
def test_request_inside_full_scale_passes(vin, gain, bits):
    convert.check_request(vin, gain, bits, "tt_1v80_27c", KNOWN)


@pytest.mark.parametrize("vin, gain, bits, corner", [
    (0.11, 8, 10, "tt_1v80_27c"),
    (-0.81, 1, 10, "tt_1v80_27c"),
    (0.0, 0, 10, "tt_1v80_27c"),
    (0.0, 9, 10, "tt_1v80_27c"),
    (0.0, 2.5, 10, "tt_1v80_27c"),
    (0.0, 1, 5, "tt_1v80_27c"),
    (0.0, 1, 13, "tt_1v80_27c"),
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


# ----------------------------------------------------------------------------
# Ideal codes at fewer bits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code, vin, gain, bits, error", [
    (2048, 0.01, 1, 6, 0.1),    # 6-bit code 32 for a centre of 31.9
    (256, -0.70, 1, 6, 0.5),    # code 4 on its lower edge
    (2072, 0.01, 1, 10, 0.1),   # 10-bit code 518 on code[11:2]
    (3068, 0.40, 1, 10, -0.5),
    (1024, -0.05, 8, 6, 0.5),   # x8 scales the LSB, not the code
    (2073, 0.01, 1, 12, -0.1),  # 12-bit centre 2073.1
    (3071, 0.40, 1, 12, -0.5),  # on the lower edge of 3071
])
def test_error_is_counted_in_lsbs_of_the_conversion(code, vin, gain, bits, error):
    assert convert.error_lsb(code, vin, gain, bits) == pytest.approx(error, abs=1e-9)


def test_a_factor_of_two_or_a_swapped_sign_shows():
    assert convert.error_lsb(2048, 0.02, 1, 6) == pytest.approx(-0.3)
    assert convert.error_lsb(2048, -0.01, 1, 6) == pytest.approx(0.9)
    assert convert.error_lsb(2048, 0.002, 1, 12) == pytest.approx(-4.62)
    assert convert.error_lsb(2048, -0.002, 1, 12) == pytest.approx(5.62)


def test_the_bench_computes_the_same_error():
    deck = (ROOT / "benches/convert.sp").read_text()
    expression = re.search(r"\.meas tran error_lsb param='(.*)'", deck)[1]
    for code, vin, gain, bits in [(2048, 0.01, 1, 6), (2072, 0.01, 1, 10), (1200, -0.03, 4, 8), (2073, 0.01, 1, 12)]:
        names = {"code": code, "vin": vin, "bits": bits, "pow": pow, "lsb_n": 1.6 / 2 ** bits / gain}
        bench = eval(expression.replace("^", "**"), {"__builtins__": {}}, names)
        assert bench == pytest.approx(convert.error_lsb(code, vin, gain, bits))


def test_the_netlist_named_follows_the_core_layout(tmp_path):
    drawn = tmp_path / "drawn.toml"
    drawn.write_text('[[cell]]\nname = "core"\nlayout = "build/layout/core.gds"\n')
    plain = tmp_path / "plain.toml"
    plain.write_text('[[cell]]\nname = "core"\nschematic = ["spice/core.spice"]\n')
    assert convert.netlist_kind(drawn) == "extracted core"
    assert convert.netlist_kind(plain) == "schematic"
