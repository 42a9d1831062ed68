# Primitive instances signed off in CI

from __future__ import annotations

from . import sizing
from .blocks.ramp_trim import RampTrim
from .primitives.diffpair import DiffPair
from .primitives.guardring import GuardRing
from .primitives.mimarray import MimArray
from .primitives.mirror import Mirror
from .primitives.pnp import PnpArray
from .primitives.resistor import Resistor

PRIMITIVES = [
    Mirror("mirror_n_1to1", "nfet_01v8", w_um=2.0, l_um=2.0, ratio=(1, 1), unit_fingers=4),
    Mirror("mirror_p_1to4", "pfet_01v8", w_um=4.0, l_um=4.0, ratio=(1, 4), unit_fingers=2),
    Mirror("mirror_nlvt_odd", "nfet_01v8_lvt", w_um=3.0, l_um=1.0, ratio=(1, 2), unit_fingers=3, rows=3),
    Mirror("mirror_plvt_pwll", "pfet_01v8_lvt", w_um=20.0, l_um=20.0, ratio=(1, 1, 1), unit_fingers=4, rows=2,
           diode=False),
    DiffPair("diffpair_n_abba", "nfet_01v8", w_um=1.0, l_um=0.5, fingers=2),
    DiffPair("diffpair_plvt_ota", "pfet_01v8_lvt", w_um=1.0, l_um=4.0, fingers=4),
    DiffPair("diffpair_p_odd", "pfet_01v8", w_um=2.0, l_um=1.0, fingers=3, rows=2),
    DiffPair("diffpair_n_comp", "nfet_01v8", w_um=4.0, l_um=1.0, fingers=2, rows=2),
    Resistor("res_rbias", w_um=sizing.RBIAS_WIDTH_UM, segments=sizing.RBIAS_SEGMENTS,
             value_ohm=round(sizing.size().rbias_ohm)),
    Resistor("res_biasgen", w_um=0.35, segments=8, value_ohm=1.47306e6),
    # the boost delay's resistor: four segments of about 60 um, so that boostdly's row stays short
    # while a simulation carries eight of the kit's behavioural elements for both rather than forty
    Resistor("res_boost", w_um=0.35, segments=4, value_ohm=1.7698e6),
    Resistor("res_cmpload", w_um=0.35, segments=6, value_ohm=3.2e6),
    Resistor("res_short", w_um=0.69, segments=1, l_um=1.0),
    Resistor("res_mid", w_um=1.41, segments=2, l_um=10.0),
    Resistor("res_wide", w_um=2.85, segments=4, l_um=20.0),
    MimArray("mim_cramp", unit_um=sizing.CRAMP_UNIT_UM, ratio=(1, 1), unit_count=sizing.size().cramp_units,
             rows=sizing.CRAMP_ROWS, columns=2 * sizing.size().cramp_units // sizing.CRAMP_ROWS + 2, stacked=True),
    MimArray("mim_checker", unit_um=10.0, ratio=(1, 1), unit_count=8, rows=6, columns=6),
    MimArray("mim_1to8", unit_um=5.0, ratio=(1, 8), unit_count=2, rows=4, columns=11),
    MimArray("mim_odd", unit_um=8.0, ratio=(1, 2), unit_count=3, rows=5, columns=5),
    MimArray("mim_cp", unit_um=30.0, ratio=(1,), unit_count=12, rows=3, columns=4, dummy_ring=False),
    MimArray("mim_stack_1to8", unit_um=5.0, ratio=(1, 8), unit_count=2, rows=2, columns=11, stacked=True),
    MimArray("mim_stack_odd", unit_um=8.0, ratio=(1, 2), unit_count=3, rows=3, columns=5, stacked=True),
    MimArray("mim_stack_sheet", unit_um=20.0, ratio=(1,), unit_count=4, rows=2, columns=2, dummy_ring=False,
             stacked=True),
    PnpArray("pnp_w340", emitter_um=3.4),
    PnpArray("pnp_w068", emitter_um=0.68),
    GuardRing("ring_ptap_small", "ptap", width_um=2.0, height_um=2.0, w_um=1.0, l_um=0.5),
    GuardRing("ring_ntap_wide", "ntap", width_um=40.0, height_um=12.0, w_um=10.0, l_um=1.0),
]

# generated cells of the PWLL block, built with the primitives
BLOCK_CELLS = [
    RampTrim("ramp_trim", ramp_load_f=sizing.RAMP_LOAD_F),
]

# the instance that each bench holds
BENCH_CELLS = {
    "mirror": "mirror_plvt_pwll",
    "diffpair": "diffpair_plvt_ota",
}


def every_cell() -> list:
    return PRIMITIVES + BLOCK_CELLS


def by_name(name: str):
    for generator in every_cell():
        if generator.name == name:
            return generator
    raise KeyError(f"no primitive instance named {name!r}; see terramp/sweep.py")
