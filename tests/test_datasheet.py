"""Datasheet curves"""

import numpy
import pytest

from quarel import datasheet, sweeps

PNG = b"\x89PNG\r\n\x1a\n"


def wrdata(path, scale, *vectors):
    # write a table as ngspice's wrdata does, the scale before each vector
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    numpy.savetxt(path, numpy.column_stack(columns), fmt="%.10e")


def check_png(path):
    assert path.is_file()
    assert path.read_bytes()[:8] == PNG
    assert path.stat().st_size < 100 * 1024
    print(f"{path.name}: {path.stat().st_size} bytes")


def output_run(folder, slope=2.0):
    # write VOUT of 1.1 V less slope times the load, and the rail less 0.15 V up to 1.1 V
    run = folder / "spec" / "curve_output" / "tt"
    load = numpy.arange(1, 51) * 10e-6
    for rail in ("1v5", "2v0", "3v0"):
        wrdata(run / f"load_{rail}.data", load, 1.1 - slope * load)
    for name in ("10u", "500u"):
        down = numpy.linspace(2.0, 1.2, 81)
        up = numpy.linspace(2.0, 3.0, 101)
        wrdata(run / f"rail_{name}_down.data", down, down - 5e-4, numpy.minimum(down - 0.15, 1.1))
        wrdata(run / f"rail_{name}_up.data", up, up - 5e-4, numpy.minimum(up - 0.15, 1.1))
    return folder


def sweep_csv(path, rows=None, header=",".join(sweeps.SWEEP_COLUMNS)):
    # write two corners and two loads, efficiency rising with received power
    if rows is None:
        rows = []
        for corner in ("tt", "ss_cold"):
            for load in (10e-6, 500e-6):
                for step in range(5):
                    power = (1 + step) * 1e-3
                    rows.append(f"{corner},{load},{3 + step * 0.5},{power},{1.5 + 0.3 * step},1.1,1.1,{60 + 5 * step}")
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def test_output_curve_reads_back_and_plots(tmp_path):
    print("a known load line and a rail that drops out below 1.25 V come back from the run folder")
    curves = datasheet.read_output(output_run(tmp_path / "run"))
    load, vout = curves["load"][1.5]
    assert load[0] == pytest.approx(10e-6)
    assert load[-1] == pytest.approx(500e-6)
    assert vout == pytest.approx(1.1 - 2.0 * load)
    rail, vout = curves["rail"][500e-6]
    assert len(rail) == 81 + 101 - 1
    assert numpy.all(numpy.diff(rail) > 0)
    assert vout[0] == pytest.approx(1.05)
    assert vout[-1] == pytest.approx(1.1)
    path = datasheet.plot_output({"tt": curves, "ff_hot": curves}, tmp_path / "output.png", "test data")
    check_png(path)


def test_loop_curve_reads_back_and_plots(tmp_path):
    print("a one-pole loop of 60 dB from 1 kHz comes out as a PNG file")
    frequency = numpy.logspace(3, 8, 501)
    response = 1000 / (1 + 1j * frequency / 1e3)
    wrdata(tmp_path / "tt_10u" / "spec" / "loop_gain.data", frequency,
           20 * numpy.log10(abs(response)), numpy.degrees(numpy.angle(response)))
    found, gain, phase = datasheet.read_loop(tmp_path / "tt_10u")
    assert found == pytest.approx(frequency)
    assert gain[0] == pytest.approx(56.99, abs=0.01)
    assert phase[-1] == pytest.approx(-90, abs=0.1)
    curves = {"tt": {10e-6: (found, gain, phase), 500e-6: (found, gain - 6, phase - 10)}}
    check_png(datasheet.plot_loop(curves, tmp_path / "loop.png", "test data"))


def test_startup_curve_starts_at_onset(tmp_path):
    print("time is taken from the carrier onset at 10 ns")
    seconds = numpy.linspace(1e-12, 6e-6, 6001)
    rise = numpy.clip((seconds - 1e-6) / 2e-6, 0, 1)
    wrdata(tmp_path / "run" / "startup.data", seconds, 2.4 * rise, 1.1 * rise, 1.1 * (rise > 0.95))
    found, vrect, vout, pg = datasheet.read_startup(tmp_path / "run")
    assert found[0] == pytest.approx(1e-12 - 10e-9)
    assert vrect[-1] == pytest.approx(2.4)
    assert pg.max() == pytest.approx(1.1)
    check_png(datasheet.plot_startup({"tt": (found, vrect, vout, pg)}, tmp_path / "startup.png", "test data"))


