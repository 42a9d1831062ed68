# PWLL sizing against hand calculations

import math
from dataclasses import replace

import pytest

from terramp import sizing, sweep
from terramp.sizing import SizingError, Specification


@pytest.fixture(scope="module")
def nominal():
    return sizing.size()


def test_mim_unit_from_the_kit_formula():
    # 2 fF/um2 over a 10 um unit grown by 0.15 um on each dimension: 2 * 10.15^2 fF
    assert sizing.mim_unit_f(10.0) == pytest.approx(206.045e-15, rel=1e-9)
    assert sizing.mim_unit_f(10.0, "high") == pytest.approx(2.23e-15 * 10.245 ** 2, rel=1e-9)
    assert sizing.mim_unit_f(30.0, "low") == pytest.approx(1.778e-15 * 30.055 ** 2, rel=1e-9)


def test_operating_point_against_hand_calculation(nominal):
    # Cramp: 30 stacked units of 8.75 um, each 2 fF/um2 over 8.9 x 9.62 um below and 8.9 x 8.9 um
    # above (329.656 fF), and the extracted wiring
    cramp = 30 * 329.656e-15 + sizing.CRAMP_WIRING_F
    assert nominal.cramp_units == 30
    assert nominal.cramp_node_f * 1e12 == pytest.approx(cramp * 1e12, rel=1e-9, abs=0)

    # Iramp = Cramp Vref / T2 with T2 = 50 us, Rbias = 0.4 V / Iramp, K = -T2 / Vcont = -125 us/V
    iramp = cramp * 1.0 / 50e-6
    assert nominal.iramp_a == pytest.approx(iramp, rel=1e-9)
    assert nominal.rbias_ohm == pytest.approx(0.4 / iramp, rel=1e-9)
    assert nominal.pwm_gain_s_per_v == pytest.approx(-125e-6, rel=1e-9)

    # Ip = Iramp / 20 + 2 nA; Cp for 100 Hz = abs(K) Ip / (2 pi 100 Hz 100 us)
    ip = iramp / 20 + 2e-9
    assert nominal.pump_a == pytest.approx(ip, rel=1e-9)
    cp_needed = 125e-6 * ip / (2 * math.pi * 100 * 100e-6)
    assert nominal.cp_needed_f == pytest.approx(cp_needed, rel=1e-9)

    # 12 units of 30 um fill a 3 x 4 grid; crossover = abs(K) Ip / (2 pi T Cp)
    cp = 12 * 2e-15 * 30.15 ** 2 + sizing.CP_WIRING_F
    assert nominal.cp_units == 12
    assert nominal.crossover_hz == pytest.approx(125e-6 * ip / (2 * math.pi * 100e-6 * cp), rel=1e-9)
    assert nominal.time_constant_s == pytest.approx(1 / (2 * math.pi * nominal.crossover_hz), rel=1e-9)


def test_a_missing_period_would_be_caught(nominal):
    # The printed equations 9 and 14 leave out T: their crossover is off by a factor T = 100 us.
    without_period = abs(nominal.pwm_gain_s_per_v) * nominal.pump_a / (2 * math.pi * nominal.cp_node_f)
    assert nominal.crossover_hz / without_period == pytest.approx(1e4, rel=1e-9)
    assert 50 < nominal.crossover_hz < 200


def test_time_constant_is_forty_rbias_cp_without_the_floor(nominal):
    # with Ip = Ibias / 20 alone, tau = T Cp / (abs(K) Ip) = 40 Rbias Cp
    bare = sizing.size(replace(Specification(), floor_a=1e-30))
    assert bare.time_constant_s == pytest.approx(40 * bare.rbias_ohm * bare.cp_node_f, rel=1e-6)


def test_fit_level_and_early_stop_against_hand_calculation(nominal):
    # equation 15: Vref Rbias Cramp / T, with Rbias as the kit model gives it at 25 C
    rbias = nominal.rbias_value()
    assert rbias == pytest.approx(nominal.rbias_ohm, rel=1e-4)
    level = 1.0 * rbias * nominal.cramp_node_f / 100e-6
    assert nominal.fit_level() == pytest.approx(level, rel=1e-9)
    assert level == pytest.approx(0.2, rel=1e-3)

    # twice the time that 2 nA, on for half of each period, takes to charge Cp to that level
    assert nominal.early_stop_s() == pytest.approx(2 * 2 * nominal.cp_node_f * level / 2e-9, rel=1e-9)
    assert 5e-3 < nominal.early_stop_s() < 20e-3


def test_vcont_range_on_silicon_and_in_ngspice(nominal):
    low, high = nominal.vcont_range(silicon=True)
    assert low == pytest.approx(0.24, abs=0.01)
    assert high == pytest.approx(0.62, abs=0.01)

    # ngspice drops the body's tc1 and tc2, so temperature does not move the simulated range
    low_sim, high_sim = nominal.vcont_range(silicon=False)
    assert low < low_sim < 0.4 < high_sim < high
    assert nominal.lock_vcont("high", "high") == pytest.approx(high_sim, rel=1e-9)


