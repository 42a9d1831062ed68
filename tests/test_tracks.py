# Channel tracks and columns of the block drawer

import pytest

from terramp.blocks.draw import PIN_PITCH, TRACK_PITCH, Pin, Placed, pack, place_beside
from terramp.layout.tcl import Box, LayoutError


def packed(spans, near=()):
    tracks = pack(spans, near)
    print(f"spans {spans}, near {near}: tracks {tracks}")
    return tracks


@pytest.mark.parametrize("names", [("A", "B"), ("B", "A")])
def test_spans_overlapping_by_a_pitch_never_share(names):
    left, right = names
    tracks = packed({left: (0, 4000), right: (4000 - TRACK_PITCH, 9000)})
    assert tracks[left] != tracks[right]


@pytest.mark.parametrize("names", [("A", "B"), ("B", "A")])
def test_spans_a_pitch_apart_share(names):
    left, right = names
    tracks = packed({left: (0, 4000), right: (4000 + TRACK_PITCH, 9000)})
    assert tracks[left] == tracks[right] == 0


def test_gap_one_step_short_of_a_pitch_does_not_share():
    tracks = packed({"A": (0, 4000), "B": (4000 + TRACK_PITCH - 5, 9000)})
    assert tracks["A"] != tracks["B"]


def test_left_edge_first_reuses_the_lowest_free_track():
    # C fits after A on track 0, though B's track 1 would also take it
    tracks = packed({"A": (0, 2000), "B": (1000, 3000), "C": (5000, 6000)})
    assert tracks == {"A": 0, "B": 1, "C": 0}


def test_near_nets_take_the_lowest_tracks_and_a_spare_one():
    tracks = packed({"A": (0, 2000), "N": (5000, 6000)}, near=("N",))
    assert tracks == {"N": 0, "A": 2}


@pytest.mark.parametrize("span", [None, (), (3000,), (3000, 1000), (0, 1000, 2000)],
                         ids=["none", "empty", "start only", "right to left", "three ends"])
def test_net_without_a_span_is_named(span):
    with pytest.raises(LayoutError, match="cannot give LOST a track"):
        packed({"A": (0, 1000), "LOST": span})


def crossing_column(keepout):
    # one row crossed by A, whose pins stand over the keepout
    row = [Placed(Box(0, 0, 20000, 4000), keepout=keepout)]
    pins = {(0, "bottom"): [Pin("A", 8000, 0, "bottom"), Pin("B", 2000, 0, "bottom")],
            (0, "top"): [Pin("A", 8600, 4000, "top")]}
    columns = place_beside([row], pins, {"A": [(0, "bottom"), (0, "top")]}, ["A"])
    print(f"keepout {keepout}: columns {columns}")
    return columns["A"]


def test_column_crosses_a_row_of_plain_gates_at_its_pins():
    assert crossing_column([]) in (8000, 8600)


def test_column_keeps_clear_of_gate_cells_with_metal2():
    x = crossing_column([(5000, 12000)])
    assert x <= 5000 - PIN_PITCH or x >= 12000 + PIN_PITCH
