# ----------------------------------------------------------------------------
# test_model.py   known answers for the model and its measurements
# ----------------------------------------------------------------------------

import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import bench  # noqa: E402
import damsac_model as model  # noqa: E402
import linearity  # noqa: E402
import measure  # noqa: E402

POINTS = 4096
CYCLES = measure.coherent_cycles(POINTS, 25e3, 1e3)
LSB = 1.6 / 1024


def ideal_quantiser(vin):
    return np.clip(np.floor(vin / LSB + 512), 0, 1023).astype(int)


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------

def test_coherent_cycles_are_odd_and_near_1khz():
    assert CYCLES == 163
    assert measure.coherent_cycles(4096, 25e3, 1.01e3) == 165


def test_ideal_quantiser_at_minus_1_dbfs():
    codes = ideal_quantiser(measure.tone(POINTS, CYCLES, 0.8 * 10 ** (-1 / 20)))
    # 6.02 N + 1.76 - 1 dB
    assert measure.sndr_db(codes, CYCLES) == pytest.approx(60.96, abs=0.3)


def test_half_amplitude_loses_6_db():
    full = ideal_quantiser(measure.tone(POINTS, CYCLES, 0.8 * 10 ** (-1 / 20)))
    half = ideal_quantiser(measure.tone(POINTS, CYCLES, 0.4 * 10 ** (-1 / 20)))
    loss = measure.sndr_db(full, CYCLES) - measure.sndr_db(half, CYCLES)
    assert loss == pytest.approx(6.02, abs=0.4)


def test_swapped_sign_keeps_sndr():
    codes = ideal_quantiser(measure.tone(POINTS, CYCLES, 0.8 * 10 ** (-1 / 20)))
    assert measure.sndr_db(1023 - codes, CYCLES) == pytest.approx(measure.sndr_db(codes, CYCLES), abs=1e-9)


def test_incoherent_tone_fails():
    n = np.arange(POINTS)
    vin = 0.7 * np.sin(2 * np.pi * (CYCLES + 0.37) * n / POINTS)
    with pytest.raises(measure.RecordError):
        measure.sndr_db(ideal_quantiser(vin), CYCLES)


def test_wrong_cycle_count_fails():
    codes = ideal_quantiser(measure.tone(POINTS, CYCLES, 0.7))
    with pytest.raises(measure.RecordError):
        measure.sndr_db(codes, CYCLES + 2)


def test_garbled_record_fails():
    codes = ideal_quantiser(measure.tone(POINTS, CYCLES, 0.7)).astype(float)
    codes[100] = np.nan
    with pytest.raises(measure.RecordError):
        measure.sndr_db(codes, CYCLES)
    with pytest.raises(measure.RecordError):
        measure.sndr_db([], CYCLES)


# ----------------------------------------------------------------------------
# Model at zero error
# ----------------------------------------------------------------------------

def test_codes_typ_inputs_by_hand():
    # vin/LSB + 511.5: 286.988, 517.9 and 768.012 lie inside codes 287, 518
    # and 768. The end points, 63.5 and 991.5, lie on code edges, where the
    # sign of a residue of about 1e-16 V decides between two codes.
    codes = model.convert(np.array([-0.70, -0.3508, 0.01, 0.4008, 0.75]), model.Parameters())
    assert list(codes[1:4]) == [287, 518, 768]
    assert codes[0] in (63, 64)
    assert codes[4] in (991, 992)


def test_ideal_model_matches_ideal_quantiser():
    vin = np.linspace(-0.79, 0.79, 5001)
    vin = vin[np.abs(vin / LSB - np.round(vin / LSB)) > 1e-6]
    assert np.array_equal(model.convert(vin, model.Parameters()), ideal_quantiser(vin))


def test_fewer_bits_are_msb_aligned():
    params = model.Parameters(bits=6)
    codes = model.convert(np.array([0.01, -0.51]), params)
    assert list(codes % 16) == [0, 0]
    assert list(codes) == [512, 176]


def test_twelve_bits_match_a_12_bit_quantiser():
    lsb = 1.6 / 4096
    vin = np.linspace(-0.79, 0.79, 5001)
    vin = vin[np.abs(vin / lsb - np.round(vin / lsb)) > 1e-6]
    ideal = np.clip(np.floor(vin / lsb + 2048), 0, 4095).astype(int)
    assert np.array_equal(model.convert(vin, model.Parameters(bits=12)), ideal)
    # 0.01 V is 25.6 12-bit LSBs above the centre, a quarter code above 10-bit 518
    assert model.convert(np.array([0.01]), model.Parameters(bits=12))[0] == 2073


