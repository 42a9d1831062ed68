# Pump charge per pulse against Ip times the pulse width, the pump current against the sizing,
# and the constant-current mode of the leakage points, from one run of the pump bench at tt

from pathlib import Path

import pytest

from terramp import sizing
from tests import decks
from tests.decks import figure

NETLISTS = ["pump", "pwm_core", "biasgen", "mirror_plvt_pwll", "diffpair_plvt_ota", "res_rbias", "res_biasgen"]
WIDTH_US = 1.0


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pump")
    return decks.run(folder, Path("benches/pump.sp").read_text(), "pump", NETLISTS, params="refclk_hz=10000")


def test_charge_of_one_pulse_is_the_current_times_its_width(log):
    up, dn = figure(log, "up_na"), figure(log, "dn_na")
    up_charge, dn_charge = figure(log, "up_charge_fc"), figure(log, "dn_charge_fc")
    print(f"UP {up} nA, DN {dn} nA; charge UP {up_charge} fC, DN {dn_charge} fC")

    # an UP pulse raises Vcont and a DN pulse lowers it, each by about Ip times 1 us
    for current, charge in zip(up + dn, up_charge + dn_charge):
        assert current > 5.0
        assert charge == pytest.approx(current * WIDTH_US, rel=0.05)

    # the current is a 1:20 copy of Vcont / Rbias plus the 2 nA floor, so it rises with Vcont
    assert up[1] > 1.5 * up[0] and dn[1] > 1.5 * dn[0]


def test_pump_current_is_the_sizing_current(log):
    # Vcont / Rbias / 20 plus the floor, with the typical Rbias of the sizing, at every point
    size = sizing.size()
    points = figure(log, "vcont_v")
    assert points == [0.24, 0.62, 0.92]
    for point, up_na, dn_na in zip(points, figure(log, "up_na"), figure(log, "dn_na")):
        planned = (point / size.rbias_ohm / size.spec.pump_ratio + size.spec.floor_a) * 1e9
        print(f"Vcont {point} V: UP {up_na:.2f} nA, DN {dn_na:.2f} nA, sizing {planned:.2f} nA")
        assert up_na == pytest.approx(planned, rel=0.10)
        assert dn_na == pytest.approx(planned, rel=0.10)


def test_constant_current_mode_turns_the_follower_off(log):
    # the second leakage figure of each Vcont is taken with OVERRIDE high, where Rbias carries no
    # current; an alter that did not take effect would leave Vcont across it
    across = figure(log, "override_rbias_v")
    assert len(across) == 3
    assert all(abs(value) < 0.01 for value in across), across
