# PWLL sizing

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

from .primitives.mimarray import STACK_TAB
from .primitives.resistor import SHEET_OHM, segment_ohm

# kit MiM area capacitance (F/um2) and width growth (um) at each cap corner
MIM_CORNERS = {"typical": (2.0e-15, 0.15), "high": (2.23e-15, 0.245), "low": (1.778e-15, 0.055)}

# kit res_xhigh_po sheet resistance at each res corner
SHEET_CORNERS = {"typical": SHEET_OHM, "high": 2300.0, "low": 1700.0}

# Rbias geometry: res_xhigh_po segments of 0.35 um, solved for the value below
RBIAS_WIDTH_UM = 0.35
RBIAS_SEGMENTS = 6

# Wiring of each Cramp group and of Cp as Magic extracts it. A stacked Cramp group's metal4
# plates lie between the metal3 and metal5 sheets, which Magic counts beside the two MiM devices
# (mim_cramp reads 10.415 pF and 10.421 pF against 9.890 pF of units; mim_cp 21.881 pF against
# 21.817 pF; benches/mim.sp at tt, `signoff run signoff/primitives.toml` of 2026-12-23). Every row
# is judged on the extracted netlist, so the loop is sized on these node values.
CRAMP_WIRING_F = 0.528e-12
CP_WIRING_F = 0.064e-12

# Cramp of stacked units (a cap_mim_m3_2 over each cap_mim_m3_1) in whole columns of five, an
# even number of columns a group, so that both groups share a centre and a cut of one fifth of
# the internal group stays exact
CRAMP_UNIT_UM = 8.75
CRAMP_ROWS = 5
CRAMP_TAB_UM = STACK_TAB / 1000

TEMPERATURES_C = (-40.0, 27.0, 125.0)

# RAMP load that the signed-off block is balanced for, and the window the datasheet allows
RAMP_LOAD_F = 50e-15
RAMP_LOAD_WINDOW_F = (35e-15, 65e-15)

# Charge that the comparator's input (INP) takes from 0 V to VREF, inside the transistor model,
# where no extracted capacitor shows it. Run: benches/ramp_charge.sp at tt (2026-12-22), which
# read 39.6 fC; tt, ss, ff, sf and fs at 27 C and 1.8 V lay between 39.3 fC and 39.9 fC.
COMPARATOR_INPUT_CHARGE_C = 39.6e-15

# Converter group (T2) less internal group (T1) of mim_cramp as Magic extracts its wiring, the
# converter group holding the columns beside the dummies (531.1 fF against 525.6 fF to VSS, the
# substrate and the other group, `signoff extract signoff/primitives.toml mim_cramp` of 2026-12-23)
CRAMP_GROUP_SKEW_F = 5.4e-15

# The ramp switches and the mirror cascodes are the same devices on both ramps, so their
# charge cancels. The trim is one cap_mim_m3_1 of the kit's smallest side or larger.
TRIM_SIDE_MIN_UM = 2.0

# corners at which the startup bench starts from above the lock point: (name, res, cap, REFCLK)
LOCK_CORNERS = (
    ("tt, ss_cold, ff_hot, sf_hot, fs_cold", "typical", "typical", None),
    ("ss_cold_rc_high", "high", "high", None),
    ("ss_cold_rc_low", "low", "low", None),
    ("ff_hot_rc_low", "low", "low", None),
    ("ff_hot_rc_high", "high", "high", None),
    ("ss_cold_rc_high_rdrift", "high", "high", 11817.0),
    ("ff_hot_rc_low_rdrift", "low", "low", 7950.0),
)


class SizingError(ValueError):
    """A specification from which the loop cannot be sized."""


def mim_unit_f(unit_um: float, corner: str = "typical") -> float:
    """Capacitance of one square cap_mim_m3_1 unit from the kit's formula."""
    if corner not in MIM_CORNERS:
        raise SizingError(f"cap corner {corner!r} is not one of {', '.join(MIM_CORNERS)}")
    area_cap, growth = MIM_CORNERS[corner]
    return area_cap * (unit_um + growth) ** 2


def stacked_unit_f(unit_um: float, corner: str = "typical") -> float:
    """Capacitance of one stacked Cramp unit: the lower cap_mim_m3_1, longer by the strip that
    holds its contact, and the square cap_mim_m3_2 over it, of the same area capacitance."""
    if corner not in MIM_CORNERS:
        raise SizingError(f"cap corner {corner!r} is not one of {', '.join(MIM_CORNERS)}")
    area_cap, growth = MIM_CORNERS[corner]
    return area_cap * (unit_um + growth) * (unit_um + CRAMP_TAB_UM + growth) + mim_unit_f(unit_um, corner)


