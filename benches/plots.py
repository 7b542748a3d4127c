#!/usr/bin/env python3
# ------------------------------------------------------------------
# plots.py    Datasheet plots from bench data
# ------------------------------------------------------------------

import argparse
import math
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS       = ("tt", "ss_cold", "ff_hot")
TRANSFER_VX   = (-0.08, -0.04, 0.0, 0.04, 0.08)   # V, curves of the DC plots; the
                                                  # highest is compared across corners
THD_FREQ      = 10e6      # Hz
THD_PERIODS   = 5
THD_USE       = 2
HARMONICS     = 9
DBC_FLOOR     = -160.0    # dBc, bottom of the spectrum
STEP_EDGE     = 20e-9     # s, start of the vY edge in benches/blocks/step.sp
STEP_BAND     = 0.01      # settle band, share of the step
MIN_STEP      = 1e-6      # V, smallest output step taken as one
TRIM_POINTS   = (0, 1, 2, 4, 8, 16, 32, 63)
TRIM_HEADER   = ["code", "vout_mv"]
FIGURE_SIZE   = (6.0, 3.5)   # in
DPI           = 100
COLORS        = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
MARKERS       = {"tt": "o", "ss_cold": "s", "ff_hot": "^"}
LINES         = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
PLOTS         = ("dc_transfer", "nonlinearity", "frequency_response", "thd_spectrum",
                 "step_response", "trim_curve")
MULTI_CORNER  = ("nonlinearity", "frequency_response", "step_response", "trim_curve")


class PlotError(Exception):
    """Input that a plot cannot be drawn from."""


# ------------------------------------------------------------------
# Data
# ------------------------------------------------------------------

def transfer_curves(table, levels=TRANSFER_VX):
    """{vx: (vy, vout)} of the dcsweep curves at the given vx levels, vy ascending."""
    curves = {}
    for level in levels:
        rows = np.flatnonzero(np.abs(table["vx"] - level) <= measure.POINT_TOL)
        if len(rows) < measure.MIN_CURVE:
            raise PlotError(f"no vx = {1000 * level:+.0f} mV curve of at least "
                            f"{measure.MIN_CURVE} points")
        rows = rows[np.argsort(table["vy"][rows], kind="stable")]
        curves[level] = (table["vy"][rows], table["vout"][rows])
    return curves


def nonlinearity_curves(table, levels):
    """{vx: (vy, nonlinearity in %)} by measure.py's own dcsweep definition."""
    xs, ys, errors, _ = measure.dcsweep_errors(table)
    curves = {}
    for level in levels:
        rows = np.flatnonzero(np.abs(xs - level) <= measure.POINT_TOL)
        if len(rows) == 0:
            raise PlotError(f"no vx = {1000 * level:+.0f} mV curve")
        curves[level] = (ys[rows], errors[rows])
    return curves


def gain_curve(table):
    """Frequency, gain from vY in dB, and measure.py's -3 dB bandwidth in MHz."""
    freq, mag = measure.increasing(table["freq"], table["mag"], name="freq")
    if np.any(mag <= 0):
        raise PlotError("mag is not positive, a linear magnitude is expected")
    bandwidth = measure.ac_figures(table)["bw_mhz"]
    return freq, 20 * np.log10(mag), bandwidth


def harmonic_ratios(table, harmonics=HARMONICS):
    """Amplitude of harmonics 1 to N over the fundamental, from measure.py's thd.

    Each ratio is the growth of the THD sum as one more harmonic is taken in,
    so the window and resampling are exactly those of the thd figure.
    """
    ratios = [1.0]
    previous = 0.0
    figures = {}
    for count in range(2, harmonics + 1):
        figures = measure.thd_figures(table, freq=THD_FREQ, periods=THD_PERIODS,
                                      use=THD_USE, harmonics=count)
        total = (figures["thd_pct"] / 100) ** 2
        ratios.append(math.sqrt(max(total - previous, 0.0)))
        previous = total
    return np.array(ratios), figures["thd_pct"]


