# Bench figures that need the generators

from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

from . import sweep
from .primitives.pnp import PnpArray
from .primitives.resistor import Resistor

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(ValueError):
    """A bench log that lacks a figure or holds one that cannot be read."""


def read_series(log: str, name: str) -> list[float]:
    """Every value printed as 'name = number' in an ngspice log, in order."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
    found = pattern.findall(log)
    if not found:
        raise MeasureError(f"the bench log has no line '{name} = ...'")
    values = []
    for text in found:
        if not re.fullmatch(NUMBER, text):
            raise MeasureError(f"'{name} = {text}' is not a number")
        value = float(text)
        if not math.isfinite(value):
            raise MeasureError(f"'{name} = {text}' is not finite")
        values.append(value)
    return values


def read_figure(log: str, name: str) -> float:
    """The single value printed as 'name = number' in an ngspice log."""
    values = read_series(log, name)
    if len(values) > 1:
        raise MeasureError(f"the bench log has {len(values)} lines '{name} = ...'; expected one")
    return values[0]


def resistor_errors(log: str) -> dict[str, float]:
    """Simulated resistance of every sweep resistor against the generator's typical value, in percent."""
    errors = {}
    for generator in sweep.PRIMITIVES:
        if not isinstance(generator, Resistor):
            continue
        simulated = read_figure(log, f"{generator.name}_ohm")
        if simulated <= 0:
            raise MeasureError(f"{generator.name}_ohm = {simulated:g} is not a resistance")
        expected = generator.value()
        errors[generator.name] = (simulated / expected - 1) * 100
    if not errors:
        raise MeasureError("the sweep holds no resistor")
    return errors


def post_resistor() -> int:
    """Print value_error_pct for each resistor, after a run of benches/resistor.sp."""
    errors = run_post("post-resistor", "run.log", resistor_errors)
    if errors is None:
        return 1
    for name, error in errors.items():
        print(f"{name}_expected_ohm = {sweep.by_name(name).value():.6g}")
        print(f"value_error_pct = {error:.6g}")
    return 0


def thermal_voltage_mv(temp_c: float) -> float:
    return BOLTZMANN * (temp_c + 273.15) / CHARGE * 1000


def ideal_dvbe_mv(temp_c: float, ratio: int = 8) -> float:
    """(kT/q) ln N for N units against one at equal total emitter currents."""
    return thermal_voltage_mv(temp_c) * math.log(ratio)


def pnp_errors(log: str, temp_c: float) -> dict[str, float]:
    """Simulated delta VBE of every sweep pnp array less (kT/q) ln 8, in mV."""
    errors = {}
    for generator in sweep.PRIMITIVES:
        if not isinstance(generator, PnpArray):
            continue
        errors[generator.name] = read_figure(log, f"{generator.name}_dvbe_mv") - ideal_dvbe_mv(temp_c)
    if not errors:
        raise MeasureError("the sweep holds no pnp array")
    return errors


