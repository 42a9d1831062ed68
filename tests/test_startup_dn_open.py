# The DN companion of pump_switch_open, on the schematic until the pump is laid out: with the main
# DN switch of the pump open (tests/faults/pump_dn_open.patch), the start from above must fail at
# tt, ended by the no-progress rule in under 60 periods. The patch goes to a copy of the
# schematics; the project's own are not touched.

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from terramp import nodesets
from tests import decks

PATCH = Path("tests/faults/pump_dn_open.patch")


def netlist_patched(tmp_path):
    shutil.copytree("xschem", tmp_path / "xschem")
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH.resolve())], cwd=tmp_path, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    out = tmp_path / "spice"
    out.mkdir()
    done = subprocess.run(["xschem", "--rcfile", "xschem/xschemrc", "-n", "-s", "-q", "--no_x", "--tcl",
                           "set top_is_subckt 1; set undo_type memory", "-o", str(out), "xschem/pwll.sch"],
                          cwd=tmp_path, capture_output=True, text=True, env={**os.environ, "HOME": str(home)})
    netlist = out / "pwll.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout + done.stderr
    text = netlist.read_text()
    assert "DNOPEN" in text, "the patch did not reach the netlist"
    return netlist


def test_start_from_above_fails_with_the_dn_switch_open(tmp_path):
    netlist = netlist_patched(tmp_path)
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    lines = [f".lib {Path(root, 'sky130A/libs.tech/combined/sky130.lib.spice')} tt", ".temp 27",
             ".param vdd=1.8 refclk_hz=10000 ramp_load=5e-14"]
    for name in nodesets.PRIMITIVES:
        path = Path("build/spice", f"{name}.spice")
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
        lines.append(f".include {path.resolve()}")
    lines.append(f".include {netlist}")
    title, body = Path("benches/startup.sp").read_text().split("\n", 1)
    body = body.replace(".include benches/", f".include {Path('benches').resolve()}/")
    # the start from below needs only UP, which the patch leaves alone: run the start from above
    assert ".param case = 0" in body
    body = body.replace(".param case = 0", ".param case = 1")
    # The boost branch brings Vcont down to rest about 2.4% off the ramp time, near tb, and the
    # rule ends the case once it rests, in period 33 (run of 2026-12-23). A first run of 40
    # periods holds that; a case undecided there runs again for 60, the bound below, not 200.
    assert ".param first_periods = 100" in body and "let nmax = 200" in body
    body = body.replace(".param first_periods = 100", ".param first_periods = 40")
    body = body.replace("let nmax = 200", "let nmax = 60")
    deck = tmp_path / "startup.sp"
    deck.write_text(title + "\n" + "\n".join(lines) + "\n" + body)
    log = decks.ngspice(deck, init="set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n", timeout=3000)
    print(log[-3000:])
    stopped = re.findall(r"startup: case 1 stopped early in period (\d+): ramp time error (\S+) % outside the "
                         r"1% band and shrunk by less than 10% in five periods", log)
    assert len(stopped) == 1, "the start from above was not ended by the no-progress rule"
    assert int(stopped[0][0]) < 60
    assert "lock_time_ms = " not in log
