# ------------------------------------------------------------------
# test_model.py    Known-answer tests of the model fitting code
# ------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from measure import MeasureError  # noqa: E402

FS = model.FULL_SCALE
SIGNS = [(1, 1), (1, -1), (-1, 1), (-1, -1)]


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def product_table(k, offset=0.0, qx=0.0, qy=0.0, pair=(1, 1)):
    points = model.POINTS + model.quadrants(pair)
    return {(sx, sy): k * sx * sy * FS * FS + qx * (sx * FS) ** 2 + qy * (sy * FS) ** 2 + offset
            for sx, sy in points}


def blocks(gain_in=-1.0, gain_pol=-1.0, gain_a=-0.5, gain_b=-0.5, squarer=0.01,
           transimpedance=2000.0, follower=0.9, pole_hz=400e6, imbalance=0.0, cubic=0.0,
           direct_x=False, output_cubic=0.0):
    """Block results of a channel whose squarer gives i = k S (1 + cubic S) plus an
    imbalance of v1 terms, with linear stages of the given gains and an output
    stage of v = Rt gf i (1 + output_cubic i^2)."""
    stage_x = (gain_in, 1.0 if direct_x else gain_in * gain_pol, gain_a)
    stage_y = (gain_in, gain_in * gain_pol, gain_b)
    current = {}
    for point in model.AXES + [q for pair in model.PAIRS for q in model.quadrants(pair)]:
        drive = model.adder_drive(point[0] * FS, point[1] * FS, stage_x, stage_y)
        v1p, v1n, v2p, v2n = drive
        square = model.square_sum(drive)
        current[point] = squarer * square * (1 + cubic * abs(square)) \
            + imbalance * (v1p ** 2 + v1n ** 2)
    freq = np.logspace(6, 11, 101)
    pole = 1.0 / (1.0 + 1j * freq / pole_hz)
    flat = np.ones(freq.size, dtype=complex)
    unit = 1e-6
    return {
        "phase_inverters": {"X": not direct_x, "Y": True},
        "inamp_gain": {level: gain_in for level in model.LEVELS},
        "inamp_gain_x": {level: gain_in for level in model.LEVELS},
        "inamp_gain_high": 2.0 * gain_in,
        "polinv_gain": {level: gain_pol for level in model.LEVELS},
        "polinv_gain_x": {level: gain_pol for level in model.LEVELS},
        "adder_gains": {pair: (gain_a, gain_b) for pair in model.PAIRS},
        "squarer": current,
        "squarer_vout": {point: transimpedance * follower * value * (1 + output_cubic * value ** 2)
                         for point, value in current.items()},
        "tia_transimpedance": transimpedance, "outbuf_gain": follower,
        "trim_codes": np.array(model.TRIM_CODES, dtype=float),
        "trim_currents": np.array([(2 * code - 63) * unit for code in model.TRIM_CODES]),
        "freq": freq, "responses": [flat, pole, flat],
    }


# ------------------------------------------------------------------
# Product gain and composition
# ------------------------------------------------------------------

@pytest.mark.parametrize("k", [25.0, -25.0])
def test_cross_k_known_answer_each_sign(k):
    table = product_table(k, offset=0.003, qx=0.7, qy=-0.4)
    assert model.cross_k(table) == pytest.approx(k, rel=1e-12)


@pytest.mark.parametrize("pair", [(0.5, 1), (1, 0.5)])
def test_cross_k_at_a_half_pair(pair):
    table = product_table(25.0, offset=0.003, qx=0.7, pair=pair)
    assert model.cross_k(table, pair) == pytest.approx(25.0, rel=1e-12)


def test_cross_k_catches_a_factor_of_two():
    assert model.cross_k(product_table(12.5)) != pytest.approx(25.0, rel=0.1)


def test_cross_k_missing_point_fails():
    table = product_table(25.0)
    del table[(-1, 1)]
    with pytest.raises(MeasureError):
        model.cross_k(table)


