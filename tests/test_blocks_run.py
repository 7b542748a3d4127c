# ----------------------------------------------------------------------
# test_blocks_run.py    Tests of the block record's noise shares
# ----------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "blocks"))
import run  # noqa: E402

DEVICE = "onoise_total.m.xdut.xopen.xcore.xsq.xm{}.msky130_fd_pr__{}fet_01v8{}"


def summary(n_flicker, n_thermal, p_flicker, p_thermal, other):
    """A noise summary of rms figures, two squarer devices of each polarity."""
    figures = {}
    for index in (1, 2):
        figures[DEVICE.format(f"na{index}", "n", ".1overf")] = n_flicker
        figures[DEVICE.format(f"na{index}", "n", ".id")] = n_thermal
        figures[DEVICE.format(f"pa{index}", "p", ".1overf")] = p_flicker
        figures[DEVICE.format(f"pa{index}", "p", ".id")] = p_thermal
    figures["onoise_total.r.xdut.xopen.xtial.xrf1.rbody"] = other
    total2 = 2 * (n_flicker ** 2 + n_thermal ** 2 + p_flicker ** 2 + p_thermal ** 2) + other ** 2
    figures["onoise_total"] = total2 ** 0.5
    return figures


def test_noise_shares_known_answer():
    shares = run.noise_shares(summary(3.0, 1.0, 0.5, 2.0, 4.0))
    total2 = 2 * (9 + 1 + 0.25 + 4) + 16
    assert shares["total_uv"] == pytest.approx(1e6 * total2 ** 0.5)
    assert shares["squarer_n_flicker_pct"] == pytest.approx(100 * 18 / total2)
    assert shares["squarer_n_thermal_pct"] == pytest.approx(100 * 2 / total2)
    assert shares["squarer_p_flicker_pct"] == pytest.approx(100 * 0.5 / total2)
    assert shares["squarer_p_thermal_pct"] == pytest.approx(100 * 8 / total2)
    assert shares["rest_pct"] == pytest.approx(100 * 16 / total2)


@pytest.mark.parametrize("first, second", [(3.0, 1.0), (1.0, 3.0)])
def test_noise_shares_keep_polarity_apart(first, second):
    # powers, not rms figures, are added, and N and P are never exchanged
    shares = run.noise_shares(summary(first, 0.1, second, 0.1, 0.1))
    assert shares["squarer_n_flicker_pct"] / shares["squarer_p_flicker_pct"] == pytest.approx(
        (first / second) ** 2)


def test_noise_shares_missing_total():
    figures = summary(1.0, 1.0, 1.0, 1.0, 1.0)
    del figures["onoise_total"]
    with pytest.raises(SystemExit, match="no onoise_total"):
        run.noise_shares(figures)


def test_noise_shares_missing_group():
    figures = {key: value for key, value in summary(1.0, 1.0, 1.0, 1.0, 1.0).items()
               if not key.endswith(".id")}
    with pytest.raises(SystemExit, match="no device matches"):
        run.noise_shares(figures)
