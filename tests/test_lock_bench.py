# Lock bench: its search and figures on a stand-in block with a known Vcont map, and the start
# point against the sizing

import math
import re
from pathlib import Path

import pytest

from terramp import measure, sizing
from tests import decks
from tests.decks import figure, single

DECK = Path("benches/lock.sp")
STANDIN = Path("tests/cases/lock_standin.sp")


def run_standin(tmp_path, q=0.93, target=0.4023, law=0, late="100n", peak=1.005, phi_end="0", false=0,
                cmpfalse=0, up_w="40n", dn_w="20n", sample=0):
    params = (f".param cmpfalse_standin={cmpfalse} up_w_standin={up_w} dn_w_standin={dn_w}\n"
              f".param vdd=1.8 refclk_hz=10000 ramp_load=50f q_standin={q} v_standin={target} "
              f"law_standin={law} fb_late_standin={late} peak_standin={peak} phi_end_standin={phi_end} "
              f"false_standin={false}")
    deck = decks.block_deck(DECK, params, f".include {STANDIN.resolve()}", tmp_path / f"lock{sample}.sp")
    if sample:
        # a mismatch sample, as signoff's header sets MC_MM_SWITCH
        text = deck.read_text()
        assert "Vsample sample 0 {mc_mm_switch}" in text
        deck.write_text(text.replace("Vsample sample 0 {mc_mm_switch}", "Vsample sample 0 1"))
    log = decks.ngspice(deck, timeout=300)
    print(log[-1500:])
    return log


@pytest.mark.parametrize("target", [0.4023, 0.3961])
def test_search_finds_a_stable_equilibrium_from_either_side(tmp_path, target):
    log = run_standin(tmp_path, target=target)
    assert single(log, "vcont_v") == pytest.approx(target, abs=0.1e-3)
    assert single(log, "loop_factor") == pytest.approx(0.93, abs=0.003)
    assert single(log, "ramp_time_error_pct") == pytest.approx(0.2, abs=0.005)
    assert single(log, "peak_error_pct") == pytest.approx(0.5, abs=0.01)
    assert single(log, "supply_current_ua") == pytest.approx(1.8, abs=0.01)


@pytest.mark.parametrize("up_w, dn_w, widest", [("40n", "20n", 40), ("20n", "300n", 300), ("376n", "10n", 376)])
def test_widest_pulse_is_the_longer_of_up_and_dn(tmp_path, up_w, dn_w, widest):
    # either order, and one just past the lock_pulse row (375 ns), which the bench prints as it is
    log = run_standin(tmp_path, up_w=up_w, dn_w=dn_w)
    assert single(log, "widest_pulse_ns") == pytest.approx(widest, abs=2)


def test_contraction_just_past_the_row_is_reported_as_it_is(tmp_path):
    # the loop_factor row allows 0.98; the bench must print 0.985, not round it into the row
    log = run_standin(tmp_path, q=0.985, target=0.4012)
    assert single(log, "loop_factor") == pytest.approx(0.985, abs=0.002)


def test_reversed_loop_gives_a_factor_above_one(tmp_path):
    log = run_standin(tmp_path, q=1.07, target=0.4023)
    assert single(log, "vcont_v") == pytest.approx(0.4023, abs=0.1e-3)
    assert single(log, "loop_factor") == pytest.approx(1.07, abs=0.003)


def test_search_that_does_not_converge_prints_no_figure(tmp_path):
    log = run_standin(tmp_path, law=1, target=0.47)
    assert "did not converge" in log
    for name in ("vcont_v", "loop_factor", "ramp_time_error_pct", "peak_error_pct", "supply_current_ua"):
        assert not re.search(rf"^{name} = ", log, re.M), name


TYPICAL = measure.read_typical(Path("benches/lock_typical.inc").read_text())


# Samples whose lock lies 1.5 mV either side of the typical one, at the typical contraction and
# at one the search's first step does not know (0.95 against 0.93)
@pytest.mark.parametrize("target, q", [(0.4 + TYPICAL[0] + 1.5e-3, 0.93), (0.4 + TYPICAL[0] - 1.5e-3, 0.93),
                                       (0.4 + TYPICAL[0] - 1.5e-3, 0.95)])
def test_sample_search_against_the_full_search(tmp_path, target, q):
    full = run_standin(tmp_path, target=target, q=q)
    short = run_standin(tmp_path, target=target, q=q, sample=1)

    # The full search starts at the sizing's 0.4 V, which the schematic's stacked Cramp, without
    # its wiring, puts about 15 mV above the lock: its second run lands on a linear map of 0.93
    # and a third is needed at 0.95. The typical slope does the same for the sample search.
    assert len(figure(full, "search_vcont_v")) == (2 if q == 0.93 else 3)
    assert len(figure(short, "search_vcont_v")) == (2 if q == 0.93 else 3)
    assert figure(short, "search_vcont_v")[0] == pytest.approx(0.4 + TYPICAL[0], abs=1e-6)
    # within a tenth of each row's margin: ramp_time and peak +-1%, supply 5 uA, loop_factor 0.98
    assert single(short, "vcont_v") == pytest.approx(single(full, "vcont_v"), abs=0.1e-3)
    assert single(short, "ramp_time_error_pct") == pytest.approx(single(full, "ramp_time_error_pct"), abs=0.08)
    assert single(short, "peak_error_pct") == pytest.approx(single(full, "peak_error_pct"), abs=0.05)
    assert single(short, "supply_current_ua") == pytest.approx(single(full, "supply_current_ua"), abs=0.3)
    assert single(short, "loop_factor") == pytest.approx(single(full, "loop_factor"), abs=0.005)


