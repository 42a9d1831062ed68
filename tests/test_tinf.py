# Tinf of a startup run (design review T3): the fit of the last ten ramp times on synthetic
# sequences, a copy offset by 0.1% that must fail, and unreadable or short logs

import pytest

from terramp import measure
from terramp.measure import MeasureError

FACTOR = 0.93
LOCK_PCT = 0.062


def startup_log(errors, locked=True):
    lines = [f"case 0 period {n}: Vcont 0.39 V to 0.39 V, ramp time error {e:.6g} %" for n, e in
             enumerate(errors, 1)]
    lines += ["case 1 period 1: Vcont 0.7 V to 0.9 V, ramp time error -40 %"]
    if locked:
        lines += ["lock_time_ms = 3.1"]
    return "\n".join(lines) + "\n"


def lock_log(factor=FACTOR, ramp=LOCK_PCT):
    return f"loop_factor = {factor}\nramp_time_error_pct = {ramp}\n"


def settling(offset=0.0, count=40, amplitude=5.0):
    """Errors of a loop settling by FACTOR a period towards the lock bench's ramp time."""
    final = (1 + LOCK_PCT / 100)
    return [((final + amplitude / 100 * FACTOR ** n) - 1) * 100 + offset for n in range(count)]


def test_fit_recovers_the_equilibrium():
    figures = measure.tinf_figures(lock_log(), startup_log(settling()))
    assert figures["tinf_error_pct"] == pytest.approx(LOCK_PCT, abs=1e-6)
    assert figures["tinf_delta_pct"] == pytest.approx(0, abs=1e-6)


def test_copy_offset_by_a_tenth_of_a_percent_fails(tmp_path, capsys):
    (tmp_path / "lock.log").write_text(lock_log())
    (tmp_path / "good.log").write_text(startup_log(settling()))
    (tmp_path / "offset.log").write_text(startup_log(settling(offset=0.1)))
    assert measure.post_tinf(str(tmp_path / "lock.log"), str(tmp_path / "good.log")) == 0
    assert measure.post_tinf(str(tmp_path / "lock.log"), str(tmp_path / "offset.log")) == 1
    assert "outside 0.05%" in capsys.readouterr().err


@pytest.mark.parametrize("offset, passes", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_tolerance_just_either_side_in_both_senses(tmp_path, offset, passes):
    (tmp_path / "lock.log").write_text(lock_log())
    (tmp_path / "run.log").write_text(startup_log(settling(offset=offset)))
    assert (measure.post_tinf(str(tmp_path / "lock.log"), str(tmp_path / "run.log")) == 0) == passes


def test_only_the_last_ten_periods_are_fitted():
    # early periods far from the model (boosted acquisition) do not move Tinf
    errors = [100, 100, 40, 20] + settling(count=30)
    assert measure.tinf_figures(lock_log(), startup_log(errors))["tinf_delta_pct"] == pytest.approx(0, abs=1e-4)


def test_wrong_loop_factor_is_caught():
    # a fit with q = 0.8 where the loop contracts by 0.93 lands away from the equilibrium
    figures = measure.tinf_figures(lock_log(factor=0.8), startup_log(settling(amplitude=20)))
    assert abs(figures["tinf_delta_pct"]) > 0.05


@pytest.mark.parametrize("log, message", [
    (startup_log([0.5] * 9), "9 periods"),
    (startup_log([0.5] * 12, locked=False), "did not lock"),
    ("case 0 period 1: Vcont 0.39 V to 0.39 V, ramp time error nan %\n" + startup_log([0.5] * 12), "unreadable"),
    (startup_log([0.5] * 12).replace("case 0 period 5:", "case 0 period 6:", 1), "follows period 4"),
    ("lock_time_ms = 3\n", "no period"),
    (startup_log([100] + [0.5] * 9), "no crossing"),
])
def test_short_unlocked_or_garbled_logs_fail(log, message):
    with pytest.raises(MeasureError, match=message):
        measure.tinf_figures(lock_log(), log)


@pytest.mark.parametrize("factor", [0.0, 1.0, -0.5])
def test_loop_factor_outside_the_unit_interval_fails(factor):
    with pytest.raises(MeasureError, match="no settling loop"):
        measure.tinf_figures(lock_log(factor=factor), startup_log(settling()))


def test_missing_lock_figures_fail():
    with pytest.raises(MeasureError, match="ramp_time_error_pct"):
        measure.tinf_figures("loop_factor = 0.93\n", startup_log(settling()))
