"""Netlists of a cell's Circuit, generated through Hdl21.

to_cdl    -> the LVS reference (M device lines that KLayout's LVS reader builds devices from)
to_spice  -> the simulation netlist (X calls to the kit's sg13_lv_nmos/pmos subcircuits)
"""
from .hdl21_gen import NetlistError, to_cdl, to_module, to_spice, write_views

__all__ = ["NetlistError", "to_cdl", "to_module", "to_spice", "write_views"]
