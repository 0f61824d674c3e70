"""Verilog-A model fit and comparison with the transistors."""

import argparse
import math
import os
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Keep the fit on one core, as every simulation of a bench is, because threads gain nothing at this size.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy

from quarel import efficiency, run, tables

PERIOD = 10e-9
FIT_CYCLES = 10
SAMPLES = 200
DRIFT_LIMIT_V = 2e-3

# Fit points, bracketing minimum drive and 0.5 mA without touching it
DRIVE_FACTORS = (0.95, 1.05)
RECTIFIER_LOADS = (0.45e-3, 0.55e-3)
REGULATOR_LOADS = (10e-6, 0.5e-3)
RECORD_STOP = "6u"

# Comparison point, as the chain_minimum bench runs it
COMPARE_LOAD = 500e-6
COMPARE_START = "1.52"

OSDI = run.ROOT / "build" / "model" / "quarel.osdi"
BENCHES = run.ROOT / "benches"
MODEL_NETLIST = "quarel_model.spice"
PARAMETER_FILE = "model_params.toml"
NODES = ("rfp", "rfn", "vrect", "vout", "pg", "0")
GENERATOR = "python3 -m quarel.model bench"

RECORD_COLUMNS = ("time", "v(rfp)", "v(rfn)", "i(vsense_p)", "i(vsense_n)", "v(vrect)", "i(vsense_rect)")
SWEEP_COLUMNS = ("v-sweep", "v(vrect)", "v(vout)", "i(vsupply)", "v(pg)", "v(xsupply.vset)", "v(vref)")

RECTIFIER_PARAMETERS = ("kon_p", "vth_p", "beta_p", "kon_n", "vth_n", "beta_n", "vsmooth", "gleak", "cin")
REGULATOR_PARAMETERS = ("vtarget", "rout", "rdrop", "iq", "funity")
PARAMETERS = RECTIFIER_PARAMETERS + REGULATOR_PARAMETERS

# Parameters that are not fitted, written into every card so that the fit and the model agree
FIXED = {"cterm": 0.5e-12, "ismooth": 1e-6, "vq": 0.2, "rfeedback": 500e3, "pg_fraction": 0.95, "vpg": 5e-3}

# Printed name and scale of each fitted parameter
FIGURES = {
    "kon_p": ("kon_p_ms_per_v", 1e3),
    "vth_p": ("vth_p_v", 1),
    "beta_p": ("beta_p", 1),
    "kon_n": ("kon_n_ms_per_v", 1e3),
    "vth_n": ("vth_n_v", 1),
    "beta_n": ("beta_n", 1),
    "vsmooth": ("vsmooth_mv", 1e3),
    "gleak": ("gleak_ns", 1e9),
    "cin": ("cin_pf", 1e12),
    "vtarget": ("vtarget_v", 1),
    "rout": ("rout_ohm", 1),
    "rdrop": ("rdrop_ohm", 1),
    "iq": ("iq_ua", 1e6),
    "funity": ("funity_khz", 1e-3),
}

# Bounds of the turn-on width, and the widths that the fit starts from
VSMOOTH_MIN = 0.03
VSMOOTH_SPAN = 0.57
VSMOOTH_STARTS = (0.05, 0.15, 0.35)
ITERATIONS = 200


class ModelError(RuntimeError):
    """A record, fit or parameter file that cannot be used."""


@dataclass
class Record:
    """Whole carrier cycles of the rectifier on the link, VSS at 0 V."""

    time: numpy.ndarray
    rfp: numpy.ndarray
    rfn: numpy.ndarray
    current_p: numpy.ndarray
    current_n: numpy.ndarray
    rail: numpy.ndarray
    current_rail: numpy.ndarray


# Records

def read_table(path, columns):
    """Read a wrdata table with named columns."""
    return efficiency.read_table(path, columns, ModelError)


def whole_cycles(rows, cycles, period=PERIOD):
    """The last whole carrier cycles of a record, starting on an interpolated sample."""
    time = rows[:, 0]
    if numpy.any(numpy.diff(time) <= 0):
        raise ModelError("record time is not increasing")
    available = int((time[-1] - time[0]) / period + 1e-6)
    if available < cycles:
        raise ModelError(f"record has {available} whole cycles, at least {cycles} needed")
    start = time[-1] - cycles * period
    first = numpy.array([numpy.interp(start, time, column) for column in rows.T])
    return numpy.vstack([first, rows[time > start]])