def square_grid(count: float) -> int:
    """The unit count nearest to count that fills a grid of r x r or r x (r + 1) units."""
    if count <= 0:
        raise SizingError(f"a capacitor of {count:g} units cannot be drawn")
    best = 1
    for rows in range(1, 40):
        for columns in (rows, rows + 1):
            candidate = rows * columns
            if abs(candidate - count) < abs(best - count):
                best = candidate
    return best


@dataclass(frozen=True)
class Specification:
    refclk_hz: float = 10e3
    vref_v: float = 1.0
    cramp_f: float = 10e-12
    vcont_v: float = 0.4
    crossover_fraction: float = 0.01
    pump_ratio: int = 20
    floor_a: float = 2e-9
    cramp_unit_um: float = CRAMP_UNIT_UM
    cp_unit_um: float = 30.0
    cramp_wiring_f: float = CRAMP_WIRING_F
    cp_wiring_f: float = CP_WIRING_F

    def check(self) -> None:
        for name in ("refclk_hz", "vref_v", "cramp_f", "vcont_v", "crossover_fraction", "floor_a",
                     "cramp_unit_um", "cp_unit_um"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) \
                    or value <= 0:
                raise SizingError(f"{name} = {value!r} must be a positive number")
        for name in ("cramp_wiring_f", "cp_wiring_f"):
            value = getattr(self, name)
            if not math.isfinite(value) or value < 0:
                raise SizingError(f"{name} = {value!r} must be zero or more")
        if self.crossover_fraction > 0.5:
            raise SizingError(f"a crossover of {self.crossover_fraction:g} times REFCLK is above "
                              "REFCLK/2, where a loop that is sampled once a period cannot act")
        if self.vcont_v >= self.vref_v:
            raise SizingError(f"vcont_v = {self.vcont_v} V must lie below vref_v = {self.vref_v} V")
        if isinstance(self.pump_ratio, bool) or not isinstance(self.pump_ratio, int) or self.pump_ratio < 1:
            raise SizingError(f"pump_ratio = {self.pump_ratio!r} must be a whole number of at least 1")


@dataclass(frozen=True)
class Sizing:
    spec: Specification
    period_s: float
    ramp_time_s: float
    cramp_units: int
    cramp_node_f: float
    iramp_a: float
    rbias_ohm: float
    pwm_gain_s_per_v: float
    pump_a: float
    cp_needed_f: float
    cp_units: int
    cp_node_f: float
    crossover_hz: float
    time_constant_s: float
    notes: list[str] = field(default_factory=list)

    # equation 7
    def t2(self, vcont_v: float, rbias_ohm: float | None = None, cramp_f: float | None = None) -> float:
        if vcont_v <= 0:
            raise SizingError(f"vcont = {vcont_v} V gives no ramp current")
        rbias = self.rbias_ohm if rbias_ohm is None else rbias_ohm
        cramp = self.cramp_node_f if cramp_f is None else cramp_f
        return rbias * cramp * self.spec.vref_v / vcont_v

    # equation 8
    def pwm_gain(self, vcont_v: float) -> float:
        return -self.t2(vcont_v) / vcont_v

    def rbias_value(self, res: str = "typical", temp_c: float | None = None) -> float:
        """Rbias at a res corner, at temp_c on silicon, or as ngspice simulates it (None)."""
        if res not in SHEET_CORNERS:
            raise SizingError(f"res corner {res!r} is not one of {', '.join(SHEET_CORNERS)}")
        w, l = rbias_geometry(self.rbias_ohm)
        temp = 25.0 if temp_c is None else temp_c
        return RBIAS_SEGMENTS * segment_ohm(w, l, temp, SHEET_CORNERS[res])

    def cramp_value(self, cap: str = "typical") -> float:
        return self.cramp_units * stacked_unit_f(self.spec.cramp_unit_um, cap) + self.spec.cramp_wiring_f

    def cp_value(self, cap: str = "typical") -> float:
        return self.cp_units * mim_unit_f(self.spec.cp_unit_um, cap) + self.spec.cp_wiring_f

    def lock_vcont(self, res: str = "typical", cap: str = "typical", temp_c: float | None = None,
                   refclk_hz: float | None = None) -> float:
        """Vcont at which the internal ramp takes half the REFCLK period."""
        refclk = self.spec.refclk_hz if refclk_hz is None else refclk_hz
        if refclk <= 0:
            raise SizingError(f"refclk_hz = {refclk} must be positive")
        return self.rbias_value(res, temp_c) * self.cramp_value(cap) * self.spec.vref_v * 2 * refclk

    def vcont_range(self, silicon: bool) -> tuple[float, float]:
        """Lowest and highest lock Vcont over the res and cap corners and -40 C to 125 C."""
        values = []
        for res in SHEET_CORNERS:
            for cap in MIM_CORNERS:
                for temp in TEMPERATURES_C:
                    values.append(self.lock_vcont(res, cap, temp if silicon else None))
        return min(values), max(values)

    def refclk_for_silicon(self, res: str, temp_c: float) -> float:
        """REFCLK that puts the simulated loop at the silicon Vcont of a res corner and temperature."""
        return self.spec.refclk_hz * self.rbias_value(res, temp_c) / self.rbias_value(res)

    # equation 15
    def fit_level(self, res: str = "typical", cap: str = "typical", refclk_hz: float | None = None) -> float:
        """Vcont at which the internal ramp just fits the whole period."""
        refclk = self.spec.refclk_hz if refclk_hz is None else refclk_hz
        return self.spec.vref_v * self.rbias_value(res) * self.cramp_value(cap) * refclk

    def peak_error_pct(self, load_f: float, design_load_f: float = RAMP_LOAD_F) -> float:
        """Converter peak error from a RAMP load other than the one the internal ramp is trimmed for."""
        if load_f < 0 or design_load_f < 0:
            raise SizingError("a RAMP load cannot be negative")
        internal = self.cramp_node_f + design_load_f
        converter = self.cramp_node_f + load_f
        return (internal / converter - 1) * 100

    def early_stop_s(self, res: str = "typical", cap: str = "typical", refclk_hz: float | None = None) -> float:
        """Twice the time that the floor alone, on for half of each period, takes to reach the fit level."""
        return 2 * 2 * self.cp_value(cap) * self.fit_level(res, cap, refclk_hz) / self.spec.floor_a