def to_dbc(ratios, floor=DBC_FLOOR):
    """Ratios in dBc, with zero and anything lower held at the floor."""
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(np.asarray(ratios, dtype=float))
    return np.maximum(levels, floor)


def step_figures(time, vout, edge=STEP_EDGE):
    """Settling to 1 % of the step and overshoot, both counted from the edge.

    The level before the step is the mean of the second half of the record
    before the edge, and the final level the mean of the last 5 %.
    """
    time, vout = measure.increasing(time, vout)
    if not time[0] < edge < time[-1]:
        raise PlotError(f"edge at {edge * 1e9:.4g} ns is outside the record")
    length = time[-1] - time[0]
    tail = time[-1] - measure.TAIL_FRACTION * length
    if tail <= edge:
        raise PlotError("the last 5 % of the record starts before the edge")
    start = time[0] + 0.5 * (edge - time[0])
    initial = measure.integral_between(time, vout, start, edge) / (edge - start)
    final = measure.integral_between(time, vout, tail, time[-1]) / (time[-1] - tail)
    step = final - initial
    if abs(step) < MIN_STEP:
        raise PlotError(f"the output does not step ({1e6 * step:.3g} uV)")

    settle = measure.settle_time(time, vout, final, STEP_BAND * abs(step))
    if settle > time[0] + measure.SETTLE_LIMIT * length:
        raise PlotError(f"output settles at {settle * 1e9:.4g} ns, past 80 % of the record")
    after = time >= edge
    overshoot = float(np.max((vout[after] - final) * math.copysign(1.0, step)))
    return {
        "settle_ns":     1e9 * (settle - edge),
        "overshoot_pct": 100 * overshoot / abs(step),
        "step_mv":       1000 * step,
        "initial_mv":    1000 * initial,
    }


