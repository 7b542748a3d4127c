#!/usr/bin/env python3
# ------------------------------------------------------------------
# measure.py    Figures of merit from bench data tables
# ------------------------------------------------------------------

import argparse
import math
import os
import re
import sys

import numpy as np

FULL_SCALE    = 0.08      # V, corner input about VC
HIGH_RANGE_FULL_SCALE = 0.04   # V, vY corner input in the high range
RANGE_INPUT   = 0.04      # V, vy of the range bench
POINT_TOL     = 1e-4      # V, match of a row to a bias point
BAND_LOW      = 1e3       # Hz, noise band
BAND_HIGH     = 1e8       # Hz
NOISE_POINTS  = ("0_0", "80_0", "0_80", "80_80")   # (vx, vy) in mV
EDGE_TOL      = 1e-6      # relative slack on a band or record edge
AC_REFERENCE  = 1e6       # Hz, gain reference of the ac bench
POWER_WINDOW  = 200e-9    # s, averaging window of the power bench
TAIL_FRACTION = 0.05      # share of the record that sets a final value
SETTLE_LIMIT  = 0.8       # latest decidable settle time, share of record
VC_TOL        = 2e-3      # V, settle band of VC
OUT_TOL       = 0.01      # settle band of vout, share of abs(FS)
TRIM_CODES    = 64
TRIM_CENTER   = 32
RESAMPLE      = 1024      # uniform samples per period for the DFT
MIN_CURVES    = 3         # vx curves in a dcsweep
MIN_CURVE     = 3         # points in one vx curve
LOOPS         = ("tia_l", "tia_r", "nls", "well", "rail_p", "rail_n", "null_p", "null_n",
                 "dac_ref", "dac_drive")   # loop bench breaks, loop_NAME.txt each
IDLE_LOOPS    = ("well",)   # loops that may sit on a rail with abs(T) below 1


class MeasureError(Exception):
    """A figure that cannot be decided from the data given."""


# ------------------------------------------------------------------
# Table reader
# ------------------------------------------------------------------

NUMBER = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?")


def parse_number(token, where):
    """Strict float parse that refuses forms float() takes, such as '1_0'."""
    try:
        value = float(token)
    except ValueError:
        value = None
    if value is not None and not math.isfinite(value):
        raise MeasureError(f"{where}: '{token}' is not finite")
    if value is None or not NUMBER.fullmatch(token):
        raise MeasureError(f"{where}: '{token}' is not a number")
    return value


def read_table(path, columns):
    """Return {column: array} for the named columns of a data file."""
    name = os.path.basename(path)
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    header = None
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if header is None:
            if all(NUMBER.fullmatch(field) for field in fields):
                raise MeasureError(f"{name} line {number}: header expected, found numbers")
            header = fields
            continue
        # Files written in several appends repeat their header.
        if fields == header:
            continue
        where = f"{name} line {number}"
        if len(fields) != len(header):
            raise MeasureError(f"{where}: {len(fields)} fields, header has {len(header)}")
        rows.append([parse_number(field, where) for field in fields])

    if header is None:
        raise MeasureError(f"{name}: empty file")
    if not rows:
        raise MeasureError(f"{name}: no data rows")

    data = np.array(rows)
    table = {}
    for column in columns:
        places = [index for index, label in enumerate(header) if label == column]
        if not places:
            raise MeasureError(f"{name}: no column '{column}'")
        values = data[:, places[0]]
        if any(not np.array_equal(values, data[:, index]) for index in places[1:]):
            raise MeasureError(f"{name}: column '{column}' repeated with other values")
        table[column] = values
    return table


# ------------------------------------------------------------------
# Shared helpers
# ------------------------------------------------------------------

def row_at(table, target, label):
    """Index of exactly one row matching every column value in target."""
    mask = None
    for column, value in target.items():
        hit = np.abs(table[column] - value) <= POINT_TOL
        mask = hit if mask is None else mask & hit
    hits = np.flatnonzero(mask)
    if len(hits) == 0:
        raise MeasureError(f"no row at {label}")
    if len(hits) > 1:
        raise MeasureError(f"{len(hits)} rows at {label}")
    return hits[0]


