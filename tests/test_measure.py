# ------------------------------------------------------------------
# test_measure.py    Known-answer tests of the bench measurements
# ------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(SCRIPT.parent))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

FS_IN = 0.08
CORNERS = [(1, 1), (1, -1), (-1, 1), (-1, -1)]


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def table(**columns):
    return {name: np.asarray(values, dtype=float) for name, values in columns.items()}


def write_table(path, data):
    names = list(data)
    rows = np.column_stack([np.asarray(data[name], dtype=float) for name in names])
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# Commands run with one BLAS thread because the machine is shared.
THREADS = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}


def run(bench, directory=None, *extra, cwd=ROOT, env=None):
    command = [sys.executable, str(SCRIPT), bench]
    if directory is not None:
        command += ["--dir", str(directory)]
    command += list(extra)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment.update(THREADS, **(env or {}))
    return subprocess.run(command, cwd=cwd, env=environment, capture_output=True,
                          text=True, timeout=30)


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line)
        assert match, f"bad output line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


def assert_failed(result):
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def multiplier(gain, offset=0.0, extra=None):
    """Rows at (0, 0) and the four corners of v = gain*vx*vy + offset."""
    extra = extra or {}
    rows = [(0.0, 0.0)] + [(sx * FS_IN, sy * FS_IN) for sx, sy in CORNERS]
    vx = np.array([x for x, _ in rows])
    vy = np.array([y for _, y in rows])
    vout = gain * vx * vy + offset
    for index, (sx, sy) in enumerate(CORNERS, start=1):
        vout[index] += extra.get((sx, sy), 0.0)
    return table(vx=vx, vy=vy, vout=vout)


def shuffled(data, seed=1):
    order = np.random.default_rng(seed).permutation(len(next(iter(data.values()))))
    return {name: values[order] for name, values in data.items()}


# ------------------------------------------------------------------
# Table reader
# ------------------------------------------------------------------

def test_reader_by_name_with_repeated_header(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("\n  b  a  c\n 1 2 3\n\n b a c\n4 5 6e-1\n")
    data = measure.read_table(path, ("a", "c"))
    assert list(data) == ["a", "c"]
    assert np.array_equal(data["a"], [2, 5])
    assert np.array_equal(data["c"], [3, 0.6])


def test_reader_repeated_column(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("time a time b\n0 1 0 2\n1 3 1 4\n")
    assert np.array_equal(measure.read_table(path, ("time",))["time"], [0, 1])
    path.write_text("time a time b\n0 1 0 2\n1 3 2 4\n")
    with pytest.raises(MeasureError, match="repeated"):
        measure.read_table(path, ("time",))


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("\n  \n", "empty"),
    ("a b\n", "no data rows"),
    ("1 2\n3 4\n", "header expected"),
    ("a b\n1 2\n3\n", "line 3: 1 fields"),
    ("a b\n1 2\n3 4 5\n", "line 3: 3 fields"),
    ("a b\n1 x\n", "not a number"),
    ("a b\n1 1_0\n", "not a number"),
    ("a b\n1 0x1\n", "not a number"),
    ("a b\n1 nan\n", "not finite"),
    ("a b\n1 -inf\n", "not finite"),
    ("a b\n1 1e999\n", "not finite"),
    ("a c\n1 2\n", "no column 'b'"),
])
def test_reader_rejects(tmp_path, text, reason):
    path = tmp_path / "a.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        measure.read_table(path, ("a", "b"))


def test_reader_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_table(tmp_path / "absent.txt", ("a",))


# ------------------------------------------------------------------
# quadrants
# ------------------------------------------------------------------

