# ------------------------------------------------------------------
# test_plots.py    Known-answer tests of the datasheet plot data
# ------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "plots.py"
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(SCRIPT.parent))

import measure  # noqa: E402
import plots  # noqa: E402
from measure import MeasureError  # noqa: E402
from plots import PlotError  # noqa: E402

THREADS = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MPLBACKEND": "Agg"}


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def sweep(vout_of, levels=np.arange(-0.08, 0.0801, 0.02), step=0.005):
    """A dcsweep table, vy in steps at each vx level."""
    vy = np.arange(-0.08, 0.0801, step)
    xs = np.repeat(levels, len(vy))
    ys = np.tile(vy, len(levels))
    return {"vx": xs, "vy": ys, "vout": vout_of(xs, ys)}


def sine_record(amplitudes, phases=None, freq=10e6, periods=5, step=50e-12):
    time = np.arange(0, periods / freq + step / 2, step)
    phases = phases or [0.0] * len(amplitudes)
    vout = sum(amplitude * np.sin(2 * math.pi * order * freq * time + phase)
               for order, (amplitude, phase) in enumerate(zip(amplitudes, phases), start=1))
    return {"time": time, "vout": 0.01 + vout}


def first_order(step_mv, tau, edge=plots.STEP_EDGE, stop=120e-9, initial_mv=-150.0):
    time = np.arange(0, stop + 5e-12, 10e-12)
    rise = np.where(time > edge, 1 - np.exp(-(time - edge) / tau), 0.0)
    return time, 1e-3 * (initial_mv + step_mv * rise)


def second_order(step_mv, zeta, frequency=1e9, edge=plots.STEP_EDGE, stop=120e-9):
    time = np.arange(0, stop + 5e-12, 10e-12)
    omega = 2 * math.pi * frequency
    damped = omega * math.sqrt(1 - zeta ** 2)
    after = np.clip(time - edge, 0, None)
    shape = 1 - np.exp(-zeta * omega * after) * (np.cos(damped * after)
                                                 + zeta * omega / damped * np.sin(damped * after))
    return time, 1e-3 * step_mv * shape


def run(*arguments, cwd=ROOT):
    environment = dict(os.environ, **THREADS)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=cwd,
                          env=environment, capture_output=True, text=True, timeout=120)


def write_sweep(folder, corner, data):
    path = Path(folder) / "dcsweep" / corner / "dcsweep.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [" ".join(f"{data[name][index]: .10e}" for name in ("vx", "vy", "vout"))
            for index in range(len(data["vx"]))]
    path.write_text("vx vy vout\n" + "\n".join(rows) + "\n")
    return path


# ------------------------------------------------------------------
# DC transfer and nonlinearity
# ------------------------------------------------------------------

def test_transfer_curves_pick_levels_and_sort():
    data = sweep(lambda x, y: -20 * x * y)
    order = np.random.default_rng(3).permutation(len(data["vx"]))
    data = {name: values[order] for name, values in data.items()}
    curves = plots.transfer_curves(data, [0.08, -0.04])
    assert list(curves) == [0.08, -0.04]
    vy, vout = curves[0.08]
    assert np.all(np.diff(vy) > 0)
    assert vout[-1] == pytest.approx(-20 * 0.08 * 0.08)
    assert curves[-0.04][1][-1] == pytest.approx(20 * 0.04 * 0.08)


def test_transfer_curves_missing_level():
    data = sweep(lambda x, y: x * y, levels=np.array([-0.08, 0.0, 0.06]))
    with pytest.raises(PlotError, match=r"vx = \+80 mV"):
        plots.transfer_curves(data, [0.08])


@pytest.mark.parametrize("gain", [-20.0, 15.0])
def test_nonlinearity_known_bow(gain):
    # dV/dvY = K vx + 2 b vx vy, so the error is 200 b vx vy / (|K| 80 mV) in %.
    bow = 10.0
    data = sweep(lambda x, y: gain * x * y + bow * x * y ** 2)
    curves = plots.nonlinearity_curves(data, [0.08, -0.04])
    vy, error = curves[0.08]
    assert error == pytest.approx(200 * bow * 0.08 * vy / (abs(gain) * 0.08), abs=1e-9)
    assert error[-1] == pytest.approx(100 * 2 * bow * 0.08 * 0.08 / (abs(gain) * 0.08))
    assert curves[-0.04][1][-1] == pytest.approx(-error[-1] / 2)


def test_nonlinearity_matches_measure_worst():
    data = sweep(lambda x, y: -20 * x * y + 30 * x * y ** 3 + 0.5 * y ** 2)
    levels = list(np.arange(-0.08, 0.0801, 0.02))
    worst = max(np.max(np.abs(error)) for _, error in
                plots.nonlinearity_curves(data, levels).values())
    assert worst == pytest.approx(measure.dcsweep_figures(data)["nonlinearity_pct"])


def test_nonlinearity_missing_level():
    data = sweep(lambda x, y: x * y, levels=np.array([-0.08, 0.0, 0.06]))
    with pytest.raises(PlotError, match=r"vx = \+80 mV"):
        plots.nonlinearity_curves(data, [0.08])


