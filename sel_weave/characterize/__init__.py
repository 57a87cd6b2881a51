"""Characterization on ngspice (no charlib/lctime): timing, power, capacitance and leakage
tables for Liberty, with arcs found from each cell's logic function.

    data = characterize(["sw_mux2_cm_1"], "typ")          # -> LibraryData
    sel_weave.views.liberty.write_liberty(data, "typ", path)

Templates, indices, units and thresholds come from the kit's own Liberty files (kitlib.py);
the bench and its measurement definitions are documented in bench.py. The Liberty files are
checked by a second bench that shares no code with this package (sel_weave.verify.resim).
"""
from .bench import BenchError, R_WEAK, DISABLE_FRACTION
from .data import CellData, InputPin, LibraryData, OutputPin, PowerGroup, TimingGroup
from .engine import Target, characterize, default_jobs, kit_target, make_target
from .errors import CharError
from .kitlib import CORNERS, corner_info
from ..views.libread import LibertyError

LibertyParseError = LibertyError    # the reader's error under its former name here

__all__ = ["BenchError", "CellData", "CharError", "CORNERS", "DISABLE_FRACTION",
           "InputPin", "LibertyError", "LibertyParseError", "LibraryData", "OutputPin", "PowerGroup",
           "R_WEAK", "Target", "TimingGroup", "characterize", "corner_info", "default_jobs",
           "kit_target", "make_target"]