@pytest.mark.parametrize("gain", [2.5, -2.5])
def test_quadrants_ideal_and_inverted(gain):
    figures = measure.quadrant_figures(shuffled(multiplier(gain, offset=0.003)))
    assert figures["fs_mv"] == pytest.approx(1000 * gain * FS_IN ** 2)
    assert figures["offset_mv"] == pytest.approx(3.0)
    expected = 0.0 if gain > 0 else 200.0
    assert figures["quadrant_error_pct"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("worst", [(1, -1), (-1, 1), (-1, -1)])
@pytest.mark.parametrize("sign", [1, -1])
def test_quadrants_picks_worst_point(worst, sign):
    # 5 % of FS at one corner and 2 % at another, each corner taking the max in turn
    gain = 2.0
    fs = gain * FS_IN ** 2
    others = [corner for corner in CORNERS[1:] if corner != worst]
    extra = {worst: sign * 0.05 * fs, others[0]: -sign * 0.02 * fs}
    figures = measure.quadrant_figures(multiplier(gain, offset=-0.001, extra=extra))
    assert figures["quadrant_error_pct"] == pytest.approx(5.0)
    assert figures["fs_mv"] == pytest.approx(1000 * fs)


def high_range(gain, feedthrough=0.0, offset=0.0, axis=True):
    """High-range rows of v = gain*vx*vy + feedthrough*vx + offset, vy at +-40 mV."""
    y_full = measure.HIGH_RANGE_FULL_SCALE
    rows = [(0.0, 0.0)] + [(sx * FS_IN, sy * y_full) for sx, sy in CORNERS]
    if axis:
        rows += [(FS_IN, 0.0), (-FS_IN, 0.0)]
    vx = np.array([x for x, _ in rows])
    vy = np.array([y for _, y in rows])
    return table(vx=vx, vy=vy, vout=gain * vx * vy + feedthrough * vx + offset)


@pytest.mark.parametrize("gain, feedthrough", [(2.0, 1e-3), (2.0, -1e-3), (2.0, 2e-3)])
def test_high_range_quadrants_and_feedthrough(gain, feedthrough):
    figures = measure.high_range_quadrant_figures(
        shuffled(high_range(gain, feedthrough, offset=0.002)))
    fs = gain * FS_IN * measure.HIGH_RANGE_FULL_SCALE + feedthrough * FS_IN
    assert figures["fs_mv"] == pytest.approx(1000 * fs)
    assert figures["x_feedthrough_pct"] == pytest.approx(100 * abs(feedthrough) * FS_IN / abs(fs))
    assert figures["quadrant_error_pct"] == pytest.approx(
        100 * 2 * abs(feedthrough) * FS_IN / abs(fs))


def test_high_range_inverted_multiplier():
    figures = measure.high_range_quadrant_figures(high_range(-2.0, 1e-3))
    fs = -2.0 * FS_IN * measure.HIGH_RANGE_FULL_SCALE + 1e-3 * FS_IN
    assert figures["x_feedthrough_pct"] == pytest.approx(100 * 1e-3 * FS_IN / abs(fs))
    assert figures["quadrant_error_pct"] > 100


def test_high_range_clean_multiplier():
    figures = measure.high_range_quadrant_figures(high_range(3.0))
    assert figures["x_feedthrough_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["quadrant_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["fs_mv"] == pytest.approx(1000 * 3.0 * 0.08 * 0.04)


def test_high_range_needs_its_axis_points():
    with pytest.raises(MeasureError, match="0.08, 0"):
        measure.high_range_quadrant_figures(high_range(2.0, axis=False))


def test_high_range_rejects_standard_range_corners():
    with pytest.raises(MeasureError):
        measure.high_range_quadrant_figures(multiplier(2.0))


def test_quadrants_fs_error_counts_once():
    # a high (+80, +80) point raises FS, so every other corner reads low
    gain = 2.0
    fs = gain * FS_IN ** 2
    figures = measure.quadrant_figures(multiplier(gain, extra={(1, 1): 0.1 * fs}))
    assert figures["fs_mv"] == pytest.approx(1100 * fs)
    assert figures["quadrant_error_pct"] == pytest.approx(100 * 0.1 / 1.1)


def test_quadrants_missing_and_repeated_point():
    data = multiplier(2.0)
    partial = {name: values[:-1] for name, values in data.items()}
    with pytest.raises(MeasureError, match="no row"):
        measure.quadrant_figures(partial)
    doubled = {name: np.append(values, values[0]) for name, values in data.items()}
    with pytest.raises(MeasureError, match="2 rows"):
        measure.quadrant_figures(doubled)


def test_quadrants_zero_fs():
    with pytest.raises(MeasureError, match="FS is zero"):
        measure.quadrant_figures(multiplier(0.0, offset=0.01))


# ------------------------------------------------------------------
# dcsweep
# ------------------------------------------------------------------

VX_STEPS = np.linspace(-FS_IN, FS_IN, 9)
VY_STEP = 0.005


def sweep(gain, cubic=0.0, square=None):
    """v = gain*vx*vy + cubic*vy**3 + square[i]*vy**2 on curve i, plus vx-only terms."""
    square = square or {}
    vy_steps = -FS_IN + VY_STEP * np.arange(33)
    vx, vy, vout = [], [], []
    for index, x in enumerate(VX_STEPS):
        v = gain * x * vy_steps + cubic * vy_steps ** 3 + square.get(index, 0.0) * vy_steps ** 2
        v += 0.01 + 0.3 * x + 0.5 * x * x
        vx.append(np.full_like(vy_steps, x))
        vy.append(vy_steps)
        vout.append(v)
    return table(vx=np.concatenate(vx), vy=np.concatenate(vy), vout=np.concatenate(vout))


@pytest.mark.parametrize("gain", [2.0, -3.0])
def test_dcsweep_ideal(gain):
    figures = measure.dcsweep_figures(shuffled(sweep(gain)))
    assert figures["k_per_v"] == pytest.approx(gain)
    assert figures["nonlinearity_pct"] == pytest.approx(0.0, abs=1e-7)


@pytest.mark.parametrize("gain", [2.0, -2.0])
def test_dcsweep_cubic(gain):
    # exact slope 3c*vy**2 peaks at 3c*0.08**2, and the second-order end
    # difference reads it low by 2c*h**2, so 100*(0.0192 - 0.00005)/(2*0.08)
    figures = measure.dcsweep_figures(sweep(gain, cubic=1.0))
    assert figures["k_per_v"] == pytest.approx(gain)
    assert figures["nonlinearity_pct"] == pytest.approx(11.96875, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.05, 0.02), (0.02, 0.05)])
def test_dcsweep_picks_worst_curve(first, second):
    # c*vy**2 leaves K alone and gives a residual 2c*vy, so 200*c/abs(K) in %
    figures = measure.dcsweep_figures(sweep(2.0, square={1: first, 7: second}))
    assert figures["k_per_v"] == pytest.approx(2.0)
    assert figures["nonlinearity_pct"] == pytest.approx(100 * max(first, second), rel=1e-6)


def test_dcsweep_uses_vy_not_vx():
    data = sweep(2.0, square={4: 0.05})
    swapped = table(vx=data["vy"], vy=data["vx"], vout=data["vout"])
    assert measure.dcsweep_figures(data)["nonlinearity_pct"] == pytest.approx(5.0)
    assert measure.dcsweep_figures(swapped)["nonlinearity_pct"] > 50


def test_dcsweep_too_few_points():
    data = sweep(2.0)
    keep = np.isin(data["vx"], VX_STEPS[:2])
    with pytest.raises(MeasureError, match="2 vx curves"):
        measure.dcsweep_figures({name: values[keep] for name, values in data.items()})
    keep = ~((data["vx"] == VX_STEPS[3]) & (np.abs(data["vy"]) > 0.001))
    with pytest.raises(MeasureError, match="1 points"):
        measure.dcsweep_figures({name: values[keep] for name, values in data.items()})


