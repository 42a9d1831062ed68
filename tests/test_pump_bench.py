# Pump bench: its boost figures on a stand-in pump with a known boost and known VDUM steps

import re
from pathlib import Path

import pytest

from tests import decks
from tests.decks import figure

DECK = Path("benches/pump.sp")
STANDIN = Path("tests/cases/pump_standin.sp")


def run_standin(tmp_path, bup=1.0, bdn=1.0, upoff=0.05, dnoff=-0.05, drop_vdum=False, vroff=0.0, vfirst=0):
    title, body = DECK.read_text().split("\n", 1)
    standin = STANDIN.read_text()
    if drop_vdum:
        standin = standin.replace("Bvdum vdum VSS", "Bvdum vdumx VSS")
    params = (f".temp 27\n.param vdd=1.8 ip_standin=10n bup_standin={bup} bdn_standin={bdn} "
              f"upoff_standin={upoff} dnoff_standin={dnoff} vroff_standin={vroff} vfirst_standin={vfirst}")
    deck = tmp_path / "pump.sp"
    (tmp_path / "standin.sp").write_text(standin)
    deck.write_text(f"{title}\n{params}\n.include {(tmp_path / 'standin.sp').resolve()}\n{body}")
    log = decks.ngspice(deck, timeout=300)
    print(log[-1500:])
    return log


def test_boost_of_four_times_the_pump_current_reads_zero_error(tmp_path):
    log = run_standin(tmp_path)
    assert figure(log, "up_na") == pytest.approx([10.0] * 3, abs=0.01)
    assert figure(log, "boost_up_na") == pytest.approx([40.0] * 3, abs=0.05)
    assert figure(log, "boost_dn_na") == pytest.approx([40.0] * 3, abs=0.05)
    assert figure(log, "boost_error_pct") == pytest.approx([0.0] * 6, abs=0.2)


def test_boost_just_past_the_row_in_either_sense_is_printed_as_it_is(tmp_path):
    # 1 + 3 b = 4.44 (+11%) on UP and 3.56 (-11%) on DN, against the row's 10%
    log = run_standin(tmp_path, bup=1.14667, bdn=0.85333)
    values = figure(log, "boost_error_pct")
    assert values[0::2] == pytest.approx([11.0] * 3, abs=0.2)
    assert values[1::2] == pytest.approx([-11.0] * 3, abs=0.2)


def test_missing_boost_reads_minus_75_percent(tmp_path):
    log = run_standin(tmp_path, bup=0.0, bdn=0.0)
    assert figure(log, "boost_error_pct") == pytest.approx([-75.0] * 6, abs=0.2)


@pytest.mark.parametrize("upoff, dnoff, expected", [(0.08, -0.12, [80, 120]), (-0.12, 0.08, [120, 80]),
                                                    (0.101, 0.0, [101, 0])])
def test_vdum_offset_is_the_furthest_excursion_either_way(tmp_path, upoff, dnoff, expected):
    # VDUM above or below Vcont in either pulse, and one just past the row's 100 mV
    log = run_standin(tmp_path, upoff=upoff, dnoff=dnoff)
    values = figure(log, "vdum_offset_mv")
    assert values[0::2] == pytest.approx([expected[0]] * 3, abs=1)
    assert values[1::2] == pytest.approx([expected[1]] * 3, abs=1)


def test_bench_without_vdum_prints_no_offset(tmp_path):
    # a pump with no VDUM net: the bench's nodeset and measures name it, and the run must fail
    log = run_standin(tmp_path, drop_vdum=True)
    assert re.search(r"error", log, re.I)
    assert not re.search(r"^vdum_offset_mv = \d", log, re.M)


@pytest.mark.parametrize("vroff, regulated", [(0.099, True), (-0.099, True), (0.101, False), (-0.101, False)])
def test_rbias_top_off_vcont_stops_the_bench(tmp_path, vroff, regulated):
    # a false solution of the kit's resistor puts Rbias's top far from Vcont; 0.1 V is the bound
    log = run_standin(tmp_path, vroff=vroff)
    assert ("no regulated operating point at vcont = 0.24 V in three tries" in log) != regulated
    if regulated:
        assert len(figure(log, "pair_error_ns")) == 3
    else:
        assert log.count("false operating point at vcont") == 3
        assert "pair_error_ns = " not in log


def test_false_operating_point_is_solved_again_from_10_uv_higher(tmp_path):
    log = run_standin(tmp_path, vfirst=1)
    assert log.count("false operating point at vcont = 0.24 V") == 1
    assert "no regulated operating point" not in log
    assert len(figure(log, "pair_error_ns")) == 3
