"""Known-answer tests of the datasheet curves' readers"""

import importlib.util
import shutil
from pathlib import Path

import matplotlib.image
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUN = CASES / "datasheet_run"
GARBLED = CASES / "datasheet_garbled"

spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "doc" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

DC_COLUMNS = ("i-sweep", "v(vcore)")


def test_dc_sweep_reads_right():
    print("datasheet: DC sweep of the known case")
    data = plots.read_wrdata(RUN / "ldo" / "tt_vdd_2.0" / "ldo_dc.txt", DC_COLUMNS, 5)
    assert list(data["i-sweep"]) == pytest.approx([0, 50e-6, 100e-6, 150e-6, 200e-6])
    assert list(data["v(vcore)"]) == pytest.approx([1.2, 1.199, 1.198, 1.197, 1.196])


def test_step_and_startup_read_right():
    print("datasheet: load step and start-up of the known case")
    step = plots.read_wrdata(RUN / "ldo" / "tt_vdd_2.0" / "ldo_step.txt", ("step_time", "vcore", "sw_full"), 50)
    assert step["step_time"][20] == pytest.approx(180e-6)
    assert step["vcore"][19] == pytest.approx(1.195) and step["vcore"][20] == pytest.approx(1.19)
    assert step["sw_full"][59] == pytest.approx(1.2) and step["sw_full"][60] == 0
    startup = plots.read_wrdata(RUN / "startup" / "tt" / "startup.txt",
                                ("startup_time", "vrect", "vcore", "por_n"), 100)
    assert startup["startup_time"][40] == pytest.approx(200e-6)
    assert startup["vrect"][10] == pytest.approx(1.25) and startup["vcore"][10] == pytest.approx(0.6)
    assert startup["por_n"][39] == 0 and startup["por_n"][40] == pytest.approx(1.2)


def test_trim_sweep_reads_right():
    print("datasheet: trim sweep of the known case")
    volts = plots.read_trim_sweep(RUN / "clamp" / "tt" / "trim_sweep.csv")
    assert len(volts) == 32
    assert volts[0] == pytest.approx(2.47) and volts[31] == pytest.approx(2.78)


def test_iv_sweep_reads_right():
    print("datasheet: model bench sweep of the known case")
    code, temp_c, volts, amps = plots.read_iv_sweep(RUN / "model" / "tt" / "sweep_code31.txt")
    assert (code, temp_c) == (31, 27)
    assert volts[0] == pytest.approx(2.6) and amps[0] == pytest.approx(1e-9)
    assert volts[3] == pytest.approx(2.9) and amps[3] == pytest.approx(1e-6)
    points = plots.read_fit_points(RUN / "model" / "tt" / "fit_points.txt")
    assert list(points[1]) == pytest.approx([31, 1e-6, 2.9, 2.899])


@pytest.mark.parametrize("name", ["ldo_dc_letter.txt", "ldo_dc_swapped.txt", "ldo_dc_short_row.txt",
                                  "ldo_dc_backwards.txt", "ldo_dc_nan.txt", "no_such_file.txt"])
def test_garbled_or_missing_wrdata_fails(name):
    print(f"datasheet: {name} must fail")
    with pytest.raises(plots.DataError):
        plots.read_wrdata(GARBLED / name, DC_COLUMNS, 5)


def test_too_few_rows_fail():
    print("datasheet: a sweep shorter than asked must fail")
    with pytest.raises(plots.DataError):
        plots.read_wrdata(RUN / "ldo" / "tt_vdd_2.0" / "ldo_dc.txt", DC_COLUMNS, 6)


@pytest.mark.parametrize("name", ["trim_sweep_order.csv", "trim_sweep_truncated.csv", "no_such_file.csv"])
def test_garbled_or_missing_trim_sweep_fails(name):
    print(f"datasheet: {name} must fail")
    with pytest.raises(plots.DataError):
        plots.read_trim_sweep(GARBLED / name)


def test_garbled_iv_header_fails():
    print("datasheet: a sweep without its temperature must fail")
    with pytest.raises(plots.DataError):
        plots.read_iv_sweep(GARBLED / "model_sweep_header.txt")


def test_netlist_labels():
    print("datasheet: netlist labels from the run's cells")
    runs = plots.bench_runs([RUN], "clamp")
    assert [plots.netlist_of(run) for run in runs] == ["extracted", "extracted"]
    assert plots.netlist_of(plots.bench_runs([RUN], "ldo")[0]) == "schematic"


def test_samples_kept_apart_from_corners():
    print("datasheet: the sample runs stay out of the corner curves")
    nominal = plots.nominal_runs([RUN], "clamp", ("tt",))
    assert [run.path.name for run in nominal] == ["tt"]
    spread = [run for run in plots.bench_runs([RUN], "clamp") if run.sample]
    assert [(run.corner, run.sample) for run in spread] == [("tt", 1)]


def test_missing_corner_fails():
    print("datasheet: a corner without a run must fail")
    with pytest.raises(plots.DataError):
        plots.nominal_runs([RUN], "ldo", ("tt", "ss_cold"))


def test_unparsed_folder_fails(tmp_path):
    print("datasheet: an unparsed run folder must fail")
    shutil.copytree(RUN / "ldo", tmp_path / "ldo")
    (tmp_path / "ldo" / "tt vdd 2.0").mkdir()
    with pytest.raises(plots.DataError):
        plots.bench_runs([tmp_path], "ldo")


def test_generator_writes_every_curve(tmp_path):
    print("datasheet: every curve of the known case, 600 x 400")
    assert plots.main([str(RUN), "--corners", "tt", "--out", str(tmp_path)]) == 0
    for curve in plots.CURVES:
        image = matplotlib.image.imread(tmp_path / f"datasheet_{curve}.png")
        assert image.shape[:2] == (400, 600)


def test_generator_fails_on_a_missing_file(tmp_path):
    print("datasheet: a run without its sweep file must fail and write nothing")
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "startup" / "tt" / "startup.txt").unlink()
    out = tmp_path / "png"
    assert plots.main([str(run), "--corners", "tt", "--out", str(out)]) == 1
    assert not out.exists()
