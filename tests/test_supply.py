# ----------------------------------------------------------------------------
# test_supply.py   known answers for the supply-current figures
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import supply_current  # noqa: E402
import supply_plot  # noqa: E402
import sndr_yield as yield_tool  # noqa: E402


def pulse_record(tmp_path, charge=1e-12, width=10e-9, mean=10e-6):
    """10 uA with one square pulse of the given charge at 20 us, as wrdata writes it (current negative)"""
    time = np.linspace(0, 40e-6, 400001)
    current = np.full_like(time, mean)
    current[(time >= 20e-6) & (time < 20e-6 + width)] += charge / width
    path = tmp_path / "supply_current.txt"
    np.savetxt(path, np.column_stack([time, -current]))
    return path


def test_a_known_pulse_gives_its_window_peaks(tmp_path):
    time, current = supply_current.read_current(pulse_record(tmp_path))
    found = supply_current.figures(time, current, 5e-6, 35e-6)
    mean = 10e-6 + 1e-12 / 30e-6
    assert found["i_mean_ua"] == pytest.approx(mean * 1e6, rel=1e-3)
    assert found["peak_10ns_ratio"] == pytest.approx((10e-6 + 100e-6) / mean, rel=2e-3)
    assert found["peak_50ns_ratio"] == pytest.approx((10e-6 + 20e-6) / mean, rel=1e-2)
    assert found["peak_250ns_ratio"] == pytest.approx((10e-6 + 4e-6) / mean, rel=1e-2)
    assert found["i_peak_ua"] == pytest.approx(110, rel=1e-3)


def test_twice_the_charge_shows(tmp_path):
    one = supply_current.figures(*supply_current.read_current(pulse_record(tmp_path)), 5e-6, 35e-6)
    two = supply_current.figures(*supply_current.read_current(pulse_record(tmp_path, charge=2e-12)), 5e-6, 35e-6)
    assert two["peak_50ns_ratio"] - 1 == pytest.approx(2 * (one["peak_50ns_ratio"] - 1), rel=0.02)


def test_the_sign_of_the_record_matters(tmp_path):
    path = pulse_record(tmp_path)
    data = np.loadtxt(path)
    data[:, 1] = -data[:, 1]
    np.savetxt(path, data)
    time, current = supply_current.read_current(path)
    with pytest.raises(supply_current.SupplyError):
        supply_current.figures(time, current, 5e-6, 35e-6)


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(supply_current.SupplyError):
        supply_current.read_current(tmp_path / "supply_current.txt")
    (tmp_path / "supply_current.txt").write_text("0 1\n1e-9 x\n")
    with pytest.raises(supply_current.SupplyError):
        supply_current.read_current(tmp_path / "supply_current.txt")


def test_a_window_outside_the_record_fails(tmp_path):
    time, current = supply_current.read_current(pulse_record(tmp_path))
    with pytest.raises(supply_current.SupplyError):
        supply_current.figures(time, current, 5e-6, 45e-6)


def test_the_plot_tool_needs_both_corners(tmp_path):
    (tmp_path / "tt_1v80_27c").mkdir()
    with pytest.raises(supply_plot.RecordError):
        supply_plot.read_corner(tmp_path / "tt_1v80_27c")


# ----------------------------------------------------------------------------
# Yield records
# ----------------------------------------------------------------------------

def write_sample(root, corner, sample, sndr, sndr12):
    folder = root / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        f"halving_error_pct = 0.001\ndecision_noise_uv = 250\nktc_total_uv = 230\n"
        f"sndr_db = {sndr}\nsndr12_db = {sndr12}\n")


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_yield_finds_the_lowest_sample_in_either_order(tmp_path, order):
    values = {1: (56.5, 58.0), 2: (57.5, 59.5)}
    for sample in order:
        write_sample(tmp_path, "tt_1v80_27c", sample, *values[sample])
    table = yield_tool.summary(yield_tool.read_runs(tmp_path))
    row = table["tt_1v80_27c"]
    assert row["sndr_db_min"] == 56.5 and row["sndr_db_min_sample"] == 1
    assert row["sndr_db_under"] == 1 and row["sndr12_db_under"] == 1


def test_yield_refuses_a_garbled_or_missing_run(tmp_path):
    with pytest.raises(yield_tool.RecordError):
        yield_tool.read_runs(tmp_path)
    write_sample(tmp_path, "tt_1v80_27c", 1, "nan", 58.0)
    with pytest.raises(yield_tool.RecordError):
        yield_tool.read_runs(tmp_path)
