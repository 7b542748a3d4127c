# ----------------------------------------------------------------------
# test_blocks_run.py    Tests of the block runner's figures and noise shares
# ----------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "blocks"))
import run  # noqa: E402

DEVICE = "onoise_total.m.xdut.xopen.xcore.xsq.xm{}.msky130_fd_pr__{}fet_01v8{}"
RAIL_DEVICE = "onoise_total.m.xdut.xopen.xsqb.x{}.msky130_fd_pr__{}fet_01v8{}"


def summary(n_flicker, n_thermal, p_flicker, p_thermal, other, rail_flicker=0.1, rail_thermal=0.1):
    """A noise summary of rms figures, two squarer devices of each polarity
    and one device of each polarity in the rail control."""
    figures = {}
    for index in (1, 2):
        figures[DEVICE.format(f"na{index}", "n", ".1overf")] = n_flicker
        figures[DEVICE.format(f"na{index}", "n", ".id")] = n_thermal
        figures[DEVICE.format(f"pa{index}", "p", ".1overf")] = p_flicker
        figures[DEVICE.format(f"pa{index}", "p", ".id")] = p_thermal
    for name, kind in (("p1", "p"), ("n1", "n")):
        figures[RAIL_DEVICE.format(name, kind, ".1overf")] = rail_flicker
        figures[RAIL_DEVICE.format(name, kind, ".id")] = rail_thermal
    figures["onoise_total.r.xdut.xopen.xtial.xrf1.rbody"] = other
    total2 = (2 * (n_flicker ** 2 + n_thermal ** 2 + p_flicker ** 2 + p_thermal ** 2)
              + 2 * (rail_flicker ** 2 + rail_thermal ** 2) + other ** 2)
    figures["onoise_total"] = total2 ** 0.5
    return figures


def test_noise_shares_known_answer():
    shares = run.noise_shares(summary(3.0, 1.0, 0.5, 2.0, 4.0, 1.5, 0.5))
    total2 = 2 * (9 + 1 + 0.25 + 4) + 2 * (2.25 + 0.25) + 16
    assert shares["total_uv"] == pytest.approx(1e6 * total2 ** 0.5)
    assert shares["squarer_n_flicker_pct"] == pytest.approx(100 * 18 / total2)
    assert shares["squarer_n_thermal_pct"] == pytest.approx(100 * 2 / total2)
    assert shares["squarer_p_flicker_pct"] == pytest.approx(100 * 0.5 / total2)
    assert shares["squarer_p_thermal_pct"] == pytest.approx(100 * 8 / total2)
    assert shares["rails_flicker_pct"] == pytest.approx(100 * 4.5 / total2)
    assert shares["rails_thermal_pct"] == pytest.approx(100 * 0.5 / total2)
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


# ----------------------------------------------------------------------
# Figures from the ngspice log
# ----------------------------------------------------------------------

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vddq_v = 1.6629
settle_out_ns = -39.73
zp_20meg_ohm        =  3.569806e+01
v(vddq) = 1.700000e+00
@m.xsq.xmpa1.msky130_fd_pr__pfet_01v8[id] = 2.0e-06
noise_n_uv = 
"""


def test_parse_figures_known_answer():
    figures = run.parse_figures(LOG)
    assert figures == {"vddq_v": 1.6629, "settle_out_ns": -39.73, "zp_20meg_ohm": 35.69806}


def test_parse_figures_garbled_value():
    with pytest.raises(SystemExit, match="garbled figure: noise_p_uv = 1.2.3"):
        run.parse_figures("noise_p_uv = 1.2.3\n")


def complete(bench, **changes):
    figures = {name: 1.0 for name in run.REQUIRED[bench]}
    figures.update(changes)
    return figures


def test_check_figures_complete_record():
    run.check_figures("sqbias", complete("sqbias"))
    run.check_figures("trimdac", complete("trimdac", mm_lost=0.0))


def test_check_figures_empty_echo_is_missing():
    # an echo of a vector that was never made prints the name alone
    figures = {name: value for name, value in complete("sqbias").items() if name != "noise_n_uv"}
    figures.update(run.parse_figures(LOG))
    with pytest.raises(SystemExit, match="sqbias: no figure noise_n_uv"):
        run.check_figures("sqbias", figures)


@pytest.mark.parametrize("lost", [1.0, 20.0])
def test_check_figures_lost_sample(lost):
    with pytest.raises(SystemExit, match=f"trimdac: {lost:g} mismatch samples lost"):
        run.check_figures("trimdac", complete("trimdac", mm_lost=lost))


def test_check_figures_missing_lost_count():
    figures = complete("trimdac")
    del figures["mm_lost"]
    with pytest.raises(SystemExit, match="no figure mm_lost"):
        run.check_figures("trimdac", figures)


@pytest.mark.parametrize("bench", sorted(run.REQUIRED))
def test_required_figures_printed_by_bench(bench):
    path = os.path.join(os.path.dirname(__file__), "..", "benches", "blocks", bench + ".sp")
    with open(path) as deck:
        text = deck.read()
    for name in run.REQUIRED[bench]:
        assert f'echo "{name} = ' in text or f"meas ac {name} " in text, name