def trim_f(ramp_load_f: float = RAMP_LOAD_F, vref_v: float = 1.0) -> float:
    """Capacitance on the internal ramp that gives it the converter ramp's charge at VREF."""
    if not math.isfinite(ramp_load_f) or ramp_load_f < 0:
        raise SizingError(f"ramp_load = {ramp_load_f!r} F must be zero or more")
    return ramp_load_f + CRAMP_GROUP_SKEW_F - COMPARATOR_INPUT_CHARGE_C / vref_v


def trim_side_um(ramp_load_f: float = RAMP_LOAD_F) -> float:
    """Side of the square cap_mim_m3_1 trim, from the kit's typical area capacitance and width growth."""
    area_cap, growth = MIM_CORNERS["typical"]
    capacitance = trim_f(ramp_load_f)
    smallest = mim_unit_f(TRIM_SIDE_MIN_UM)
    if capacitance < smallest:
        raise SizingError(f"ramp_load = {ramp_load_f * 1e15:g} fF needs {capacitance * 1e15:.1f} fF of trim, "
                          f"below the {smallest * 1e15:.1f} fF of the smallest MiM "
                          f"({TRIM_SIDE_MIN_UM:g} um); the block cannot be balanced for that load")
    return math.sqrt(capacitance / area_cap) - growth


def rbias_geometry(value_ohm: float) -> tuple[int, int]:
    """Width and segment length in nm of the Rbias serpentine for a value."""
    from .primitives.resistor import Resistor
    return Resistor("rbias", w_um=RBIAS_WIDTH_UM, segments=RBIAS_SEGMENTS, value_ohm=value_ohm).validate()


def size(spec: Specification = Specification()) -> Sizing:
    spec.check()
    period = 1 / spec.refclk_hz
    ramp_time = period / 2

    # Cramp in pairs of whole columns
    unit = stacked_unit_f(spec.cramp_unit_um)
    step = 2 * CRAMP_ROWS
    cramp_units = max(step, step * round(spec.cramp_f / unit / step))
    cramp_node = cramp_units * unit + spec.cramp_wiring_f

    # equations 5 to 8 at the nominal Vcont
    iramp = cramp_node * spec.vref_v / ramp_time
    rbias = spec.vcont_v / iramp
    gain = -rbias * cramp_node * spec.vref_v / spec.vcont_v ** 2

    # pump and Cp from the open-loop gain abs(K) Ip / (T Cp s), equations 4 and 8
    pump = iramp / spec.pump_ratio + spec.floor_a
    crossover_target = spec.crossover_fraction * spec.refclk_hz
    cp_needed = abs(gain) * pump / (2 * math.pi * crossover_target * period)
    cp_unit = mim_unit_f(spec.cp_unit_um)
    cp_units = square_grid(max((cp_needed - spec.cp_wiring_f) / cp_unit, 1.0))
    cp_node = cp_units * cp_unit + spec.cp_wiring_f
    crossover = abs(gain) * pump / (2 * math.pi * period * cp_node)

    # equations 11 and 13
    time_constant = period * cp_node / (abs(gain) * pump)
    notes = []
    if abs(crossover / crossover_target - 1) > 0.25:
        notes.append(f"crossover {crossover:.1f} Hz is more than 25% from {crossover_target:.1f} Hz")
    return Sizing(spec, period, ramp_time, cramp_units, cramp_node, iramp, rbias, gain, pump, cp_needed,
                  cp_units, cp_node, crossover, time_constant, notes)


