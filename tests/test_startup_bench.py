# Startup bench: its early stops and lock count, one case a run, on a stand-in block whose Vcont
# and PHI follow sequences written here, the worst of the cases' logs, and its floor stop against
# a hand calculation. The stand-in's
# crossings are read back within about 0.01% of the period by the bench (seen in a run of these
# tests), so the cases either side of a limit lie 0.5% of it away, not closer.

from pathlib import Path

import pytest

from terramp import measure, nodesets, sizing
from tests import decks
from tests.decks import figure, single

DECK = Path("benches/startup.sp")
STANDIN = Path("tests/cases/startup_standin.sp")
PERIOD = 100e-6
HALF = 50e-6
VDD = 1.8
HELD = 10


def pwl(points):
    return "pwl(" + " ".join(f"{t:.12g} {v:.9g}" for t, v in points) + ")"


def case_sources(tag, first, errors, vcont):
    """PHI and Vcont of one case: period k starts at first + k periods; errors[k] is its ramp-time
    error in percent (None: no crossing), vcont[k] Vcont at its start."""
    assert len(vcont) == len(errors) + 1
    phi = [(0.0, 0.0)]
    for k, error in enumerate(errors):
        start = first + k * PERIOD
        phi += [(start - 20e-9, phi[-1][1]), (start - 10e-9, VDD)]
        if error is not None:
            fall = start + 1e-9 + HALF * (1 + error / 100)
            phi += [(fall - 1e-9, VDD), (fall, 0.0)]
        else:
            phi += [(start + PERIOD - 30e-9, VDD)]
    points = [(0.0, vcont[0])] + [(first + k * PERIOD, v) for k, v in enumerate(vcont)]
    return (f"Vseqphi{tag} seq_phi_{tag} VSS {pwl(phi)}\n"
            f"Vseqvc{tag} seq_vc_{tag} VSS {pwl(points)}\n")


def errors_from(start_error, ratio, count, no_fb=0):
    """No crossing for no_fb periods, then an error that shrinks by ratio each period."""
    return [None] * no_fb + [start_error * ratio ** k for k in range(count - no_fb)]


def resting(errors, value):
    """Vcont of a loop at rest: 0 V at the start, then value from the end of period 3 on."""
    return [0.0, 0.1, 0.2] + [value] * (len(errors) - 2)


def vcont_for(errors, start=0.0, step=0.02):
    values = [start]
    for _ in errors:
        values.append(values[-1] + step)
    return values


def run_standin(tmp_path, errors_a, errors_b, vcont_a=None, vcont_b=None, up_pct=100.0, bias_shift=0.0,
                false=0.0, forced=0, standin=STANDIN, case=0):
    vcont_a = vcont_a or vcont_for(errors_a)
    vcont_b = vcont_b or vcont_for(errors_b, start=0.7, step=-0.005)
    up_end = 2 * PERIOD + HALF * up_pct / 100
    up = pwl([(0, 0), (2 * PERIOD, 0), (2 * PERIOD + 1e-9, VDD), (up_end, VDD), (up_end + 1e-9, 0)])
    sequences = (case_sources("a", HALF, errors_a, vcont_a) + case_sources("b", 0.0, errors_b, vcont_b)
                 + f"Vsequp seq_up_pup VSS {up}\n")
    include = tmp_path / "standin_sequences.inc"
    include.write_text(sequences)
    text = standin.read_text().replace("standin_sequences.inc", str(include))
    params = (f".param vdd={VDD} refclk_hz=10000 ramp_load=50f bias_shift_standin={bias_shift} "
              f"false_standin={false} forced_standin={forced}")
    deck = decks.block_deck(DECK, params, text, tmp_path / f"startup_{case}.sp")
    body = deck.read_text()
    assert ".param case = 0\n" in body
    deck.write_text(body.replace(".param case = 0\n", f".param case = {case}\n"))
    log = decks.ngspice(deck, timeout=600)
    print(log[-3000:])
    return log


def lock_period(errors):
    """First period (from 1) of the first run of ten in-band periods, as the bench counts it."""
    run = 0
    for k, error in enumerate(errors):
        if error is not None and abs(error) <= 1:
            run += 1
            if run == HELD:
                return k - HELD + 2
        else:
            run = 0
    return None


def test_floor_stop_against_hand_calculation(tmp_path):
    # half of what the 2 nA floor gives over ten periods, on for half of each, into the Cp of the
    # sizing at typical MiM
    nominal = sizing.size()
    hand = 0.5 * 10 * nominal.spec.floor_a * HALF / nominal.cp_value("typical")
    assert hand == pytest.approx(22.85e-3, rel=2e-3)
    errors = errors_from(30, 0.8, 60, no_fb=2)
    log = run_standin(tmp_path, errors, errors_from(-30, 0.8, 60))
    assert single(log, "floor_stop_mv") == pytest.approx(hand * 1e3, rel=1e-3)


