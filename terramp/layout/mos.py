# MOS fingers

from __future__ import annotations

from dataclasses import dataclass

from . import rules as r
from .rules import Mosfet
from .tcl import Box, Cell, snap


@dataclass
class Finger:
    """Terminal shapes of one drawn finger, in cell coordinates."""

    gate: Box
    left: Box
    right: Box
    channel: Box
    dummy: bool


def gate_contact(l: int, w: int) -> Box:
    """The poly contact above the channel, for a finger whose channel starts at the origin."""
    y0 = w + r.POLY_CONTACT_TO_DIFF
    if l >= r.LICON + 2 * r.POLY_ENCLOSURE_END:
        return Box(r.POLY_ENCLOSURE_END, y0, l - r.POLY_ENCLOSURE_END, y0 + r.LICON)
    centre = snap(l / 2)
    return Box(centre - 85, y0, centre + 85, y0 + r.LICON)


def pitch(l: int) -> int:
    return l + 2 * r.DIFF_EXTENSION + r.DIFF_SPACE


def top(l: int, w: int) -> int:
    """Height of the finger's gate pad above the channel origin."""
    return gate_contact(l, w).y1 + r.MCON_M1_SIDE


def draw(cell: Cell, device: Mosfet, x: int, y: int, w: int, l: int,
         dummy: bool = False) -> Finger:
    """Draw one finger whose channel has its lower-left corner at (x, y)."""
    channel = Box(x, y, x + l, y + w)
    left_diff = Box(x - r.DIFF_EXTENSION, y, x, y + w)
    right_diff = Box(x + l, y, x + l + r.DIFF_EXTENSION, y + w)
    contact_y = (y + 60, y + w - 60)
    left_contact = Box(x - r.LICON_TO_GATE - r.LICON, contact_y[0], x - r.LICON_TO_GATE, contact_y[1])
    right_contact = Box(x + l + r.LICON_TO_GATE, contact_y[0], x + l + r.LICON_TO_GATE + r.LICON, contact_y[1])

    # diffusion and gate
    cell.paint(device.diffusion, left_diff)
    cell.paint(device.diffusion, right_diff)
    cell.paint(device.channel, channel)
    cell.paint("poly", Box(x, y - r.POLY_ENDCAP, x + l, y))

    # gate contact pad
    contact = gate_contact(l, w).moved(x, y)
    pad = Box(min(x, contact.x0 - r.POLY_ENCLOSURE_END), contact.y0 - r.POLY_ENCLOSURE,
              max(x + l, contact.x1 + r.POLY_ENCLOSURE_END), contact.y1 + r.POLY_ENCLOSURE)
    cell.paint("poly", Box(x, y + w, x + l, pad.y0))
    cell.paint("poly", pad)
    gate_li = Box(contact.x0 - r.LI_ENCLOSURE_END, contact.y0, contact.x1 + r.LI_ENCLOSURE_END, contact.y1)
    cell.paint("li", gate_li)
    cell.paint("pc", contact)

    # source and drain contacts on li
    for box in (left_contact, right_contact):
        cell.paint("li", Box(box.x0, y - 20, box.x1, y + w + 20))
        cell.paint(device.contact, box)

    if dummy:
        return _tie_dummy(cell, left_contact, right_contact, gate_li, channel)

    # straps on metal1
    gate_m1 = Box(contact.x0 - r.MCON_M1_END, contact.y0 - r.MCON_M1_SIDE,
                  contact.x1 + r.MCON_M1_END, contact.y1 + r.MCON_M1_SIDE)
    centre = snap((contact.x0 + contact.x1) / 2)
    half = r.STRAP // 2
    gate_m1 = gate_m1.union(Box(centre - half, gate_m1.y0, centre + half, gate_m1.y1))
    cell.paint("m1", gate_m1)
    cell.paint("mcon", contact)
    straps = []
    for box in (left_contact, right_contact):
        centre = snap((box.x0 + box.x1) / 2)
        strap = Box(centre - half, y, centre + half, y + w)
        cell.paint("m1", strap)
        cell.paint("mcon", box)
        straps.append(strap)
    return Finger(gate=gate_m1, left=straps[0], right=straps[1], channel=channel, dummy=False)


def _tie_dummy(cell: Cell, left: Box, right: Box, gate_li: Box, channel: Box) -> Finger:
    """Join the dummy's source, drain and gate on li, below and above the channel."""
    low = channel.y0 - r.POLY_ENDCAP - 120
    cell.paint("li", Box(left.x0, low - 170, right.x1, low))
    cell.paint("li", Box(left.x0, low - 170, left.x1, channel.y0))
    cell.paint("li", Box(right.x0, low - 170, right.x1, channel.y0))
    cell.paint("li", Box(left.x0, channel.y1, left.x1, gate_li.y1))
    cell.paint("li", Box(left.x0, gate_li.y0, gate_li.x1, gate_li.y1))
    tie = Box(left.x0, low - 170, left.x1, gate_li.y1)
    return Finger(gate=gate_li, left=tie, right=Box(right.x0, low - 170, right.x1, channel.y1),
                  channel=channel, dummy=True)
