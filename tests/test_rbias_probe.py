# Rbias probe of the OTA and pwm benches on a stand-in block

import subprocess
from pathlib import Path

import pytest

from tests.decks import figure

STANDIN = Path("tests/cases/rbias_standin.sp")


def run_standin(tmp_path, bench, vdd=1.8, shift=0.0, at=0.0, drop_vr=False, window=1e-3):
    """Run a bench on the stand-in, with Rbias's top moved by shift where Vcont is at."""
    title, body = Path(f"benches/{bench}.sp").read_text().split("\n", 1)
    standin = STANDIN.read_text()
    if drop_vr:
        standin = standin.replace(" vr ", " vrx ").replace("v(vr)", "v(vrx)")
    (tmp_path / "standin.sp").write_text(standin)
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(f"{title}\n.temp 27\n.param vdd={vdd} shift_standin={shift} at_standin={at} "
                    f"window_standin={window}\n"
                    f".include {(tmp_path / 'standin.sp').resolve()}\n{body}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300,
                          cwd=tmp_path)
    log = done.stdout + done.stderr
    print(log[-1500:])
    return done.returncode, log


def probe(log):
    return figure(log, "rbias_top_v"), figure(log, "rbias_headroom_v")


@pytest.mark.parametrize("vdd, top, headroom", [(1.8, 0.24, 0.24), (0.8, 0.62, 0.18), (0.621, 0.62, 0.001),
                                                (0.619, 0.62, -0.001)])
def test_ota_keeps_the_point_nearest_a_rail(tmp_path, vdd, top, headroom):
    # VSS nearest at the first point with VDD at 1.8 V, VDD nearest at the last with a low VDD,
    # and VDD just above and just below Rbias's top at 0.62 V
    code, log = run_standin(tmp_path, "ota", vdd=vdd)
    assert code == 0
    assert probe(log) == ([pytest.approx(top, abs=1e-5)], [pytest.approx(headroom, abs=1e-5)])


def test_ota_below_vss_prints_negative_headroom_and_fails(tmp_path):
    code, log = run_standin(tmp_path, "ota", shift=-0.5, at=0.24)
    assert code != 0
    assert "no regulated operating point at vcont = 0.24" in log
    # the third run starts 20 uV higher, at 0.24002 V
    assert probe(log) == ([pytest.approx(-0.25998, abs=1e-6)], [pytest.approx(-0.25998, abs=1e-6)])


@pytest.mark.parametrize("shift, at, top, headroom", [(0.0, 0.0, 0.24, 0.24), (-0.2, 0.41, 0.21, 0.21),
                                                      (-0.5, 0.4, -0.1, -0.1), (1.5, 0.5, 2.0, -0.2)])
def test_pwm_keeps_the_run_nearest_a_rail(tmp_path, shift, at, top, headroom):
    # the first of seven runs, the last, one below VSS and one above VDD
    code, log = run_standin(tmp_path, "pwm", shift=shift, at=at)
    assert code == 0
    assert probe(log) == ([pytest.approx(top, abs=1e-5)], [pytest.approx(headroom, abs=1e-5)])


@pytest.mark.parametrize("bench", ["ota", "pwm"])
def test_block_without_rbias_top_prints_no_passing_headroom(tmp_path, bench):
    code, log = run_standin(tmp_path, bench, drop_vr=True)
    assert "xdut.vr" in log
    headrooms = [float(value) for value in
                 (line.split("=", 1)[1] for line in log.splitlines() if line.startswith("rbias_headroom_v ="))]
    assert all(value < 0 for value in headrooms)
    assert code != 0 or headrooms == [-1000.0]


@pytest.mark.parametrize("window, settles", [(15e-6, True), (25e-6, False)])
def test_ota_starts_again_10_uv_higher_up_to_three_runs(tmp_path, window, settles):
    # a false point at 0.4 V that the second run (0.40001 V) or the third (0.40002 V) leaves,
    # against one that all three runs meet
    code, log = run_standin(tmp_path, "ota", shift=1e3, at=0.4, window=window)
    assert (code == 0) == settles
    assert ("no regulated operating point at vcont = 0.4" in log) != settles
    if settles:
        assert figure(log, "phase_margin_deg") and probe(log)[0] == [pytest.approx(0.24, abs=1e-5)]
    else:
        assert probe(log)[0] == [pytest.approx(1000.4, abs=1e-3)]