def read_model_trim(path):
    """Codes 0 to 63 and vout in mV from a model record, header code,vout_mv."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line.strip() for line in handle.read().splitlines()]
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: {error}") from None
    lines = [line for line in lines if line]
    name = os.path.basename(path)
    if not lines or [field.strip() for field in lines[0].split(",")] != TRIM_HEADER:
        raise PlotError(f"{name}: header 'code,vout_mv' expected")

    values = {}
    for number, line in enumerate(lines[1:], start=2):
        where = f"{name} line {number}"
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 2:
            raise PlotError(f"{where}: {len(fields)} fields, 2 expected")
        code = measure.parse_number(fields[0], where)
        if code != int(code) or not 0 <= code < measure.TRIM_CODES:
            raise PlotError(f"{where}: '{fields[0]}' is not a trim code")
        if int(code) in values:
            raise PlotError(f"{where}: code {int(code)} repeated")
        values[int(code)] = measure.parse_number(fields[1], where)
    missing = [code for code in range(measure.TRIM_CODES) if code not in values]
    if missing:
        raise PlotError(f"{name}: no row at code {missing[0]} ({len(missing)} codes missing)")
    codes = np.arange(measure.TRIM_CODES)
    return codes, np.array([values[code] for code in codes])


def trim_points(table, codes=TRIM_POINTS):
    """vout in mV at zero input for each listed code, one row a code."""
    zero = (np.abs(table["vx"]) <= measure.POINT_TOL) & (np.abs(table["vy"]) <= measure.POINT_TOL)
    levels = []
    for code in codes:
        rows = np.flatnonzero(zero & (np.abs(table["code"] - code) <= measure.POINT_TOL))
        if len(rows) != 1:
            raise PlotError(f"{len(rows)} rows at code {code}, (0, 0), one expected")
        levels.append(1000 * table["vout"][rows[0]])
    return np.array(codes), np.array(levels)


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def figure(footnote, panels=1):
    fig, axes = pyplot.subplots(1, panels, figsize=FIGURE_SIZE, dpi=DPI, squeeze=False)
    # A long run label shrinks the footnote so that it stays on one line.
    size = min(6.5, 6.5 * 125 / max(len(footnote), 1))
    fig.text(0.01, 0.015, footnote, fontsize=size, color="0.35")
    for axis in axes[0]:
        axis.grid(True, color="0.85", linewidth=0.6)
        axis.tick_params(labelsize=8)
    return fig, list(axes[0])


def save(fig, folder, name):
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    path = os.path.join(folder, name + ".png")
    fig.savefig(path, dpi=DPI)
    pyplot.close(fig)
    return path


def millivolts(level):
    return "0 mV" if level == 0 else f"{1000 * level:+.0f} mV"


def label(axis, x, y, title):
    axis.set_xlabel(x, fontsize=9)
    axis.set_ylabel(y, fontsize=9)
    axis.set_title(title, fontsize=10)


def plot_dc_transfer(paths, notes, levels):
    table = measure.read_table(paths["dcsweep"]["tt"], measure.XY_OUT)
    curves = transfer_curves(table, levels)
    fig, (axis,) = figure(notes["spec"] + "; tt")
    for level, (vy, vout) in curves.items():
        axis.plot(1000 * vy, 1000 * vout, marker=".", markersize=3, linewidth=1.2,
                  label="vX = " + millivolts(level))
    label(axis, "vY (mV)", "OUTP - OUTN (mV)", "DC transfer at tt")
    axis.legend(fontsize=7, loc="best")
    return fig


def plot_nonlinearity(paths, notes, levels, corners):
    tables = {corner: measure.read_table(paths["dcsweep"][corner], measure.XY_OUT)
              for corner in corners}
    fig, (left, right) = figure(notes["spec"] + "; " + ", ".join(corners), panels=2)

    for level, (vy, error) in nonlinearity_curves(tables[corners[0]], levels).items():
        left.plot(1000 * vy, error, linewidth=1.2, label="vX = " + millivolts(level))
    worst = measure.dcsweep_figures(tables[corners[0]])["nonlinearity_pct"]
    label(left, "vY (mV)", "nonlinearity (% of |K| 80 mV)",
          f"{corners[0]}, worst {worst:.2f} % over all vX")
    left.legend(fontsize=6.5, loc="best")

    top = max(levels)
    for corner in corners:
        vy, error = nonlinearity_curves(tables[corner], [top])[top]
        right.plot(1000 * vy, error, linewidth=1.2, color=COLORS.get(corner), label=corner)
    label(right, "vY (mV)", "nonlinearity (%)", "vX = " + millivolts(top))
    right.legend(fontsize=7, loc="best")
    return fig


def plot_frequency_response(paths, notes, corners):
    fig, (axis,) = figure(notes["spec"] + "; " + ", ".join(corners))
    for corner in corners:
        table = measure.read_table(paths["ac"][corner], ("freq", "mag"))
        freq, gain, bandwidth = gain_curve(table)
        line, = axis.semilogx(freq, gain, linewidth=1.2, color=COLORS.get(corner),
                              label=f"{corner}, -3 dB at {bandwidth:.0f} MHz")
        axis.axvline(1e6 * bandwidth, color=line.get_color(), linewidth=0.8, linestyle="--")
    axis.set_ylim(bottom=-60)
    label(axis, "frequency (Hz)", "(OUTP - OUTN) / vY (dB)",
          "Gain from vY, vX at +80 mV (absolute)")
    axis.legend(fontsize=7, loc="lower left")
    return fig


def plot_thd_spectrum(paths, notes):
    table = measure.read_table(paths["thd"]["tt"], ("time", "vout"))
    ratios, thd = harmonic_ratios(table)
    levels = to_dbc(ratios)
    orders = np.arange(1, len(levels) + 1)
    fig, (axis,) = figure(notes["spec"] + "; tt")
    axis.vlines(orders, DBC_FLOOR, levels, color="tab:blue", linewidth=2)
    axis.plot(orders, levels, "o", color="tab:blue", markersize=4)
    for order, level in zip(orders[1:], levels[1:]):
        text = f"<{DBC_FLOOR:.0f}" if level <= DBC_FLOOR else f"{level:.0f}"
        axis.annotate(text, (order, level), textcoords="offset points",
                      xytext=(0, 4), ha="center", fontsize=7)
    axis.set_xticks(orders)
    axis.set_ylim(DBC_FLOOR, 10)
    label(axis, "harmonic of 10 MHz", "level (dBc)",
          f"Output spectrum at tt, vY 80 mV at 10 MHz, vX +80 mV, THD {thd:.3f} %")
    return fig


def plot_step_response(paths, notes, corners):
    fig, (axis,) = figure(notes["step"] + "; " + ", ".join(corners))
    for corner in corners:
        table = measure.read_table(paths["step"][corner], ("time", "vout"))
        time, vout = measure.increasing(table["time"], table["vout"])
        figures = step_figures(time, vout)
        axis.plot(1e9 * (time - STEP_EDGE), 1000 * vout, linewidth=1.2, color=COLORS.get(corner),
                  label=f"{corner}, 1 % in {figures['settle_ns']:.1f} ns, "
                        f"overshoot {figures['overshoot_pct']:.1f} %")
    axis.set_xlim(-2, 25)
    label(axis, "time from the vY edge (ns)", "OUTP - OUTN (mV)",
          "vY step -80 to +80 mV, 100 ps edge, vX +80 mV, 500 fF loads")
    axis.legend(fontsize=7, loc="lower right")
    return fig


def plot_trim_curve(paths, notes, corners):
    fig, (axis,) = figure(notes["trim"])
    for corner in corners:
        codes, model = read_model_trim(paths["model"][corner])
        table = measure.read_table(paths["trim"][corner], ("code",) + measure.XY_OUT)
        points, simulated = trim_points(table)
        color = COLORS.get(corner)
        axis.plot(codes, model, LINES[corner], linewidth=1.2, color=color,
                  label=f"{corner}, model")
        axis.plot(points, simulated, MARKERS[corner], color=color, markersize=4,
                  markerfacecolor="none", label=f"{corner}, transistors")
    axis.set_xlim(-1, 64)
    label(axis, "trim code", "OUTP - OUTN at zero input (mV)", "Output offset against trim code")
    axis.legend(fontsize=6.5, loc="upper left", ncol=2)
    return fig


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def input_paths(args):
    paths = {
        "dcsweep": {}, "ac": {}, "thd": {}, "trim": {}, "step": {}, "model": {},
    }
    for corner in CORNERS:
        if args.spec:
            for bench in ("dcsweep", "ac", "thd", "trim"):
                paths[bench][corner] = os.path.join(args.spec, bench, corner, bench + ".txt")
        paths["step"][corner] = os.path.join(args.blocks, corner, "step", "step.txt")
        if args.model:
            paths["model"][corner] = os.path.join(args.model, corner, "trim.csv")
    return paths


def needed(plot, corners, paths):
    """The files a plot reads, so that a missing one stops the run before drawing."""
    files = {
        "dc_transfer":        [("dcsweep", "tt", "--spec")],
        "nonlinearity":       [("dcsweep", corner, "--spec") for corner in corners],
        "frequency_response": [("ac", corner, "--spec") for corner in corners],
        "thd_spectrum":       [("thd", "tt", "--spec")],
        "step_response":      [("step", corner, "--blocks") for corner in corners],
        "trim_curve":         [(kind, corner, option) for corner in corners
                               for kind, option in (("trim", "--spec"), ("model", "--model"))],
    }[plot]
    for kind, corner, option in files:
        if corner not in paths[kind]:
            raise PlotError(f"needs {option}")
        if not os.path.isfile(paths[kind][corner]):
            raise PlotError(f"{paths[kind][corner]}: no such file")


def corner_lists(entries):
    lists = {plot: list(CORNERS) for plot in MULTI_CORNER}
    for entry in entries or []:
        plot, _, names = entry.partition("=")
        corners = [name for name in names.split(",") if name]
        if plot not in MULTI_CORNER or not corners:
            raise PlotError(f"--corners {entry}: PLOT=CORNER,... expected, PLOT one of "
                            + ", ".join(MULTI_CORNER))
        for corner in corners:
            if corner not in CORNERS:
                raise PlotError(f"--corners {entry}: unknown corner {corner}")
        lists[plot] = corners
    return lists


def trim_note(run, model_run, kind):
    if model_run in (None, run):
        return f"Data: {run}; model (lines), {kind} (markers)"
    return f"Lines: {model_run}; model. Markers: {run}; {kind}"


def vx_levels(text):
    if not text:
        return list(TRANSFER_VX)
    try:
        levels = [float(field) / 1000 for field in text.split(",")]
    except ValueError:
        raise PlotError(f"--vx {text}: comma-separated values in mV expected") from None
    if not all(math.isfinite(level) for level in levels):
        raise PlotError(f"--vx {text}: values must be finite")
    return levels


class Parser(argparse.ArgumentParser):
    """Argument errors go out as one line with exit status 1."""

    def error(self, message):
        raise PlotError(message)


DRAW = {
    "dc_transfer":        plot_dc_transfer,
    "nonlinearity":       plot_nonlinearity,
    "frequency_response": plot_frequency_response,
    "thd_spectrum":       plot_thd_spectrum,
    "step_response":      plot_step_response,
    "trim_curve":         plot_trim_curve,
}


def main(argv=None):
    parser = Parser(prog="plots.py", description="Write the datasheet plots from bench data.")
    parser.add_argument("--run", required=True,
                        help="the run that made the sign-off data, for the footnotes")
    parser.add_argument("--spec", help="sign-off data folder, holding BENCH/CORNER/BENCH.txt")
    parser.add_argument("--spec-kind", default="extracted core",
                        choices=("extracted core", "schematic"),
                        help="what the sign-off run simulated (default: extracted core)")
    parser.add_argument("--blocks", default=os.path.join("build", "blocks"),
                        help="block bench folder, holding CORNER/step/step.txt")
    parser.add_argument("--step-run", default="benches/blocks/run.py --benches step",
                        help="the run that made the step data, for its footnote")
    parser.add_argument("--model", help="model record folder, holding CORNER/trim.csv")
    parser.add_argument("--model-run", help="the run that made the model record (default: --run)")
    parser.add_argument("--out", default="doc", help="folder the PNG files go to")
    parser.add_argument("--only", help="comma-separated subset of: " + ", ".join(PLOTS))
    parser.add_argument("--vx", help="vX curves of the DC plots in mV (default: -80,-40,0,40,80)")
    parser.add_argument("--corners", action="append", metavar="PLOT=CORNER,...",
                        help="corners of a multi-corner plot (default: tt, ss_cold, ff_hot)")

    plot = None
    try:
        args = parser.parse_args(argv)
        plots = args.only.split(",") if args.only else list(PLOTS)
        for plot in plots:
            if plot not in PLOTS:
                raise PlotError(f"unknown plot '{plot}'")
        plot = None
        corners = corner_lists(args.corners)
        levels = vx_levels(args.vx)
        paths = input_paths(args)
        for plot in plots:
            needed(plot, corners.get(plot, []), paths)
        plot = None
        notes = {
            "spec":  f"Data: {args.run}; {args.spec_kind}",
            "step":  f"Data: {args.step_run}; schematic",
            "trim":  trim_note(args.run, args.model_run, args.spec_kind),
        }
        os.makedirs(args.out, exist_ok=True)
        for plot in plots:
            extra = [levels] if plot in ("dc_transfer", "nonlinearity") else []
            extra += [corners[plot]] if plot in MULTI_CORNER else []
            fig = DRAW[plot](paths, notes, *extra)
            print(save(fig, args.out, plot))
    except (PlotError, MeasureError) as error:
        reason = str(error)
    except (ArithmeticError, ValueError) as error:
        reason = f"{type(error).__name__}: {error}"
    else:
        return 0

    prefix = f"plots.py: {plot}: " if plot else "plots.py: "
    print(prefix + " ".join(reason.split()), file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
