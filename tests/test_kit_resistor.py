# res_xhigh_po temperature behaviour in ngspice

import os
import re
from pathlib import Path

import pytest

from terramp.primitives.resistor import Resistor
from tests import decks

DECK = """* res_xhigh_po over temperature
.lib {lib} tt
.include {subcircuit}
Vtest top 0 0.05
Vsense top a 0
Xdut a 0 0 {name}
.control
foreach temp -40 25 125
  set temp = $temp
  op
  let resistance = 0.05 / i(Vsense)
  echo "r_$temp = $&resistance"
end
.endc
.end
"""


def test_ngspice_applies_no_body_temperature_coefficient(tmp_path):
    # The kit's body resistor depends on its voltage, and ngspice 45 then drops the model's
    # tc1 of -2.47e-3/K. A design that counts on Rbias drifting with temperature must know this.
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    resistor = Resistor("res_tc", w_um=0.35, segments=2, l_um=50.0)
    subcircuit = tmp_path / "res_tc.spice"
    subcircuit.write_text(resistor.subcircuit().text())
    deck = tmp_path / "tc.sp"
    deck.write_text(DECK.format(lib=Path(root, "sky130A/libs.tech/combined/sky130.lib.spice"),
                                subcircuit=subcircuit, name="res_tc"))
    log = decks.ngspice(deck, init="set ngbehavior=hsa\nset num_threads=1\n", timeout=120)
    values = {int(t): float(v) for t, v in re.findall(r"^r_(-?\d+) = (\S+)", log, re.M)}
    assert set(values) == {-40, 25, 125}, log

    # the model's formula would move the body by about -22% from 25 C to 125 C
    assert resistor.value(125) / resistor.value(25) == pytest.approx(0.78, abs=0.01)
    assert values[25] == pytest.approx(resistor.value(25), rel=2e-3)
    assert values[125] / values[25] == pytest.approx(1.0, abs=0.002)
    assert values[-40] / values[25] == pytest.approx(1.0, abs=0.002)
