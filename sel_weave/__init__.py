"""sel-weave: mux and tri-state standard cells for IHP SG13G2.

Pipeline, one package per stage:
    cells (descriptions) -> netlist (Hdl21 -> CDL/SPICE) + sticks -> compact (klayout.db)
    -> views (LEF, Verilog, ...) -> verify (DRC, LVS, simulation, abutment).
"""


class SelWeaveError(Exception):
    """Base of every error the library raises on bad input or a failed stage."""


def nproc() -> int:
    """Cores this process may use (as `nproc`: respects taskset/cgroup affinity, unlike
    os.cpu_count()), so that a 2-core CI machine is sized as one."""
    import os
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1