def table(sizing: Sizing | None = None) -> str:
    """The sizing table of the user guide, in reStructuredText."""
    sizing = sizing or size()
    spec = sizing.spec
    low_sim, high_sim = sizing.vcont_range(silicon=False)
    low_si, high_si = sizing.vcont_range(silicon=True)
    rows = [
        ("REFCLK period T, ramp time T2", f"{sizing.period_s * 1e6:.0f} us, {sizing.ramp_time_s * 1e6:.0f} us"),
        ("Cramp units per group", f"{sizing.cramp_units} stacked units of {spec.cramp_unit_um:g} um "
                                  f"({sizing.cramp_units * stacked_unit_f(spec.cramp_unit_um) * 1e12:.2f} pF)"),
        ("Cramp node with extracted wiring", f"{sizing.cramp_node_f * 1e12:.2f} pF"),
        ("Iramp = Ibias", f"{sizing.iramp_a * 1e6:.4f} uA"),
        ("Rbias (equation 7)", f"{sizing.rbias_ohm / 1e6:.4f} Mohm"),
        ("PWM gain K (equation 8)", f"{sizing.pwm_gain_s_per_v * 1e6:.1f} us/V"),
        ("Pump current Ip (Ibias / {0} + floor)".format(spec.pump_ratio), f"{sizing.pump_a * 1e9:.2f} nA"),
        ("Start-up floor Ifloor", f"{spec.floor_a * 1e9:.2f} nA"),
        ("Cp for the crossover", f"{sizing.cp_needed_f * 1e12:.2f} pF"),
        ("Cp units", f"{sizing.cp_units} of {spec.cp_unit_um:g} um ({sizing.cp_node_f * 1e12:.2f} pF "
                     "with extracted wiring)"),
        ("Loop crossover", f"{sizing.crossover_hz:.1f} Hz"),
        ("Loop time constant", f"{sizing.time_constant_s * 1e3:.2f} ms"),
        ("Vcont range on silicon", f"{low_si:.3f} V to {high_si:.3f} V"),
        ("Vcont range in ngspice", f"{low_sim:.3f} V to {high_sim:.3f} V"),
        ("Fit level (equation 15)", f"{sizing.fit_level():.3f} V"),
        ("Start-up early stop", f"{sizing.early_stop_s() * 1e3:.2f} ms"),
        ("RAMP trim for the design load", f"{trim_f() * 1e15:.1f} fF, a {trim_side_um():.3f} um MiM side "
                                          f"(load {RAMP_LOAD_F * 1e15:.0f} fF)"),
        ("Converter peak error over the RAMP load window",
         f"{sizing.peak_error_pct(RAMP_LOAD_WINDOW_F[1]):+.3f}% to {sizing.peak_error_pct(RAMP_LOAD_WINDOW_F[0]):+.3f}%"),
    ]
    out = [".. Generated by python -m terramp sizing from terramp/sizing.py; edit that, not this file.", "",
           ".. list-table::", "   :header-rows: 1", "", "   * - Quantity", "     - Value"]
    for name, value in rows:
        out += [f"   * - {name}", f"     - {value}"]

    # lock points for the start from above
    out += ["", ".. list-table::", "   :header-rows: 1", "", "   * - Corners", "     - Res and cap corner",
            "     - REFCLK", "     - Lock Vcont in ngspice", "     - Fit level (equation 15)",
            "     - Early stop"]
    for name, res, cap, refclk in LOCK_CORNERS:
        clock = refclk or spec.refclk_hz
        out += [f"   * - {name}", f"     - {res}", f"     - {clock:.0f} Hz",
                f"     - {sizing.lock_vcont(res, cap, refclk_hz=clock):.3f} V",
                f"     - {sizing.fit_level(res, cap, clock):.3f} V",
                f"     - {sizing.early_stop_s(res, cap, clock) * 1e3:.2f} ms"]
    return "\n".join(out) + "\n"


def main() -> int:
    print(table(), end="")
    return 0
