"""Stick diagrams: plain data describing a cell's topology, no geometry.

A cell is a left-to-right sequence of columns shared by the N row (bottom) and the
P row (top). A `Diff` column holds source/drain entries, a `Gate` column holds poly.
Between the rows lies the channel with three Metal1 tracks: 'lo', 'mid', 'hi'.
Links say how nets are strapped: Metal1 wires and jogs, poly jogs, Metal2 bridges.
"""
from .model import (Bridge, Break, Contact, Diff, Gate, Jog, PolyJog, Shared, Sticks,
                    StickError, Tap, Wire, TRACKS)

__all__ = ["Bridge", "Break", "Contact", "Diff", "Gate", "Jog", "PolyJog", "Shared",
           "Sticks", "StickError", "Tap", "Wire", "TRACKS"]