@pytest.mark.parametrize("gain_a, gain_b", [(-0.5, -0.4), (-0.4, -0.5), (0.3, -0.6)])
def test_adder_gains_in_both_orders(gain_a, gain_b):
    amplitude_a, amplitude_b = 0.074, 0.037
    table = {(sa, sb): gain_a * sa * amplitude_a + gain_b * sb * amplitude_b + 0.01
             for sa, sb in SIGNS}
    assert model.adder_gains(table, amplitude_a, amplitude_b) == \
        pytest.approx((gain_a, gain_b), rel=1e-12)


def test_adder_gains_refuse_a_bad_amplitude():
    with pytest.raises(MeasureError):
        model.adder_gains({key: 0.0 for key in SIGNS}, 0.0, 0.074)


def test_square_sum_is_the_product_of_the_differences():
    # v1p^2 + v1n^2 - v2p^2 - v2n^2 = 2 ga gb (xp - xn)(yp - yn)
    drive = model.adder_drive(0.05, -0.03, (-1.0, 1.0, -0.5), (-1.0, 1.0, -0.5))
    assert model.square_sum(drive) == pytest.approx(2 * 0.25 * (2 * 0.05) * (2 * -0.03))


@pytest.mark.parametrize("level, expected", [(0.04, 0.5), (-0.04, -0.5)])
def test_secant_of_each_sign(level, expected):
    table = {level: 0.02, -level: -0.02, 0.0: 0.0}
    assert model.secant(table, 0.04) == pytest.approx(expected)


def test_secant_missing_level_fails():
    with pytest.raises(MeasureError):
        model.secant({0.04: 0.02, 0.0: 0.0}, 0.04)


def test_compression_known_answer():
    k0, cx, cy = 26.0, -3.0, -1.5
    k = {pair: k0 * (1 + cx * (pair[0] * FS) ** 2 + cy * (pair[1] * FS) ** 2)
         for pair in model.PAIRS}
    found = model.compression(k[(1, 1)], k[(0.5, 1)], k[(1, 0.5)])
    assert found == pytest.approx((k0, cx, cy), rel=1e-9)


