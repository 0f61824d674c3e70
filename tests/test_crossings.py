"""Crossings runner"""

from pathlib import Path

import pytest

from quarel import crossings

CASES = Path(__file__).parent / "cases" / "crossings"


def record(name):
    return (CASES / name).read_text()


def test_met_record_gives_figures_and_rows():
    outcome = crossings.judge(record("regulation_met.txt"), 0, "regulation", "slow_cold_fast_passives")
    assert outcome.failures == []
    assert outcome.netlist == "schematic"
    assert outcome.figures["error_pct"] == "3.5151"
    assert outcome.figures["untrimmed_error_pct"] == "7.1972"
    assert len(outcome.figures) == 8
    assert [row[:2] for row in outcome.rows] == [
        ("output_accuracy", "met on the schematic"),
        ("vset_ratio", "met on the schematic"),
    ]


def test_missed_row_is_a_failure():
    print("a row that signoff reports missed must be listed, with its figure")
    outcome = crossings.judge(record("efficiency_missed.txt"), 1, "efficiency", "slow_cold_high_rail")
    assert outcome.figures["device_v_max"] == "3.42"
    assert len(outcome.failures) == 1
    assert "device_voltage_rectifier" in outcome.failures[0]
    assert "3.42 V" in outcome.failures[0]


@pytest.mark.parametrize("name, bench, corner, words", [
    ("run_failed.txt", "limiter", "fast_hot_low_rail", "exit code 1"),
    ("no_figure.txt", "bias_startup", "fast_hot_low_rail", "no line"),
    ("tool_error.txt", "limiter", "fast_hot_low_rail", "SIGNOFF ERROR"),
])
def test_failed_run_is_a_failure(name, bench, corner, words):
    outcome = crossings.judge(record(name), 1, bench, corner)
    assert outcome.figures == {}
    assert any(words in failure for failure in outcome.failures)
    assert "no figure was printed" in outcome.failures


def test_figure_without_number_is_a_failure():
    outcome = crossings.judge(record("figure_none.txt"), 0, "chain_minimum", "slow_cold_high_rail")
    assert outcome.failures == ["figure vout_v has no number"]
    assert outcome.figures == {"vrect_v": "1.52", "vout_error_pct": "-0.4"}


def test_empty_or_truncated_record_fails():
    print("a record cut before its summary has no figure, whatever the exit code says")
    assert crossings.judge("", 0, "limiter", "tt").failures == ["no figure was printed"]
    cut = record("regulation_met.txt").splitlines()[0][:40]
    assert crossings.judge(cut, 0, "regulation", "slow_cold_fast_passives").failures


def test_exit_code_alone_is_a_failure():
    text = "limiter tt: rail_1ma_v=2.5552, vref_v=0.89263\n"
    assert crossings.judge(text, 0, "limiter", "tt").failures == []
    assert crossings.judge(text, 1, "limiter", "tt").failures == ["signoff exited with 1"]


def test_summary_of_another_bench_or_corner_is_ignored():
    text = "limiter tt: rail_1ma_v=2.5552\n"
    assert crossings.judge(text, 0, "limiter", "ss_cold").figures == {}
    assert crossings.judge(text, 0, "limit", "tt").figures == {}


def test_summary_with_ranges_and_cut_list():
    figures, notes = crossings.parse_summary("vref_v=0.89..0.90, drift=-1.5e-3 and 4 more")
    assert figures == {"vref_v": "0.89..0.90", "drift": "-1.5e-3"}
    assert notes == ["4 more figures were printed than signoff shows"]
    assert crossings.parse_summary("ngspice: exit code 1; see run.log") == (None, [])


def test_plan_covers_every_bench_at_every_crossing():
    jobs = crossings.plan(CASES / "corners.toml", "build/crossings")
    assert len(jobs) == 2 * len(crossings.BENCHES)
    regulation = [job for job in jobs if job.bench == "regulation"]
    assert [job.corner for job in regulation] == ["slow_cold_high_rail", "fast_hot_low_rail"]
    assert "vdd=3.0" in regulation[0].command and "iload=500e-6" in regulation[0].command
    assert "vdd=1.5" in regulation[1].command
    limiter = [job for job in jobs if job.bench == "limiter"][0]
    assert "--at" not in limiter.command
    assert limiter.command[:6] == ["signoff", "sim", str(CASES / "corners.toml"), "limiter", "--corner", "slow_cold_high_rail"]
    assert all("--samples" in job.command for job in jobs)


def test_plan_without_corners_fails():
    with pytest.raises(crossings.CrossingsError):
        crossings.plan(CASES / "no_corner.toml", "build/crossings")
    with pytest.raises(crossings.CrossingsError):
        crossings.plan(CASES / "missing.toml", "build/crossings")
    with pytest.raises(crossings.CrossingsError):
        crossings.plan(CASES / "corners.toml", "build/crossings", chosen_benches=["nothing"])


def test_program_that_cannot_start_is_recorded(tmp_path):
    print("a missing simulator gives a recorded failure, not a crash or a skip")
    jobs = crossings.plan(CASES / "corners.toml", tmp_path, ["limiter"], ["fast_hot_low_rail"], program="no-such-signoff")
    outcome = crossings.execute(jobs[0])
    assert outcome.failures[0].startswith("cannot start no-such-signoff")
    assert (tmp_path / "limiter.fast_hot_low_rail.log").read_text().startswith("$ no-such-signoff sim")


def test_report_lists_every_failure_with_its_command():
    jobs = crossings.plan(CASES / "corners.toml", "build/crossings", ["efficiency", "limiter"])
    records = {
        ("efficiency", "slow_cold_high_rail"): ("efficiency_missed.txt", 1),
        ("efficiency", "fast_hot_low_rail"): ("regulation_met.txt", 0),
        ("limiter", "slow_cold_high_rail"): ("tool_error.txt", 2),
        ("limiter", "fast_hot_low_rail"): ("run_failed.txt", 1),
    }
    results = []
    for job in jobs:
        name, code = records[(job.bench, job.corner)]
        results.append((job, crossings.judge(record(name), code, job.bench, job.corner)))
    text = crossings.report(results)
    assert text.count("Command: `signoff sim") == 4
    assert "### efficiency.slow_cold_high_rail" in text
    assert "### limiter.fast_hot_low_rail" in text
    assert "| slow_cold_high_rail | schematic | 6.1 | 3.0001 | 3.42 | 61.5 | 0.2 |" in text
    assert "No run failed" not in text


def test_rows_of_includes_carry_their_scope():
    found = crossings.scopes(CASES / "scoped.toml")
    assert found == {
        "minimum_drive": "stated at tt only",
        "rectifier_efficiency_stretch": "stretch, gates nothing",
    }


def test_miss_of_a_row_stated_elsewhere_is_a_note():
    print("a row stated at tt only is recorded at a crossing, but its miss fails nothing")
    limited = crossings.scopes(CASES / "scoped.toml")
    text = record("chain_limited.txt")
    outcome = crossings.judge(text, 1, "chain_minimum", "fast_hot_slow_passives", limited)
    assert outcome.failures == []
    assert len(outcome.notes) == 1 and "minimum_drive" in outcome.notes[0]
    assert crossings.judge(text, 1, "chain_minimum", "fast_hot_slow_passives").failures


def test_unmeasured_row_stated_elsewhere_still_fails():
    limited = {"reference_startup": "stated at tt only"}
    outcome = crossings.judge(record("no_figure.txt"), 1, "bias_startup", "fast_hot_low_rail", limited)
    assert any("reference_startup not measured" in failure for failure in outcome.failures)