def full_scale(table, y_full=FULL_SCALE):
    """V(0, 0) and FS = V(+80, +y_full) - V(0, 0) from a vx vy vout table."""
    zero = table["vout"][row_at(table, {"vx": 0.0, "vy": 0.0}, "(0, 0)")]
    top = table["vout"][row_at(table, {"vx": FULL_SCALE, "vy": y_full},
                               f"(+0.08, {y_full:+.2f})")]
    fs = top - zero
    if fs == 0:
        raise MeasureError("FS is zero")
    return zero, fs


def increasing(scale, *signals, name="time"):
    """Drop repeated scale points (keeping the last) and reject any step back."""
    if len(scale) < 2:
        raise MeasureError(f"{name}: fewer than 2 points")
    steps = np.diff(scale)
    if np.any(steps < 0):
        first = int(np.flatnonzero(steps < 0)[0])
        raise MeasureError(f"{name} decreases after {scale[first]:.6g}")
    keep = np.append(steps > 0, True)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"{name}: fewer than 2 distinct points")
    return (scale[keep],) + tuple(signal[keep] for signal in signals)


def trapezoid(values, scale):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(scale)))


def integral_between(scale, values, low, high):
    """Trapezoid integral from low to high, ends linearly interpolated."""
    inner = (scale > low) & (scale < high)
    points = np.concatenate(([low], scale[inner], [high]))
    samples = np.concatenate(([np.interp(low, scale, values)], values[inner],
                              [np.interp(high, scale, values)]))
    return trapezoid(samples, points)


def crossing_fraction(values, index, level):
    """Fraction of the step index-1 -> index where values meets level."""
    return (level - values[index - 1]) / (values[index] - values[index - 1])


# ------------------------------------------------------------------
# Figures per bench
# ------------------------------------------------------------------

def quadrant_figures(table, y_full=FULL_SCALE):
    zero, fs = full_scale(table, y_full)
    worst = 0.0
    for sx in (1, -1):
        for sy in (1, -1):
            label = f"({sx * FULL_SCALE:+.2f}, {sy * y_full:+.2f})"
            value = table["vout"][row_at(table, {"vx": sx * FULL_SCALE,
                                                 "vy": sy * y_full}, label)]
            worst = max(worst, abs(sx * sy * (value - zero) - abs(fs)))
    return {
        "quadrant_error_pct": 100 * worst / abs(fs),
        "fs_mv":              1000 * fs,
        "offset_mv":          1000 * zero,
    }


def high_range_quadrant_figures(table):
    """Quadrant figures with vY at +-40 mV, the high range's full scale,
    and the output that follows vX alone at vY = 0."""
    figures = quadrant_figures(table, y_full=HIGH_RANGE_FULL_SCALE)
    plus = table["vout"][row_at(table, {"vx": FULL_SCALE, "vy": 0.0}, "(+0.08, 0)")]
    minus = table["vout"][row_at(table, {"vx": -FULL_SCALE, "vy": 0.0}, "(-0.08, 0)")]
    figures["x_feedthrough_pct"] = 100 * abs(plus - minus) / 2 / abs(figures["fs_mv"] / 1000)
    return figures


def dcsweep_errors(table):
    """vx, vy and the nonlinearity in % of every point, and the least-squares K."""
    vx, vy, vout = table["vx"], table["vy"], table["vout"]

    # group rows into vx curves
    order = np.argsort(vx, kind="stable")
    breaks = np.flatnonzero(np.diff(vx[order]) > POINT_TOL) + 1
    curves = np.split(order, breaks)
    if len(curves) < MIN_CURVES:
        raise MeasureError(f"{len(curves)} vx curves, at least {MIN_CURVES} needed")

    # slope dV/dvY per curve
    # Second-order one-sided differences at the curve ends keep the
    # +-80 mV points in the figure without the first-order end error.
    xs, ys, slopes = [], [], []
    for rows in curves:
        rows = rows[np.argsort(vy[rows], kind="stable")]
        x = float(np.mean(vx[rows]))
        if len(rows) < MIN_CURVE:
            raise MeasureError(f"vx = {x:.6g}: {len(rows)} points, at least {MIN_CURVE} needed")
        if np.any(np.diff(vy[rows]) <= 0):
            raise MeasureError(f"vx = {x:.6g}: repeated vy")
        slopes.append(np.gradient(vout[rows], vy[rows], edge_order=2))
        xs.append(np.full(len(rows), x))
        ys.append(vy[rows])
    xs = np.concatenate(xs)
    ys = np.concatenate(ys)
    slopes = np.concatenate(slopes)

    # least-squares gain, no intercept
    weight = float(np.sum(xs * xs))
    if weight == 0:
        raise MeasureError("every vx curve is at vx = 0")
    gain = float(np.sum(xs * slopes)) / weight
    if gain == 0:
        raise MeasureError("K is zero")
    errors = 100 * (slopes - gain * xs) / (abs(gain) * FULL_SCALE)
    return xs, ys, errors, gain