# ------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------

def test_gain_curve_one_pole():
    freq = np.logspace(5, 10, 501)
    mag = 2 / np.sqrt(1 + (freq / 200e6) ** 2)
    scale, gain, bandwidth = plots.gain_curve({"freq": freq, "mag": mag})
    assert gain[0] == pytest.approx(20 * math.log10(2), abs=1e-4)
    assert bandwidth == pytest.approx(200, rel=0.01)
    assert np.array_equal(scale, freq)


def test_gain_curve_zero_magnitude():
    freq = np.logspace(5, 10, 51)
    mag = np.where(freq > 5e9, 0.0, 1 / np.sqrt(1 + (freq / 1e8) ** 2))
    with pytest.raises(PlotError, match="not positive"):
        plots.gain_curve({"freq": freq, "mag": mag})


# ------------------------------------------------------------------
# Harmonics
# ------------------------------------------------------------------

def test_harmonics_known_levels():
    record = sine_record([0.1, 0.01, 0.0, 0.0001], phases=[0.3, 1.0, 0.0, -2.0])
    ratios, thd = plots.harmonic_ratios(record)
    levels = plots.to_dbc(ratios)
    assert len(levels) == 9
    assert levels[0] == 0
    assert levels[1] == pytest.approx(-20, abs=0.01)
    assert levels[3] == pytest.approx(-60, abs=0.05)
    assert levels[2] < -100
    assert thd == pytest.approx(100 * math.hypot(0.1, 0.001), rel=1e-3)


@pytest.mark.parametrize("second, third", [(0.01, 0.001), (0.001, 0.01)])
def test_harmonics_keep_order(second, third):
    ratios, _ = plots.harmonic_ratios(sine_record([0.1, second, third]))
    assert ratios[1] == pytest.approx(second / 0.1, rel=1e-3)
    assert ratios[2] == pytest.approx(third / 0.1, rel=1e-3)


def test_harmonics_use_last_two_periods():
    # A third harmonic only in the first three periods must not show.
    time, vout = sine_record([0.1])["time"], sine_record([0.1])["vout"]
    early = time < 3 / 10e6
    vout = vout + np.where(early, 0.05 * np.sin(2 * math.pi * 30e6 * time), 0.0)
    ratios, _ = plots.harmonic_ratios({"time": time, "vout": vout})
    assert ratios[2] < 1e-5


def test_harmonics_short_record():
    with pytest.raises(MeasureError, match="periods"):
        plots.harmonic_ratios(sine_record([0.1, 0.01], periods=4))


def test_dbc_floor():
    levels = plots.to_dbc([1.0, 0.1, 0.0, 1e-12], floor=-160)
    assert list(levels) == pytest.approx([0, -20, -160, -160])


# ------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------

@pytest.mark.parametrize("step_mv", [300.0, -120.0])
def test_step_first_order(step_mv):
    time, vout = first_order(step_mv, tau=2e-9)
    figures = plots.step_figures(time, vout)
    assert figures["settle_ns"] == pytest.approx(2 * math.log(100), rel=2e-3)
    assert figures["step_mv"] == pytest.approx(step_mv, rel=1e-6)
    assert figures["initial_mv"] == pytest.approx(-150.0)
    assert abs(figures["overshoot_pct"]) < 1e-6


@pytest.mark.parametrize("step_mv", [200.0, -200.0])
def test_step_second_order_overshoot(step_mv):
    zeta = 0.5
    time, vout = second_order(step_mv, zeta)
    figures = plots.step_figures(time, vout)
    expected = 100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.05)
    # The last exit from the 1 % band is near the envelope's crossing of it.
    envelope = math.log(100 / math.sqrt(1 - zeta ** 2)) / (zeta * 2 * math.pi * 1e9)
    assert 0.6 * envelope * 1e9 < figures["settle_ns"] <= envelope * 1e9 * 1.01


def test_step_level_before_edge_skips_start():
    # The first half of the record before the edge may still carry the start-up.
    time, vout = first_order(300.0, tau=1e-9)
    vout = np.where(time < 8e-9, 0.4, vout)
    assert plots.step_figures(time, vout)["initial_mv"] == pytest.approx(-150.0)


def test_step_not_settled():
    time, vout = first_order(300.0, tau=60e-9)
    with pytest.raises(PlotError, match="past 80 %"):
        plots.step_figures(time, vout)


def test_step_flat_and_edge_outside():
    time = np.linspace(0, 120e-9, 1201)
    with pytest.raises(PlotError, match="does not step"):
        plots.step_figures(time, np.full_like(time, 0.1))
    with pytest.raises(PlotError, match="outside"):
        plots.step_figures(time, time, edge=200e-9)


def test_step_time_going_back():
    time, vout = first_order(300.0, tau=1e-9)
    time[500] = time[498]
    with pytest.raises(MeasureError, match="decreases"):
        plots.step_figures(time, vout)


# ------------------------------------------------------------------
# Trim records
# ------------------------------------------------------------------

