# RAMP trim: its size from the RAMP load, the comparator's input charge and the Cramp wiring

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from terramp import sizing, sweep
from terramp.blocks.ramp_trim import RampTrim
from terramp.layout.tcl import LayoutError
from tests import decks
from tests.decks import figure


def test_trim_against_hand_calculation():
    # 50 fF of load, plus the 5.4 fF by which the converter group's wiring exceeds the internal
    # group's, less the 39.6 fC that the comparator input takes at 1.0 V
    assert sizing.trim_f(50e-15) == pytest.approx(50e-15 + 5.4e-15 - 39.6e-15, abs=1e-18)
    side = sizing.trim_side_um(50e-15)
    assert 2 * (side + 0.15) ** 2 == pytest.approx(15.8, rel=1e-9, abs=0)


def test_built_trim_is_the_sized_one():
    trim = sweep.by_name("ramp_trim")
    assert trim.ramp_load_f == sizing.RAMP_LOAD_F
    assert trim.capacitance_f() == pytest.approx(sizing.trim_f(), abs=0.05e-15)


def test_a_65_ff_build_adds_the_charge_of_15_ff(tmp_path):
    done = subprocess.run([sys.executable, "-m", "terramp", "build", "ramp_trim", "--ramp-load", "65e-15",
                           "--jobs", "1", "--out", str(tmp_path)], capture_output=True, text=True, timeout=300)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert (tmp_path / "gds" / "ramp_trim.gds").stat().st_size > 0
    text = (tmp_path / "spice" / "ramp_trim.spice").read_text()
    match = re.search(r"^XC1 T VSS sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$", text, re.M)
    assert match, text
    side = float(match.group(1))
    assert float(match.group(2)) == side
    built = 2e-15 * (side + 0.15) ** 2
    nominal = RampTrim("ramp_trim").capacitance_f()
    assert built - nominal == pytest.approx(15e-15, abs=0.05e-15)

    # the netlist keeps the ports of the schematic symbol, in its order
    symbol = Path("xschem/ramp_trim.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=inout\}$", symbol, re.M)
    subckt = re.search(r"^\.subckt ramp_trim (.*)$", text, re.M).group(1).split()
    assert pins == subckt == ["T", "VSS"]


def test_load_too_small_for_any_trim_stops():
    # 43 fF needs 8.8 fF, under the 9.2 fF of a 2 um MiM; 44 fF needs 9.8 fF and is built
    with pytest.raises(LayoutError, match="ramp_load = 43 fF"):
        RampTrim("ramp_trim", ramp_load_f=43e-15).validate()
    assert RampTrim("ramp_trim", ramp_load_f=44e-15).validate() >= 2000


@pytest.mark.parametrize("load", [-1e-15, math.nan, math.inf])
def test_garbled_load_stops(load):
    with pytest.raises(LayoutError):
        RampTrim("ramp_trim", ramp_load_f=load).validate()


def test_comparator_input_charge_is_the_sizing_constant(tmp_path):
    # second simulation of the charge that the trim is sized for, at tt
    log = decks.run(tmp_path, Path("benches/ramp_charge.sp").read_text(), "ramp_charge",
                    ["comparator", "biasgen", "diffpair_n_comp", "res_cmpload", "res_biasgen"])
    charge = figure(log, "input_charge_fc")
    print(f"comparator input charge {charge} fC")
    assert charge == [pytest.approx(sizing.COMPARATOR_INPUT_CHARGE_C * 1e15, abs=0.5)]
