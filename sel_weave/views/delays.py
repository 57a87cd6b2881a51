"""Specify delays for the Verilog view, read from our typ Liberty at one operating point
(input slew 0.1 ns, load 10 fF, bilinear in the NLDM tables)."""
import itertools
import re
from pathlib import Path

from ..cells import describe
from . import libread as L
from .verilog import timing_arcs

SLEW_NS, LOAD_PF = 0.1, 0.010


def _truth(expr, names):
    """Set of assignments (tuples over names) where a Liberty/Verilog condition holds."""
    py = expr.replace("&", " and ").replace("*", " and ").replace("|", " or ").replace("+", " or ")
    py = re.sub(r"[!~]", " not ", py)
    out = set()
    for vals in itertools.product((0, 1), repeat=len(names)):
        env = dict(zip(names, map(bool, vals)))
        if eval(py, {"__builtins__": {}}, env):   # only pin names and boolean operators
            out.add(vals)
    return out


def _group(cell, frm, to, ttype, cond, names):
    groups = [t for t in L.timings(cell, to, frm)
              if t.attrs.get("timing_type", "combinational") == ttype]
    if cond is None:
        plain = [t for t in groups if "when" not in t.attrs]
        return (plain or groups)[0] if (plain or groups) else None
    want = _truth(cond, names)
    for t in groups:
        if "when" in t.attrs and _truth(t.attrs["when"], names) == want:
            return t
    return None


def cell_delays(lib, name):
    spec = describe(name)
    cell = lib.one("cell", name)
    at = lambda t, kind: round(L.table(lib, t.one(kind)).at(SLEW_NS, LOAD_PF), 4)
    out = {}
    for a in timing_arcs(spec):
        if a.ifnone:
            continue
        names = list(spec.function.inputs)
        if a.kind == "data":
            t = _group(cell, a.frm, a.to, "combinational", a.cond, names)
            if t is None:
                raise L.LibertyError(f"{name}: no Liberty timing for {a.key}")
            out[a.key] = {"rise": at(t, "cell_rise"), "fall": at(t, "cell_fall")}
        else:
            en = _group(cell, a.frm, a.to, "three_state_enable", a.cond, names)
            dis = _group(cell, a.frm, a.to, "three_state_disable", a.cond, names)
            if en is None or dis is None:
                raise L.LibertyError(f"{name}: no three-state timing for {a.key}")
            z1, z0 = at(en, "cell_rise"), at(en, "cell_fall")
            out[a.key] = {"01": z1, "10": z0, "0z": at(dis, "cell_rise"), "z1": z1,
                          "1z": at(dis, "cell_fall"), "z0": z0}
    return out


def liberty_delays(lib_path, names):
    """{cell: {arc key: delays}} or None when the Liberty file does not exist yet."""
    if not Path(lib_path).exists():
        return None
    lib = L.read(lib_path)
    return {n: cell_delays(lib, n) for n in names}
