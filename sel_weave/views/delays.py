"""Specify delays for the Verilog view, read from our Liberty at the one operating point of
sel_weave/views/specify.yaml (views.point: which Liberty, the input slew and the load; bilinear
in the NLDM tables). Values are kept whole; the Verilog prints them to its 1 ps precision
(rounded once). sel_weave.verify.specify reads the tables apart from this module and compares."""
import itertools
import re
from pathlib import Path

from ..cells import describe
from . import libread as L
from . import point as P
from .verilog import timing_arcs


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


def _groups(cell, frm, to, ttype, cond, names):
    """Timing groups for a specify path: the unconditional group, or the conditional
    groups whose `when` states together make up exactly the path's condition."""
    groups = [t for t in L.timings(cell, to, frm)
              if t.attr("timing_type", "combinational") == ttype]
    if cond is None:
        plain = [t for t in groups if t.attr("when") is None]
        return plain[:1] or groups
    want = _truth(cond, names)
    parts = [t for t in groups if t.attr("when") is not None and _truth(t.attr("when"), names) <= want]
    covered = set().union(*(_truth(t.attr("when"), names) for t in parts)) if parts else set()
    if covered == want:
        return parts
    # One unconditional group holds wherever the path is sensitized (e.g. A->Z of a
    # tri-state, whose enable state is implied by three_state).
    return [t for t in groups if t.attr("when") is None][:1]


def cell_delays(lib, name):
    spec = describe(name)
    cell = lib.one("cell", name)
    p = P.load()
    # A path that covers several Liberty states takes the slowest of them.
    at = lambda ts, kind: max(L.table(lib, t.one(kind)).at(p.slew_ns, p.load_pf) for t in ts)
    out = {}
    for a in timing_arcs(spec):
        if a.ifnone:
            continue
        names = list(spec.function.inputs)
        if a.kind == "data":
            t = _groups(cell, a.frm, a.to, "combinational", a.cond, names)
            if not t:
                raise L.LibertyError(f"{name}: no Liberty timing for {a.key}")
            out[a.key] = {"rise": at(t, "cell_rise"), "fall": at(t, "cell_fall")}
        else:
            en = _groups(cell, a.frm, a.to, "three_state_enable", a.cond, names)
            dis = _groups(cell, a.frm, a.to, "three_state_disable", a.cond, names)
            if not en or not dis:
                raise L.LibertyError(f"{name}: no three-state timing for {a.key}")
            z1, z0 = at(en, "cell_rise"), at(en, "cell_fall")
            out[a.key] = {"01": z1, "10": z0, "0z": at(dis, "cell_rise"), "z1": z1,
                          "1z": at(dis, "cell_fall"), "z0": z0}
    return out


def liberty_delays(views_dir, names):
    """{cell: {arc key: delays}} from the spec's Liberty in views_dir (libs/), or None when
    that file does not exist yet."""
    lib_path = Path(views_dir) / P.load().liberty
    if not lib_path.exists():
        return None
    lib = L.parse_file(lib_path)
    return {n: cell_delays(lib, n) for n in names}
