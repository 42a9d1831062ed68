# Common-centroid placement

from __future__ import annotations

from dataclasses import dataclass

from .tcl import LayoutError


@dataclass(frozen=True)
class Slot:
    device: str
    flipped: bool


def place(counts: dict[str, int], rows: int) -> list[list[Slot]]:
    """Place fingers on a grid so that every finger has a partner of its device
    at the point reflection through the grid centre.

    Partners are drawn mirrored (source and drain exchanged), so each device has as
    many fingers facing one way as the other.
    """
    if rows < 1:
        raise LayoutError(f"rows = {rows} must be at least 1")
    for device, count in counts.items():
        if count < 1:
            raise LayoutError(f"device {device} has {count} fingers; it needs at least one")
    total = sum(counts.values())
    if total % rows:
        raise LayoutError(f"rows = {rows} does not divide the {total} fingers")
    columns = total // rows

    odd = [device for device, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise LayoutError(
            f"the ratio cannot be placed in common centroid: {', '.join(odd)} each have an odd "
            "finger count, and only one finger can sit on the centre")
    if odd and (rows % 2 == 0 or columns % 2 == 0):
        raise LayoutError(
            f"the ratio cannot be placed in common centroid: {odd[0]} has an odd finger count, "
            f"and a {rows} x {columns} grid has no centre slot")

    # spread the first half evenly, then reflect it
    half = total // 2
    share = {device: count // 2 for device, count in counts.items()}
    placed = {device: 0 for device in counts}
    sequence = []
    for step in range(half):
        device = max(counts, key=lambda d: (share[d] * (step + 1) / half - placed[d]) if share[d] else -1e9)
        placed[device] += 1
        sequence.append(device)
    if placed != share:
        raise LayoutError(f"internal placement error: {placed} against {share}")

    # fill the first half in serpentine order, so that rows alternate like a checkerboard
    snake = [row * columns + (column if row % 2 == 0 else columns - 1 - column)
             for row in range(rows) for column in range(columns)]
    first = [index for index in snake if index < half]
    flat: list[Slot | None] = [None] * total
    for index, device in zip(first, sequence):
        flat[index] = Slot(device, False)
        flat[total - 1 - index] = Slot(device, True)
    if odd:
        flat[half] = Slot(odd[0], False)
    return [flat[row * columns:(row + 1) * columns] for row in range(rows)]
