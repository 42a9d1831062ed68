# Comparator ramp delay against the delays of two steps, carried over to the ramp by a closed-form
# chain-of-poles formula

import math
from pathlib import Path

import pytest

from tests import decks
from tests.decks import figure

NETLISTS = ["comparator", "biasgen", "diffpair_n_comp", "res_biasgen", "res_cmpload"]
SLOPE_MV_PER_NS = 0.02


def run(tmp_path, deck_text, name):
    return decks.run(tmp_path, deck_text, name, NETLISTS)


def predicted_ramp_delay(v1, t1, v2, t2, slope):
    """A chain of N equal poles reaches its trip level at t ~ Vod^(-1/N) after a small step, and
    a ramp delivers the same output at td^(N+1) = (N + 1) V1 t1^N / slope."""
    order = math.log(v2 / v1) / math.log(t1 / t2)
    return ((order + 1) * v1 * t1 ** order / slope) ** (1 / (order + 1)), order


def test_ramp_delay_agrees_with_the_step_response(tmp_path):
    step = Path("tests/cases/comparator_step.sp").read_text()
    t10 = figure(run(tmp_path, step, "step10"), "step_delay_ns")[0]
    t20 = figure(run(tmp_path, step.replace("overdrive = 0.01", "overdrive = 0.02"), "step20"),
                 "step_delay_ns")[0]
    ramp = figure(run(tmp_path, Path("benches/comparator.sp").read_text(), "ramp"), "delay_ns")[0]
    expected, order = predicted_ramp_delay(10.0, t10, 20.0, t20, SLOPE_MV_PER_NS)
    print(f"step 10 mV {t10:.1f} ns, 20 mV {t20:.1f} ns, order {order:.2f}, "
          f"ramp {ramp:.1f} ns against {expected:.1f} ns from the steps")
    assert t20 < t10
    assert 0.75 < ramp / expected < 1.75


def test_prediction_against_a_single_integrator():
    # one integrator: t = c / Vod, so N = 1 and td = sqrt(2 V1 t1 / slope)
    expected, order = predicted_ramp_delay(10.0, 40.0, 20.0, 20.0, 0.02)
    assert order == pytest.approx(1.0)
    assert expected == pytest.approx(math.sqrt(2 * 10.0 * 40.0 / 0.02))