def cycle_average(values, time):
    """Average over the whole record by the trapezoid rule."""
    return numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(time)) / (time[-1] - time[0])


def rectifier_record(rows, cycles=FIT_CYCLES, samples=SAMPLES):
    """The last whole cycles of a record, on an even grid of samples a cycle."""
    window = whole_cycles(rows, cycles)
    time = numpy.linspace(window[0, 0], window[-1, 0], cycles * samples + 1)
    return Record(time, *(numpy.interp(time, window[:, 0], column) for column in window[:, 1:].T))


def rail_drift(rows, period=PERIOD):
    """Rail change from the first to the last whole cycle of a record."""
    window = whole_cycles(rows, int((rows[-1, 0] - rows[0, 0]) / period + 1e-6))
    time, rail = window[:, 0], window[:, 5]
    first = time <= time[0] + period
    last = time >= time[-1] - period
    return cycle_average(rail[last], time[last]) - cycle_average(rail[first], time[first])


def check_signs(record):
    """The DC current into VRECT, after checking the signs of the record's currents."""
    rail = cycle_average(record.current_rail, record.time)
    ground = rail - cycle_average(record.current_p + record.current_n, record.time)
    if rail <= 0 or ground <= 0:
        raise ModelError(f"DC current of {rail * 1e3:.4g} mA into VRECT and {ground * 1e3:.4g} mA out of VSS "
                         "is not positive: check the current sign")
    power = cycle_average(record.rfp * record.current_p + record.rfn * record.current_n, record.time)
    if power <= 0:
        raise ModelError(f"input power of {power * 1e3:.4g} mW is not positive: check the current sign")
    return rail


# Rectifier equations, as in model/quarel.va

def softplus(x):
    return numpy.maximum(x, 0) + numpy.log1p(numpy.exp(-numpy.abs(x)))


def conductance(drive, kon, vth, vsmooth):
    return kon * vsmooth * softplus((drive - vth) / vsmooth)


def switch_currents(record, params):
    """Currents from RFP and RFN into VRECT, and from VSS into RFP and RFN."""
    p = params
    into_rail = []
    for terminal, other in ((record.rfp, record.rfn), (record.rfn, record.rfp)):
        voltage = terminal - record.rail
        drive = terminal - other + p["beta_p"] * voltage
        into_rail.append(voltage * (conductance(drive, p["kon_p"], p["vth_p"], p["vsmooth"]) + p["gleak"]))
    from_ground = []
    for terminal, other in ((record.rfp, record.rfn), (record.rfn, record.rfp)):
        voltage = -terminal
        drive = other - terminal + p["beta_n"] * voltage
        from_ground.append(voltage * (conductance(drive, p["kon_n"], p["vth_n"], p["vsmooth"]) + p["gleak"]))
    return into_rail, from_ground


def coil_and_rail(record, params):
    """The model's differential coil current and its current into VRECT, on the measured terminal voltages."""
    (rail_p, rail_n), (ground_p, ground_n) = switch_currents(record, params)
    capacitance = params["cin"] + 0.5 * FIXED["cterm"]
    slope = numpy.gradient(record.rfp - record.rfn, record.time)
    coil = 0.5 * (rail_p - ground_p - rail_n + ground_n) + capacitance * slope
    return coil, rail_p + rail_n


def residuals(params, records):
    """Errors of the coil and rail currents at every sample, each over its RMS value in the record."""
    errors = []
    for record in records:
        coil, rail = coil_and_rail(record, params)
        wanted_coil = 0.5 * (record.current_p - record.current_n)
        errors.append((coil - wanted_coil) / numpy.sqrt(numpy.mean(wanted_coil ** 2)))
        errors.append((rail - record.current_rail) / numpy.sqrt(numpy.mean(record.current_rail ** 2)))
    return numpy.concatenate(errors)


def unpack(x):
    """Fitted parameters from the solver's unbounded variables."""
    with numpy.errstate(over="ignore"):
        positive = numpy.exp(numpy.asarray(x)[[0, 2, 3, 5]])
    return {
        "kon_p": float(positive[0]),
        "vth_p": float(x[1]),
        "beta_p": float(positive[1]),
        "kon_n": float(positive[2]),
        "vth_n": float(x[4]),
        "beta_n": float(positive[3]),
        "vsmooth": VSMOOTH_MIN + VSMOOTH_SPAN * 0.5 * (1 + math.tanh(0.5 * x[6])),
        "gleak": 1e-6 * float(x[7]) ** 2,
        "cin": 1e-12 * float(x[8]),
    }