# ------------------------------------------------------------------
# thd
# ------------------------------------------------------------------

F0 = 10e6
HARMONICS = {1: 0.05, 2: 0.002, 3: 0.001, 10: 0.004}


def uneven_time(stop, step, seed=3):
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def distorted(periods=5.0, early=0.02):
    """Known harmonics, plus a second harmonic only in the first 2.5 periods."""
    time = uneven_time(periods / F0, 0.1e-9)
    phase = 2 * np.pi * F0 * time
    vout = 0.9 + sum(amplitude * np.sin(h * phase + 0.3 * h) for h, amplitude in HARMONICS.items())
    vout += np.where(time < 2.5 / F0, early * np.sin(2 * phase), 0.0)
    return table(time=time, vout=vout)


def test_thd_known_harmonics():
    figures = measure.thd_figures(distorted())
    expected = 100 * math.hypot(HARMONICS[2], HARMONICS[3]) / HARMONICS[1]
    assert figures["thd_pct"] == pytest.approx(expected, rel=1e-3)
    assert figures["fund_mv"] == pytest.approx(1000 * HARMONICS[1], rel=1e-4)


def test_thd_harmonic_count_and_window():
    with_tenth = measure.thd_figures(distorted(), harmonics=10)
    expected = 100 * math.sqrt(HARMONICS[2] ** 2 + HARMONICS[3] ** 2 + HARMONICS[10] ** 2)
    assert with_tenth["thd_pct"] == pytest.approx(expected / HARMONICS[1], rel=1e-3)
    last = measure.thd_figures(distorted(), use=1)
    assert last["thd_pct"] == pytest.approx(measure.thd_figures(distorted())["thd_pct"], rel=1e-3)
    # a window reaching into the early periods sees their extra second harmonic
    whole = measure.thd_figures(distorted(), use=5)
    assert whole["thd_pct"] > 10


def test_thd_short_record():
    with pytest.raises(MeasureError, match="4.5 periods"):
        measure.thd_figures(distorted(periods=4.5))
    with pytest.raises(MeasureError, match="4.5 periods"):
        measure.thd_figures(distorted(periods=4.5), periods=5, use=1)


def test_thd_sparse_record():
    time = np.linspace(0, 5 / F0, 26)
    with pytest.raises(MeasureError, match="too few"):
        measure.thd_figures(table(time=time, vout=np.sin(2 * np.pi * F0 * time)))


def test_thd_time_going_back():
    data = distorted()
    data["time"][100], data["time"][101] = data["time"][101], data["time"][100]
    with pytest.raises(MeasureError, match="decreases"):
        measure.thd_figures(data)


# ------------------------------------------------------------------
# ac
# ------------------------------------------------------------------

def one_pole(pole, gain=3.0, freq=None):
    freq = np.logspace(4, 10, 601) if freq is None else freq
    return freq, gain / np.sqrt(1 + (freq / pole) ** 2)


