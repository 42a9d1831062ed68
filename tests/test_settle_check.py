# Settling run against the lock bench's loop_factor (make full)

import pytest

from terramp.measure import MeasureError, settle_check, settle_figures


def lock_log(vcont=0.4, factor=0.93):
    return f"search_vcont_v = 0.4\nvcont_v = {vcont}\nloop_factor = {factor}\n"


def settle_log(found=0.4, factor=0.93, offset=0.02, scale=1.0, count=21):
    lines = [f"found_vcont_v = {found}"]
    for k in range(count):
        lines.append(f"settle_vcont_v = {found + offset * factor ** k * (scale ** (k / 20))}")
    return "\n".join(lines) + "\n"


def test_matching_run_passes():
    figures = settle_figures(lock_log(), settle_log())
    assert figures["predicted_ratio"] == pytest.approx(0.93 ** 20)
    assert figures["ratio_over_predicted"] == pytest.approx(1.0)
    assert figures["start_error_mv"] == pytest.approx(20.0)
    assert settle_check(figures)


@pytest.mark.parametrize("scale, passes", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_factor_of_one_and_a_half_in_both_senses(scale, passes):
    assert settle_check(settle_figures(lock_log(), settle_log(scale=scale))) is passes


def test_factor_of_two_fails():
    # a loop_factor twice as far from 1 as the settling shows
    assert not settle_check(settle_figures(lock_log(factor=0.86), settle_log()))


def test_settling_the_wrong_way_fails():
    # an error that grows by 7% a period, as a reversed pump gives
    assert not settle_check(settle_figures(lock_log(), settle_log(factor=1.07)))


def test_error_that_changes_sign_fails():
    log = settle_log().splitlines()
    log[-1] = "settle_vcont_v = 0.39"
    assert not settle_check(settle_figures(lock_log(), "\n".join(log)))


@pytest.mark.parametrize("lock, settle", [
    (lock_log(), settle_log(count=20)),
    (lock_log(), settle_log(found=0.41)),
    ("loop_factor = 0.93\n", settle_log()),
    (lock_log(factor=1.02), settle_log()),
    (lock_log(), settle_log() + "settle_vcont_v = nan\n"),
    (lock_log(), "found_vcont_v = 0.4\n" + "settle_vcont_v = 0.41\n" * 20 + "settle_vcont_v = 0,41\n"),
    (lock_log(), settle_log(offset=0.0)),
    (lock_log(), ""),
])
def test_missing_or_garbled_input_fails(lock, settle):
    with pytest.raises(MeasureError):
        settle_figures(lock, settle)
