# Serpentine resistor value, validation and bench figures

import pytest

from terramp import measure, sweep
from terramp.layout.tcl import LayoutError
from terramp.primitives.resistor import Resistor, segment_ohm


def test_segment_against_hand_calculation():
    # w = 0.69 um, l = 10 um at 25 C, 2000 ohm/sq:
    # leff = 10 - 0.0592 = 9.9408 um, weff = 0.69 - 0.056 = 0.634 um (no crowding term at 0.69 um)
    # head = 188.2 / (0.634 + 1.41) = 92.0744 ohm, body = 2000 * 9.9408 / 0.634 = 31359.0 ohm
    # segment = 2 * 92.0744 + 31359.0 = 31543.2 ohm
    assert segment_ohm(690, 10000) == pytest.approx(31543.2, rel=2e-5)


def test_narrow_width_has_the_crowding_term():
    # w = 0.35 um, l = 10 um: weff = 0.294, crowded = 0.294 - 0.0672 * 0.34 = 0.271152
    # head = 188.2 / 1.681152 = 111.947, body = 2000 * 9.9408 / 0.271152 = 73322.4
    assert segment_ohm(350, 10000) == pytest.approx(2 * 111.947 + 73322.4, rel=2e-5)


def test_value_is_segments_times_segment():
    resistor = Resistor("r", w_um=1.41, segments=4, l_um=5.0)
    assert resistor.value() == pytest.approx(4 * segment_ohm(1410, 5000))


def test_solved_length_reaches_the_target():
    resistor = Resistor("r", w_um=0.35, segments=14, value_ohm=2.0e6)
    assert resistor.value() == pytest.approx(2.0e6, rel=1e-4)


def test_subcircuit_lists_segments_in_series_without_dummies():
    text = Resistor("r", w_um=0.69, segments=4, l_um=3.0).subcircuit().text()
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert [d[1:4] for d in devices] == [["R0", "N1", "B"], ["N1", "N2", "B"], ["N2", "N3", "B"], ["N3", "R1", "B"]]
    assert all(d[4] == "sky130_fd_pr__res_xhigh_po_0p69" and d[5] == "l=3" for d in devices)


@pytest.mark.parametrize("changes, names", [
    (dict(w_um=0.5), "w_um"),
    (dict(w_um=0.36), "w_um"),
    (dict(segments=0), "segments"),
    (dict(segments=3), "segments = 3 cannot be placed symmetrically"),
    (dict(segments=2.0), "segments"),
    (dict(l_um=None, value_ohm=100.0), "value_ohm = 100 cannot be reached"),
    (dict(l_um=None, value_ohm=1e9), "value_ohm = 1e+09 cannot be reached"),
    (dict(value_ohm=5000.0), "exactly one of l_um and value_ohm"),
    (dict(l_um=None), "exactly one of l_um and value_ohm"),
    (dict(l_um=0.495), "l_um"),
    (dict(device="nokit"), "device"),
])
def test_resistor_rejects(changes, names):
    parameters = dict(name="r", w_um=0.69, segments=2, l_um=5.0)
    parameters.update(changes)
    with pytest.raises(LayoutError) as error:
        Resistor(**parameters).validate()
    assert names in str(error.value)


def log_for(values):
    return "\n".join(f"{name}_ohm = {value}" for name, value in values.items()) + "\n"


def resistors():
    return [g for g in sweep.PRIMITIVES if isinstance(g, Resistor)]


def test_bench_errors_from_log():
    values = {g.name: g.value() * 1.01 for g in resistors()}
    errors = measure.resistor_errors(log_for(values))
    assert errors == pytest.approx({name: 1.0 for name in values}, abs=1e-9)


def test_bench_log_missing_a_resistor_fails():
    values = {g.name: g.value() for g in resistors()[1:]}
    with pytest.raises(measure.MeasureError, match="no line"):
        measure.resistor_errors(log_for(values))


@pytest.mark.parametrize("bad", ["nan", "1.0e", "-5", "abc"])
def test_bench_log_garbled_fails(bad):
    values = {g.name: g.value() for g in resistors()}
    first = resistors()[0].name
    text = log_for(values).replace(f"{first}_ohm = {values[first]}", f"{first}_ohm = {bad}")
    with pytest.raises(measure.MeasureError):
        measure.resistor_errors(text)


def test_bench_log_twice_fails():
    values = {g.name: g.value() for g in resistors()}
    with pytest.raises(measure.MeasureError, match="expected one"):
        measure.resistor_errors(log_for(values) * 2)


def test_post_script_needs_its_folder(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.post_resistor() == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.post_resistor() == 1
    (tmp_path / "run.log").write_text(log_for({g.name: g.value() for g in resistors()}))
    assert measure.post_resistor() == 0
    assert capsys.readouterr().out.count("value_error_pct = 0") == len(resistors())