def test_efficiency_curve_from_small_sweep(tmp_path):
    print("a sweep of two corners and two loads gives four lines")
    rows = datasheet.read_sweeps(sweep_csv(tmp_path / "sweeps.csv"))
    assert len(rows) == 20
    assert rows[0]["corner"] == "tt"
    assert rows[4]["efficiency_pct"] == 80
    check_png(datasheet.plot_efficiency(rows, tmp_path / "efficiency.png"))


def test_missing_files_raise(tmp_path):
    print("a missing sweep, run folder or data file stops the script")
    with pytest.raises(datasheet.DatasheetError, match="make sweeps"):
        datasheet.read_sweeps(tmp_path / "sweeps.csv")
    with pytest.raises(datasheet.DatasheetError, match="no loop_gain.data"):
        datasheet.read_loop(tmp_path)
    folder = output_run(tmp_path / "run")
    (folder / "spec" / "curve_output" / "tt" / "rail_10u_up.data").unlink()
    with pytest.raises(datasheet.DatasheetError, match="rail_10u_up.data"):
        datasheet.read_output(folder)


def test_two_data_files_raise(tmp_path):
    print("two runs under one folder cannot be told apart")
    for corner in ("tt", "ss_cold"):
        wrdata(tmp_path / corner / "loop_gain.data", numpy.array([1e3, 1e4]), numpy.zeros(2), numpy.zeros(2))
    with pytest.raises(datasheet.DatasheetError, match="one expected"):
        datasheet.read_loop(tmp_path)


@pytest.mark.parametrize("text, words", [
    ("", "0 rows"),
    ("1e3 60 1e3\n1e4 40 1e4\n", "columns"),
    ("1e3 60 1e3 -90\n1e4 forty 1e4 -95\n", "not numbers"),
    ("1e3 60 1e3 -90\n1e4 nan 1e4 -95\n", "not finite"),
    ("1e3 60 1e3 -90\n1e4 40 2e4 -95\n", "disagree"),
    ("1e4 60 1e4 -90\n1e3 40 1e3 -95\n", "does not rise"),
    ("1e3 60 1e3 -90\n1e4 40 1e4 -9", "cut short"),
])
def test_garbled_loop_data_raises(tmp_path, text, words):
    print(f"garbled loop record: {text[:30]!r}")
    (tmp_path / "loop_gain.data").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.read_loop(tmp_path)


def test_load_sweep_of_wrong_span_raises(tmp_path):
    print("a load sweep that stops at 0.25 mA is not the curve")
    folder = output_run(tmp_path / "run")
    path = folder / "spec" / "curve_output" / "tt" / "load_2v0.data"
    load = numpy.arange(1, 26) * 10e-6
    wrdata(path, load, 1.1 - load)
    with pytest.raises(datasheet.DatasheetError, match="runs from"):
        datasheet.read_output(folder)


@pytest.mark.parametrize("header, rows, words", [
    ("corner,iload_a,drive_v,received_power_w,vrect_v,vout_v,pg_v", None, "header"),
    (None, ["tt,1e-05,3.0,1e-3,2.0,1.1,1.1"], "fields"),
    (None, ["tt,1e-05,3.0,one,2.0,1.1,1.1,80"], "not numbers"),
    (None, [",1e-05,3.0,1e-3,2.0,1.1,1.1,80"], "no corner"),
    (None, ["tt,1e-05,3.0,inf,2.0,1.1,1.1,80"], "not finite"),
    (None, [], "no rows"),
])
def test_garbled_sweep_raises(tmp_path, header, rows, words):
    print(f"garbled sweep: {words}")
    header = header or ",".join(sweeps.SWEEP_COLUMNS)
    path = sweep_csv(tmp_path / "sweeps.csv", rows, header)
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.read_sweeps(path)


def test_single_point_line_raises(tmp_path):
    print("a corner and load with one point makes no line")
    rows = ["tt,1e-05,3.0,1e-3,2.0,1.1,1.1,80", "tt,5e-04,3.0,1e-3,1.6,1.1,1.1,82", "tt,5e-04,3.5,2e-3,1.9,1.1,1.1,84"]
    rows = datasheet.read_sweeps(sweep_csv(tmp_path / "sweeps.csv", rows))
    with pytest.raises(datasheet.DatasheetError, match="1 point"):
        datasheet.plot_efficiency(rows, tmp_path / "efficiency.png")
    assert not (tmp_path / "efficiency.png").exists()


def test_model_part_fails_clearly_without_sweep(tmp_path, monkeypatch, capsys):
    print("the model curve alone, with no sweep, exits with 1 and names the missing file")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    assert datasheet.main(["--part", "model"]) == 1
    assert "sweeps.csv is missing" in capsys.readouterr().out
    assert not (tmp_path / "doc" / "curve-efficiency.png").exists()