def test_compression_swapped_axes_swap_the_terms():
    k0, cx, cy = 26.0, -3.0, -1.5
    k = {pair: k0 * (1 + cx * (pair[0] * FS) ** 2 + cy * (pair[1] * FS) ** 2)
         for pair in model.PAIRS}
    found = model.compression(k[(1, 1)], k[(1, 0.5)], k[(0.5, 1)])
    assert found == pytest.approx((k0, cy, cx), rel=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_fit_recovers_the_product_of_gains(sign):
    given = blocks(squarer=sign * 0.01)
    parameters, gains = model.fit(given)
    # K = 2 ga gb (gi (gp - 1))^2 ksq rt gf = 2 * 0.25 * 4 * 0.01 * 2000 * 0.9
    assert parameters["K"] == pytest.approx(sign * 36.0, rel=1e-9)
    assert parameters["CX"] == pytest.approx(0.0, abs=1e-9)
    assert parameters["CY"] == pytest.approx(0.0, abs=1e-9)
    assert gains["squarer_gain"] == pytest.approx(sign * 0.01, rel=1e-9)
    assert parameters["RANGE_RATIO"] == pytest.approx(2.0)


def test_fit_finds_the_compression_of_a_squarer():
    # i = k S (1 + c |S|), |S| = 2 ga gb (2 vx)(2 vy) = 2 vx vy for unit stages
    cubic = -50.0
    parameters, gains = model.fit(blocks(cubic=cubic))
    # K(ax, ay) = K0 (1 + 2 c ax ay FS^2), which the fit splits between CX and CY
    k0 = 36.0
    full = k0 * (1 + 2 * cubic * FS * FS)
    assert gains["k_full_scale"] == pytest.approx(full, rel=1e-9)
    k_model = parameters["K"] * (1 + (parameters["CX"] + parameters["CY"]) * FS * FS)
    assert k_model == pytest.approx(full, rel=1e-9)
    assert parameters["CX"] == pytest.approx(parameters["CY"], rel=1e-9)
    assert parameters["CX"] < 0


@pytest.mark.parametrize("direct_x, span_x", [(False, 1.8), (True, 1.9)])
def test_fit_follows_the_source_of_the_positive_phase(direct_x, span_x):
    # xp - xn is gi (gp - 1) = 1.8 through the phase inverter, 1 - gi = 1.9 from X itself
    parameters, gains = model.fit(blocks(gain_in=-0.9, direct_x=direct_x))
    assert gains["xp_gain"] == pytest.approx(0.9 if not direct_x else 1.0)
    assert parameters["K"] == pytest.approx(2 * 0.25 * span_x * 1.8 * 0.01 * 2000 * 0.9,
                                            rel=1e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_compose_k_of_unequal_phases(swap):
    # spans 0.86 + 0.93 and 0.91 + 0.95; exchanging a path's phases turns K over
    stage_x = (0.86, -0.93, -0.46) if swap else (-0.93, 0.86, -0.46)
    stage_y = (-0.95, 0.91, -0.47)
    k = model.compose_k(stage_x, stage_y, 0.012, 1800.0 * 0.94)
    expected = 2 * 0.46 * 0.47 * 1.79 * 1.86 * 0.012 * 1800.0 * 0.94
    assert k == pytest.approx(-expected if swap else expected, rel=1e-12)


def test_fit_takes_the_output_stage_at_each_pair():
    # Full-scale current 0.01 * 2 * 0.25 * 2 * 2 * FS^2 = 128 uA; the output stage
    # gains 2 % there and 0.5 % at the half pairs, which sets CX = CY > 0.
    current = 0.01 * 2 * 0.25 * 4 * FS * FS
    cubic = 0.02 / current ** 2
    parameters, gains = model.fit(blocks(output_cubic=cubic))
    assert gains["output_gain"] == pytest.approx(1800.0 * 1.02, rel=1e-9)
    assert gains["k_full_scale"] == pytest.approx(36.0 * 1.02, rel=1e-9)
    k0, cx, cy = parameters["K"], parameters["CX"], parameters["CY"]
    assert k0 * (1 + (cx + cy) * FS * FS) == pytest.approx(36.0 * 1.02, rel=1e-9)
    assert k0 * (1 + cx * FS * FS / 4 + cy * FS * FS) == pytest.approx(36.0 * 1.005, rel=1e-9)
    assert cx == pytest.approx(cy, rel=1e-9)
    assert cx > 0


def test_output_gain_needs_a_squarer_current():
    table = {point: 0.0 for point in model.quadrants((1, 1))}
    with pytest.raises(MeasureError):
        model.output_gain(table, table)


@pytest.mark.parametrize("changed", [{"transimpedance": 1000.0}, {"squarer": 0.005},
                                     {"gain_a": -0.25}])
def test_fit_catches_a_factor_of_two_in_one_block(changed):
    base, _ = model.fit(blocks())
    half, _ = model.fit(blocks(**changed))
    assert half["K"] == pytest.approx(base["K"] / 2, rel=1e-9)


def test_fit_gives_the_quadratic_terms_of_an_unbalanced_squarer():
    parameters, _ = model.fit(blocks(imbalance=0.002))
    # at vy = 0: v1p = v2p = ga gi vx, so i = imbalance (2 (ga gi vx)^2)
    expected = 0.002 * 2 * 0.25 * 2000 * 0.9
    assert parameters["QX"] == pytest.approx(expected, rel=1e-9)
    assert parameters["QY"] == pytest.approx(expected, rel=1e-9)


def test_fit_trim_weights_and_sign():
    parameters, _ = model.fit(blocks())
    step = 2e-6 * 2000 * 0.9
    assert parameters["TRIM_ZERO"] == pytest.approx(-63e-6 * 2000 * 0.9)
    for bit in range(6):
        assert parameters[f"TRIM_BIT{bit}"] == pytest.approx(step * (1 << bit))


def test_fit_missing_squarer_point_fails():
    given = blocks()
    del given["squarer"][(0.5, -1)]
    with pytest.raises(MeasureError):
        model.fit(given)


def test_trim_weights_refuse_a_fractional_or_repeated_code():
    with pytest.raises(MeasureError):
        model.trim_weights([0, 1, 2, 4, 8, 16, 32.5], [0.0] * 7)
    with pytest.raises(MeasureError):
        model.trim_weights([0, 1, 1, 2, 4, 8, 16, 32], [0.0] * 8)


def test_model_range_ratio_with_compression(tmp_path):
    parameters = {key: 0.0 for key in model.MODEL_KEYS}
    parameters.update(K=25.0, RANGE_RATIO=2.0, BW_HZ=500e6, CY=-3.0)
    expected = 2.0 * (1 - 3.0 * 0.08 ** 2) / (1 - 3.0 * 0.04 ** 2)
    assert model.model_range_ratio(parameters, tmp_path) == pytest.approx(expected, rel=1e-6)


# ------------------------------------------------------------------
# Bandwidth
# ------------------------------------------------------------------

def test_bandwidth_of_one_pole():
    freq = np.logspace(6, 11, 401)
    response = 5.0 / (1.0 + 1j * freq / 300e6)
    assert model.bandwidth(freq, [response]) == pytest.approx(300e6, rel=0.01)


def test_bandwidth_of_two_equal_poles_is_lower():
    # two real poles at fp give -3 dB at fp sqrt(sqrt(2) - 1)
    freq = np.logspace(6, 11, 801)
    pole = 1.0 / (1.0 + 1j * freq / 500e6)
    expected = 500e6 * math.sqrt(math.sqrt(2.0) - 1.0)
    assert model.bandwidth(freq, [pole, -pole]) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("order", [(200e6, 800e6), (800e6, 200e6)])
def test_bandwidth_takes_the_lower_pole_in_either_order(order):
    freq = np.logspace(6, 11, 801)
    responses = [1.0 / (1.0 + 1j * freq / pole) for pole in order]
    assert 150e6 < model.bandwidth(freq, responses) < 200e6


def test_bandwidth_without_a_corner_fails():
    freq = np.logspace(6, 9, 50)
    with pytest.raises(MeasureError):
        model.bandwidth(freq, [np.ones(freq.size)])


def test_bandwidth_refuses_mismatched_data():
    freq = np.logspace(6, 11, 50)
    with pytest.raises(MeasureError):
        model.bandwidth(freq, [np.ones(49)])
    with pytest.raises(MeasureError):
        model.bandwidth(freq[::-1], [np.ones(50)])


# ------------------------------------------------------------------
# Agreement figure
# ------------------------------------------------------------------

@pytest.mark.parametrize("model_k, channel_k, expected", [
    (26.0, 25.0, 4.0), (25.0, 26.0, 100.0 / 26.0), (-26.0, -25.0, 4.0), (12.5, 25.0, 50.0),
])
def test_k_error_pct(model_k, channel_k, expected):
    assert model.k_error_pct(model_k, channel_k) == pytest.approx(expected)


def test_k_error_of_a_swapped_sign_is_large():
    assert model.k_error_pct(25.0, -25.0) == pytest.approx(200.0)


def test_k_error_refuses_zero_or_nan():
    with pytest.raises(MeasureError):
        model.k_error_pct(25.0, 0.0)
    with pytest.raises(MeasureError):
        model.k_error_pct(float("nan"), 25.0)


# ------------------------------------------------------------------
# Decks, figures and parameter files
# ------------------------------------------------------------------

def test_fill_replaces_every_field():
    assert model.fill("dc vin @amp@ -@amp@ -@amp@", {"amp": 0.08}) == "dc vin 0.08 -0.08 -0.08"


def test_fill_refuses_a_missing_or_unused_field():
    with pytest.raises(MeasureError):
        model.fill("dc vin @amp@", {})
    with pytest.raises(MeasureError):
        model.fill("dc vin 0.08", {"amp": 0.08})


def test_values_brackets_negatives():
    assert model.values([0.08, -0.08, 0, -0.0]) == "0.08 (-0.08) 0 (-0)"


def test_by_point_refuses_off_grid_and_repeated_points():
    with pytest.raises(MeasureError):
        model.by_point([0.05], [0.0], [1.0])
    assert model.by_point([0.04], [-0.08], [1.0]) == {(0.5, -1): 1.0}
    with pytest.raises(MeasureError):
        model.by_point([0.08, 0.08], [0.0, 0.0], [1.0, 2.0])


def test_figures_reads_names_and_refuses_garbage():
    text = "Doing analysis\ninamp_gain = -0.925625\ntia_level = 0.510867\n"
    assert model.figures(text) == {"inamp_gain": -0.925625, "tia_level": 0.510867}
    with pytest.raises(MeasureError):
        model.figures("inamp_gain = -0.92x\n")


def test_every_model_deck_fills_with_the_fields_the_bench_gives():
    for name in ["inamp", "polinv", "adder", "squarer", "tia", "outbuf", "trimdac", "channel"]:
        text = Path(model.DECKS, name + ".sp").read_text()
        assert model.FIELD.findall(text), name


def test_channel_subckt_drops_includes():
    text = model.channel_subckt()
    assert ".subckt rawmul " in text and ".include" not in text.lower()


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model_params.txt"
    model.write_parameters(path, {"K": 25.0}, {"inamp_gain": -0.93})
    assert model.read_parameters(path) == {"K": 25.0, "inamp_gain": -0.93}


def test_parameter_file_garbled_or_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.read_parameters(CASES / "garbled_params.txt")
    with pytest.raises(MeasureError):
        model.read_parameters(tmp_path / "absent.txt")


def test_records_need_every_parameter(tmp_path):
    with pytest.raises(MeasureError):
        model.records(CASES / "partial_params.txt", tmp_path)


# ------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------

@pytest.mark.parametrize("k", [25.0, -15.0])
def test_model_in_icarus_gives_its_k_back(tmp_path, k):
    parameters = {key: 0.0 for key in model.MODEL_KEYS}
    parameters.update(K=k, RANGE_RATIO=2.0, BW_HZ=500e6, QX=0.5, OFFSET=0.001, CX=-3.0)
    points = [(sx * FS, sy * FS, 0, 32) for sx, sy in model.POINTS]
    table = model.run_model(parameters, points, tmp_path)
    found = model.by_point(table["vx"], table["vy"], table["vout"])
    assert model.cross_k(found) == pytest.approx(k * (1 - 3.0 * FS * FS), rel=1e-6)
    assert found[(0, 0)] == pytest.approx(0.001, rel=1e-6)
    assert found[(1, 0)] - found[(0, 0)] == pytest.approx(0.5 * FS * FS, rel=1e-6)


def test_records_write_surface_and_trim(tmp_path):
    model.records(CASES / "tt_params.txt", tmp_path)
    surface = np.loadtxt(tmp_path / "surface.csv", delimiter=",", skiprows=1)
    trim = np.loadtxt(tmp_path / "trim.csv", delimiter=",", skiprows=1)
    assert surface.shape == (33 * 33, 3)
    corner = surface[(surface[:, 0] == 80) & (surface[:, 1] == 80)][0, 2]
    assert corner == pytest.approx(25.0 * 6.4 + 1.0, rel=1e-4)
    assert trim.shape == (64, 2)
    assert np.all(np.diff(trim[:, 1]) > 0)
    summary = model.read_parameters(tmp_path / "summary.txt")
    assert summary["nonlinearity_pct"] == pytest.approx(0.0, abs=1e-3)


def test_records_show_the_compression(tmp_path):
    # The slope is K vx (1 + 3 CY vy^2); the least-squares K takes the mean of vy^2,
    # FS^2 / 3, so the worst point, vy = FS, is off by 3 |CY| (2/3) FS^2 = 2.56 % at
    # CY = -2, a little less on the 5 mV grid.
    model.records(CASES / "compressed_params.txt", tmp_path)
    summary = model.read_parameters(tmp_path / "summary.txt")
    assert summary["nonlinearity_pct"] == pytest.approx(2.5, rel=0.05)


def test_range_ratio_is_taken_against_the_full_scale_gain():
    given = blocks()
    given["inamp_gain"] = {1: -0.9, 0.5: -0.95}
    given["polinv_gain"] = {1: -0.9, 0.5: -0.95}
    given["inamp_gain_high"] = -1.9
    parameters, _ = model.fit(given)
    assert parameters["RANGE_RATIO"] == pytest.approx(1.9 / 0.9)


@pytest.mark.parametrize("path", ["X", "Y"])
def test_a_path_without_phase_inverter_takes_its_input_at_unity(path):
    given = blocks(gain_in=-0.9, gain_pol=-0.8)
    given["phase_inverters"][path] = False
    stage_x, stage_y = model.stages(given, (1, 1))
    direct, inverted = (stage_x, stage_y) if path == "X" else (stage_y, stage_x)
    assert direct[:2] == pytest.approx((-0.9, 1.0))
    assert inverted[:2] == pytest.approx((-0.9, 0.72))


def test_x_and_y_paths_take_their_own_amplifier_gains():
    given = blocks()
    given["inamp_gain_x"] = {1: -0.8, 0.5: -0.85}
    given["polinv_gain_x"] = {1: -0.7, 0.5: -0.75}
    given["inamp_gain"] = {1: -0.9, 0.5: -0.95}
    given["polinv_gain"] = {1: -0.6, 0.5: -0.65}
    stage_x, stage_y = model.stages(given, (0.5, 1))
    assert stage_x[:2] == pytest.approx((-0.85, 0.85 * 0.75))
    assert stage_y[:2] == pytest.approx((-0.9, 0.9 * 0.6))
    stage_x, stage_y = model.stages(given, (1, 0.5))
    assert stage_x[:2] == pytest.approx((-0.8, 0.8 * 0.7))
    assert stage_y[:2] == pytest.approx((-0.95, 0.95 * 0.65))


def test_adder_even_part_known_answer():
    # out = -0.5 a - 0.4 b + 2e-3 + 1e-3 sign(ab) at a = 0.07, b = 0.06
    def out(a, b):
        return -0.5 * a - 0.4 * b + 2e-3 + 1e-3 * np.sign(a * b)
    table = {(sa, sb): out(sa * 0.07, sb * 0.06) for sa, sb in model.quadrants((1, 1))}
    mean, signed = model.adder_even(table)
    assert mean == pytest.approx(2e-3)
    assert signed == pytest.approx(1e-3)
    assert model.adder_gains(table, 0.07, 0.06) == pytest.approx((-0.5, -0.4))


def test_adder_even_needs_four_points():
    with pytest.raises(MeasureError):
        model.adder_even({(1, 1): 0.0, (1, -1): 0.0, (-1, 1): 0.0})


@pytest.mark.parametrize("vx, vy", [(0.08, 0.08), (0.08, -0.08), (-0.04, 0.08)])
def test_adder_drive_adds_the_even_part_by_input_signs(vx, vy):
    stage = (-1.0, 1.0, -0.5)
    plain = model.adder_drive(vx, vy, stage, stage)
    shifted = model.adder_drive(vx, vy, stage, stage, (2e-3, 1e-3))
    same = 1 if vx * vy > 0 else -1
    # v1 adders take x and y of one sign pair, v2 adders of the other
    expected = (2e-3 + 1e-3 * same, 2e-3 + 1e-3 * same, 2e-3 - 1e-3 * same, 2e-3 - 1e-3 * same)
    for base, value, extra in zip(plain, shifted, expected):
        assert value - base == pytest.approx(extra)


# ------------------------------------------------------------------
# Front end read from the channel netlist
# ------------------------------------------------------------------

FRONT_END = """* test front end
.subckt rawmul_open VDD VSS X Y VC RANGE
XINX  VDD VSS VDD {x_in} XN rawmul_inamp
XINY  VDD VSS VDD Y YN RANGE rawmul_inamp_range
{inverter_x}
XPOLY VDD VSS VDD YN YP rawmul_polinv
XCORE VDD VSS VDDQ VSSQ NWC {xp} XN {yp} YN
+ L R rawmul_core
.ends rawmul_open
.subckt rawmul VDD VSS X Y VC RANGE
XOPEN VDD VSS X Y VC RANGE rawmul_open
.ends rawmul
"""
INVERTER_X = "XPOLX VDD VSS VDD XN XP rawmul_polinv"


def front_end(x_in="X", inverter_x=INVERTER_X, xp="XP", yp="YP"):
    return FRONT_END.format(x_in=x_in, inverter_x=inverter_x, xp=xp, yp=yp)


@pytest.fixture(scope="module")
def pins():
    return model.read_pins()


def test_front_end_with_both_phase_inverters(pins):
    assert model.phase_inverters(front_end(), pins) == {"X": True, "Y": True}


def test_front_end_with_x_taken_directly(pins):
    text = front_end(inverter_x="", xp="x")
    assert model.phase_inverters(text, pins) == {"X": False, "Y": True}


def test_front_end_with_y_taken_directly(pins):
    text = front_end(yp="Y")
    assert model.phase_inverters(text, pins) == {"X": True, "Y": False}


@pytest.mark.parametrize("fields", [
    {"xp": "XQ"},                                                    # XP from nowhere
    {"inverter_x": "XPOLX VDD VSS VDD YN XP rawmul_polinv"},          # inverter on Y
    {"x_in": "Y"},                                                   # amplifier on Y
    {"inverter_x": "XPOLX VDD VSS XN XP rawmul_polinv"},              # a pin short
])
def test_front_end_that_is_neither_form_fails(pins, fields):
    with pytest.raises(MeasureError):
        model.phase_inverters(front_end(**fields), pins)


def test_front_end_needs_one_core(pins):
    text = front_end()
    with pytest.raises(MeasureError):
        model.phase_inverters(text.replace("rawmul_core", "rawmul_squarer"), pins)
    spare = ".subckt spare X\nXC2 VDD VSS VDDQ VSSQ NWC XP XN YP YN L R rawmul_core\n.ends spare\n"
    with pytest.raises(MeasureError):
        model.phase_inverters(text + spare, pins)


def test_channel_front_end_is_readable():
    found = model.channel_phase_inverters()
    assert set(found) == {"X", "Y"}
    assert all(isinstance(value, bool) for value in found.values())


def test_spice_lines_join_continuations_and_drop_comments():
    text = "* note\nXA a b\n+ c cell\n\nR1 a b 1k\n"
    assert model.spice_lines(text) == ["XA a b c cell", "R1 a b 1k"]
    with pytest.raises(MeasureError):
        model.spice_lines("+ a b\n")


def test_subckt_pins_skip_parameters_and_refuse_an_absent_cell():
    text = ".subckt cell A b w=1\n.ends cell\n"
    assert model.subckt_pins(text, "cell") == ["A", "B"]
    with pytest.raises(MeasureError):
        model.subckt_pins(text, "other")
