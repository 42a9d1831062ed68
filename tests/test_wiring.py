# Wiring capacitance by hand

import pytest

from terramp import wiring
from terramp.layout.tcl import Box
from terramp.wiring import Plate, WiringError

PLATES = {"li": Plate(36.99, 40.7), "m1": Plate(25.78, 40.57), "m2": Plate(17.5, 37.76)}

TECH = """tech
  format 35
end

extract
 style ngspice variants (),(hrhc)
variants (),(si)
 defaultareacap     nwell well dnwell dwell 120
 defaultareacap     allli locali 36.99
 defaultperimeter   allli locali 40.70
 defaultareacap     allm1 metal1 25.78
 defaultperimeter   allm1 metal1 40.57
 defaultoverlap     allm1 metal1 nwell,pwell well  25.78
 defaultareacap     allm2 metal2 17.5
 defaultperimeter   allm2 metal2 37.76
variants (hrhc)
 defaultareacap     allm1 metal1 99.0
 defaultperimeter   allm1 metal1 99.0
variants *
end
"""


def tech(tmp_path, text=TECH):
    path = tmp_path / "kit.tech"
    path.write_text(text)
    return path


def test_kit_tech_gives_the_nominal_figures():
    plates = wiring.read_tech()
    print(plates)
    assert plates == PLATES


def test_nominal_variant_is_read_and_a_corner_variant_is_not(tmp_path):
    assert wiring.read_tech(tech(tmp_path)) == PLATES


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(WiringError, match="cannot read"):
        wiring.read_tech(tmp_path / "none.tech")


def test_garbled_value_names_its_line(tmp_path):
    with pytest.raises(WiringError, match=r"kit.tech:14: '17.5x' is not a capacitance"):
        wiring.read_tech(tech(tmp_path, TECH.replace("allm2 metal2 17.5", "allm2 metal2 17.5x")))


def test_garbled_line_names_its_line(tmp_path):
    with pytest.raises(WiringError, match=r"kit.tech:11: defaultareacap needs"):
        wiring.read_tech(tech(tmp_path, TECH.replace("allm1 metal1 25.78", "allm1 25.78")))


def test_negative_figure_fails(tmp_path):
    with pytest.raises(WiringError, match="must be positive"):
        wiring.read_tech(tech(tmp_path, TECH.replace("allm1 metal1 40.57", "allm1 metal1 -40.57")))


def test_missing_layer_is_named(tmp_path):
    with pytest.raises(WiringError, match=r"allm2 \(m2\)"):
        wiring.read_tech(tech(tmp_path, TECH.replace(" defaultperimeter   allm2 metal2 37.76\n", "")))


def test_tech_without_extract_section_fails(tmp_path):
    with pytest.raises(WiringError, match="no extract section"):
        wiring.read_tech(tech(tmp_path, "tech\nend\n"))


def test_single_track():
    # 10 um x 1 um of metal1: 10 um2 of area, 22 um of edge
    hand = wiring.hand_capacitance([("m1", Box(0, 0, 10000, 1000))], PLATES)
    assert hand == pytest.approx((10 * 25.78 + 22 * 40.57) * 1e-18)


def test_overlapping_tracks_count_once():
    shapes = [("m1", Box(0, 0, 10000, 1000)), ("m1", Box(5000, 0, 15000, 1000)), ("via1", Box(0, 0, 260, 260))]
    hand = wiring.hand_capacitance(shapes, PLATES)
    assert hand == pytest.approx((15 * 25.78 + 32 * 40.57) * 1e-18)


def test_upper_layer_over_the_net_keeps_only_its_edge():
    shapes = [("m2", Box(0, 0, 10000, 1000)), ("m1", Box(0, 0, 10000, 1000))]
    hand = wiring.hand_capacitance(shapes, PLATES)
    assert hand == pytest.approx((10 * 25.78 + 22 * 40.57 + 22 * 37.76) * 1e-18)


def test_unknown_layer_and_empty_net_fail():
    with pytest.raises(WiringError, match="layer m3"):
        wiring.hand_capacitance([("m3", Box(0, 0, 1000, 1000))], PLATES)
    with pytest.raises(WiringError, match="no wiring"):
        wiring.hand_capacitance([("via1", Box(0, 0, 260, 260))], PLATES)


@pytest.mark.parametrize("extracted", [9.0, 10.0, 11.0])
def test_agreement_within_the_band(extracted):
    assert wiring.agreement(extracted * 1e-16, 1e-15) == pytest.approx(extracted / 10)


@pytest.mark.parametrize("extracted", [8.9999, 11.0001, 5.0, 20.0])
def test_agreement_just_past_each_limit_fails(extracted):
    with pytest.raises(WiringError, match="outside 0.9 to 1.1"):
        wiring.agreement(extracted * 1e-16, 1e-15)


@pytest.mark.parametrize("value", [0.0, -1e-15, float("nan"), None, "2f"])
def test_agreement_refuses_a_missing_or_garbled_figure(value):
    with pytest.raises(WiringError, match="must be a positive number"):
        wiring.agreement(value, 1e-15)
    with pytest.raises(WiringError, match="must be a positive number"):
        wiring.agreement(1e-15, value)