@pytest.mark.parametrize("pole", [50e6, 5e6])
def test_ac_one_pole(pole):
    freq, mag = one_pole(pole)
    figures = measure.ac_figures(table(freq=freq, mag=mag))
    assert figures["bw_mhz"] == pytest.approx(pole * math.sqrt(1 + 2 * (1e6 / pole) ** 2) / 1e6,
                                              rel=1e-3)
    assert figures["peaking_db"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("quality", [2.0, 0.9])
def test_ac_second_order(quality):
    f0 = 100e6
    freq = np.logspace(4, 10, 6001)
    x = (freq / f0) ** 2
    mag = 2.0 / np.sqrt((1 - x) ** 2 + x / quality ** 2)
    reference = 2.0 / math.sqrt((1 - 1e-4) ** 2 + 1e-4 / quality ** 2)
    peak = 2.0 * quality / math.sqrt(1 - 1 / (4 * quality ** 2))
    b = 2 - 1 / quality ** 2
    root = (b + math.sqrt(b * b - 4 * (1 - 2 * (2.0 / reference) ** 2))) / 2
    figures = measure.ac_figures(table(freq=freq, mag=mag))
    assert figures["peaking_db"] == pytest.approx(20 * math.log10(peak / reference), abs=1e-3)
    assert figures["bw_mhz"] == pytest.approx(f0 * math.sqrt(root) / 1e6, rel=1e-4)


def test_ac_ignores_data_below_reference():
    # a dip under -3 dB and a bump at 100 kHz to 300 kHz must not count
    freq, mag = one_pole(50e6)
    logf = np.log10(freq)
    mag = mag * (1 - 0.9 * np.exp(-((logf - 5.0) / 0.1) ** 2))
    mag = mag * (1 + 5.0 * np.exp(-((logf - 5.5) / 0.1) ** 2))
    figures = measure.ac_figures(table(freq=freq, mag=mag))
    assert figures["bw_mhz"] == pytest.approx(50.02, rel=1e-3)
    assert figures["peaking_db"] == pytest.approx(0.0, abs=1e-9)


def test_ac_first_crossing():
    # recovers above -3 dB near 1 GHz, after the first crossing at 20 MHz
    freq, mag = one_pole(20e6)
    mag = mag + 6.0 * np.exp(-((np.log10(freq) - 9.0) / 0.1) ** 2)
    figures = measure.ac_figures(table(freq=freq, mag=mag))
    assert figures["bw_mhz"] == pytest.approx(20e6 * math.sqrt(1 + 2 * (1 / 20) ** 2) / 1e6,
                                              rel=1e-3)
    reference = 3.0 / math.sqrt(1 + (1 / 20) ** 2)
    peak = 6.0 + 3.0 / math.sqrt(1 + 50 ** 2)
    assert figures["peaking_db"] == pytest.approx(20 * math.log10(peak / reference), abs=1e-3)


def test_ac_reference_interpolated():
    # grid points at 0.9 and 1.2 MHz only, 4 % apart in mag
    pole = 2e6
    freq = np.concatenate(([0.9e6], np.logspace(math.log10(1.2e6), 10, 2000)))
    freq, mag = one_pole(pole, gain=1.0, freq=freq)
    fraction = math.log(1 / 0.9) / math.log(1.2 / 0.9)
    reference = mag[0] + fraction * (mag[1] - mag[0])
    bandwidth = pole * math.sqrt(2 / reference ** 2 - 1)
    figures = measure.ac_figures(table(freq=freq, mag=mag))
    assert figures["bw_mhz"] == pytest.approx(bandwidth / 1e6, rel=1e-4)


def test_ac_undecided():
    freq, mag = one_pole(50e6, freq=np.logspace(6.1, 10, 400))
    with pytest.raises(MeasureError, match="1 MHz is outside"):
        measure.ac_figures(table(freq=freq, mag=mag))
    freq, mag = one_pole(50e6, freq=np.logspace(4, 7.5, 400))
    with pytest.raises(MeasureError, match="no -3 dB"):
        measure.ac_figures(table(freq=freq, mag=mag))
    with pytest.raises(MeasureError, match="negative"):
        measure.ac_figures(table(freq=[1e5, 1e6, 1e7], mag=[1.0, -1.0, 0.1]))


# ------------------------------------------------------------------
# range
# ------------------------------------------------------------------

def ranges(standard, high):
    rows = [(code, sign * 0.04, gain * FS_IN * sign * 0.04 + 0.002 * (code + 1))
            for code, gain in ((0, standard), (1, high)) for sign in (1, -1)]
    code, vy, vout = zip(*rows)
    return shuffled(table(range=code, vy=vy, vout=vout))


@pytest.mark.parametrize("standard, high, ratio", [(2.0, 8.0, 4.0), (8.0, 2.0, 0.25),
                                                   (2.0, -8.0, -4.0)])
def test_range_ratio(standard, high, ratio):
    assert measure.range_figures(ranges(standard, high))["ratio"] == pytest.approx(ratio)


def test_range_missing_point():
    data = ranges(2.0, 8.0)
    keep = ~((data["range"] == 1) & (data["vy"] > 0))
    with pytest.raises(MeasureError, match=r"range 1, vy = \+0.04"):
        measure.range_figures({name: values[keep] for name, values in data.items()})


# ------------------------------------------------------------------
# trim
# ------------------------------------------------------------------

def trims(zero, fs, zero_codes=range(64), top_codes=range(64)):
    zero = np.asarray(zero, dtype=float)
    top = zero + np.asarray(fs, dtype=float)
    zero_codes, top_codes = list(zero_codes), list(top_codes)
    data = table(code=np.array(zero_codes + top_codes, dtype=float),
                 vx=np.repeat([0.0, FS_IN], [len(zero_codes), len(top_codes)]),
                 vy=np.repeat([0.0, FS_IN], [len(zero_codes), len(top_codes)]),
                 vout=np.concatenate((zero[zero_codes], top[top_codes])))
    return shuffled(data)


CODES = np.arange(64)
FS_BY_CODE = 0.016 + 1e-4 * CODES
BASIS = [0, 1, 2, 4, 8, 16, 32, 63]


def test_trim_rising_offset():
    figures = measure.trim_figures(trims(1e-3 * (CODES - 20.3), FS_BY_CODE))
    assert figures["best_code"] == 20
    assert figures["offset_pct"] == pytest.approx(100 * 0.3e-3 / 0.018)
    assert figures["untrimmed_pct"] == pytest.approx(100 * 11.7e-3 / 0.0192)
    assert figures["span_pct"] == pytest.approx(100 * 63e-3 / 0.0192)


def test_trim_falling_offset_negative_fs():
    figures = measure.trim_figures(trims(-1e-3 * (CODES - 45.6), -FS_BY_CODE))
    assert figures["best_code"] == 46
    assert figures["offset_pct"] == pytest.approx(100 * 0.4e-3 / 0.0206)
    assert figures["untrimmed_pct"] == pytest.approx(100 * 13.6e-3 / -0.0192)
    assert figures["span_pct"] == pytest.approx(100 * -63e-3 / -0.0192)


def test_trim_search_subset():
    data = trims(1e-3 * (CODES - 20.3), FS_BY_CODE,
                 zero_codes=BASIS + [19, 20, 21], top_codes=[32, 19, 20, 21])
    figures = measure.trim_figures(data)
    assert figures["best_code"] == 20
    assert figures["offset_pct"] == pytest.approx(100 * 0.3e-3 / 0.018)
    assert figures["span_pct"] == pytest.approx(100 * 63e-3 / 0.0192)


def test_trim_search_at_code_zero():
    data = trims(1e-3 * (CODES + 0.2), FS_BY_CODE,
                 zero_codes=BASIS, top_codes=[0, 1, 32])
    figures = measure.trim_figures(data)
    assert figures["best_code"] == 0
    assert figures["offset_pct"] == pytest.approx(100 * 0.2e-3 / 0.016)


def test_trim_tie_takes_lowest_code():
    figures = measure.trim_figures(trims(1e-3 * np.abs(CODES - 20.5), FS_BY_CODE))
    assert figures["best_code"] == 20
    assert figures["offset_pct"] == pytest.approx(100 * 0.5e-3 / 0.018)


def test_trim_missing_code():
    data = trims(1e-3 * (CODES - 20.3), FS_BY_CODE)
    keep = ~((data["code"] == 32) & (data["vx"] > 0))
    with pytest.raises(MeasureError, match=r"code 32, \(\+0.08, \+0.08\)"):
        measure.trim_figures({name: values[keep] for name, values in data.items()})


def test_trim_best_code_without_full_scale():
    data = trims(1e-3 * (CODES - 20.3), FS_BY_CODE,
                 zero_codes=BASIS + [19, 20, 21], top_codes=[32, 19, 21])
    with pytest.raises(MeasureError, match=r"code 20, \(\+0.08, \+0.08\)"):
        measure.trim_figures(data)


def test_trim_search_edge_is_not_a_minimum():
    data = trims(1e-3 * (CODES - 20.3), FS_BY_CODE,
                 zero_codes=BASIS + [18, 19], top_codes=[32, 18, 19])
    with pytest.raises(MeasureError, match=r"code 20, \(0, 0\), next to the best code 19"):
        measure.trim_figures(data)


def test_trim_duplicate_row():
    data = trims(1e-3 * (CODES - 20.3), FS_BY_CODE)
    data = {name: np.concatenate((values, values[:1])) for name, values in data.items()}
    with pytest.raises(MeasureError, match=r"2 rows at code"):
        measure.trim_figures(data)


def test_trim_row_off_level():
    data = trims(1e-3 * (CODES - 20.3), FS_BY_CODE)
    data["vx"] = data["vx"].copy()
    data["vx"][0] = 0.04
    with pytest.raises(MeasureError, match=r"at neither level"):
        measure.trim_figures(data)


def test_trim_fractional_code():
    data = trims(1e-3 * (CODES - 20.3), FS_BY_CODE)
    data["code"] = data["code"] + 0.5
    with pytest.raises(MeasureError, match=r"not a trim code"):
        measure.trim_figures(data)


# ------------------------------------------------------------------
# noise
# ------------------------------------------------------------------

WHITE = 20e-9
FLICKER = 4e-9


def noise_fs(fs=0.016):
    return multiplier(fs / FS_IN ** 2, offset=0.001)


def noise_table(freq, density, **others):
    """Noise data with density at every point but those given in others."""
    columns = {"on_" + point: others.get(point, density) for point in measure.NOISE_POINTS}
    return table(freq=freq, **columns)


def test_noise_white_and_flicker():
    freq = np.logspace(math.log10(500), math.log10(2e8), 600)
    density = np.sqrt(WHITE ** 2 + FLICKER / freq)
    noise = math.sqrt(WHITE ** 2 * (1e8 - 1e3) + FLICKER * math.log(1e5))
    figures = measure.noise_figures(noise_table(freq, density), noise_fs())
    assert figures["vn_uv"] == pytest.approx(1e6 * noise, rel=1e-4)
    assert figures["snr_db"] == pytest.approx(20 * math.log10(0.016 / noise), abs=1e-3)


@pytest.mark.parametrize("fs", [0.016, -0.004])
def test_noise_band_edges(fs):
    # out-of-band noise is 50 times the white floor
    freq = np.logspace(2, 9, 701)
    density = np.where((freq < 700) | (freq > 1.5e8), 50 * WHITE, WHITE)
    noise = WHITE * math.sqrt(1e8 - 1e3)
    figures = measure.noise_figures(noise_table(freq, density), noise_fs(fs))
    assert figures["vn_uv"] == pytest.approx(1e6 * noise, rel=1e-9)
    assert figures["snr_db"] == pytest.approx(20 * math.log10(abs(fs) / noise), abs=1e-6)


@pytest.mark.parametrize("worst", ["0_0", "80_80", "80_0"])
def test_noise_takes_worst_point(worst):
    # one point twice as noisy as the rest sets the figure, wherever it is
    freq = np.logspace(2, 9, 141)
    density = np.full_like(freq, WHITE)
    figures = measure.noise_figures(noise_table(freq, density, **{worst: 2 * density}), noise_fs())
    noise = 2 * WHITE * math.sqrt(1e8 - 1e3)
    assert figures["vn_uv"] == pytest.approx(1e6 * noise, rel=1e-6)
    assert figures["snr_db"] == pytest.approx(20 * math.log10(0.016 / noise), abs=1e-4)
    assert figures[f"vn_{worst}_uv"] == pytest.approx(1e6 * noise, rel=1e-6)
    for point in measure.NOISE_POINTS:
        if point != worst:
            assert figures[f"vn_{point}_uv"] == pytest.approx(0.5e6 * noise, rel=1e-6)


def test_noise_negative_density():
    freq = np.logspace(2, 9, 141)
    density = np.full_like(freq, WHITE)
    with pytest.raises(MeasureError, match="on_0_80 is negative"):
        measure.noise_figures(noise_table(freq, density, **{"0_80": -density}), noise_fs())


@pytest.mark.parametrize("low, high", [(2e3, 2e8), (500, 5e7)])
def test_noise_band_not_spanned(low, high):
    freq = np.logspace(math.log10(low), math.log10(high), 300)
    with pytest.raises(MeasureError, match="do not span"):
        measure.noise_figures(noise_table(freq, np.full_like(freq, WHITE)), noise_fs())


# ------------------------------------------------------------------
# power
# ------------------------------------------------------------------

def power_trace(stop=1e-6):
    # steps shrink towards the end, so a plain sample mean is biased
    time = stop * (1 - np.geomspace(1, 1e-4, 400))
    time = np.append(time, stop)
    power = np.where(time < stop - 300e-9, 5e-3, 2e-3 + 1e4 * (time - (stop - 200e-9)))
    return table(time=time, power=power)


def test_power_time_weighted_window():
    assert measure.power_figures(power_trace())["power_mw"] == pytest.approx(3.0, rel=1e-9)


def test_power_short_record():
    data = power_trace()
    keep = data["time"] > 0.85e-6
    with pytest.raises(MeasureError, match="200 ns needed"):
        measure.power_figures({name: values[keep] for name, values in data.items()})


# ------------------------------------------------------------------
# loop
# ------------------------------------------------------------------

LOOP_FREQ = np.logspace(3, 10, 7001)


def two_pole(dc, first, second):
    return dc / ((1 + 1j * LOOP_FREQ / first) * (1 + 1j * LOOP_FREQ / second))


def two_pole_margin(dc, first, second):
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - dc * dc))) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    return margin, crossover