def test_model_trim_reads_every_code():
    codes, vout = plots.read_model_trim(CASES / "model_trim.csv")
    assert list(codes) == list(range(64))
    assert vout[0] == pytest.approx(-40.0)
    assert vout[63] == pytest.approx(40.0)
    assert vout[32] == pytest.approx(-40 + 80 * 32 / 63, abs=1e-4)


@pytest.mark.parametrize("name, reason", [
    ("model_bad_header.csv", "header"),
    ("model_missing_code.csv", "no row at code 17"),
    ("model_repeated_code.csv", "code 4 repeated"),
    ("model_text_value.csv", "line 11: '-28.5x' is not a number"),
    ("model_fractional_code.csv", "not a trim code"),
    ("no_such_file.csv", "no such file"),
])
def test_model_trim_rejects(name, reason):
    with pytest.raises((PlotError, MeasureError), match=reason):
        plots.read_model_trim(CASES / name)


def test_model_trim_code_out_of_range(tmp_path):
    path = tmp_path / "trim.csv"
    rows = [f"{code},{code}" for code in range(64)] + ["64,1.0"]
    path.write_text("code,vout_mv\n" + "\n".join(rows) + "\n")
    with pytest.raises(PlotError, match="not a trim code"):
        plots.read_model_trim(path)


def test_trim_points_from_nominal_run():
    table = measure.read_table(CASES / "trim_nominal.txt", ("code",) + measure.XY_OUT)
    codes, vout = plots.trim_points(table)
    assert list(codes) == [0, 1, 2, 4, 8, 16, 32, 63]
    assert list(vout) == pytest.approx([-78.0, -75.5, -73.0, -68.0, -58.0, -38.0, 1.5, 79.0])


def test_trim_points_missing_and_repeated_code():
    table = measure.read_table(CASES / "trim_nominal.txt", ("code",) + measure.XY_OUT)
    with pytest.raises(PlotError, match="0 rows at code 5"):
        plots.trim_points(table, codes=(0, 5))
    doubled = {name: np.append(values, values[0]) for name, values in table.items()}
    with pytest.raises(PlotError, match="2 rows at code 0"):
        plots.trim_points(doubled)


# ------------------------------------------------------------------
# Options
# ------------------------------------------------------------------

def test_corner_lists():
    lists = plots.corner_lists(["step_response=tt", "nonlinearity=ff_hot,tt"])
    assert lists["step_response"] == ["tt"]
    assert lists["nonlinearity"] == ["ff_hot", "tt"]
    assert lists["trim_curve"] == list(plots.CORNERS)
    for entry in ("step_response", "step_response=", "dc_transfer=tt", "trim_curve=fast"):
        with pytest.raises(PlotError):
            plots.corner_lists([entry])


def test_vx_levels():
    assert plots.vx_levels(None) == list(plots.TRANSFER_VX)
    assert plots.vx_levels("-60,0,60") == pytest.approx([-0.06, 0.0, 0.06])
    for text in ("-60,,60", "a", "nan"):
        with pytest.raises(PlotError, match="--vx"):
            plots.vx_levels(text)


def test_trim_note_names_both_runs():
    assert plots.trim_note("A", None, "schematic") == "Data: A; model (lines), schematic (markers)"
    note = plots.trim_note("A", "B", "extracted core")
    assert note.index("B; model") < note.index("A; extracted core")


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def test_command_writes_only_named_plot(tmp_path):
    write_sweep(tmp_path / "spec", "tt", sweep(lambda x, y: -20 * x * y))
    result = run("--run", "test", "--spec", tmp_path / "spec", "--out", tmp_path / "png",
                 "--only", "dc_transfer")
    assert result.returncode == 0, result.stderr
    written = tmp_path / "png" / "dc_transfer.png"
    assert result.stdout.split() == [str(written)]
    assert written.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert sorted(os.listdir(tmp_path / "png")) == ["dc_transfer.png"]


def test_command_missing_input_fails_before_drawing(tmp_path):
    write_sweep(tmp_path / "spec", "tt", sweep(lambda x, y: -20 * x * y))
    result = run("--run", "test", "--spec", tmp_path / "spec", "--out", tmp_path / "png")
    assert result.returncode == 1
    assert result.stderr.startswith("plots.py: nonlinearity: ")
    assert "dcsweep/ss_cold/dcsweep.txt: no such file" in result.stderr
    assert not (tmp_path / "png").exists()


@pytest.mark.parametrize("arguments, reason", [
    (["--only", "dc_transfer"], "required: --run"),
    (["--run", "t", "--only", "bode"], "unknown plot 'bode'"),
    (["--run", "t", "--only", "trim_curve"], "trim_curve: needs --spec"),
])
def test_command_rejects(tmp_path, arguments, reason):
    result = run(*arguments, "--out", tmp_path)
    assert result.returncode == 1
    assert reason in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def test_command_garbled_input(tmp_path):
    path = write_sweep(tmp_path / "spec", "tt", sweep(lambda x, y: x * y))
    path.write_text(path.read_text().replace("vout", "vo", 1))
    result = run("--run", "t", "--spec", tmp_path / "spec", "--out", tmp_path, "--only",
                 "dc_transfer")
    assert result.returncode == 1
    assert "no column 'vout'" in result.stderr