def start(vsmooth):
    """Solver variables of a typical rectifier with the given turn-on width."""
    share = (vsmooth - VSMOOTH_MIN) / VSMOOTH_SPAN
    return numpy.array([
        math.log(0.02), 1.9, math.log(1.8), math.log(0.03), 2.2, math.log(1.6),
        2 * math.atanh(2 * share - 1), 0.1, 1.3,
    ])


def levenberg_marquardt(function, x, iterations=ITERATIONS):
    """Least squares by damped Gauss-Newton steps with a forward-difference Jacobian."""
    error = function(x)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = numpy.empty((len(error), len(x)))
        for k in range(len(x)):
            step = 1e-6 * max(1.0, abs(x[k]))
            moved = x.copy()
            moved[k] += step
            jacobian[:, k] = (function(moved) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        better = False
        for _ in range(30):
            scaled = normal + damping * numpy.diag(numpy.diag(normal) + 1e-12)
            trial = x - numpy.linalg.lstsq(scaled, gradient, rcond=None)[0]
            trial_error = function(trial)
            trial_cost = float(trial_error @ trial_error)
            if numpy.all(numpy.isfinite(trial_error)) and trial_cost < cost:
                better = cost - trial_cost > 1e-15 * cost
                x, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
        if not better:
            break
    return x, cost


def fit_rectifier(records):
    """Rectifier parameters from records at different drives and loads, and the RMS error in percent.

    The model's equations are applied to the measured terminal voltages, and the parameters are chosen so that the
    coil current and the rail current match at every sample. A fit of only the DC currents and the coil current at
    the carrier, which are what set the rail, left 1.3% of rail error at ss_cold on the link against 0.2% for the
    waveforms, which also pin down the shape of each switch's turn-on.
    """
    if len(records) < 4:
        raise ModelError(f"the rectifier fit needs four records, got {len(records)}")
    for record in records:
        check_signs(record)

    def error(x):
        with numpy.errstate(over="ignore", invalid="ignore"):
            return residuals(unpack(x), records)

    # keep the best of a few starts
    best = None
    for vsmooth in VSMOOTH_STARTS:
        x, cost = levenberg_marquardt(error, start(vsmooth))
        if numpy.isfinite(cost) and (best is None or cost < best[1]):
            best = (x, cost)
    if best is None:
        raise ModelError("the rectifier fit found no finite solution")
    params = unpack(best[0])
    rms = 100 * math.sqrt(best[1] / len(error(best[0])))
    return params, rms


# Regulator

def fit_regulator(sweeps, unity_gain_hz):
    """Target, output and dropout resistance, and quiescent current, from rail sweeps at two loads.

    sweeps maps each load current to its sweep rows, which run down from 2.0 V.
    """
    if len(sweeps) != 2:
        raise ModelError(f"the regulator fit needs sweeps at two loads, got {len(sweeps)}")
    (light, light_rows), (heavy, heavy_rows) = sorted(sweeps.items())
    if light == heavy:
        raise ModelError("the regulator sweeps are at the same load")
    if not unity_gain_hz > 0:
        raise ModelError(f"unity-gain frequency {unity_gain_hz} Hz is not positive")

    # check the operating point at 2.0 V
    rfeedback = FIXED["rfeedback"]
    for load, rows in ((light, light_rows), (heavy, heavy_rows)):
        if abs(rows[0, 0] - 2.0) > 1e-6 or numpy.any(numpy.diff(rows[:, 0]) >= 0):
            raise ModelError(f"the sweep at {load * 1e6:.4g} uA does not run down from 2.0 V")
        ratio = rows[0, 5] / rows[0, 6]
        if not 0.4975 <= ratio <= 0.5025:
            raise ModelError(f"VSET over VREF is {ratio:.4g} at 2.0 V and {load * 1e6:.4g} uA: a wrong operating point")
        if rows[0, 4] < 0.5 * rows[0, 2]:
            raise ModelError(f"power good is low at 2.0 V and {load * 1e6:.4g} uA")

    # target and output resistance at 2.0 V
    pass_light = light + light_rows[0, 2] / rfeedback
    pass_heavy = heavy + heavy_rows[0, 2] / rfeedback
    rout = (light_rows[0, 2] - heavy_rows[0, 2]) / (pass_heavy - pass_light)
    if not rout > 0:
        raise ModelError(f"output resistance {rout:.4g} Ohm is not positive")
    vtarget = light_rows[0, 2] + rout * pass_light

    # quiescent current over the regulated points
    drawn = []
    for load, rows in ((light, light_rows), (heavy, heavy_rows)):
        regulated = rows[:, 2] >= rows[0, 2] - 1e-3
        supply = -rows[regulated, 3]
        drawn.append((supply - load - rows[regulated, 2] / rfeedback) / numpy.tanh(rows[regulated, 1] / FIXED["vq"]))
    iq = float(numpy.mean(numpy.concatenate(drawn)))
    if not iq > 0:
        raise ModelError(f"quiescent current {iq * 1e6:.4g} uA is not positive: check the current sign")

    # dropout resistance at the lowest rail of the heavy sweep
    rail, vout = heavy_rows[-1, 1], heavy_rows[-1, 2]
    current = heavy + vout / rfeedback
    if vout > vtarget - rout * current - 1e-3:
        raise ModelError(f"the sweep at {heavy * 1e3:.4g} mA never reaches dropout")
    rdrop = (rail - vout) / current

    return {"vtarget": vtarget, "rout": rout, "rdrop": rdrop, "iq": iq, "funity": float(unity_gain_hz)}


# Parameter files

def model_card(params, name):
    """The .model card of the compiled module quarel."""
    values = {**{key: params[key] for key in PARAMETERS}, **FIXED}
    lines = [f".model {name} quarel"]
    lines += [f"+ {key}={value:.8g}" for key, value in values.items()]
    return "\n".join(lines)


def instance_line(name, nodes, model):
    """An OSDI instance, which ngspice names with an N."""
    if len(nodes) != 6:
        raise ModelError(f"the model has six ports (RFP RFN VRECT VOUT PG VSS), got {len(nodes)} nodes")
    return f"n{name} {' '.join(nodes)} {model}"


def write_netlist(path, params, corner, nodes=NODES, osdi=OSDI):
    """A netlist part that loads the compiled model and places one instance."""
    model = f"quarel_{corner}"
    lines = [
        f"* QUAREL model fitted at {corner}",
        f"* Generated by `{GENERATOR}`.",
        ".control",
        f"pre_osdi {osdi}",
        ".endc",
        model_card(params, model),
        instance_line("quarel", nodes, model),
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def write_params(path, params, corner):
    """The fitted parameters of one corner, for the received-power sweeps."""
    lines = [
        f"# QUAREL model parameters fitted at {corner}",
        f"# Generated by `{GENERATOR}`.",
        f'corner = "{corner}"',
        "",
        "[parameters]",
    ]
    lines += [f"{key} = {params[key]:.8g}" for key in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def load_params(path):
    """The corner and fitted parameters of a parameter file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"parameter file {path.name} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"parameter file {path.name} is garbled: {error}") from None
    corner = data.get("corner")
    params = data.get("parameters")
    if not isinstance(corner, str) or not corner:
        raise ModelError(f"parameter file {path.name} names no corner")
    if not isinstance(params, dict):
        raise ModelError(f"parameter file {path.name} has no [parameters] table")
    missing = [key for key in PARAMETERS if key not in params]
    unknown = [key for key in params if key not in PARAMETERS]
    if missing or unknown:
        raise ModelError(f"parameter file {path.name} lacks {missing} or has unknown {unknown}")
    for key, value in params.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameter file {path.name} gives {key} the value {value!r}")
    return corner, {key: float(params[key]) for key in PARAMETERS}


# Bench

def rail_preset(factor, load):
    """Rectified rail near its settled value, from the typical corner; the other corners settle within 0.2 V."""
    return 1.53 + 3.0 * (factor - 1) - 1.1e3 * (load - 0.5e-3)


def simulate(deck, env, folder, params, name=None, hint_scope=None):
    text = run.compose(deck, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], params, hint_scope)
    return run.simulate(text, folder, name or Path(deck).stem)


def figure(log, name):
    found = dict(run.figures(log))
    if name not in found:
        raise ModelError(f"the run printed no {name}")
    return found[name]


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def fit(env, folder, corner_params):
    """Run the blocks at the corner, fit the model, and write its parameter file and netlist into folder."""
    corner = env["SIGNOFF_CORNER"]
    folder = Path(folder)
    drive = corner_params["drive_min"]

    # record the rectifier at each fit point
    records = []
    for factor in DRIVE_FACTORS:
        for load in RECTIFIER_LOADS:
            params = {"drive": factor * drive, "iload": load, "vrect_start": f"{rail_preset(factor, load):.3f}",
                      "tstop": RECORD_STOP}
            simulate(BENCHES / "model_rectifier.sp", env, folder, params)
            path = folder / f"model_rectifier_{len(records)}.dat"
            os.replace(folder / "model_rectifier.dat", path)
            rows = read_table(path, RECORD_COLUMNS)
            drift = rail_drift(rows)
            progress(f"rectifier at {factor} times minimum drive and {load * 1e3:.3g} mA: "
                     f"{rows[-1, 5]:.4f} V, drift {drift * 1e3:.2f} mV")
            if abs(drift) > DRIFT_LIMIT_V:
                raise ModelError(f"rail drifts by {drift * 1e3:.3g} mV at {factor} times minimum drive and "
                                 f"{load * 1e3:.3g} mA, limit {DRIFT_LIMIT_V * 1e3:.3g} mV: not settled")
            records.append(rectifier_record(rows))

    # sweep the supply at two loads
    params = {**corner_params, "load_light": REGULATOR_LOADS[0], "load_heavy": REGULATOR_LOADS[1]}
    simulate(BENCHES / "model_regulator.sp", env, folder, params)
    sweeps = {
        REGULATOR_LOADS[0]: read_table(folder / "model_regulator_light.dat", SWEEP_COLUMNS),
        REGULATOR_LOADS[1]: read_table(folder / "model_regulator_heavy.dat", SWEEP_COLUMNS),
    }
    progress("supply swept at two loads")

    # take the pole from the loop
    params = {**corner_params, "vdd": 2.0, "iload": 10e-6}
    unity = figure(simulate(BENCHES / "loop.sp", env, folder, params), "unity_gain_hz")
    progress(f"loop crosses unity at {unity * 1e-3:.4g} kHz")

    # fit and write the parameters
    rectifier, rms = fit_rectifier(records)
    fitted = {**rectifier, **fit_regulator(sweeps, unity)}
    write_params(folder / PARAMETER_FILE, fitted, corner)
    write_netlist(folder / MODEL_NETLIST, fitted, corner)
    progress(f"fitted, RMS error {rms:.3g}%, written to {PARAMETER_FILE} and {MODEL_NETLIST}")
    return fitted, rms


def bench():
    """Fit the model at the corner and compare it with the transistors at minimum drive and 0.5 mA."""
    if not OSDI.is_file():
        raise ModelError(f"{OSDI.relative_to(run.ROOT)} is missing: run `make model`")
    env = run.environment()
    folder = Path(env["SIGNOFF_DIR"])
    code = os.environ.get("SIGNOFF_TRIM_CODE")
    corner_params = run.corner_params(env["SIGNOFF_CORNER"], code=None if code is None else int(float(code)))
    drive = corner_params["drive_min"]
    fitted, rms = fit(env, folder, corner_params)

    # run the model on the link
    params = {"drive_min": drive, "iload": COMPARE_LOAD, "vrect_start": COMPARE_START}
    began = time.perf_counter()
    log = simulate(BENCHES / "model_link.sp", env, folder, params)
    model_seconds = time.perf_counter() - began
    vrect_model = figure(log, "vrect_v")
    drift = figure(log, "drift_mv")
    progress(f"model gives {vrect_model:.4f} V in {model_seconds:.1f} s")
    if drift > 1:
        raise ModelError(f"the model's rail drifts by {drift:.3g} mV across its last microsecond")

    # run the transistors at the same point
    params = {**corner_params, "drive_factor": "1.0", "vrect_start": COMPARE_START, "iload": COMPARE_LOAD}
    began = time.perf_counter()
    log = simulate(BENCHES / "chain.sp", env, folder, params, hint_scope="xquarel")
    chain_seconds = time.perf_counter() - began
    vrect_chain = figure(log, "vrect_v")
    progress(f"transistors give {vrect_chain:.4f} V in {chain_seconds:.1f} s")

    print(f"vrect_error_pct = {100 * (vrect_model / vrect_chain - 1):.6g}")
    print(f"vrect_model_v = {vrect_model:.6g}")
    print(f"vrect_transistor_v = {vrect_chain:.6g}")
    print(f"runtime_ratio = {model_seconds / chain_seconds:.6g}")
    print(f"rectifier_fit_rms_pct = {rms:.6g}")
    for key in PARAMETERS:
        name, scale = FIGURES[key]
        print(f"{name} = {fitted[key] * scale:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["bench"])
    parser.parse_args(argv)
    try:
        bench()
    except (ModelError, run.RunError, tables.TableError, OSError, ValueError) as error:
        print(f"quarel.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
