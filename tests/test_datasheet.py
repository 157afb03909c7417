# ----------------------------------------------------------------------------
# test_datasheet.py   known-answer tests of the datasheet generator
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases"
TABLE = CASES / "datasheet_table.md"
VALUES = CASES / "datasheet_values.csv"
PENDING = CASES / "datasheet_pending"


def case_specs():
    """The rows of signoff/damsac.toml that the case table holds."""
    abouts = datasheet.read_table(TABLE)
    return [spec for spec in datasheet.read_config(ROOT / "signoff" / "damsac.toml") if spec["about"] in abouts]


def case_rows():
    return datasheet.join_rows(case_specs(), datasheet.read_table(TABLE), datasheet.read_values(VALUES),
                               datasheet.read_pending(PENDING))


# ----------------------------------------------------------------------------
# Known rows
# ----------------------------------------------------------------------------

def test_a_known_row_keeps_its_figures_source_and_run():
    row = {row.name: row for row in case_rows()}["codes_corners"]
    assert (row.low, row.high, row.unit) == (-6, 6, "LSB")
    assert [value for value, _ in row.values] == [-0.5, -0.5, 2, -2.5]
    assert row.worst == (-2.5, "ss_1v62_70c vin=0.75")
    assert (row.source, row.run, row.status, row.own) == ("extracted core", "damsac.toml", "met", False)


def test_the_known_row_as_printed():
    lines = datasheet.electrical_table(case_rows()).splitlines()
    assert lines[2] == ("| codes_corners | Transistors with extracted core, every corner: the same five inputs, "
                        "each within 6 LSB | −6 to 6 LSB | −2.5 LSB | 2 LSB | ss_1v62_70c vin=0.75 | extracted core "
                        "| signoff run, damsac.toml | met |")


def test_loop_rows_of_the_schematic_and_the_extracted_core():
    rows = {row.name: row for row in case_rows()}
    assert rows["ota_pm_sampling"].source == "extracted core"
    assert rows["ota_pm_sampling"].worst == (53.7591, "ff_1v98_70c")
    core = datasheet.core_rows(datasheet.read_config(ROOT / "signoff" / "core.toml"),
                               datasheet.read_values(CASES / "datasheet_core_values.csv"))
    assert (core[0].source, core[0].run, core[0].worst) == ("extracted core alone", "core.toml", (78.6, "ff_1v98_70c"))


def test_pending_and_stretch_rows_are_printed_as_such():
    rows = {row.name: row for row in case_rows()}
    assert rows["sndr_model"].pending.startswith("bench not built yet: the Python model")
    assert rows["sndr_stretch"].stretch and rows["sndr_stretch"].shares == "sndr_model"
    text = datasheet.electrical_table(case_rows())
    assert "| not run | pending, bench not built yet: the Python model" in text
    assert "| sndr_stretch (stretch) |" in text and "not measured (stretch), bench of sndr_model |" in text


def test_open_items_in_plain_words():
    lines = datasheet.open_items(datasheet.read_pending(PENDING)).splitlines()
    assert lines[0] == ("- Row sndr_model is not measured yet, because its bench is not built: "
                        "the Python model and the block simulations that feed it come later.")
    assert lines[1].endswith("not built: it needs the Python model beside the extracted-core conversions.")
    assert lines[2] == "- The planted controller fault aimed at its bench (fault-logic) is not built yet."


def test_a_bench_without_a_source_fails():
    specs = [dict(spec, figure="tuned.error_lsb") if spec["name"] == "codes_corners" else spec
             for spec in case_specs()]
    with pytest.raises(datasheet.DatasheetError, match="tuned"):
        datasheet.join_rows(specs, datasheet.read_table(TABLE), datasheet.read_values(VALUES), [])


def test_rows_missing_on_either_side_fail():
    table, values = datasheet.read_table(TABLE), datasheet.read_values(VALUES)
    with pytest.raises(datasheet.DatasheetError, match="lacks"):
        datasheet.join_rows(case_specs()[1:], table, values, [])
    with pytest.raises(datasheet.DatasheetError, match="lacks the row"):
        datasheet.join_rows(case_specs() + [{"name": "extra", "about": "extra row", "figure": "convert.code"}],
                            table, values, [])


def test_a_table_and_values_of_different_runs_fail():
    values = datasheet.read_values(VALUES)
    values["codes_corners"] = [(-0.5, "tt_1v80_27c vin=0.75", "schematic")]
    with pytest.raises(datasheet.DatasheetError, match="one run"):
        datasheet.join_rows(case_specs(), datasheet.read_table(TABLE), values, [])