def dcsweep_figures(table):
    _, _, errors, gain = dcsweep_errors(table)
    return {
        "nonlinearity_pct": float(np.max(np.abs(errors))),
        "k_per_v":          gain,
    }


def thd_figures(table, freq=10e6, periods=5, use=2, harmonics=9):
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError(f"--freq {freq:g} is not a positive frequency")
    if use < 1 or periods < use:
        raise MeasureError(f"--use {use} must be between 1 and --periods {periods}")
    if harmonics < 2:
        raise MeasureError(f"--harmonics {harmonics} must be at least 2")
    time, vout = increasing(table["time"], table["vout"])
    period = 1.0 / freq
    length = time[-1] - time[0]
    if length < periods * period * (1 - EDGE_TOL):
        raise MeasureError(f"record is {length / period:.4g} periods, {periods} needed")

    start = time[-1] - use * period
    points = np.count_nonzero(time >= start)
    if points < (2 * harmonics + 1) * use:
        raise MeasureError(f"{points} points in the last {use} periods, too few "
                           f"for {harmonics} harmonics")

    # uniform resample of whole periods
    per_period = max(RESAMPLE, 4 * harmonics)
    samples = per_period * use
    grid = start + np.arange(samples) * (use * period / samples)
    spectrum = np.fft.rfft(np.interp(grid, time, vout)) / samples
    amplitude = 2 * np.abs(spectrum[use * np.arange(1, harmonics + 1)])

    fundamental = amplitude[0]
    if fundamental == 0:
        raise MeasureError("fundamental is zero")
    return {
        "thd_pct": 100 * math.sqrt(float(np.sum(amplitude[1:] ** 2))) / fundamental,
        "fund_mv": 1000 * fundamental,
    }


def ac_figures(table):
    freq, mag = increasing(table["freq"], table["mag"], name="freq")
    if freq[0] <= 0:
        raise MeasureError("freq must be positive")
    if np.any(mag < 0):
        raise MeasureError("mag is negative, a linear magnitude is expected")
    if not freq[0] * (1 - EDGE_TOL) <= AC_REFERENCE <= freq[-1] * (1 + EDGE_TOL):
        raise MeasureError(f"1 MHz is outside the data ({freq[0]:.6g} to {freq[-1]:.6g} Hz)")

    logf = np.log10(freq)
    reference = float(np.interp(math.log10(AC_REFERENCE), logf, mag))
    if reference <= 0:
        raise MeasureError("mag at 1 MHz is zero")
    level = reference / math.sqrt(2)

    # first -3 dB point above 1 MHz
    above = freq > AC_REFERENCE
    scale = np.concatenate(([math.log10(AC_REFERENCE)], logf[above]))
    values = np.concatenate(([reference], mag[above]))
    below = np.flatnonzero(values <= level)
    if len(below) == 0:
        raise MeasureError(f"no -3 dB point between 1 MHz and {freq[-1]:.6g} Hz")
    index = below[0]
    fraction = crossing_fraction(values, index, level)
    bandwidth = 10 ** (scale[index - 1] + fraction * (scale[index] - scale[index - 1]))

    peak = max(reference, float(np.max(mag[freq >= AC_REFERENCE], initial=0.0)))
    return {
        "bw_mhz":     bandwidth / 1e6,
        "peaking_db": 20 * math.log10(peak / reference),
    }


