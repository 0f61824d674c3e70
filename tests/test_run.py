"""Bench runner"""


import pytest

from quarel import run


def test_compose_places_parameters_before_the_body(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench title\nr1 a 0 {rload}\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=2.0\n")
    text = run.compose(deck, header, "/cells.spice", {"trim0": 1, "drive_min": 3.1})
    lines = text.splitlines()
    assert lines[0] == "bench title"
    assert lines.index(".include /cells.spice") < lines.index(".param trim0=1 drive_min=3.1")
    assert lines.index(".param trim0=1 drive_min=3.1") < lines.index("r1 a 0 {rload}")


def test_deck_default_that_hides_a_parameter_fails(tmp_path):
    print("a deck that sets drive_factor itself would override the command line")
    deck = tmp_path / "bench.sp"
    deck.write_text("bench title\n.param drive_factor=1.2 iload=500u\nr1 a 0 1k\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(run.RunError):
        run.compose(deck, header, "/cells.spice", {"drive_factor": "2.0"})
    assert ".param drive_factor=1.2 iload=500u" in run.compose(deck, header, "/cells.spice", {"trim0": 1})


def test_deck_without_title_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("\nr1 a 0 1k\n")
    with pytest.raises(run.RunError):
        run.compose(deck, deck, "cells", {})


def test_figures_keep_only_named_numbers():
    log = "Doing analysis at TEMP = 27\nvout_v = 1.1\nv(out) = 3\nerror_pct = -2.5e-1\nnote = high\n"
    assert run.figures(log) == [("vout_v", 1.1), ("error_pct", -0.25)]


@pytest.mark.parametrize("line", [
    "Error: no such vector vout",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "tran simulation(s) aborted",
    "Warning: source stepping failed",
    "Note: Transient op started",
])
def test_ngspice_failures_are_caught(line):
    with pytest.raises(run.RunError):
        run.check_log(f"vout_v = 1.1\n{line}\n", 0)


def test_converged_operating_point_passes():
    print("gmin stepping that gives way to a converged source stepping is no failure")
    run.check_log("Warning: gmin stepping failed\nNote: Starting source stepping\nvout_v = 1.1\n", 0)


def test_nonzero_exit_is_caught():
    with pytest.raises(run.RunError):
        run.check_log("vout_v = 1.1\n", 1)


def test_partial_trim_code_fails():
    print("one trim bit given without the other three")
    with pytest.raises(run.RunError):
        run.corner_params("tt", {"trim0": "1"})


def test_corner_outside_table_takes_given_code():
    print("a crossing corner that names code 5 gets bits 1, 0, 1, 0")
    params = run.corner_params("ss_fast_passives", {}, 5)
    assert [params[f"trim{bit}"] for bit in range(4)] == [1, 0, 1, 0]
    with pytest.raises(run.RunError):
        run.corner_params("ss_fast_passives", {}, 16)
    with pytest.raises(run.tables.TableError):
        run.corner_params("ss_fast_passives", {})


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert run.main(["benches/regulation.sp"]) == 1


def test_simulate_runs_and_fails_on_error(tmp_path):
    print("a divider with a known answer, then a deck with a bad node")
    good = "divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n"
    log = run.simulate(good, tmp_path, "good")
    assert run.figures(log) == [("vb", 1.0)]
    bad = "broken\nv1 a 0 2\nr1 a b 1k\n.control\nop\nlet vb = v(nowhere)\necho \"vb = $&vb\"\n.endc\n.end\n"
    with pytest.raises(run.RunError):
        run.simulate(bad, tmp_path, "bad")


def test_hints_move_under_the_macro(tmp_path):
    print("supply hints move under xquarel, while the macro's pins keep their names")
    text = run.scoped_hints("xquarel")
    assert ".nodeset v(xquarel.xsupply.xreference.ngate)" in text
    assert ".nodeset v(xquarel.vref)" in text
    assert ".nodeset v(vout)" in text
    assert "v(xsupply." not in text
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nv1 a 0 1\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(run.RunError):
        run.compose(deck, header, "/cells.spice", {}, "xquarel")
