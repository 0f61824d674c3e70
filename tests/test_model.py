"""Verilog-A model fit"""

import math
from pathlib import Path

import numpy
import pytest

from quarel import model

CASES = Path(__file__).resolve().parent / "cases" / "model"
PERIOD = model.PERIOD
OMEGA = 2 * math.pi / PERIOD

TRUTH = {
    "kon_p": 0.025, "vth_p": 2.0, "beta_p": 2.0, "kon_n": 0.034, "vth_n": 2.25, "beta_n": 1.65,
    "vsmooth": 0.3, "gleak": 2e-6, "cin": 1.25e-12,
}

# rail and coil amplitude of each synthetic record, unequal on purpose
POINTS = ((1.43, 1.90), (1.31, 1.84), (1.73, 2.11), (1.62, 2.06))


def synthetic(rail, amplitude, params=TRUTH, cycles=25, samples=200):
    # make a record from the model's own equations on a sine across the coil
    time = 1e-6 + numpy.arange(cycles * samples + 1) * PERIOD / samples
    phase = OMEGA * time
    common = 0.5 * rail - 0.02
    rfp = common + 0.5 * amplitude * numpy.sin(phase)
    rfn = common - 0.5 * amplitude * numpy.sin(phase)
    slope = 0.5 * amplitude * OMEGA * numpy.cos(phase)
    rows = numpy.column_stack([time, rfp, rfn, time * 0, time * 0, numpy.full_like(time, rail), time * 0])
    record = model.Record(*rows.T)
    (rail_p, rail_n), (ground_p, ground_n) = model.switch_currents(record, params)
    cin, cterm = params["cin"], model.FIXED["cterm"]
    rows[:, 3] = rail_p - ground_p + cin * 2 * slope + cterm * slope
    rows[:, 4] = rail_n - ground_n - cin * 2 * slope - cterm * slope
    rows[:, 6] = rail_p + rail_n
    return rows


def records(points=POINTS):
    return [model.rectifier_record(synthetic(rail, amplitude)) for rail, amplitude in points]


def write(path, rows, header=model.RECORD_COLUMNS):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        numpy.savetxt(handle, rows)


def test_synthetic_parameters_recovered():
    print("four records made from known parameters")
    params, rms = model.fit_rectifier(records())
    print(f"RMS error {rms:.3g}%")
    for key, value in TRUTH.items():
        print(f"{key}: fitted {params[key]:.6g}, true {value:.6g}")
        assert params[key] == pytest.approx(value, rel=0.01)
    assert rms < 0.01


def test_record_order_does_not_matter():
    print("the same four records in both orders")
    forward, _ = model.fit_rectifier(records())
    backward, _ = model.fit_rectifier(records(POINTS[::-1]))
    for key in TRUTH:
        print(f"{key}: {forward[key]:.8g} and {backward[key]:.8g}")
        assert backward[key] == pytest.approx(forward[key], rel=1e-6)


def test_three_records_fail():
    print("a fit from three records")
    with pytest.raises(model.ModelError, match="four records"):
        model.fit_rectifier(records()[:3])


def test_missing_record_fails():
    print("a record that was never written")
    with pytest.raises(model.ModelError, match="missing"):
        model.read_table(CASES / "absent.dat", model.RECORD_COLUMNS)


def test_wrong_columns_fail():
    print("a record without the rail current column")
    with pytest.raises(model.ModelError, match="garbled"):
        model.read_table(CASES / "wrong_columns.dat", model.RECORD_COLUMNS)


def test_not_a_number_fails():
    print("a record with a NaN in the coil current")
    with pytest.raises(model.ModelError, match="not finite"):
        model.read_table(CASES / "not_a_number.dat", model.RECORD_COLUMNS)


def test_too_few_cycles_fail():
    print("a record of 8 carrier cycles")
    with pytest.raises(model.ModelError, match="whole cycles"):
        model.rectifier_record(synthetic(1.43, 1.90, cycles=8))


def test_reversed_rail_current_fails():
    print("a record whose rail current has the wrong sign")
    rows = synthetic(1.43, 1.90)
    rows[:, 6] *= -1
    with pytest.raises(model.ModelError, match="current sign"):
        model.check_signs(model.rectifier_record(rows))


def test_reversed_coil_current_fails():
    print("a record whose coil currents have the wrong sign")
    rows = synthetic(1.43, 1.90)
    rows[:, 3:5] *= -1
    with pytest.raises(model.ModelError, match="current sign"):
        model.fit_rectifier([model.rectifier_record(rows)] + records()[1:])


def test_rail_drift_is_measured():
    print("a rail that rises by 3 mV across the record")
    rows = synthetic(1.43, 1.90)
    rows[:, 5] += 3e-3 * (rows[:, 0] - rows[0, 0]) / (rows[-1, 0] - rows[0, 0])
    drift = model.rail_drift(rows)
    print(f"drift {drift * 1e3:.4f} mV")
    assert drift == pytest.approx(3e-3 * 24 / 25, rel=1e-3)