def loop_table(gain):
    return table(freq=LOOP_FREQ, re=gain.real, im=gain.imag)


def loop_tables(*gains):
    return [loop_table(gain) for gain in gains]


GOOD = (100, 1e6, 200e6)
FAIR = (100, 1e6, 50e6)
BAD = (80, 1e6, 20e6)


IDLE = (0.5, 1e3, 1e6)   # a loop held on a rail, abs(T) below one everywhere


def loop_set(*first):
    """T tables of every loop, the first ones given and the rest GOOD."""
    rest = [two_pole(*GOOD)] * (len(measure.LOOPS) - len(first))
    return loop_tables(*first, *rest)


def test_loop_names_fixed():
    assert measure.LOOPS == ("tia_l", "tia_r", "nls", "well", "rail_p", "rail_n",
                             "null_p", "null_n", "dac_ref", "dac_drive")
    assert measure.IDLE_LOOPS == ("well",)


@pytest.mark.parametrize("order", [(GOOD, FAIR, BAD, GOOD), (BAD, GOOD, FAIR, GOOD),
                                   (FAIR, BAD, GOOD, GOOD), (GOOD, GOOD, FAIR, BAD)])
def test_loop_two_pole(order):
    figures = measure.loop_figures(*loop_set(*(two_pole(*loop) for loop in order)))
    for name, loop in zip(measure.LOOPS, order):
        margin, crossover = two_pole_margin(*loop)
        assert figures[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.01)
        assert figures[f"fc_{name}_mhz"] == pytest.approx(crossover / 1e6, rel=1e-4)
        assert figures[f"gain_{name}"] == pytest.approx(abs(two_pole(*loop)[0]), rel=1e-9)
    assert not any(name.startswith("idle_") for name in figures)
    pm_bad, fc_bad = two_pole_margin(*BAD)
    assert pm_bad < two_pole_margin(*FAIR)[0] < two_pole_margin(*GOOD)[0]
    assert figures["phase_margin_deg"] == pytest.approx(pm_bad, abs=0.01)
    assert figures["fc_mhz"] == pytest.approx(fc_bad / 1e6, rel=1e-4)
    assert list(figures)[0] == "phase_margin_deg"


