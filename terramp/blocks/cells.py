# Block cells of the PWLL

from __future__ import annotations

from .. import sweep
from . import gates
from .draw import Block, Gates, Group

# The pump's switch nodes carry the charge that their wiring holds into Vcont at every pulse,
# so each current source sits beside its switches, with its wire on the track nearest the row.
PUMP_PFETS = ["XMPC", "XMPR", "XMPD", "XMUPB1", "XMUPB2", "XMUPB3", "XMUP"]
SWITCHES = ["XMSU2", "XMSU1", "XMSUB2", "XMSUB1", "XMSDB1", "XMSDB2", "XMSD1", "XMSD2"]
PUMP_NFETS = ["XMDN", "XMDNB1", "XMDNB2", "XMDNB3", "XMND", "XMNR", "XMNC"]
FOLLOWER = ["XMBT", "XMBA", "XMBB"]
FOLLOWER_LOAD = ["XMBL1", "XMBL2"]
SWITCH_NODES = ("XUP", "XDN", "XUPB", "XDNB")

# The comparator's loads carry the first stage's output at 3.2 Mohm, so every femtofarad on O1M and
# O1P costs about 3 ns of delay. The pair is mirrored so that its drains face the loads, which
# stand upside down with their terminals in the pair row's upper channel, and the second-stage
# inputs are raised beside the pair so that their gates reach that channel directly.
COMPARATOR_BIAS = ["XMNB", "XMT1a", "XMT1b", "XMT1c", "XMT2a", "XMT2b", "XMT2c"]
COMPARATOR_NFETS = ["XML3A", "XML3B", "XMCS", "XMNOR1N", "XMNOR2N"]
COMPARATOR_PFETS = ["XMI3A", "XMI3B", "XMCSP", "XMNOR1P", "XMNOR2P"]
COMPARATOR_LOADS = ["XMPB", "XML2A", "XML2B", "XMT3a", "XMT3b", "XMT3c"]
SECOND_STAGE = ["XMI2A", "XMI2B"]


def generators(*names: str) -> dict:
    return {name: sweep.by_name(name) for name in names}


# pd_logic's gates in two rows: the detector and its clear, then the reset delay and the outputs
DETECTOR = ["XT1", "XI1", "XI2", "XCLR", "XI3", "XCV", "XI6", "XT2", "XFU", "XT3", "XFD", "XT4", "XRS1", "XT5"]
OUTPUTS = ["XT6", "XRD1", "XRD2", "XRD3", "XRD4", "XRD5", "XRS2", "XT7", "XPH", "XPHB", "XDIS", "XI4", "XI5", "XI7",
           "XT8", "XI7C", "XI7B", "XI8", "XUP", "XI9", "XI10", "XT9", "XDN", "XI11", "XT10"]


def boostdly() -> Block:
    # The gates, the rings and the MiM in one row, and the resistor in the row above under the
    # MiM's plate. The delay node D must stay short and away from DB: beside a 128 um resistor
    # it once ran beside DB for 107 um and tb grew by a fifth.
    return Block("boostdly", [[Gates(["XT1", "XI1", "XN", "XI2", "XT2"]), Group("ntap", "VDD"), Group("ptap", "VSS"),
                               "XCT"], ["XR"]],
                 generators=generators("res_boost"), ports_up=True, orientation={"XR": "90"}, columns_in_gaps=True,
                 tall=("XCT",))


def stages() -> list[list]:
    """Cells in the order they can be built, each stage placing those of the stages before."""
    return [gates.cells(), blocks() + [boostdly()], [pd_logic()]]


def pd_logic() -> Block:
    # The blanking delay's inverter, its resistor and MiM in one row under the detector, whose
    # input end they face. The MiM stands over the detector's row, which holds no metal3.
    blanking = [Group("ntap", "VDD", devices=["XMSP"]), Group("ptap", "VSS", devices=["XMSN"]), "XR", "XCD"]
    comprst = [Group("ntap", "VDD", devices=["XMCSP"]), Group("ptap", "VSS", devices=["XMCSN"])]
    return Block("pd_logic", [["XBU"], ["XBD"], blanking, [Gates(DETECTOR)], comprst + [Gates(OUTPUTS)]],
                 generators=generators("res_biasgen") | {"boostdly": boostdly()}, orientation={"XR": "90"},
                 beside=True, tall=("XCD",))


def blocks() -> list[Block]:
    return [
        Block("biasgen", [[Group("ntap", "VDD")], [Group("ptap", "VSS"), "XR"]], generators=generators("res_biasgen"),
              beside=True),
        Block("pump", [[Group("ntap", "VDD", devices=PUMP_PFETS), Group("ptap", "VDUM", isolated=True, devices=SWITCHES),
                        Group("ptap", "VSS", devices=PUMP_NFETS)],
                       [Group("ntap", "VDD", devices=FOLLOWER), Group("ptap", "VSS", devices=FOLLOWER_LOAD)]],
              near=SWITCH_NODES, beside=True),
        Block("comparator", [[Group("ptap", "VSS", devices=COMPARATOR_BIAS)],
                             [Group("ptap", "VSS", devices=COMPARATOR_NFETS)],
                             [Group("ntap", "VDD", devices=COMPARATOR_PFETS)],
                             [Group("ntap", "VDD", devices=COMPARATOR_LOADS)],
                             ["XPAIR", Group("ptap", "VSS", devices=SECOND_STAGE, raised=True)]],
              generators=generators("diffpair_n_comp", "res_cmpload"), edge=["XRA", "XRB"], left=("INP", "INN"),
              beside=True, orientation={"XPAIR": "h", "XRA": "v", "XRB": "v"}),
        # res_rbias is as tall as the mirror and stands beside it: turned into the lower row it
        # would not fit the mirror's width, and a row of its own costs more than its 12 um.
        Block("pwm_core", [["XRB", "XMIR"], ["XCC", Group("ptap", "VSS"), "XPAIR", Group("ntap", "VDD")]],
              generators=generators("mirror_plvt_pwll", "diffpair_plvt_ota", "res_rbias"), beside=True,
              orientation={"XMIR": "h", "XRB": "v"}),
    ]