def test_a_worst_value_unlike_signoffs_fails():
    table = datasheet.read_table(TABLE)
    about = next(about for about in table if about.startswith("Transistors with extracted core"))
    table[about]["Worst"] = 2.0
    with pytest.raises(datasheet.DatasheetError, match="signoff's"):
        datasheet.join_rows(case_specs(), table, datasheet.read_values(VALUES), [])


# ----------------------------------------------------------------------------
# Worst values, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[(-2.5, "a"), (2.0, "b")], [(2.0, "b"), (-2.5, "a")]])
def test_worst_of_a_two_sided_limit_in_either_order(values):
    assert datasheet.worst(values, -3, 3) == (-2.5, "a")
    assert datasheet.worst(values, -3, 2.2) == (2.0, "b")


@pytest.mark.parametrize("values", [[(53.8, "ff"), (65.4, "ss")], [(65.4, "ss"), (53.8, "ff")]])
def test_worst_of_a_one_sided_limit_in_either_order(values):
    assert datasheet.worst(values, low=45) == (53.8, "ff")
    assert datasheet.worst(values, high=70) == (65.4, "ss")


def test_equal_worst_values_keep_the_first():
    assert datasheet.worst([(-0.5, "vin=-0.7"), (-0.5, "vin=0.75")], -3, 3) == (-0.5, "vin=-0.7")


def test_a_row_without_values_or_limits_has_no_worst():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst([], -3, 3)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst([(1.0, "a")])


@pytest.mark.parametrize("reverse", [False, True])
def test_linearity_summary_in_either_order(reverse):
    seeds = datasheet.read_linearity(CASES / "datasheet_linearity.csv")
    summary = datasheet.linearity_summary(seeds[::-1] if reverse else seeds)
    assert summary["inl"] == (0.67, 2)
    assert summary["dnl"] == (-0.61, 2)
    assert (summary["missing_max"], summary["missing_seeds"]) == (1, 1)
    assert summary["sndr"] == (56.8, 58.9)
    assert summary["enob"] == (9.14, 9.49)


# ----------------------------------------------------------------------------
# Other inputs
# ----------------------------------------------------------------------------

def test_supply_ratios_keep_each_corner_apart():
    corners = datasheet.read_supply(CASES / "datasheet_supply.csv")
    assert corners["ff_1v98_70c"]["peak_50ns_ratio"] == 1.675
    assert corners["tt_1v80_27c"]["peak_50ns_ratio"] == 1.132
    table = datasheet.supply_table(corners)
    assert "| ff_1v98_70c | 14.10 µA | 424.00 µA | 3.18 | 1.68 | 1.13 |" in table


@pytest.mark.parametrize("case", ["datasheet_supply_garbled.csv", "datasheet_values.csv"])
def test_a_garbled_supply_record_fails(case):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_supply(CASES / case)


def test_codes_points_by_corner_and_input():
    points = datasheet.codes_points(case_rows())
    assert points["ss_1v62_70c"] == [(-0.7, 2.0), (0.75, -2.5)]
    assert points["tt_1v80_27c"] == [(-0.7, -0.5), (0.75, -0.5)]


def test_power_figures_are_recorded_with_their_command(tmp_path):
    output = tmp_path / "power_blocks.csv"
    datasheet.record_power(CASES / "datasheet_power_run.log", output)
    figures, command = datasheet.read_power(output)
    assert command == "signoff sim signoff/damsac.toml power_blocks --corner tt_1v80_27c"
    assert dict(figures)["i_core_ua"] == pytest.approx(9.73946)
    assert dict(figures)["i_switches_ua"] == pytest.approx(-9.29157e-5)
    assert datasheet.show_current(dict(figures)["i_latch_ua"]) == "21 nA"


def test_a_missing_figure_gives_a_note_and_a_warning(tmp_path):
    warnings = []
    text = datasheet.figure_or_note(tmp_path / "linearity.png", "INL and DNL", "make linearity", warnings)
    assert "not available yet" in text and "make linearity" in text
    assert len(warnings) == 1


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_a_garbled_table_fails():
    with pytest.raises(datasheet.DatasheetError, match="limit"):
        datasheet.read_table(CASES / "datasheet_table_garbled.md")


def test_garbled_values_fail():
    with pytest.raises(datasheet.DatasheetError, match="lots"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


def test_values_given_as_a_table_fail():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(TABLE)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(VALUES)


def test_missing_files_fail(tmp_path, capsys):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_table(tmp_path / "table.md")
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")
    assert datasheet.main(["--build", str(tmp_path), "--output", str(tmp_path / "datasheet.md")]) == 1
    assert "table.md is missing" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()