# Regulator

REGULATOR = {"vtarget": 1.098, "rout": 1.4, "rdrop": 310.0, "iq": 8e-6}


def sweep(load, params=REGULATOR):
    # make a DC sweep from the model's regulator equations, hard in dropout
    rfeedback, vq = model.FIXED["rfeedback"], model.FIXED["vq"]
    rail = numpy.arange(2.0, 1.2499, -0.025)
    vout = numpy.empty_like(rail)
    for k, value in enumerate(rail):
        regulated = (params["vtarget"] - params["rout"] * load) / (1 + params["rout"] / rfeedback)
        dropout = (value - params["rdrop"] * load) / (1 + params["rdrop"] / rfeedback)
        vout[k] = min(regulated, dropout)
    supply = load + vout / rfeedback + params["iq"] * numpy.tanh(rail / vq)
    vref = numpy.full_like(rail, 0.8926)
    return numpy.column_stack([rail, rail, vout, -supply, vout, 0.5 * vref, vref])


def test_regulator_parameters_recovered():
    print("sweeps at 10 uA and 0.5 mA made from known parameters")
    fitted = model.fit_regulator({10e-6: sweep(10e-6), 0.5e-3: sweep(0.5e-3)}, 210e3)
    for key, value in REGULATOR.items():
        print(f"{key}: fitted {fitted[key]:.6g}, true {value:.6g}")
        assert fitted[key] == pytest.approx(value, rel=1e-3)
    assert fitted["funity"] == 210e3


def test_regulator_load_order_does_not_matter():
    print("the two sweeps given in both orders")
    forward = model.fit_regulator({10e-6: sweep(10e-6), 0.5e-3: sweep(0.5e-3)}, 210e3)
    backward = model.fit_regulator({0.5e-3: sweep(0.5e-3), 10e-6: sweep(10e-6)}, 210e3)
    print(forward)
    assert forward == backward


def test_regulator_without_dropout_fails():
    print("a heavy sweep that stays in regulation")
    heavy = sweep(0.5e-3, dict(REGULATOR, rdrop=10.0))
    with pytest.raises(model.ModelError, match="dropout"):
        model.fit_regulator({10e-6: sweep(10e-6), 0.5e-3: heavy}, 210e3)


def test_regulator_wrong_operating_point_fails():
    print("a sweep whose VSET is not half of VREF at 2.0 V")
    light = sweep(10e-6)
    light[0, 5] = 0.3
    with pytest.raises(model.ModelError, match="operating point"):
        model.fit_regulator({10e-6: light, 0.5e-3: sweep(0.5e-3)}, 210e3)


def test_reversed_supply_current_fails():
    print("sweeps whose supply current has the wrong sign")
    light, heavy = sweep(10e-6), sweep(0.5e-3)
    light[:, 3] *= -1
    heavy[:, 3] *= -1
    with pytest.raises(model.ModelError):
        model.fit_regulator({10e-6: light, 0.5e-3: heavy}, 210e3)


# Parameter files

def fitted_params():
    return {**TRUTH, **REGULATOR, "funity": 210e3}


def test_parameter_file_round_trip(tmp_path):
    print("write and read back the parameters of tt")
    path = tmp_path / model.PARAMETER_FILE
    model.write_params(path, fitted_params(), "tt")
    corner, params = model.load_params(path)
    print(path.read_text())
    assert corner == "tt"
    for key, value in fitted_params().items():
        assert params[key] == pytest.approx(value, rel=1e-7)


def test_missing_parameter_file_fails():
    print("a parameter file that was never written")
    with pytest.raises(model.ModelError, match="missing"):
        model.load_params(CASES / "absent.toml")


def test_garbled_parameter_file_fails():
    print("a parameter file with a unit after a value")
    with pytest.raises(model.ModelError, match="garbled"):
        model.load_params(CASES / "params_garbled.toml")


def test_parameter_file_without_corner_fails():
    print("a parameter file that names no corner")
    with pytest.raises(model.ModelError, match="corner"):
        model.load_params(CASES / "params_no_corner.toml")


def test_model_card_and_instance(tmp_path):
    print("model card and instance for ngspice")
    path = tmp_path / model.MODEL_NETLIST
    model.write_netlist(path, fitted_params(), "ss_cold", osdi="/build/model/quarel.osdi")
    text = path.read_text()
    print(text)
    lines = text.splitlines()
    assert "pre_osdi /build/model/quarel.osdi" in lines
    assert ".model quarel_ss_cold quarel" in lines
    assert "+ kon_p=0.025" in lines
    assert lines[-1] == "nquarel rfp rfn vrect vout pg 0 quarel_ss_cold"
    with pytest.raises(model.ModelError, match="six ports"):
        model.instance_line("quarel", ("rfp", "rfn", "vrect"), "quarel_tt")
