"""Rectifier efficiency"""

import numpy
import pytest

from quarel import efficiency

PERIOD = efficiency.PERIOD


def record(cycles=25, amplitude=2.0, resistance=1000.0, rail=2.0, current=0.5e-3, drift=0.0, phase=0.7):
    # make a sine-driven resistor across RFP and RFN and a DC output
    time = numpy.linspace(1e-6, 1e-6 + cycles * PERIOD, cycles * 157 + 1)
    wave = numpy.sin(2 * numpy.pi * time / PERIOD + phase)
    rfp = 0.5 * amplitude * wave
    rfn = -rfp
    current_p = amplitude * wave / resistance
    current_n = -current_p
    vrect = rail + drift * (time - time[0]) / (time[-1] - time[0])
    out = numpy.full_like(time, current)
    return numpy.column_stack([time, rfp, rfn, current_p, current_n, vrect, out])


def write(path, rows, header=efficiency.COLUMNS):
    # write a record as the deck's wrdata does
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        numpy.savetxt(handle, rows)


def test_resistor_gives_known_efficiency():
    print("sine of 2 V across 1 kOhm, 2 V and 0.5 mA out: 2 mW in, 1 mW out")
    eta, pin, pout, drift = efficiency.efficiency(record())
    print(f"eta {eta:.4f}%, pin {pin * 1e3:.5f} mW, pout {pout * 1e3:.5f} mW")
    assert pin == pytest.approx(2e-3, rel=2e-3)
    assert pout == pytest.approx(1e-3, rel=1e-6)
    assert eta == pytest.approx(50.0, rel=2e-3)
    assert abs(drift) < 1e-9


def test_window_is_whole_cycles():
    print("a window that ends mid-cycle must still give the same input power")
    rows = record(cycles=23)
    cut = rows[: len(rows) - 40]
    eta, pin, _, _ = efficiency.efficiency(cut)
    print(f"eta {eta:.4f}%, pin {pin * 1e3:.5f} mW")
    assert pin == pytest.approx(2e-3, rel=2e-3)


def test_swapped_input_current_fails():
    print("input currents with the wrong sign")
    rows = record()
    rows[:, 3:5] *= -1
    with pytest.raises(efficiency.EfficiencyError, match="current sign"):
        efficiency.efficiency(rows)


def test_swapped_output_current_fails():
    print("output current with the wrong sign")
    rows = record()
    rows[:, 6] *= -1
    with pytest.raises(efficiency.EfficiencyError, match="current sign"):
        efficiency.efficiency(rows)


def test_truncated_record_fails(tmp_path):
    print("record cut after 12 cycles")
    rows = record()
    path = tmp_path / "efficiency.dat"
    write(path, rows[: 12 * 157])
    with pytest.raises(efficiency.EfficiencyError, match="truncated"):
        efficiency.efficiency(efficiency.read_record(path))


def test_record_cut_mid_line_fails(tmp_path):
    print("record whose last line is cut")
    path = tmp_path / "efficiency.dat"
    write(path, record())
    text = path.read_text()
    path.write_text(text[: len(text) - 30])
    with pytest.raises(efficiency.EfficiencyError, match="garbled"):
        efficiency.read_record(path)


def test_drifting_rail_fails():
    print("rail that rises 5 mV across the window")
    with pytest.raises(efficiency.EfficiencyError, match="drifts"):
        efficiency.efficiency(record(drift=5e-3))


def test_small_drift_passes():
    print("rail that rises 0.3 mV across the window")
    eta, _, _, drift = efficiency.efficiency(record(drift=0.3e-3))
    print(f"drift {drift * 1e3:.4f} mV")
    assert 0 < drift < 0.3e-3
    assert eta == pytest.approx(50.0, rel=2e-3)


def test_missing_record_fails(tmp_path):
    print("no record")
    with pytest.raises(efficiency.EfficiencyError, match="missing"):
        efficiency.read_record(tmp_path / "efficiency.dat")


def test_garbled_record_fails(tmp_path):
    print("record with text in place of numbers")
    path = tmp_path / "efficiency.dat"
    path.write_text(" ".join(efficiency.COLUMNS) + "\n1e-6 0.1 0.2 nonsense 0 2 1e-3\n")
    with pytest.raises(efficiency.EfficiencyError, match="garbled"):
        efficiency.read_record(path)


def test_wrong_columns_fail(tmp_path):
    print("record with the load current in place of the rail pin current")
    path = tmp_path / "efficiency.dat"
    header = efficiency.COLUMNS[:-1] + ("i(vsense_load)",)
    write(path, record(), header)
    with pytest.raises(efficiency.EfficiencyError, match="columns"):
        efficiency.read_record(path)


def test_main_reports_figures(tmp_path, monkeypatch, capsys):
    print("post step on a good record")
    write(tmp_path / "efficiency.dat", record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert efficiency.main() == 0
    out = capsys.readouterr().out
    assert "eta_pct = 50" in out
    assert "drift_mv = " in out


def test_main_fails_without_record(tmp_path, monkeypatch):
    print("post step with no record")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert efficiency.main() == 1