def test_sample_at_the_typical_lock_ends_in_one_run(tmp_path):
    log = run_standin(tmp_path, target=0.4 + TYPICAL[0] + 20e-6, sample=1)
    assert len(figure(log, "search_vcont_v")) == 1
    assert single(log, "vcont_v") == pytest.approx(0.4 + TYPICAL[0], abs=1e-6)
    assert "no loop_factor of its own" in log
    assert not re.search(r"^loop_factor = ", log, re.M)


def test_missing_fb_edge_gives_no_ramp_time(tmp_path):
    # PHI never cleared: the crossing that FB would mark is missing
    log = run_standin(tmp_path, phi_end="{vdd}")
    assert "no FB edge" in log
    assert not re.search(r"^ramp_time_error_pct = ", log, re.M)


def test_false_operating_point_is_repeated_then_given_up(tmp_path):
    # Rbias's top 100 kV away from Vcont in every attempt: three attempts, then no figure
    log = run_standin(tmp_path, false=1)
    assert log.count("false operating point") == 3
    assert "did not converge" in log
    assert not re.search(r"^vcont_v = ", log, re.M)


def test_false_operating_point_of_the_comparator_loads_is_repeated_then_given_up(tmp_path):
    # the comparator's first stage at -1.06 V, as sf_hot once gave, with Rbias's top sane
    log = run_standin(tmp_path, cmpfalse=1)
    assert log.count("false operating point") == 3
    assert "did not converge" in log
    assert not re.search(r"^vcont_v = ", log, re.M)


def test_sane_operating_point_is_not_repeated(tmp_path):
    log = run_standin(tmp_path)
    assert "false operating point" not in log


def deck_start(refclk, sheet, area_cap, growth_um):
    """The lock bench's start point, as its .param lines write it."""
    text = DECK.read_text()
    expected = [
        ".param rratio = {sw_sky130_fd_pr__res_xhigh_po_rs / 2000}",
        ".param cratio = {(30 * sw_cap_mim_ca * ((8.75 + sw_cap_mim_dw * 1e6) * (9.47 + sw_cap_mim_dw * 1e6) "
        "+ (8.75 + sw_cap_mim_dw * 1e6) * (8.75 + sw_cap_mim_dw * 1e6)) + 0.528p) "
        "/ (30 * 2e-15 * (8.9 * 9.62 + 8.9 * 8.9) + 0.528p)}",
        ".param vlock = {0.4 * refclk_hz / 10000 * rratio * cratio}",
    ]
    for line in expected:
        assert line in text, f"the lock bench's start point has changed; update this test with it: {line}"
    # 30 stacked Cramp units of 8.75 um, the lower capacitor 0.72 um longer, and 0.528 pF of wiring
    unit = (8.75 + growth_um) * (9.47 + growth_um) + (8.75 + growth_um) ** 2
    cramp = (30 * area_cap * unit + 0.528e-12) / (30 * 2e-15 * (8.9 * 9.62 + 8.9 ** 2) + 0.528e-12)
    return 0.4 * refclk / 10000 * sheet / 2000 * cramp


def test_start_point_is_the_sizing_lock_vcont():
    # every corner of the sizing's lock table: the deck's scaling of 0.4 V by REFCLK, the sheet
    # resistance and the MiM unit must land within 2 mV of the sizing's lock Vcont
    size = sizing.size()
    for name, res, cap, refclk in sizing.LOCK_CORNERS:
        clock = refclk or 10000.0
        area_cap, growth = sizing.MIM_CORNERS[cap]
        start = deck_start(clock, sizing.SHEET_CORNERS[res], area_cap, growth)
        expected = size.lock_vcont(res, cap, refclk_hz=clock)
        print(f"{name}: deck {start:.4f} V, sizing {expected:.4f} V")
        assert start == pytest.approx(expected, abs=2e-3), name


def test_deck_keeps_the_step_settings_of_the_study():
    text = DECK.read_text()
    assert re.search(r"^\.option method = gear trtol = 1 reltol = 1e-4$", text, re.M)
    assert "tran 50n $&stop 0 2u" in text
    assert text.count(") td={fall - 100n}") == 1 and text.count(") td={fall + half - 4u}") == 1


BLOCK = ["pwll", "biasgen", "pwm_core", "comparator", "pd_logic", "pump", "mim_cramp", "mim_cp", "ramp_trim",
         "mirror_plvt_pwll", "diffpair_plvt_ota", "diffpair_n_comp", "res_rbias", "res_biasgen", "res_boost", "res_cmpload"]


def test_ramp_load_window_against_hand_calculation(tmp_path):
    # 30 fF more on the converter ramp lowers its peak by 30 fF over the node, about 0.29% of
    # VREF; the smaller load gives the higher peak
    from concurrent.futures import ThreadPoolExecutor

    def peak(load):
        folder = tmp_path / f"load{load}"
        folder.mkdir()
        log = decks.run(folder, DECK.read_text(), "lock", BLOCK, params=f"refclk_hz=10000 ramp_load={load}")
        return single(log, "peak_error_pct")

    with ThreadPoolExecutor(max_workers=2) as pool:
        small, large = pool.map(peak, ["35e-15", "65e-15"])
    node = sizing.size().cramp_node_f + sizing.RAMP_LOAD_F
    expected = 30e-15 / node * 100
    print(f"peak at 35 fF {small:+.4f}%, at 65 fF {large:+.4f}%, hand calculation {expected:.4f}%")
    assert small - large == pytest.approx(expected, abs=0.05)
