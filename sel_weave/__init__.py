"""sel-weave: mux and tri-state standard cells for IHP SG13G2.

Pipeline, one package per stage:
    cells (descriptions) -> netlist (Hdl21 -> CDL/SPICE) + sticks -> compact (klayout.db)
    -> views (LEF, Verilog, ...) -> verify (DRC, LVS, simulation, abutment).
"""


class SelWeaveError(Exception):
    """Base of every error the library raises on bad input or a failed stage."""