def test_refclk_scaling_matches_the_locked_crossing_corners(nominal):
    # the crossing corners of the specification scale REFCLK to 11,817 Hz and 7,950 Hz
    assert nominal.refclk_for_silicon("high", -40) == pytest.approx(11817, rel=1e-3)
    assert nominal.refclk_for_silicon("low", 125) == pytest.approx(7950, rel=1e-3)

    # at the scaled REFCLK the simulated lock point is the silicon one
    scaled = nominal.lock_vcont("high", "high", refclk_hz=nominal.refclk_for_silicon("high", -40))
    assert scaled == pytest.approx(nominal.lock_vcont("high", "high", temp_c=-40), rel=1e-9)


def test_equation_7_and_8(nominal):
    assert nominal.t2(0.4) == pytest.approx(50e-6, rel=1e-9)
    assert nominal.t2(0.2) == pytest.approx(100e-6, rel=1e-9)
    assert nominal.pwm_gain(0.2) == pytest.approx(-500e-6, rel=1e-9)
    with pytest.raises(SizingError):
        nominal.t2(0.0)


def test_sweep_instances_follow_the_sizing(nominal):
    rbias = sweep.by_name("res_rbias")
    assert rbias.w_um == sizing.RBIAS_WIDTH_UM and rbias.segments == sizing.RBIAS_SEGMENTS
    assert rbias.value() == pytest.approx(nominal.rbias_ohm, rel=1e-4)

    cramp = sweep.by_name("mim_cramp")
    assert cramp.ratio == (1, 1) and cramp.unit_count == nominal.cramp_units
    assert cramp.unit_um == nominal.spec.cramp_unit_um
    assert nominal.cramp_units % 5 == 0

    cp = sweep.by_name("mim_cp")
    assert cp.ratio == (1,) and cp.unit_count == nominal.cp_units
    assert cp.unit_um == nominal.spec.cp_unit_um


def test_pwm_core_schematic_uses_the_sized_cells():
    text = open("xschem/pwm_core.sch").read()
    assert "{res_rbias.sym}" in text
    assert "{mirror_plvt_pwll.sym}" in text


@pytest.mark.parametrize("name", ["refclk_hz", "vref_v", "cramp_f", "vcont_v"])
@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), "1e4"])
def test_bad_inputs_stop_with_an_error(name, value):
    with pytest.raises(SizingError, match=name):
        sizing.size(replace(Specification(), **{name: value}))


def test_crossover_just_above_half_refclk_stops():
    sizing.size(replace(Specification(), crossover_fraction=0.5))
    with pytest.raises(SizingError, match="REFCLK/2"):
        sizing.size(replace(Specification(), crossover_fraction=0.5001))


def test_vcont_at_vref_stops():
    sizing.size(replace(Specification(), vcont_v=0.999))
    with pytest.raises(SizingError, match="vcont_v"):
        sizing.size(replace(Specification(), vcont_v=1.0))


def test_pump_ratio_must_be_whole():
    with pytest.raises(SizingError, match="pump_ratio"):
        sizing.size(replace(Specification(), pump_ratio=20.5))
    with pytest.raises(SizingError, match="pump_ratio"):
        sizing.size(replace(Specification(), pump_ratio=0))


def test_square_grid_picks_the_nearest_rectangle():
    assert sizing.square_grid(12.4) == 12
    assert sizing.square_grid(13.9) == 12
    assert sizing.square_grid(14.1) == 16
    assert sizing.square_grid(0.2) == 1
    with pytest.raises(SizingError):
        sizing.square_grid(0)


def test_unknown_corner_names_stop(nominal):
    with pytest.raises(SizingError, match="nokit"):
        sizing.mim_unit_f(10.0, "nokit")
    with pytest.raises(SizingError, match="nokit"):
        nominal.rbias_value("nokit")


def test_table_names_every_quantity(nominal):
    table = sizing.table(nominal)
    for name in ("Rbias", "PWM gain K", "Pump current Ip", "Cp units", "Loop crossover",
                 "Vcont range on silicon", "Vcont range in ngspice", "Start-up early stop"):
        assert name in table


def test_ramp_load_against_hand_calculation(nominal):
    # the internal ramp is trimmed for 50 fF: 150 fF on RAMP gives Cint / Cconv - 1 = -100 fF / (C + 150 fF)
    c = nominal.cramp_node_f
    assert nominal.peak_error_pct(150e-15) == pytest.approx(-100e-15 / (c + 150e-15) * 100, rel=1e-9)
    assert nominal.peak_error_pct(50e-15) == 0.0
    assert nominal.peak_error_pct(35e-15) > 0 > nominal.peak_error_pct(65e-15)
    assert abs(nominal.peak_error_pct(65e-15)) < 0.15
    with pytest.raises(SizingError):
        nominal.peak_error_pct(-1e-15)


def test_scaled_corners_keep_the_fit_level_in_step(nominal):
    # equation 15 at the scaled REFCLK: the fit level moves with REFCLK, as the lock point does
    ratio = nominal.fit_level("high", "high", 11817.0) / nominal.fit_level("high", "high")
    assert ratio == pytest.approx(1.1817, rel=1e-9)


def test_generated_table_is_committed():
    committed = open("doc/pwll_sizing.rst").read()
    assert committed == sizing.table(), "run: python -m terramp sizing > doc/pwll_sizing.rst"