def test_ideal_12_bit_model_at_minus_1_dbfs():
    vin = measure.tone(POINTS, CYCLES, 0.8 * 10 ** (-1 / 20))
    codes = model.convert(vin, model.Parameters(bits=12))
    assert measure.sndr_db(codes, CYCLES) == pytest.approx(73.0, abs=0.4)
    # two bits fewer cost 12 dB
    assert measure.sndr_db(model.convert(vin, model.Parameters()), CYCLES) == pytest.approx(60.96, abs=0.3)


def test_gain_error_moves_codes():
    vin = np.array([0.4008])
    assert model.convert(vin, model.Parameters(cvar_cint=1.01))[0] == 771


# ----------------------------------------------------------------------------
# Halving error against its closed form
# ----------------------------------------------------------------------------

def closed_form_msb_dnl(ratio, steps=9):
    """DNL of code 512 from the step sizes 0.8 r^k, end codes left out"""
    step = [0.8 * ratio ** k for k in range(1, steps + 1)]
    width_512 = step[0] - sum(step[1:])
    lowest = -sum(step)              # edge of code 1
    highest = sum(step[:-1])         # edge of code 1022
    return width_512 / ((highest - lowest) / 1021) - 1


@pytest.mark.parametrize("ratio", [0.5, 0.5009, 0.4991])
def test_halving_error_gives_closed_form_dnl_at_msb(ratio):
    params = model.Parameters(share_p=ratio, share_n=ratio)
    ramp = np.linspace(-0.8, 0.8, 2 ** 20, endpoint=False)
    result = measure.code_density(model.convert(ramp, params))
    dnl_512 = result["dnl"][512 - 1]
    assert dnl_512 == pytest.approx(closed_form_msb_dnl(ratio), abs=0.01)


def test_closed_form_of_a_known_error():
    # r = 0.5009, a halving error of 0.18%: code 512 is 0.8 (r - r^2 - ... - r^9)
    # wide, 0.149 mV against a mean code width of 1.568 mV: a DNL of -0.905 LSB
    assert closed_form_msb_dnl(0.5009) == pytest.approx(-0.905, abs=0.002)


# ----------------------------------------------------------------------------
# Linearity from a ramp
# ----------------------------------------------------------------------------

def test_ideal_ramp_is_linear():
    ramp = np.linspace(-0.8, 0.8, 2 ** 16, endpoint=False)
    result = measure.code_density(ideal_quantiser(ramp))
    assert np.max(np.abs(result["dnl"])) < 0.02
    assert np.max(np.abs(result["inl"])) < 0.02
    assert result["missing_codes"] == 0


def test_missing_code_is_found():
    codes = ideal_quantiser(np.linspace(-0.8, 0.8, 2 ** 16, endpoint=False))
    codes[codes == 300] = 301
    result = measure.code_density(codes)
    assert result["missing_codes"] == 1
    assert result["dnl"][300 - 1] == pytest.approx(-1.0)
    assert result["dnl"][301 - 1] == pytest.approx(1.0, abs=0.02)


def test_falling_ramp_fails():
    codes = ideal_quantiser(np.linspace(0.8, -0.8, 2 ** 16, endpoint=False))
    with pytest.raises(measure.RecordError):
        measure.code_density(codes)


def test_coarse_or_out_of_range_ramp_fails():
    with pytest.raises(measure.RecordError):
        measure.code_density(ideal_quantiser(np.linspace(-0.8, 0.8, 2000)))
    with pytest.raises(measure.RecordError):
        measure.code_density(np.array([0, 5, 1024]))


# ----------------------------------------------------------------------------
# Simulation output
# ----------------------------------------------------------------------------

def test_figures_are_read():
    text = (CASES / "model_frontend_log.txt").read_text()
    values = bench.figures(text, bench.FRONTEND_FIGURES, "case")
    assert values["out_a"] == pytest.approx(0.3996828)
    assert values["before10"] == pytest.approx(-7.025e-4)


def test_missing_figure_fails():
    text = (CASES / "model_frontend_log.txt").read_text().replace("before7", "beforex")
    with pytest.raises(bench.BenchError):
        bench.figures(text, bench.FRONTEND_FIGURES, "case")


def test_garbled_figure_fails():
    text = (CASES / "model_frontend_log.txt").read_text().replace("-5.5900000000e-03", "nan")
    with pytest.raises(bench.BenchError):
        bench.figures(text, bench.FRONTEND_FIGURES, "case")


