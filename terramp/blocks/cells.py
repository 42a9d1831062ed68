# Block cells of the PWLL

from __future__ import annotations

from .. import sweep
from .draw import Block, Group

# The pump's switch nodes carry the charge that their wiring holds into Vcont at every pulse,
# so each current source sits beside its switches, with its wire on the track nearest the row.
PUMP_PFETS = ["XMPC", "XMPR", "XMPD", "XMUPB1", "XMUPB2", "XMUPB3", "XMUP"]
SWITCHES = ["XMSU2", "XMSU1", "XMSUB2", "XMSUB1", "XMSDB1", "XMSDB2", "XMSD1", "XMSD2"]
PUMP_NFETS = ["XMDN", "XMDNB1", "XMDNB2", "XMDNB3", "XMND", "XMNR", "XMNC"]
FOLLOWER = ["XMBT", "XMBA", "XMBB"]
FOLLOWER_LOAD = ["XMBL1", "XMBL2"]
SWITCH_NODES = ("XUP", "XDN", "XUPB", "XDNB")


def generators(*names: str) -> dict:
    return {name: sweep.by_name(name) for name in names}


def blocks() -> list[Block]:
    return [
        Block("biasgen", [[Group("ntap", "VDD")], [Group("ptap", "VSS"), "XR"]], generators=generators("res_biasgen")),
        Block("pump", [[Group("ntap", "VDD", devices=PUMP_PFETS), Group("ptap", "VDUM", isolated=True, devices=SWITCHES),
                        Group("ptap", "VSS", devices=PUMP_NFETS)],
                       [Group("ntap", "VDD", devices=FOLLOWER), Group("ptap", "VSS", devices=FOLLOWER_LOAD)]],
              near=SWITCH_NODES),
        Block("pwm_core", [["XMIR", "XRB", "XCC"], [Group("ntap", "VDD"), "XPAIR", Group("ptap", "VSS")]],
              generators=generators("mirror_plvt_pwll", "diffpair_plvt_ota", "res_rbias")),
    ]