def test_loop_known_margin():
    # gain 1000, poles at 1 MHz and 1 GHz: crossover at 786 MHz, where the
    # phase is -89.93 - 38.17 degrees
    good = two_pole(*GOOD)
    figures = measure.loop_figures(*loop_set(good, good, two_pole(1000, 1e6, 1e9), good))
    assert figures["pm_nls_deg"] == pytest.approx(51.90, abs=0.02)
    assert figures["fc_nls_mhz"] == pytest.approx(786.2, abs=0.5)
    assert figures["phase_margin_deg"] == pytest.approx(51.90, abs=0.02)
    assert figures["gain_nls"] == pytest.approx(1000, rel=1e-6)


def test_loop_unwrapped_past_180():
    # three poles at 1 MHz put the crossover beyond -180 degrees of phase
    pole = 1e6
    unstable = 1000 / (1 + 1j * LOOP_FREQ / pole) ** 3
    crossover = pole * math.sqrt(1000 ** (2 / 3) - 1)
    margin = 180 - 3 * math.degrees(math.atan(crossover / pole))
    good = two_pole(*GOOD)
    figures = measure.loop_figures(*loop_set(good, unstable, good, good))
    assert margin < -70
    assert figures["pm_tia_r_deg"] == pytest.approx(margin, abs=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.01)
    assert figures["fc_mhz"] == pytest.approx(crossover / 1e6, rel=1e-4)


def test_loop_undecided():
    good = two_pole(*GOOD)
    with pytest.raises(MeasureError, match="tia_r loop.*not above 1"):
        measure.loop_figures(*loop_set(good, two_pole(0.5, 1e6, 50e6), good, good))
    with pytest.raises(MeasureError, match="tia_l loop.*no crossover"):
        measure.loop_figures(*loop_set(two_pole(1e9, 1e9, 1e12), good, good, good))
    with pytest.raises(MeasureError, match="nls loop: T is not positive"):
        measure.loop_figures(*loop_set(good, good, -good, good))
    count = len(measure.LOOPS)
    with pytest.raises(MeasureError, match=f"{count - 1} loop tables, {count} loops"):
        measure.loop_figures(*loop_tables(*[good] * (count - 1)))


def test_loop_idle_well_has_no_margin():
    good = two_pole(*GOOD)
    figures = measure.loop_figures(*loop_set(good, two_pole(*BAD), good, two_pole(*IDLE)))
    assert figures["idle_well"] == 1
    assert "pm_well_deg" not in figures
    assert figures["phase_margin_deg"] == pytest.approx(two_pole_margin(*BAD)[0], abs=0.01)


