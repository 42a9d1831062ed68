# Truth tables of the gate cells

import shutil
import subprocess
from pathlib import Path

import pytest

from terramp import truth
from terramp.blocks import gates

ROOT = Path(__file__).resolve().parents[1]
CELLS = list(truth.TABLES)


def log_of(values: dict[str, float]) -> str:
    return "\n".join(f"{name} = {value:e}" for name, value in values.items()) + "\n"


def clean_log(cell: str, shift: float = 0.0) -> dict[str, float]:
    table = truth.TABLES[cell]
    return {f"{name.lower()}_{index}": (truth.VDD if level else 0.0) + shift
            for index, (_, expected) in enumerate(table.steps) for name, level in zip(table.outputs, expected)}


def test_gray_order_holds_every_vector_once():
    print("gray order of three inputs")
    vectors = truth.gray(3)
    assert sorted(vectors[:-1]) == sorted({tuple(v) for v in vectors[:-1]})
    assert len(vectors) == 9 and vectors[0] == vectors[-1]
    for one, two in zip(vectors, vectors[1:]):
        assert sum(a != b for a, b in zip(one, two)) == 1


def test_levels_just_inside_pass_and_just_past_fail():
    print("an output just inside and just past each level")
    values = clean_log("nand2")
    high = next(key for key, value in values.items() if value > 1)
    low = next(key for key, value in values.items() if value < 1)
    assert truth.judge("nand2", truth.TABLES["nand2"], log_of(values | {high: truth.HIGH + 0.001})) == []
    assert truth.judge("nand2", truth.TABLES["nand2"], log_of(values | {high: truth.HIGH - 0.001}))
    assert truth.judge("nand2", truth.TABLES["nand2"], log_of(values | {low: truth.LOW - 0.001})) == []
    assert truth.judge("nand2", truth.TABLES["nand2"], log_of(values | {low: truth.LOW + 0.001}))


def test_missing_or_garbled_output_fails():
    print("a log without a step and a log with text for a number")
    values = clean_log("nor2")
    first = next(iter(values))
    with pytest.raises(truth.TruthError):
        truth.judge("nor2", truth.TABLES["nor2"], log_of({k: v for k, v in values.items() if k != first}))
    with pytest.raises(truth.TruthError):
        truth.judge("nor2", truth.TABLES["nor2"], log_of(values).replace(f"{first} =", f"{first} = nan #"))


def test_unknown_cell_missing_netlist_and_missing_port_fail(tmp_path):
    print("an unknown cell, a missing netlist and a netlist without Y")
    with pytest.raises(truth.TruthError):
        truth.run("nokit_gate", tmp_path / "x.spice", tmp_path)
    with pytest.raises(truth.TruthError):
        truth.run("inv1", tmp_path / "missing.spice", tmp_path)
    netlist = tmp_path / "inv1.spice"
    netlist.write_text(".subckt inv1 A Z VDD VSS\n.ends\n")
    with pytest.raises(truth.TruthError):
        truth.run("inv1", netlist, tmp_path)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if not (ROOT / "build/gds/edgeff.gds").is_file():
        pytest.fail("the gate cells are not built; run make blocks first")
    work = tmp_path_factory.mktemp("extracted")
    print("signoff extract of the gate cells")
    done = subprocess.run(["signoff", "extract", "signoff/pwll.toml", *CELLS, "--out", str(work / "log"),
                           "--to", str(work / "netlists")], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    return work


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_cell_holds_its_truth_table(extracted, cell):
    print(f"truth table of {cell} on its extracted netlist at tt")
    wrong = truth.run(cell, extracted / "netlists" / f"{cell}.spice", extracted / "runs")
    assert wrong == []


def test_nand2_pfet_gate_fault_fails_truth_table_and_lvs(tmp_path):
    print("the planted nand2 fault on a copy of the generator")
    copy = tmp_path / "copy"
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if (ROOT / name).is_file():
            shutil.copyfile(ROOT / name, target)
    shutil.copytree(ROOT / "build/spice", copy / "build/spice")
    patch = ROOT / "tests/faults/nand2_pfet_gate.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    subprocess.run([shutil.which("python3.11") or "python3.11", "-m", "terramp", "blocks", "nand2", "--out", "build"],
                   cwd=copy, check=True, capture_output=True, env={**__import__("os").environ, "PYTHONPATH": str(copy)})

    print("truth table of the patched nand2")
    netlist = truth.extract(copy / "build/gds/nand2.gds", "nand2", tmp_path / "runs")
    wrong = truth.run("nand2", netlist, tmp_path / "runs")
    assert any("A=1 B=0" in line for line in wrong), wrong

    print("LVS of the patched nand2")
    done = subprocess.run(["signoff", "extract", "signoff/pwll.toml", "nand2", "--out", str(tmp_path / "log"),
                           "--to", str(tmp_path / "netlists")], cwd=copy, capture_output=True, text=True, timeout=900)
    assert done.returncode != 0 and "does not match" in done.stdout + done.stderr


def test_clean_nand2_passes_own_extraction(tmp_path):
    print("truth table of the clean nand2 from Magic alone, the route the planted case takes")
    netlist = truth.extract(ROOT / "build/gds/nand2.gds", "nand2", tmp_path)
    assert truth.run("nand2", netlist, tmp_path) == []


def test_gate_names_match_the_tables():
    assert set(gates.GATES) == set(truth.TABLES)