def range_figures(table):
    swing = {}
    for code, label in ((0, "standard"), (1, "high")):
        low = table["vout"][row_at(table, {"range": code, "vy": -RANGE_INPUT},
                                   f"range {code}, vy = -0.04")]
        high = table["vout"][row_at(table, {"range": code, "vy": RANGE_INPUT},
                                    f"range {code}, vy = +0.04")]
        swing[label] = high - low
    if swing["standard"] == 0:
        raise MeasureError("standard range output does not change with vy")
    return {"ratio": swing["high"] / swing["standard"]}


def trim_figures(table):
    """Offset at the best code of a trim search, span and untrimmed offset.

    The search need not cover every code, but the best code found must have
    both of its neighbours simulated at zero input, so that it is a true
    minimum of abs(offset) and not the edge of the search.
    """
    zero, top = {}, {}
    for row in range(len(table["code"])):
        code = int(round(table["code"][row]))
        if abs(table["code"][row] - code) > POINT_TOL or not 0 <= code < TRIM_CODES:
            raise MeasureError(f"code {table['code'][row]:.6g} is not a trim code")
        inputs = (table["vx"][row], table["vy"][row])
        if all(abs(value) <= POINT_TOL for value in inputs):
            level, label = zero, "(0, 0)"
        elif all(abs(value - FULL_SCALE) <= POINT_TOL for value in inputs):
            level, label = top, "(+0.08, +0.08)"
        else:
            raise MeasureError(f"code {code} row at ({inputs[0]:.6g}, {inputs[1]:.6g}) "
                               f"is at neither level")
        if code in level:
            raise MeasureError(f"2 rows at code {code}, {label}")
        level[code] = table["vout"][row]

    for code in (0, TRIM_CENTER, TRIM_CODES - 1):
        if code not in zero:
            raise MeasureError(f"no row at code {code}, (0, 0)")

    # lowest code on a tie
    best = min(zero, key=lambda code: (abs(zero[code]), code))
    for code in (best - 1, best + 1):
        if 0 <= code < TRIM_CODES and code not in zero:
            raise MeasureError(f"no row at code {code}, (0, 0), next to the best code {best}")
    for code in (best, TRIM_CENTER):
        if code not in top:
            raise MeasureError(f"no row at code {code}, (+0.08, +0.08)")
        if top[code] == zero[code]:
            raise MeasureError(f"FS is zero at code {code}")

    center_fs = top[TRIM_CENTER] - zero[TRIM_CENTER]
    return {
        "offset_pct":    100 * abs(zero[best]) / abs(top[best] - zero[best]),
        "untrimmed_pct": 100 * zero[TRIM_CENTER] / center_fs,
        "span_pct":      100 * (zero[TRIM_CODES - 1] - zero[0]) / center_fs,
        "best_code":     best,
    }


def noise_figures(table, fs_table):
    """SNR against the largest integrated output noise of the four points."""
    freq, *densities = increasing(table["freq"], *(table["on_" + point] for point in NOISE_POINTS),
                                  name="freq")
    # ngspice's log stepping can stop a hair short of the last frequency,
    # so the band edges get a small relative slack.
    if freq[0] > BAND_LOW * (1 + EDGE_TOL) or freq[-1] < BAND_HIGH * (1 - EDGE_TOL):
        raise MeasureError(f"noise data {freq[0]:.6g} to {freq[-1]:.6g} Hz "
                           f"do not span 1 kHz to 100 MHz")
    low = max(BAND_LOW, freq[0])
    high = min(BAND_HIGH, freq[-1])

    noise = {}
    for point, density in zip(NOISE_POINTS, densities):
        if np.any(density < 0):
            raise MeasureError(f"on_{point} is negative")
        noise[point] = math.sqrt(integral_between(freq, density ** 2, low, high))
        if noise[point] == 0:
            raise MeasureError(f"integrated noise at {point} is zero")
    worst = max(noise.values())

    _, fs = full_scale(fs_table)
    figures = {"vn_uv": 1e6 * worst, "snr_db": 20 * math.log10(abs(fs) / worst)}
    for point in NOISE_POINTS:
        figures[f"vn_{point}_uv"] = 1e6 * noise[point]
    return figures