def post_pnp() -> int:
    """Print dvbe_error_mv for each pnp array, after a run of benches/pnp.sp."""
    folder = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or temp is None:
        print("post-pnp: SIGNOFF_DIR and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 1
    try:
        errors = pnp_errors((Path(folder) / "run.log").read_text(), float(temp))
    except (OSError, ValueError) as error:
        print(f"post-pnp: {error}", file=sys.stderr)
        return 1
    print(f"ideal_dvbe_mv = {ideal_dvbe_mv(float(temp)):.6g}")
    for name, error in errors.items():
        print(f"dvbe_error_mv = {error:.6g}")
    return 0


PWM_POINTS = 5


def pwm_figures(log: str, sizing=None) -> dict[str, list[float]]:
    """T2 of the pwm bench against equation 7, and the slope beside the nominal Vcont against equation 8."""
    from . import sizing as sizing_module
    sizing = sizing or sizing_module.size()
    vcont = read_series(log, "vcont_v")
    t2 = read_series(log, "t2_us")
    if len(vcont) != PWM_POINTS or len(t2) != PWM_POINTS:
        raise MeasureError(f"the pwm bench printed {len(vcont)} Vcont points and {len(t2)} T2 values; "
                           f"expected {PWM_POINTS} of each")
    errors = []
    for point, simulated in zip(vcont, t2):
        if point <= 0 or simulated <= 0:
            raise MeasureError(f"vcont_v = {point:g} with t2_us = {simulated:g} is not a ramp")
        errors.append((simulated * 1e-6 / sizing.t2(point) - 1) * 100)

    slope_vcont = read_series(log, "slope_vcont_v")
    slope_t2 = read_series(log, "slope_t2_us")
    if len(slope_vcont) != 2 or len(slope_t2) != 2:
        raise MeasureError("the pwm bench must print two slope points")
    if slope_vcont[0] == slope_vcont[1]:
        raise MeasureError("the two slope points have the same Vcont")
    gain = (slope_t2[1] - slope_t2[0]) / (slope_vcont[1] - slope_vcont[0])
    middle = (slope_vcont[0] + slope_vcont[1]) / 2
    expected = sizing.pwm_gain(middle) * 1e6
    return {
        "t2_formula_error_pct": errors,
        "pwm_gain_us_per_v": [gain],
        "pwm_gain_error_pct": [(gain / expected - 1) * 100],
    }


def run_post(tag: str, filename: str, compute):
    """Apply compute to a file of the signoff run folder; None, with the reason on stderr, if it fails."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{tag}: SIGNOFF_DIR must be set", file=sys.stderr)
        return None
    try:
        return compute((Path(folder) / filename).read_text())
    except (OSError, ValueError) as error:
        print(f"{tag}: {error}", file=sys.stderr)
        return None


def post_pwm() -> int:
    """Print the equation 7 and equation 8 figures after a run of benches/pwm.sp."""
    figures = run_post("post-pwm", "run.log", pwm_figures)
    if figures is None:
        return 1
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


# bias generator outputs as the bias bench writes them, with their design currents
BIAS_OUTPUTS = (("icn", 0.1e-6), ("icp", 0.1e-6), ("iota", 0.1e-6), ("ifloor", 2e-9))
SETTLED_FRACTION = 0.05
STARTED_FRACTION = 0.25


def read_columns(text: str, columns: int) -> list[list[float]]:
    """Rows of numbers from an ngspice wrdata file, each with the given count of columns."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"line {number} has {len(fields)} columns; expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"line {number} is not all numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 10:
        raise MeasureError(f"the waveform has {len(rows)} samples; expected many more")
    return rows


def start_time(times: list[float], current: list[float], nominal: float) -> float:
    """Time after which the current stays within 5% of its final value, or the end of the run
    if the final value is below a quarter of the design current (a failed start)."""
    tail = [value for time, value in zip(times, current) if time >= times[-1] * 0.9]
    final = sum(tail) / len(tail)
    if final < STARTED_FRACTION * nominal:
        return times[-1]
    start = times[0]
    for time, value in zip(times, current):
        if abs(value - final) > SETTLED_FRACTION * final:
            start = time
    return start


def bias_figures(text: str) -> dict[str, float]:
    rows = read_columns(text, 2 * len(BIAS_OUTPUTS))
    times = [row[0] for row in rows]
    figures = {}
    starts = []
    for index, (name, nominal) in enumerate(BIAS_OUTPUTS):
        current = [row[2 * index + 1] for row in rows]
        starts.append(start_time(times, current, nominal))
        tail = [value for time, value in zip(times, current) if time >= times[-1] * 0.9]
        figures[name] = sum(tail) / len(tail)
    figures["start"] = max(starts)
    return figures


def post_bias() -> int:
    """Print start_us and every output current after a run of benches/bias.sp."""
    figures = run_post("post-bias", "bias_start.txt", bias_figures)
    if figures is None:
        return 1
    print(f"start_us = {figures['start'] * 1e6:.6g}")
    for name, _ in BIAS_OUTPUTS:
        scale, unit = (1e9, "na") if name == "ifloor" else (1e6, "ua")
        print(f"{name}_{unit} = {figures[name] * scale:.6g}")
    return 0


# second simulation of the lock bench's loop_factor
SETTLE_PERIODS = 20
SETTLE_FACTOR = 1.5


def settle_figures(lock_log: str, settle_log: str) -> dict[str, float]:
    """Vcont error left after 20 closed-loop periods against loop_factor to the 20th power."""
    found = read_figure(lock_log, "vcont_v")
    factor = read_figure(lock_log, "loop_factor")
    start = read_figure(settle_log, "found_vcont_v")
    if abs(start - found) > 1e-6:
        raise MeasureError(f"the settling run started from {start:g} V, not from the lock bench's {found:g} V")
    series = read_series(settle_log, "settle_vcont_v")
    if len(series) != SETTLE_PERIODS + 1:
        raise MeasureError(f"the settling run printed {len(series)} Vcont values; expected {SETTLE_PERIODS + 1}")
    if not 0 < factor < 1:
        raise MeasureError(f"loop_factor = {factor:g} describes no settling loop")
    first = series[0] - found
    last = series[-1] - found
    if first == 0:
        raise MeasureError("the settling run starts at the equilibrium")
    ratio = last / first
    predicted = factor ** SETTLE_PERIODS
    return {"start_error_mv": first * 1e3, "end_error_mv": last * 1e3, "settled_ratio": ratio,
            "predicted_ratio": predicted, "ratio_over_predicted": ratio / predicted}


def settle_check(figures: dict[str, float]) -> bool:
    share = figures["ratio_over_predicted"]
    return 1 / SETTLE_FACTOR <= share <= SETTLE_FACTOR


def post_settle(lock_path: str, settle_path: str) -> int:
    """Print the settling figures and fail unless they agree with loop_factor within a factor of 1.5."""
    try:
        figures = settle_figures(Path(lock_path).read_text(), Path(settle_path).read_text())
    except (OSError, ValueError) as error:
        print(f"loop-check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not settle_check(figures):
        print(f"loop-check: the error left after {SETTLE_PERIODS} periods is {figures['ratio_over_predicted']:.3g} "
              f"times loop_factor to the power {SETTLE_PERIODS}, outside a factor of {SETTLE_FACTOR}", file=sys.stderr)
        return 1
    print("loop-check: loop_factor agrees with the settling run")
    return 0


# make full: the last ten ramp times of a start-up against the lock bench's (design review T3)
TINF_PERIODS = 10
TINF_TOLERANCE_PCT = 0.05
PERIOD_LINE = re.compile(rf"case (\d) period (\d+): Vcont ({NUMBER}) V to ({NUMBER}) V, "
                         rf"ramp time error ({NUMBER}) %")


def startup_errors(log: str, case: int = 0) -> list[float]:
    """The ramp-time error of every period of one case of a startup bench log, in percent."""
    errors: list[float] = []
    for line in log.split("\n"):
        if not line.startswith(f"case {case} period"):
            continue
        found = PERIOD_LINE.fullmatch(line.strip())
        if not found:
            raise MeasureError(f"unreadable period line: {line.strip()!r}")
        number = int(found.group(2))
        if number != len(errors) + 1:
            raise MeasureError(f"period {number} of case {case} follows period {len(errors)}")
        errors.append(float(found.group(5)))
    if not errors:
        raise MeasureError(f"the startup log has no period of case {case}")
    return errors


def fit_tinf(errors: list[float], factor: float) -> float:
    """Ramp time over half the period, extrapolated from the last ten periods as Tinf + A q^n."""
    if not 0 < factor < 1:
        raise MeasureError(f"loop_factor = {factor:g} describes no settling loop")
    if len(errors) < TINF_PERIODS:
        raise MeasureError(f"{len(errors)} periods; the fit takes the last {TINF_PERIODS}")
    last = errors[-TINF_PERIODS:]
    if any(abs(error) >= 100 for error in last):
        raise MeasureError("a period of the last ten has no crossing")
    rows = [(1.0, factor ** n) for n in range(TINF_PERIODS)]
    times = [1 + error / 100 for error in last]
    # least squares in two unknowns, by the normal equations
    s11 = sum(a * a for a, _ in rows)
    s12 = sum(a * b for a, b in rows)
    s22 = sum(b * b for _, b in rows)
    t1 = sum(a * t for (a, _), t in zip(rows, times))
    t2 = sum(b * t for (_, b), t in zip(rows, times))
    determinant = s11 * s22 - s12 * s12
    return (t1 * s22 - t2 * s12) / determinant


def tinf_figures(lock_log: str, startup_log: str) -> dict[str, float]:
    factor = read_figure(lock_log, "loop_factor")
    lock_pct = read_figure(lock_log, "ramp_time_error_pct")
    if "lock_time_ms = " not in startup_log:
        raise MeasureError("the startup run did not lock")
    tinf = fit_tinf(startup_errors(startup_log, 0), factor)
    return {"tinf_error_pct": (tinf - 1) * 100, "lock_ramp_error_pct": lock_pct,
            "tinf_delta_pct": (tinf / (1 + lock_pct / 100) - 1) * 100}


def post_tinf(lock_path: str, startup_path: str) -> int:
    """Print Tinf of the startup run and fail unless it lies within 0.05% of the lock bench's ramp time."""
    try:
        figures = tinf_figures(Path(lock_path).read_text(), Path(startup_path).read_text())
    except (OSError, ValueError) as error:
        print(f"tinf-check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if abs(figures["tinf_delta_pct"]) > TINF_TOLERANCE_PCT:
        print(f"tinf-check: Tinf lies {figures['tinf_delta_pct']:+.4f}% from the lock bench's ramp time, outside "
              f"{TINF_TOLERANCE_PCT}%", file=sys.stderr)
        return 1
    print("tinf-check: the start-up settles to the lock bench's ramp time")
    return 0


# the lock bench's mismatch samples start from the typical run (benches/lock_typical.inc)
TYPICAL_TOLERANCE_V = 100e-6
TYPICAL_LINE = re.compile(rf"^\.param typical_offset = ({NUMBER}) typical_factor = ({NUMBER})$", re.M)


def lock_typical(lock_log: str) -> tuple[float, float]:
    """The found Vcont less the first run's start (the sizing's value), and loop_factor, of a lock run."""
    start = read_series(lock_log, "search_vcont_v")[0]
    found = read_figure(lock_log, "vcont_v")
    factor = read_figure(lock_log, "loop_factor")
    if not 0 < factor < 1:
        raise MeasureError(f"loop_factor = {factor:g} describes no settling loop")
    return found - start, factor


def typical_include(offset: float, factor: float, run: str) -> str:
    return ("* Typical lock of the lock bench, where its mismatch samples start: Vcont found less the\n"
            "* sizing's lock value, and loop_factor. Generated by python -m terramp lock-typical from\n"
            f"* {run}.\n"
            f".param typical_offset = {offset:.6g} typical_factor = {factor:.6g}\n")


def read_typical(text: str) -> tuple[float, float]:
    found = TYPICAL_LINE.search(text)
    if not found:
        raise MeasureError("no line '.param typical_offset = ... typical_factor = ...'")
    return float(found.group(1)), float(found.group(2))


def post_typical(lock_path: str, include: str, run: str | None) -> int:
    """Write the include from a tt lock run, or with run None hold the committed one to it."""
    try:
        offset, factor = lock_typical(Path(lock_path).read_text())
        if run is not None:
            Path(include).write_text(typical_include(offset, factor, run))
            print(f"lock-typical: wrote {include}")
            return 0
        committed, committed_factor = read_typical(Path(include).read_text())
    except (OSError, ValueError) as error:
        print(f"lock-typical: {error}", file=sys.stderr)
        return 1
    print(f"typical_offset = {offset:.6g} (committed {committed:.6g})")
    print(f"typical_factor = {factor:.6g} (committed {committed_factor:.6g})")
    if abs(offset - committed) > TYPICAL_TOLERANCE_V:
        print(f"lock-typical: the committed offset lies {abs(offset - committed) * 1e6:.0f} uV from this run; "
              "write it again", file=sys.stderr)
        return 1
    return 0


def startup_worst(logs: dict[str, str]) -> tuple[str, float]:
    """The case of the longest lock time among startup logs of one case each, and that time."""
    if not logs:
        raise MeasureError("no startup log")
    times = {}
    for name, log in logs.items():
        try:
            times[name] = read_figure(log, "lock_time_ms")
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    worst = max(times, key=lambda name: times[name])
    return worst, times[worst]


def post_startup_worst(paths: list[str]) -> int:
    try:
        logs = {path: Path(path).read_text() for path in paths}
        worst, value = startup_worst(logs)
    except (OSError, ValueError) as error:
        print(f"startup-worst: {error}", file=sys.stderr)
        return 1
    for path, log in logs.items():
        print(f"{path}: lock_time_ms = {read_figure(log, 'lock_time_ms'):g}")
    print(f"lock_time_ms = {value:g} (worst, {worst})")
    return 0
