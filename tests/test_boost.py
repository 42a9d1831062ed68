# Acquisition boost: tb of the delay against R, C and the inverter threshold, and the charge of
# a boosted UP pulse against the pump current and tb

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from terramp import sizing, sweep
from tests import decks
from tests.decks import single

DELAY = Path("tests/cases/boost_delay.sp")
CHARGE = Path("tests/cases/boost_charge.sp")
BLOCK = ["pd_logic", "pump", "biasgen", "pwm_core", "res_biasgen", "res_boost", "res_rbias", "diffpair_plvt_ota",
         "mirror_plvt_pwll"]


def boost_mim_um():
    """Side of the boost delay's MiM, as the pd_logic netlist gives it."""
    text = Path("build/spice/pd_logic.spice").read_text()
    body = re.search(r"^\.subckt boostdly .*?^\.ends", text, re.M | re.S)
    assert body, "no boostdly subcircuit in build/spice/pd_logic.spice"
    found = re.search(r"^XCT D VSS sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)", body.group(0), re.M)
    assert found, "no MiM on D in boostdly"
    assert found.group(1) == found.group(2)
    return float(found.group(1))


def test_tb_against_hand_calculation(tmp_path):
    # D charges through res_boost into the MiM; BOOST rises once D passes the inverter's
    # threshold: tb = R C ln(VDD / (VDD - Vm)), with the MiM's plate capacitance only (the
    # gate and wiring load adds a few percent), so a factor of 2 in R or C fails
    log = decks.run(tmp_path, DELAY.read_text(), "delay", ["res_boost", "pd_logic"])
    tb = single(log, "tb_us") * 1e-6
    vm = single(log, "threshold_v")
    resistance = sweep.by_name("res_boost").value()
    capacitance = sizing.mim_unit_f(boost_mim_um())
    hand = resistance * capacitance * math.log(1.8 / (1.8 - vm))
    print(f"tb {tb * 1e6:.3f} us; hand {hand * 1e6:.3f} us from R {resistance / 1e6:.3f} Mohm, "
          f"C {capacitance * 1e12:.3f} pF, threshold {vm:.3f} V")
    assert tb == pytest.approx(hand, rel=0.15)


def test_boosted_charge_of_a_3us_up_pulse_against_hand_calculation(tmp_path):
    # Ip 3 us + 3 Ip (3 us - tb): a missing boost gives about a third of it, a doubled one
    # about 1.6 times, and a boost of the wrong sense a negative charge
    log = decks.run(tmp_path, CHARGE.read_text(), "charge", BLOCK)
    charge3 = single(log, "charge3_fc") * 1e-15
    charge05 = single(log, "charge05_fc") * 1e-15
    tb = single(log, "tb_us") * 1e-6
    up3 = single(log, "up3_us") * 1e-6
    up05 = single(log, "up05_us") * 1e-6
    assert up3 == pytest.approx(3e-6, abs=0.05e-6)
    assert up05 == pytest.approx(0.5e-6, abs=0.05e-6)
    ip = charge05 / up05
    hand = ip * up3 + 3 * ip * (up3 - tb)
    print(f"Ip {ip * 1e9:.2f} nA, tb {tb * 1e6:.3f} us: charge {charge3 * 1e15:.1f} fC, "
          f"hand {hand * 1e15:.1f} fC")
    assert charge3 == pytest.approx(hand, rel=0.10)