def power_figures(table):
    time, power = increasing(table["time"], table["power"])
    length = time[-1] - time[0]
    if length < POWER_WINDOW * (1 - EDGE_TOL):
        raise MeasureError(f"record is {length * 1e9:.4g} ns, 200 ns needed")
    start = max(time[-1] - POWER_WINDOW, time[0])
    mean = integral_between(time, power, start, time[-1]) / (time[-1] - start)
    return {"power_mw": 1000 * mean}


def loop_margin(name, table):
    """Phase margin, crossover and lowest-frequency gain of one loop's T."""
    freq, real, imag = increasing(table["freq"], table["re"], table["im"],
                                  name=f"{name} loop freq")
    if freq[0] <= 0:
        raise MeasureError(f"{name} loop: freq must be positive")
    gain = real + 1j * imag
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"{name} loop: abs(T) = {magnitude[0]:.6g} "
                           f"at the lowest frequency, not above 1")
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > math.pi / 2:
        raise MeasureError(f"{name} loop: T is not positive at the lowest frequency")
    below = np.flatnonzero(magnitude <= 1)
    if len(below) == 0:
        raise MeasureError(f"{name} loop: no crossover below {freq[-1]:.6g} Hz")
    index = below[0]
    if magnitude[index] == 0:
        raise MeasureError(f"{name} loop: T is zero at {freq[index]:.6g} Hz")

    # log-log crossing, phase taken at the same point
    logf = np.log10(freq)
    fraction = crossing_fraction(np.log10(magnitude[index - 1:index + 1]), 1, 0.0)
    crossover = 10 ** (logf[index - 1] + fraction * (logf[index] - logf[index - 1]))
    angle = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180 + math.degrees(angle), crossover, magnitude[0]


def idle_loop(name, table):
    """True when a loop of IDLE_LOOPS stays below unity gain at every frequency."""
    if name not in IDLE_LOOPS:
        return False
    freq, real, imag = increasing(table["freq"], table["re"], table["im"],
                                  name=f"{name} loop freq")
    return bool(np.all(np.abs(real + 1j * imag) < 1))


def loop_figures(*tables):
    """Worst phase margin over the active LOOPS, one T table each in the same order.

    A loop of IDLE_LOOPS whose gain stays below one at every frequency has
    no crossover and cannot ring; it is printed as idle and has no margin.
    """
    if len(tables) != len(LOOPS):
        raise MeasureError(f"{len(tables)} loop tables, {len(LOOPS)} loops")
    idle = {name for name, table in zip(LOOPS, tables) if idle_loop(name, table)}
    loops = {name: loop_margin(name, table) for name, table in zip(LOOPS, tables)
             if name not in idle}
    worst = min(loops, key=lambda name: loops[name][0])
    figures = {"phase_margin_deg": loops[worst][0], "fc_mhz": loops[worst][1] / 1e6}
    for name in LOOPS:
        if name in idle:
            figures[f"idle_{name}"] = 1
            continue
        margin, crossover, gain = loops[name]
        figures[f"pm_{name}_deg"] = margin
        figures[f"fc_{name}_mhz"] = crossover / 1e6
        figures[f"gain_{name}"] = gain
    return figures


def settle_time(time, signal, final, tolerance):
    """Time at which signal last re-enters final +- tolerance (0 if never out)."""
    deviation = signal - final
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if len(outside) == 0:
        return 0.0
    index = outside[-1] + 1
    if index == len(time):
        return float(time[-1])
    edge = math.copysign(tolerance, deviation[index - 1])
    fraction = crossing_fraction(deviation, index, edge)
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def startup_figures(low, high, points):
    """Settling at trim codes 0 and 63, each against its own operating point."""
    settle = {}
    for code, record in ((0, low), (TRIM_CODES - 1, high)):
        label = f"code {code}"
        time, vc, vout = increasing(record["time"], record["vc"], record["vout"])
        zero = row_at(points, {"code": code, "vx": 0.0, "vy": 0.0}, f"{label}, (0, 0)")
        top = row_at(points, {"code": code, "vx": FULL_SCALE, "vy": FULL_SCALE},
                     f"{label}, (+0.08, +0.08)")
        fs = points["vout"][top] - points["vout"][zero]
        if fs == 0:
            raise MeasureError(f"FS is zero at {label}")
        latest = time[0] + SETTLE_LIMIT * (time[-1] - time[0])
        for name, signal, final, tolerance in (
                ("vc", vc, points["vc"][zero], VC_TOL),
                ("out", vout, points["vout"][zero], OUT_TOL * abs(fs))):
            settle[name, code] = settle_time(time, signal, final, tolerance)
            if settle[name, code] > latest:
                raise MeasureError(f"{label}: {name} settles at {settle[name, code] * 1e9:.4g} "
                                   f"ns, past 80 % of the record")

    def worst(names, codes):
        return 1e9 * max(settle[name, code] for name in names for code in codes)

    return {
        "settle_ns":     worst(("vc", "out"), (0, TRIM_CODES - 1)),
        "vc_settle_ns":  worst(("vc",), (0, TRIM_CODES - 1)),
        "out_settle_ns": worst(("out",), (0, TRIM_CODES - 1)),
        "settle_0_ns":   worst(("vc", "out"), (0,)),
        "settle_63_ns":  worst(("vc", "out"), (TRIM_CODES - 1,)),
    }


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

