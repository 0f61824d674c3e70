"""Rectifier efficiency"""

import os
import sys

import numpy

PERIOD = 10e-9
MIN_CYCLES = 20
DRIFT_LIMIT_V = 1e-3
COLUMNS = ("time", "v(rfp)", "v(rfn)", "i(vsense_p)", "i(vsense_n)", "v(vrect)", "i(vsense_rect)")


class EfficiencyError(Exception):
    pass


def read_table(path, columns, error=EfficiencyError):
    """Read a wrdata table whose header names its columns, raising error when it is missing or garbled."""
    if not os.path.isfile(path):
        raise error(f"record {path} is missing")
    try:
        with open(path) as handle:
            header = tuple(handle.readline().split())
            rows = numpy.loadtxt(handle, ndmin=2)
    except ValueError as problem:
        raise error(f"record {path} is garbled: {problem}") from None
    if header != tuple(columns) or rows.shape[1] != len(columns):
        raise error(f"record {path} is garbled: columns {' '.join(header)}")
    if len(rows) < 2:
        raise error(f"record {path} has fewer than two rows")
    if not numpy.all(numpy.isfinite(rows)):
        raise error(f"record {path} is garbled: values not finite")
    return rows


def read_record(path):
    return read_table(path, COLUMNS)


def integrate(values, time):
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(time)))


def cycle_mean(values, time, start, period):
    # average over one carrier cycle from start
    inside = (time > start) & (time < start + period)
    edges = numpy.array([start, start + period])
    t = numpy.concatenate([edges[:1], time[inside], edges[1:]])
    v = numpy.interp(t, time, values)
    return integrate(v, t) / period


def efficiency(rows, period=PERIOD, min_cycles=MIN_CYCLES, drift_limit=DRIFT_LIMIT_V):
    """Return efficiency in percent, input and output power in W, and the rail drift in V."""
    time = rows[:, 0]
    if len(time) < 2 or numpy.any(numpy.diff(time) < 0):
        raise EfficiencyError("record time is not increasing")

    # keep whole carrier cycles at the end
    cycles = int((time[-1] - time[0]) / period + 1e-6)
    if cycles < min_cycles:
        raise EfficiencyError(f"record is truncated: {cycles} whole cycles, at least {min_cycles} needed")
    start = time[-1] - cycles * period
    keep = time > start
    # Interpolate the first sample, so that the window is exactly whole cycles.
    first = numpy.array([numpy.interp(start, time, column) for column in rows.T])
    window = numpy.vstack([first, rows[keep]])
    time = window[:, 0]
    span = time[-1] - time[0]

    # reject a rail that still moves
    rail = window[:, 5]
    drift = cycle_mean(rail, time, time[-1] - period, period) - cycle_mean(rail, time, time[0], period)
    if abs(drift) > drift_limit:
        raise EfficiencyError(
            f"rail drifts by {drift * 1e3:.3g} mV across the window, limit {drift_limit * 1e3:.3g} mV: not settled")

    # average input and output power
    power_in = window[:, 1] * window[:, 3] + window[:, 2] * window[:, 4]
    power_out = window[:, 5] * window[:, 6]
    pin = integrate(power_in, time) / span
    pout = integrate(power_out, time) / span
    if pin <= 0:
        raise EfficiencyError(f"input power {pin:.4g} W is not positive: check the current sign")
    eta = 100 * pout / pin
    if not 0 < eta <= 100:
        raise EfficiencyError(f"efficiency {eta:.4g}% is outside 0 to 100%: check the current sign")
    return eta, pin, pout, drift


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "efficiency.dat")
    print(f"efficiency: reading {path}", flush=True)
    try:
        eta, pin, pout, drift = efficiency(read_record(path))
    except EfficiencyError as error:
        print(f"efficiency: error: {error}", file=sys.stderr)
        return 1
    print(f"pin_mw = {pin * 1e3:.5g}")
    print(f"pout_mw = {pout * 1e3:.5g}")
    print(f"drift_mv = {drift * 1e3:.4g}")
    print(f"eta_pct = {eta:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