def test_loop_active_well_counts():
    good = two_pole(*GOOD)
    figures = measure.loop_figures(*loop_set(good, good, good, two_pole(*BAD)))
    assert "idle_well" not in figures
    assert figures["phase_margin_deg"] == pytest.approx(two_pole_margin(*BAD)[0], abs=0.01)


def test_loop_only_the_well_may_idle():
    good = two_pole(*GOOD)
    with pytest.raises(MeasureError, match="nls loop.*not above 1"):
        measure.loop_figures(*loop_set(good, good, two_pole(*IDLE), good))


def test_loop_well_between_idle_and_active_fails():
    # unity reached above the lowest frequency is neither idle nor a loop with a margin
    good = two_pole(*GOOD)
    peaked = 0.3 * (1 + 1j * LOOP_FREQ / 2e3) ** 2 / ((1 + 1j * LOOP_FREQ / 1e5)
                                                      * (1 + 1j * LOOP_FREQ / 1e7))
    with pytest.raises(MeasureError, match="well loop"):
        measure.loop_figures(*loop_set(good, good, good, peaked))


# ------------------------------------------------------------------
# startup
# ------------------------------------------------------------------

VC_FINAL = 0.877
OUT_STEP = 0.3
END_OFFSET = {0: -0.06, 63: 0.055}    # V, output at zero input for codes 0 and 63


def startup(vc_tau, out_tau, code=0, stop=2e-6, glitch=False):
    time = uneven_time(stop, 1e-9, seed=5)
    vc = VC_FINAL * (1 - np.exp(-time / vc_tau))
    if glitch:
        vc += np.interp(time, [390e-9, 400e-9, 410e-9], [0.0, 5e-3, 0.0])
    vout = END_OFFSET[code] + OUT_STEP * np.exp(-time / out_tau)
    return table(time=time, vc=vc, vout=vout)


def startup_points(fs=0.016, order=(0, 63)):
    """Operating points at (0, 0) and (+80, +80) mV for each end code."""
    rows = [(code, level) for code in order for level in (0.0, FS_IN)]
    return table(code=[code for code, _ in rows],
                 vx=[level for _, level in rows], vy=[level for _, level in rows],
                 vc=[VC_FINAL] * len(rows),
                 vout=[END_OFFSET[code] + fs * (level > 0) for code, level in rows])


def startups(low, high, points=None):
    return measure.startup_figures(low, high, startup_points() if points is None else points)


@pytest.mark.parametrize("vc_tau, out_tau", [(20e-9, 30e-9), (50e-9, 10e-9)])
@pytest.mark.parametrize("fs", [0.016, -0.016])
def test_startup_exponential(vc_tau, out_tau, fs):
    vc_settle = vc_tau * math.log(VC_FINAL / 2e-3)
    out_settle = out_tau * math.log(OUT_STEP / (0.01 * abs(fs)))
    figures = startups(startup(vc_tau, out_tau, 0), startup(vc_tau, out_tau, 63),
                       startup_points(fs))
    assert figures["vc_settle_ns"] == pytest.approx(1e9 * vc_settle, abs=0.05)
    assert figures["out_settle_ns"] == pytest.approx(1e9 * out_settle, abs=0.05)
    assert figures["settle_ns"] == pytest.approx(1e9 * max(vc_settle, out_settle), abs=0.05)


@pytest.mark.parametrize("order", [(0, 63), (63, 0)])
def test_startup_worse_code(order):
    # 30 ns at code 0 and 60 ns at code 63, in both orders of the code rows
    slow = 60e-9 * math.log(OUT_STEP / (0.01 * 0.016))
    fast = 30e-9 * math.log(OUT_STEP / (0.01 * 0.016))
    points = startup_points(order=order)
    figures = startups(startup(1e-9, 30e-9, 0), startup(1e-9, 60e-9, 63), points)
    assert figures["settle_0_ns"] == pytest.approx(1e9 * fast, abs=0.05)
    assert figures["settle_63_ns"] == pytest.approx(1e9 * slow, abs=0.05)
    assert figures["settle_ns"] == pytest.approx(1e9 * slow, abs=0.05)
    figures = startups(startup(1e-9, 60e-9, 0), startup(1e-9, 30e-9, 63), points)
    assert figures["settle_ns"] == pytest.approx(1e9 * slow, abs=0.05)
    assert figures["settle_0_ns"] == pytest.approx(1e9 * slow, abs=0.05)


def test_startup_own_operating_point():
    # both records end at code 0's level: code 63 never reaches its own point
    wrong = startup(20e-9, 30e-9, 0)
    with pytest.raises(MeasureError, match="code 63: out settles"):
        startups(startup(20e-9, 30e-9, 0), wrong)


def test_startup_last_exit_counts():
    # the 5 mV glitch leaves the 2 mV band and re-enters at 406 ns
    figures = startups(startup(20e-9, 10e-9, 0, glitch=True), startup(20e-9, 10e-9, 63))
    assert figures["vc_settle_ns"] == pytest.approx(406.0, abs=1e-3)
    assert figures["settle_ns"] == pytest.approx(406.0, abs=1e-3)


def test_startup_undecided():
    with pytest.raises(MeasureError, match="code 0: vc settles"):
        startups(startup(200e-9, 10e-9, 0, stop=1e-6), startup(20e-9, 10e-9, 63, stop=1e-6))
    with pytest.raises(MeasureError, match="code 63: out settles"):
        startups(startup(20e-9, 10e-9, 0, stop=1e-6), startup(20e-9, 150e-9, 63, stop=1e-6))


