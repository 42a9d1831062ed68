# Loop probe of the ota bench on a loop of known gain

import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from tests import decks

# Three poles and a driver that the load divides, as the OTA output and the follower gate do.
# The loop regulates xdut.vr to Vcont, as the bench's operating point check expects.
GAIN = 1000.0
FOLLOWER = 0.9
POLES_HZ = (100.0, 1e6, 10e6)
DRIVER_OHM = 1e6

LOOP = f"""* behavioural loop for the probe
.param vc = 0.4 vdd = 1.8
Vcont vcont 0 {{vc}}
Efollow xdut.vr 0 gate 0 {FOLLOWER}
Gfirst n1 0 xdut.vr vcont 1e-6
Rfirst n1 0 {GAIN / 1e-6}
Cfirst n1 0 {1 / (2 * math.pi * POLES_HZ[0] * GAIN / 1e-6)}
Esecond n2a 0 n1 0 1
Rsecond n2a n2 1k
Csecond n2 0 {1 / (2 * math.pi * POLES_HZ[1] * 1e3)}
Edrive drive 0 n2 0 1
Rdrive drive otaout {DRIVER_OHM}
Cgate gate 0 {1 / (2 * math.pi * POLES_HZ[2] * DRIVER_OHM)}
Vprobe otaout gate dc 0 ac 1
Iprobe 0 gate dc 0 ac 0
"""


def hand_loop(frequency):
    s = 2j * math.pi * frequency
    value = GAIN * FOLLOWER
    for pole in POLES_HZ:
        value /= 1 + s / (2 * math.pi * pole)
    return value


def hand_figures():
    frequencies = np.logspace(0, 9, 200001)
    magnitude = np.abs([hand_loop(f) for f in frequencies])
    unity = frequencies[np.argmax(magnitude < 1)]
    phase = math.degrees(cmath.phase(hand_loop(unity)))
    return 20 * math.log10(abs(hand_loop(1.0))), unity / 1e3, 180 + phase


def bench_control():
    text = Path("benches/ota.sp").read_text()
    start = text.index(".control")
    return text[start:text.index(".endc") + len(".endc")]


def test_probe_reads_a_loop_of_known_gain(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text(LOOP + bench_control() + "\n.end\n")
    log = decks.ngspice(deck, timeout=120)
    figures = {name: decks.figure(log, name) for name in ("loop_gain_db", "unity_gain_khz", "phase_margin_deg")}
    assert all(len(values) == 3 for values in figures.values()), log

    gain_db, unity_khz, margin = hand_figures()
    print(f"hand: {gain_db:.3f} dB, {unity_khz:.3f} kHz, {margin:.3f} deg; bench: {figures}")
    assert figures["loop_gain_db"] == pytest.approx([gain_db] * 3, abs=0.05)
    assert figures["unity_gain_khz"] == pytest.approx([unity_khz] * 3, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx([margin] * 3, abs=0.5)