XY_OUT = ("vx", "vy", "vout")

BENCHES = {
    "quadrants": (quadrant_figures, [("quadrants.txt", XY_OUT)]),
    "quadrants_high": (high_range_quadrant_figures, [("quadrants_high.txt", XY_OUT)]),
    "dcsweep":   (dcsweep_figures,  [("dcsweep.txt", XY_OUT)]),
    "thd":       (thd_figures,      [("thd.txt", ("time", "vout"))]),
    "ac":        (ac_figures,       [("ac.txt", ("freq", "mag"))]),
    "range":     (range_figures,    [("range.txt", ("range", "vy", "vout"))]),
    "trim":      (trim_figures,     [("trim.txt", ("code",) + XY_OUT)]),
    "noise":     (noise_figures,    [("noise.txt", ("freq",) + tuple("on_" + point
                                                                     for point in NOISE_POINTS)),
                                     ("noise_fs.txt", XY_OUT)]),
    "power":     (power_figures,    [("power.txt", ("time", "power"))]),
    "loop":      (loop_figures,     [(f"loop_{name}.txt", ("freq", "re", "im"))
                                     for name in LOOPS]),
    "startup":   (startup_figures,  [("startup_0.txt", ("time", "vc", "vout")),
                                     ("startup_63.txt", ("time", "vc", "vout")),
                                     ("startup_fs.txt", ("code",) + XY_OUT[:2] + ("vc", "vout"))]),
}


class Parser(argparse.ArgumentParser):
    """Argument errors go out as one line with exit status 1."""

    def error(self, message):
        raise MeasureError(message)


def measure(bench, directory, **options):
    """Figures of one bench as an ordered {name: value}."""
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench '{bench}'")
    figures, files = BENCHES[bench]
    tables = [read_table(os.path.join(directory, name), columns) for name, columns in files]
    if bench == "thd":
        return figures(*tables, **options)
    return figures(*tables)


def main(argv=None):
    parser = Parser(prog="measure.py", description="Print the figures of one RAWMUL bench.")
    parser.add_argument("bench", help=", ".join(BENCHES))
    parser.add_argument("--dir", help="data folder (default $SIGNOFF_DIR, else .)")
    parser.add_argument("--freq", type=float, default=10e6, help="thd: fundamental, Hz")
    parser.add_argument("--periods", type=int, default=5, help="thd: record length, periods")
    parser.add_argument("--use", type=int, default=2, help="thd: last periods analysed")
    parser.add_argument("--harmonics", type=int, default=9, help="thd: highest harmonic")

    bench = None
    try:
        args = parser.parse_args(argv)
        bench = args.bench
        directory = args.dir or os.environ.get("SIGNOFF_DIR") or "."
        options = {"freq": args.freq, "periods": args.periods,
                   "use": args.use, "harmonics": args.harmonics}
        with np.errstate(divide="raise", over="raise", invalid="raise", under="ignore"):
            figures = measure(bench, directory, **options)
    except MeasureError as error:
        reason = str(error)
    except (ArithmeticError, ValueError) as error:
        # Numeric faults are reported the same way, so stderr stays one line.
        reason = f"{type(error).__name__}: {error}"
    else:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0

    prefix = f"measure.py: {bench}: " if bench else "measure.py: "
    print(prefix + " ".join(reason.split()), file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
