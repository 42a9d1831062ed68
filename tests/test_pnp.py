# pnp array netlist, bench figures and checker

import pytest

from terramp import geometry, measure, sweep
from terramp.layout import magic
from terramp.layout.tcl import LayoutError
from terramp.primitives.pnp import PnpArray
from tests.cases.shift import shift_polygon

DIFF = (65, 20)
NWELL = (64, 20)


def test_thermal_voltage_against_hand_value():
    # kT/q at 300.15 K = 1.380649e-23 * 300.15 / 1.602176634e-19 = 25.8649 mV, times ln 8 = 2.07944
    assert measure.thermal_voltage_mv(27.0) == pytest.approx(25.8649, abs=1e-4)
    assert measure.ideal_dvbe_mv(27.0) == pytest.approx(53.7846, abs=1e-3)


def test_nine_devices_centre_against_eight():
    text = PnpArray("q", 3.4).subcircuit().text()
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 9
    assert sorted(d[3] for d in devices) == ["E1"] + ["E8"] * 8
    assert all(d[1:3] == ["C", "B"] and d[4] == "sky130_fd_pr__pnp_05v5_W3p40L3p40" for d in devices)
    assert PnpArray("q", 0.68).model() == "sky130_fd_pr__pnp_05v5_W0p68L0p68"


@pytest.mark.parametrize("changes, names", [
    (dict(emitter_um=1.0), "emitter_um"), (dict(emitter_um=0.0), "emitter_um"), (dict(device="nokit"), "device")])
def test_pnp_rejects(changes, names):
    parameters = dict(name="q", emitter_um=3.4)
    parameters.update(changes)
    with pytest.raises(LayoutError, match=names):
        PnpArray(**parameters).validate()


def arrays():
    return [g for g in sweep.PRIMITIVES if isinstance(g, PnpArray)]


def test_bench_error_from_log():
    ideal = measure.ideal_dvbe_mv(125.0)
    text = "".join(f"{g.name}_dvbe_mv = {ideal + 0.5 * index}\n" for index, g in enumerate(arrays()))
    errors = measure.pnp_errors(text, 125.0)
    assert list(errors.values()) == pytest.approx([0.5 * index for index in range(len(arrays()))], abs=1e-9)


def test_bench_log_missing_or_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.pnp_errors(f"{arrays()[0].name}_dvbe_mv = 54.0\n", 27.0)
    text = "".join(f"{g.name}_dvbe_mv = 5x4\n" for g in arrays())
    with pytest.raises(measure.MeasureError):
        measure.pnp_errors(text, 27.0)


def test_post_script_needs_temperature(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert measure.post_pnp() == 1


@pytest.fixture(scope="module")
def pnp_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pnp")
    generator = PnpArray("pnp_shift", emitter_um=0.68)
    return magic.run(generator.layout(), folder / "magic", port_order=generator.ports())


def test_built_array_is_centred(pnp_gds):
    report = geometry.check_pnp(pnp_gds)
    assert sorted(report.groups.values()) == [1, 8]
    assert report.problems == []


@pytest.mark.parametrize("dx, fails", [(15, True), (-15, True), (5, False)])
def test_one_outer_emitter_shifted(pnp_gds, tmp_path, dx, fails):
    shifted = tmp_path / "shifted.gds"
    shift_polygon(pnp_gds, shifted, DIFF, 0, dx, inside=NWELL)
    report = geometry.check_pnp(shifted)

    # the centroid of the eight moves by d / 8, so only the pairing sees a 15 nm shift
    assert report.centroid_offsets["E8"] == pytest.approx(abs(dx) / 8, abs=0.6)
    assert report.worst_pair_nm == pytest.approx(abs(dx), abs=0.6)
    assert bool(report.problems) is fails


def test_centre_emitter_shifted_fails(pnp_gds, tmp_path):
    shifted = tmp_path / "centre.gds"
    shift_polygon(pnp_gds, shifted, DIFF, 4, 15, inside=NWELL)
    report = geometry.check_pnp(shifted)
    assert report.centroid_offsets["E8"] == pytest.approx(15, abs=0.6)
    assert report.problems
