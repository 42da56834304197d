"""Known-answer tests of the datasheet's characteristics table"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet_table"
CONFIG = CASE / "cerap.toml"
VALUES = CASE / "values.csv"

spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "doc" / "datasheet_table.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)
entry = generator.entry

CASE_GROUPS = (
    ("Clamp", (
        entry("Turn-on at 1 uA after trim", "clamp_von_trim", "clamp_von_trim_stretch"),
        entry("Turn-on, mismatch", "clamp_von_trim_mismatch"),
        entry("VRECT peak, 0 C", "top_rail_peak_cold"),
        entry("Shunt loop margin", "clamp_loop_margin"),
    )),
    ("Regulator", (entry("VCORE, lowest", "vcore_low"),)),
    ("Reset", (
        entry("VCORE at release", "reset_vcore_low", "reset_vcore_high"),
        entry("POR_N undershoot", "porn_undershoot"),
    )),
    ("Model", (entry("Model error", "model_rail_5ma"),)),
)


def run(monkeypatch, values, *extra):
    monkeypatch.setattr(generator, "DATASHEET", CASE_GROUPS)
    return generator.main([str(values), str(CONFIG), "--run", "the known case",
                           "--not-measured", "model_rail_5ma", *extra])


def line_of(lines, parameter):
    found = [line for line in lines if line.startswith(f"| {parameter} |")]
    assert len(found) == 1
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_known_table(monkeypatch, capsys):
    print("datasheet_table: the known case")
    capsys.readouterr()
    assert run(monkeypatch, VALUES) == 0
    assert capsys.readouterr().out == (CASE / "expected.md").read_text()


@pytest.mark.parametrize("order", [(1.0, 2.0, 4.0), (4.0, 2.0, 1.0), (2.0, 4.0, 1.0)])
def test_worst_in_every_order(order):
    print(f"datasheet_table: min and max of {order}")
    rows = generator.read_rows(CONFIG)
    values = {"clamp_loop_margin": {corner: (value, "deg") for corner, value in zip(("tt", "ss_cold", "ff_hot"), order)}}
    lines = generator.table(rows, values, (("Clamp", (entry("Margin", "clamp_loop_margin"),)),))
    cells = line_of(lines, "Margin")
    assert cells[2:5] == ["1", f"{order[0]:g}", "4"]


def test_extra_condition_follows_the_rows_words():
    print("datasheet_table: a condition that the rows' words leave out")
    rows = generator.read_rows(CONFIG)
    values = {"clamp_loop_margin": {"tt": (1.0, "deg")}}
    plain = line_of(generator.table(rows, values, (("Clamp", (entry("Margin", "clamp_loop_margin"),)),)), "Margin")
    extra = line_of(generator.table(rows, values, (("Clamp", (entry("Margin", "clamp_loop_margin",
                                                                      extra="edges of 1 us"),)),)), "Margin")
    assert extra[1] == f"{plain[1]}, edges of 1 us"
    assert extra[2:] == plain[2:]


def test_missing_row_in_the_run_fails(monkeypatch, capsys):
    print("datasheet_table: a row missing from the run")
    assert run(monkeypatch, CASE / "values_missing_row.csv") == 1
    assert "reset_vcore_high" in capsys.readouterr().err


def test_missing_row_in_the_configuration_fails():
    print("datasheet_table: a row missing from the configuration")
    rows = generator.read_rows(CONFIG)
    values = generator.read_values(VALUES)
    with pytest.raises(generator.TableError, match="not in the configuration"):
        generator.table(rows, values, (("Clamp", (entry("Leakage", "clamp_leak"),)),))


def test_garbled_value_fails(monkeypatch, capsys):
    print("datasheet_table: a garbled value")
    assert run(monkeypatch, CASE / "values_garbled.csv") == 1
    assert "'2.7x6' is not a number" in capsys.readouterr().err


def test_unparsed_line_fails(monkeypatch, capsys):
    print("datasheet_table: a line with a field left out")
    assert run(monkeypatch, CASE / "values_short_line.csv") == 1
    assert "unparsed line" in capsys.readouterr().err


def test_missing_file_fails(monkeypatch, capsys):
    print("datasheet_table: no values.csv")
    assert run(monkeypatch, CASE / "no_such_values.csv") == 1
    assert "missing" in capsys.readouterr().err


def test_stale_not_measured_fails(monkeypatch, capsys):
    print("datasheet_table: a row named as not measured that the run has")
    monkeypatch.setattr(generator, "DATASHEET", CASE_GROUPS)
    status = generator.main([str(VALUES), str(CONFIG), "--run", "the known case",
                             "--not-measured", "model_rail_5ma,vcore_low"])
    assert status == 1
    assert "vcore_low" in capsys.readouterr().err


def test_into_replaces_between_markers(monkeypatch, tmp_path):
    print("datasheet_table: the table written into a document")
    document = tmp_path / "datasheet.md"
    document.write_text(f"# Title\n\nBefore.\n\n{generator.BEGIN}\nold table\n{generator.END}\n\nAfter.\n")
    assert run(monkeypatch, VALUES, "--into", str(document)) == 0
    text = document.read_text()
    assert "old table" not in text
    assert text.startswith("# Title\n\nBefore.\n\n") and text.endswith("\n\nAfter.\n")
    assert (CASE / "expected.md").read_text().strip() in text

    document.write_text("# Title\n\nNo markers.\n")
    assert run(monkeypatch, VALUES, "--into", str(document)) == 1


def test_datasheet_rows_are_in_the_project():
    print("datasheet_table: every row of the datasheet is in signoff/cerap.toml")
    rows = generator.read_rows(ROOT / "signoff" / "cerap.toml")
    names = [name for _, items in generator.DATASHEET for item in items for name in item.rows]
    assert [name for name in names if name not in rows] == []