@pytest.mark.parametrize("ratio_a, ratio_b", [(0.8, 0.7), (0.7, 0.8)])
def test_worst_case_is_the_later_lock_in_either_order(tmp_path, ratio_a, ratio_b):
    errors_a = errors_from(40, ratio_a, 80, no_fb=3)
    errors_b = errors_from(-40, ratio_b, 80)
    logs = {case: run_standin(tmp_path, errors_a, errors_b, case=case) for case in (0, 1)}
    below, above = lock_period(errors_a), lock_period(errors_b)
    assert below != above
    assert single(logs[0], "lock_periods") == below
    assert single(logs[1], "lock_periods") == above
    assert single(logs[0], "lock_time_ms") == pytest.approx(below * 0.1)
    assert single(logs[1], "lock_time_ms") == pytest.approx(above * 0.1)
    worst, value = measure.startup_worst({"below": logs[0], "above": logs[1]})
    assert worst == ("below" if below > above else "above")
    assert value == pytest.approx(max(below, above) * 0.1)


def test_power_up_case_prints_its_figures_alone(tmp_path):
    log = run_standin(tmp_path, errors_from(30, 0.8, 60, no_fb=2), errors_from(-30, 0.8, 60), case=2)
    assert single(log, "powerup_up_pct") == pytest.approx(100, abs=0.1)
    assert single(log, "powerup_bias_mv") == pytest.approx(0, abs=1e-6)
    assert not figure_present(log, "lock_time_ms")
    assert "case 0 period" not in log and "case 1 period" not in log


def test_healthy_contraction_of_096_is_not_stopped(tmp_path):
    # 0.96 a period shrinks the error by 18% in five periods
    errors_a = errors_from(5, 0.96, 120, no_fb=2)
    log = run_standin(tmp_path, errors_a, errors_from(-3, 0.9, 60))
    assert "stopped early" not in log
    assert single(log, "lock_time_ms") == pytest.approx(lock_period(errors_a) * 0.1)


def test_rest_near_tb_outside_the_band_is_stopped(tmp_path):
    # an open switch with the boost: the loop rests where the pulse is just longer than tb, 2%
    # first crossing in period 4; in period 14 the error of 2% has shrunk by less than 10% since
    # period 9
    errors_a = [None] * 3 + [10, 6, 4, 3, 2.5] + [2.0] * 100
    log = run_standin(tmp_path, errors_a, errors_from(-3, 0.9, 60), vcont_a=resting(errors_a, 0.39))
    assert "case 0 stopped early in period 14" in log
    assert not figure_present(log, "lock_time_ms")


@pytest.mark.parametrize("shrink, stops", [(0.095, True), (0.105, False)])
def test_no_progress_rule_just_either_side_of_ten_percent(tmp_path, shrink, stops):
    ratio = (1 - shrink) ** (1 / 5)
    errors_a = errors_from(3, ratio, 150, no_fb=2)
    log = run_standin(tmp_path, errors_a, errors_from(-3, 0.9, 60), vcont_a=resting(errors_a, 0.37))
    assert ("case 0 stopped early in period 8" in log) == stops
    assert figure_present(log, "lock_time_ms") != stops


@pytest.mark.parametrize("shrink, stops", [(0.095, True), (0.105, False)])
def test_vcont_moving_to_the_lock_value_is_not_at_rest(tmp_path, shrink, stops):
    # the start from above at ss_cold_rc_high at 11,817 Hz: the follower out of headroom holds the
    # ramp time at -31.3% while Vcont falls; its distance from the lock value (0.4 V in the
    # stand-in) shrinks by 9.5% in five periods (a rest) or by 10.5% (progress, which never locks
    # here and ends at 200 periods)
    errors_b = [-31.3] * 260
    ratio = (1 - shrink) ** (1 / 5)
    vcont_b = [0.4 + 0.3 * ratio ** k for k in range(261)]
    log = run_standin(tmp_path, errors_from(30, 0.8, 60, no_fb=2), errors_b, vcont_b=vcont_b, case=1)
    assert ("case 1 stopped early in period 6" in log) == stops
    assert ("case 1 not locked in 200 periods" in log) != stops
    assert not figure_present(log, "lock_time_ms")


@pytest.mark.parametrize("step_mv, stops", [(2.2, True), (2.4, False)])
def test_floor_stop_just_either_side_of_its_threshold(tmp_path, step_mv, stops):
    # 22 mV and 24 mV over ten periods against 22.85 mV; the ramp first reaches VREF in period 12
    errors_a = errors_from(5, 0.8, 80, no_fb=11)
    vcont_a = vcont_for(errors_a, step=step_mv * 1e-3)
    log = run_standin(tmp_path, errors_a, errors_from(-3, 0.9, 60), vcont_a=vcont_a)
    assert ("case 0 stopped early in period 10" in log) == stops
    assert figure_present(log, "lock_time_ms") != stops


@pytest.mark.parametrize("edge, locked", [(0.995, True), (1.005, False)])
def test_band_edge_of_one_percent(tmp_path, edge, locked):
    # ten periods just inside the band lock; just outside they never enter it and, shrinking by
    # less than 10%, stop
    errors_a = [None] * 2 + [4, 3, 2] + [edge] * 40
    log = run_standin(tmp_path, errors_a, errors_from(-3, 0.9, 60), vcont_a=resting(errors_a, 0.39))
    assert figure_present(log, "lock_time_ms") == locked
    if locked:
        assert figure(log, "lock_periods")[0] == 6


