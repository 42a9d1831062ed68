# ngspice profile of the closed-loop benches: reading rusage, the linear resistors, the variants

import subprocess

import pytest

from terramp import profile
from terramp.profile import ProfileError

STATS = """Circuit Equations = 1830
Transient iterations = 4926
Accepted timepoints = 1168
Rejected timepoints = 296
Transient analysis time = 24.4467
Transient load time = 19.3217
Transient factor time = 0.907974
Transient solve time = 0.469249
Transient trunc time = 0.216063
"""

CELLS = """.subckt res_x R0 R1 B
XR1 B B B sky130_fd_pr__res_xhigh_po_0p35 l=21.72
XR2 R0 N1 B sky130_fd_pr__res_xhigh_po_0p35 l=21.72
XR3 N1 R1 B sky130_fd_pr__res_xhigh_po_0p35 l=21.72
.ends res_x
"""


def test_statistics_of_a_log():
    found = profile.statistics("Netlist loading time = 0.1\n" + STATS)
    assert found["load_s"] == 19.3217 and found["rejected"] == 296 and found["equations"] == 1830


@pytest.mark.parametrize("log", ["", STATS.replace("Transient load time", "Transient lode time"),
                                 STATS.replace("= 296", "= many")])
def test_missing_or_garbled_statistics_fail(log):
    with pytest.raises(ProfileError):
        profile.statistics(log)


def test_linear_resistors_keep_the_segments_and_drop_the_dummy():
    text, count = profile.linear_resistors(CELLS)
    assert count == 3
    assert "XR1" not in text and "sky130_fd_pr__res_xhigh_po_0p35" not in text
    assert "RR2 R0 N1 {" in text and "RR3 N1 R1 {" in text


def test_linear_segment_value_against_hand_calculation(tmp_path):
    # 2000 ohm/sq, leff 21.6608 um over weff 0.294 - 0.0672 * 0.34 um, and two heads of
    # 188.2 / (weff + 1.41) ohm each, at tt where sw_polycd is 0 and sw_poly_head_res is 1
    text, _ = profile.linear_resistors(CELLS)
    line = next(line for line in text.splitlines() if line.startswith("RR2"))
    weff = 0.35 - 0.056 - 0.0672 * 0.34
    hand = 2000 * (21.72 - 0.0592) / weff + 2 * 188.2 / (weff + 1.41)
    deck = tmp_path / "r.sp"
    deck.write_text("* linear segment\n.param sw_sky130_fd_pr__res_xhigh_po_rs=2000 sw_polycd=0 sw_poly_head_res=1\n"
                    f"V1 R0 0 1\n{line.replace('N1', '0')}\n.control\nop\nlet r = -1 / i(v1)\nprint r\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    value = float(done.stdout.split("r = ")[1].split()[0])
    assert value == pytest.approx(hand, rel=1e-6)
    assert value == pytest.approx(159.99e3, rel=2e-3)


def test_variants_of_a_bench():
    deck = "* t\n.option method = gear\n.control\ntran 1n 1u\n.endc\n.end\n"
    found = profile.variants("lock", deck, CELLS)
    assert set(found) == {"base", "linear", "klu"}
    assert ".option klu" in found["klu"][0]
    already = profile.variants("lock", deck.replace("gear", "gear klu"), CELLS)
    assert set(already) == {"base", "linear"}


def test_variants_without_segments_or_monitor_fail():
    deck = "* t\n.control\ntran 1n 1u\n.endc\n.end\n"
    with pytest.raises(ProfileError, match="no res_xhigh_po"):
        profile.variants("lock", deck, ".subckt x a b\nR1 a b 1k\n.ends x\n")
    with pytest.raises(ProfileError, match="monitor"):
        profile.variants("startup", deck, CELLS)


def test_run_reads_statistics_and_cpu_time(tmp_path):
    deck = "* rc\nR1 a 0 1k\nC1 a 0 1n\nV1 a 0 1\n.control\ntran 1n 10u\nrusage all\n.endc\n.end\n"
    found = profile.run(tmp_path / "ok", deck, "")
    assert found["accepted"] > 0 and found["cpu_s"] >= 0


def test_run_that_ngspice_stops_fails(tmp_path):
    deck = "* broken\n.include nowhere.spice\n.control\ntran 1n 10u\nrusage all\n.endc\n.end\n"
    with pytest.raises(ProfileError):
        profile.run(tmp_path / "bad", deck, "")