def test_steps_that_fit_no_ratio_fail():
    front = bench.figures((CASES / "model_frontend_log.txt").read_text(), bench.FRONTEND_FIGURES, "case")
    front["before3"] = front["before2"]
    front["before4"] = front["before2"]
    with pytest.raises(bench.BenchError):
        bench.fit_steps(front)


def test_parameters_from_block_figures():
    front = bench.figures((CASES / "model_frontend_log.txt").read_text(), bench.FRONTEND_FIGURES, "case")
    loop = {"ota_gain": 1e4, "pre_gain": 50.0, "ota_noise_v": 4e-4, "pre_noise_v": 0.015}
    caps = dict(c1=1e-12, c2=1e-12, cint=1e-12, coff=1e-12, cvar=1e-12, cstore=0.5e-12)
    params = bench.parameters(front, loop, caps, 300.0)
    # levels of a conversion of 0.4 V with steps 0.8 r^k + E, r = 0.5, E = -0.08 mV
    # for the two subtracting steps and +0.1 mV for the seven adding ones
    assert params.share_p == pytest.approx(0.5, abs=1e-6)
    assert params.share_n == params.share_p
    assert params.subtract_charge == pytest.approx(0.00008, abs=1e-8)
    assert params.add_charge == pytest.approx(0.0001, abs=1e-8)
    assert params.step_misfit < 1e-7
    assert params.transfer_offset == pytest.approx(-3.4e-5)
    assert params.comp_offset == pytest.approx(-1e-3 / 50 + 3.4e-5)
    assert params.decision_noise == pytest.approx(0.015 / 50)


def test_capacitors_read_from_netlist():
    caps = bench.capacitances(CASES / "model_cells.spice", gain=2)
    assert caps["c1"] == pytest.approx(2e-15 * 22.2 * 22.2)
    assert caps["c2"] == pytest.approx(2e-15 * 22.0 * 22.2)
    assert caps["cvar"] == pytest.approx(2 * 2e-15 * 22.2 * 22.2)
    assert caps["cstore"] == pytest.approx(2e-15 * 16 * 16)


def test_netlist_without_core_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "model_cells.spice").read_text().replace(".subckt core", ".subckt other"))
    with pytest.raises(bench.BenchError):
        bench.capacitances(netlist, gain=1)


# ----------------------------------------------------------------------------
# Per-seed records
# ----------------------------------------------------------------------------

def test_worst_seed_in_either_order():
    low = {"seed": 1, "sndr_db": 55.0}
    high = {"seed": 2, "sndr_db": 58.0}
    assert linearity.worst([low, high], "sndr_db", largest=False) is low
    assert linearity.worst([high, low], "sndr_db", largest=False) is low
    assert linearity.worst([low, high], "sndr_db") is high
    assert linearity.worst([high, low], "sndr_db") is high


def test_run_without_figures_fails(tmp_path):
    folder = tmp_path / "tt_1v80_27c_sample_3"
    folder.mkdir()
    (folder / "command.log").write_text("inl_min_lsb = -0.3\nsndr_db = 57\n")
    with pytest.raises(linearity.RecordError):
        linearity.read_run(folder)
    with pytest.raises(linearity.RecordError):
        linearity.read_runs(tmp_path / "nothing")


# ----------------------------------------------------------------------------
# Error budget
# ----------------------------------------------------------------------------

import noise_budget  # noqa: E402


def test_budget_of_an_ideal_converter_is_quantization_alone():
    ideal = model.Parameters(temperature=noise_budget.ABSOLUTE_ZERO)
    for bits in (10, 12):
        row = noise_budget.budget(ideal, bits)
        lsb = 1.6 / 2 ** bits
        assert row["quantization"] == pytest.approx(lsb / np.sqrt(12), rel=0.05)
        assert row["ktc"] < 0.05 * row["quantization"] and row["static"] < 0.05 * row["quantization"]


def test_budget_finds_a_known_decision_noise():
    params = model.Parameters(temperature=noise_budget.ABSOLUTE_ZERO, decision_noise=300e-6)
    row = noise_budget.budget(params, 12)
    assert row["decision"] == pytest.approx(300e-6, rel=0.15)
    assert row["ktc"] < 20e-6


def test_budget_needs_parameters(tmp_path):
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.read_parameters(tmp_path)
    (tmp_path / "parameters.json").write_text('{"gain": 1, "no_such_term": 2}')
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.read_parameters(tmp_path)