def test_nine_periods_in_band_do_not_count_as_lock(tmp_path):
    # periods 6 to 14 in the band, then 1.5% in period 15, which has grown since period 10
    errors_a = [None] * 2 + [4, 3, 2] + [0.5] * 9 + [1.5] + [0.5] * 30
    log = run_standin(tmp_path, errors_a, errors_from(-3, 0.9, 60), vcont_a=resting(errors_a, 0.39))
    assert "case 0 stopped early in period 15" in log
    assert not figure_present(log, "lock_time_ms")


def test_fb_without_a_crossing_is_no_crossing(tmp_path):
    # the forced FB of design review S1: PHI cleared at every falling edge with the internal ramp
    # at 0 V, and Vcont held near 0 V, must end at the floor stop of the tenth period
    errors_a = [-99.9] * 60
    log = run_standin(tmp_path, errors_a, errors_from(-3, 0.9, 60), vcont_a=[0.0] * 61, forced=1)
    assert "case 0 stopped early in period 10: Vcont rose 0 mV" in log
    assert not figure_present(log, "lock_time_ms")


def test_two_hundred_periods_without_lock_fail(tmp_path):
    # shrinking 11% in five periods never stops early, and enters the band only in period 199
    errors_a = errors_from(95, 0.89 ** 0.2, 220, no_fb=2)
    log = run_standin(tmp_path, errors_a, errors_from(-3, 0.9, 60))
    assert "case 0 not locked in 200 periods" in log
    assert not figure_present(log, "lock_time_ms")


def test_start_value_from_above_is_vcont_at_its_first_fb(tmp_path):
    errors_b = errors_from(-30, 0.8, 60)
    vcont_b = vcont_for(errors_b, start=0.712, step=-0.004)
    log = run_standin(tmp_path, errors_from(30, 0.8, 60, no_fb=2), errors_b, vcont_b=vcont_b, case=1)
    # the first FB falls 35 us into the first period, where the source has moved 0.35 of a step;
    # the stand-in's lock value is 0.4 V, so the start lies 10.6 mV above 0.7 V
    assert single(log, "start_v") == pytest.approx(0.712 - 0.35 * 0.004, abs=2e-5)
    assert single(log, "start_error_mv") == pytest.approx(10.6, abs=0.02)


def test_start_below_its_target_reads_a_negative_error(tmp_path):
    errors_b = errors_from(-30, 0.8, 60)
    vcont_b = vcont_for(errors_b, start=0.6749, step=0.0)
    log = run_standin(tmp_path, errors_from(30, 0.8, 60, no_fb=2), errors_b, vcont_b=vcont_b, case=1)
    assert single(log, "start_error_mv") == pytest.approx(-25.1, abs=0.02)


@pytest.mark.parametrize("up_pct, shift, reason", [(89.0, 0.0, "up"), (100.0, 0.011, "bias")])
def test_power_up_case_just_past_its_limits_fails(tmp_path, up_pct, shift, reason):
    log = run_standin(tmp_path, errors_from(30, 0.8, 60, no_fb=2), errors_from(-30, 0.8, 60),
                      up_pct=up_pct, bias_shift=shift, case=2)
    assert "the power-up case did not start" in log
    if reason == "up":
        assert single(log, "powerup_up_pct") == pytest.approx(89, abs=0.1)
    else:
        assert single(log, "powerup_bias_mv") == pytest.approx(11, abs=0.01)


@pytest.mark.parametrize("case, name", [(0, "lock_time_ms"), (1, "lock_time_ms"), (2, "powerup_bias_mv")])
def test_false_operating_point_gives_no_figure(tmp_path, case, name):
    log = run_standin(tmp_path, errors_from(30, 0.8, 60, no_fb=2), errors_from(-30, 0.8, 60), false=0.2,
                      case=case)
    assert log.count("false operating point") == 3
    assert "no sane operating point" in log
    assert not figure_present(log, name)


def test_missing_net_gives_no_figure(tmp_path):
    text = STANDIN.read_text().replace("Vo1m o1m VSS 1.0\n", "")
    garbled = tmp_path / "standin_without_o1m.sp"
    garbled.write_text(text)
    log = run_standin(tmp_path, errors_from(30, 0.8, 60, no_fb=2), errors_from(-30, 0.8, 60), standin=garbled)
    assert not figure_present(log, "lock_time_ms")


def figure_present(log, name):
    return any(line.startswith(f"{name} = ") for line in log.split("\n"))


def test_lock_value_and_nodesets_are_the_lock_bench_s():
    # the start from above is 0.3 V above the lock value that the lock bench starts from, which
    # tests/test_lock_bench.py holds to the sizing
    lock = Path("benches/lock.sp").read_text().split("\n")
    startup = DECK.read_text().split("\n")
    for name in ("rratio", "cratio", "vlock"):
        line = [text for text in lock if text.startswith(f".param {name} = ")]
        assert len(line) == 1 and line[0] in startup, name
    assert nodesets.INCLUDE in startup
