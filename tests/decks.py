# Bench decks run on the built schematic netlists, outside signoff

import os
import re
import subprocess
from pathlib import Path

import pytest

from terramp import nodesets

# the kit parameters that the lock and startup benches read, at their typical values
KIT_PARAMS = (".param sw_sky130_fd_pr__res_xhigh_po_rs=2000 sw_cap_mim_ca=2e-15 sw_cap_mim_dw=0.15e-6\n"
              ".param sw_vth0_sky130_fd_pr__nfet_01v8=0 sw_vth0_sky130_fd_pr__pfet_01v8=0\n"
              ".param MC_MM_SWITCH=0\n")


def header(netlists, corner="tt", vdd=1.8, params=""):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    lines = [f".lib {Path(root, 'sky130A/libs.tech/combined/sky130.lib.spice')} {corner}",
             ".temp 27",
             f".param vdd={vdd} {params}".rstrip()]
    for name in netlists:
        path = Path("build/spice", f"{name}.spice")
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
        lines.append(f".include {path.resolve()}")
    return "\n".join(lines) + "\n"


def run(tmp_path, deck_text, name, netlists, params=""):
    """Run a deck with its title line first, then the models and netlists, then its body."""
    title, body = deck_text.split("\n", 1)
    # a bench's own data files are named from the project's root, as signoff's search path has it
    body = body.replace(".include benches/", f".include {Path('benches').resolve()}/")
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"{title}\n{header(netlists, params=params)}{body}")
    return ngspice(deck)


def ngspice(deck, init="set num_threads=1\n", timeout=900):
    """Run ngspice in batch on one thread, in the deck's folder with its own .spiceinit."""
    (deck.parent / ".spiceinit").write_text(init)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=timeout,
                          cwd=deck.parent)
    return done.stdout + done.stderr


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)", log, re.M)
    assert found and all(found), log[-2000:]
    return [float(value) for value in found]


def single(log, name):
    values = figure(log, name)
    assert len(values) == 1, values
    return values[0]


def block_deck(bench, params, standin, deck):
    """Write a block bench on a stand-in: its generated nodesets left out, the kit's typical
    parameters and the test's own put in front of the stand-in's text."""
    title, body = Path(bench).read_text().split("\n", 1)
    # the stand-in has none of the block's inner nets that the generated nodesets name
    assert nodesets.INCLUDE in body
    body = body.replace(nodesets.INCLUDE, "")
    body = body.replace(".include benches/", f".include {Path('benches').resolve()}/")
    deck.write_text(f"{title}\n.temp 27\n{KIT_PARAMS}{params}\n{standin}\n{body}")
    return deck