def test_startup_missing_point():
    points = startup_points()
    keep = points["code"] != 63
    with pytest.raises(MeasureError, match=r"no row at code 63, \(0, 0\)"):
        startups(startup(20e-9, 30e-9, 0), startup(20e-9, 30e-9, 63),
                 {name: values[keep] for name, values in points.items()})


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def bench_files(bench):
    """Synthetic data of every bench as {file name: table}."""
    freq, mag = one_pole(50e6)
    noise_freq = np.logspace(2, 9, 141)
    return {
        "quadrants": {"quadrants.txt": multiplier(2.0, offset=0.003, extra={(1, -1): 1e-4})},
        "quadrants_high": {"quadrants_high.txt": high_range(2.0, 1e-3, offset=0.003)},
        "dcsweep":   {"dcsweep.txt": sweep(2.0, square={2: 0.03})},
        "thd":       {"thd.txt": distorted()},
        "ac":        {"ac.txt": table(freq=freq, mag=mag)},
        "range":     {"range.txt": ranges(2.0, 8.0)},
        "trim":      {"trim.txt": trims(1e-3 * (CODES - 20.3), FS_BY_CODE)},
        "noise":     {"noise.txt": noise_table(noise_freq, np.full_like(noise_freq, WHITE)),
                      "noise_fs.txt": noise_fs()},
        "power":     {"power.txt": power_trace()},
        "loop":      {f"loop_{name}.txt": loop_table(two_pole(*loop))
                      for name, loop in zip(measure.LOOPS, (GOOD, BAD, FAIR, IDLE)
                                            + (GOOD,) * (len(measure.LOOPS) - 4))},
        "startup":   {"startup_0.txt": startup(20e-9, 30e-9, 0),
                      "startup_63.txt": startup(20e-9, 30e-9, 63),
                      "startup_fs.txt": startup_points()},
    }[bench]


@pytest.mark.parametrize("bench", list(measure.BENCHES))
def test_command_prints_figures(tmp_path, bench):
    files = bench_files(bench)
    for name, data in files.items():
        write_table(tmp_path / name, data)
    result = run(bench, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    figures = parse(result.stdout)
    expected = measure.measure(bench, str(tmp_path))
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-300)
        assert re.fullmatch(rf"{name} = {value:.6g}", result.stdout.splitlines()[
            list(expected).index(name)])


def test_command_wrdata_file():
    result = run("quadrants", CASES / "wrdata_quadrants")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "quadrant_error_pct = 0.5\nfs_mv = 12.8\noffset_mv = 3\n"


def test_command_data_folder_default(tmp_path):
    write_table(tmp_path / "range.txt", ranges(2.0, 8.0))
    from_env = run("range", env={"SIGNOFF_DIR": str(tmp_path)})
    from_cwd = run("range", cwd=tmp_path)
    assert from_env.stdout == from_cwd.stdout == "ratio = 4\n"


def test_command_thd_options(tmp_path):
    write_table(tmp_path / "thd.txt", distorted())
    tenth = parse(run("thd", tmp_path, "--harmonics", "10").stdout)
    expected = 100 * math.sqrt(HARMONICS[2] ** 2 + HARMONICS[3] ** 2 + HARMONICS[10] ** 2)
    assert tenth["thd_pct"] == pytest.approx(expected / HARMONICS[1], rel=1e-3)
    assert_failed(run("thd", tmp_path, "--periods", "6"))
    assert_failed(run("thd", tmp_path, "--use", "3", "--periods", "2"))


@pytest.mark.parametrize("bench, case, reason", [
    ("quadrants", "missing_column", "no column 'vy'"),
    ("quadrants", "short_row", "line 4: 2 fields"),
    ("quadrants", "not_number", "'1.2.3e-3' is not a number"),
    ("quadrants", "nan_value", "'nan' is not finite"),
    ("quadrants", "inf_value", "'-inf' is not finite"),
    ("quadrants", "missing_point", r"no row at \(-0.08, -0.08\)"),
    ("ac", "header_only", "no data rows"),
    ("ac", "no_crossing", "no -3 dB point"),
    ("power", "short_record", "200 ns needed"),
    ("loop", "garbled_loop", "loop_tia_l.txt line 3: '-4.1e' is not a number"),
    ("loop", "loop_without_im", "loop_tia_l.txt: no column 'im'"),
])
def test_command_fails_on_case(bench, case, reason):
    result = run(bench, CASES / case)
    assert_failed(result)
    assert re.search(reason, result.stderr)


def test_command_fails_on_missing_file(tmp_path):
    write_table(tmp_path / "noise.txt", noise_table([1e2, 1e9], np.array([1e-8, 1e-8])))
    result = run("noise", tmp_path)
    assert_failed(result)
    assert "noise_fs.txt: no such file" in result.stderr


def test_command_fails_on_missing_loop(tmp_path):
    for name, data in bench_files("loop").items():
        if name != "loop_nls.txt":
            write_table(tmp_path / name, data)
    result = run("loop", tmp_path)
    assert_failed(result)
    assert "loop_nls.txt: no such file" in result.stderr


def test_command_fails_on_short_thd_record(tmp_path):
    write_table(tmp_path / "thd.txt", distorted(periods=4.5))
    result = run("thd", tmp_path)
    assert_failed(result)
    assert "4.5 periods, 5 needed" in result.stderr


@pytest.mark.parametrize("arguments", [["nosuch"], [], ["thd", "--use", "two"]])
def test_command_fails_on_arguments(tmp_path, arguments):
    result = subprocess.run([sys.executable, str(SCRIPT)] + arguments, cwd=tmp_path,
                            env={**os.environ, **THREADS}, capture_output=True,
                            text=True, timeout=30)
    assert_failed(result)
