"""Circuit -> Hdl21 module -> SPICE text (CDL for LVS, SPICE for ngspice)."""
import io
import os
import re
import tempfile
from decimal import Decimal
from pathlib import Path

import hdl21 as h
from hdl21.external_module import SpiceType
from hdl21.prefix import µ

from .. import SelWeaveError
from ..cells.model import Circuit

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
BULK = {"nmos": "VSS", "pmos": "VDD"}


class NetlistError(SelWeaveError):
    """A Circuit Hdl21 cannot turn into a netlist, or an emitted netlist that fails a check."""


@h.paramclass
class MosParams:
    # Scalars must carry a prefix: a bare 0.64 is emitted as 0.64 (metres).
    w = h.Param(dtype=h.Scalar, desc="width per finger", default=1 * µ)
    l = h.Param(dtype=h.Scalar, desc="length", default=Decimal("0.13") * µ)
    ng = h.Param(dtype=int, desc="fingers", default=1)
    m = h.Param(dtype=int, desc="multiplier", default=1)


def _mos(model, spicetype):
    return h.ExternalModule(name=model, port_list=[h.Inout(name=p) for p in "dgsb"],
                            paramtype=MosParams, spicetype=spicetype)


# SpiceType.MOS -> 'm' primitive lines (LVS); SUBCKT -> 'x' calls into the kit models (ngspice).
_EXT = {
    "cdl": {k: _mos(v, SpiceType.MOS) for k, v in MODELS.items()},
    "spice": {k: _mos(v, SpiceType.SUBCKT) for k, v in MODELS.items()},
}


def _um(value):
    # Decimal of a rounded string: 0.64*3 must print as 1.92u, not 1.9200000000000002u.
    return Decimal(str(round(float(value), 4))) * µ


def _inst_name(dev_name):
    # Hdl21 prefixes 'm'/'x' itself; drop a leading M so "MNO" is emitted as "mNO" -> "MNO".
    return dev_name[1:] if len(dev_name) > 1 and dev_name[0] in "Mm" else dev_name


def to_module(circuit: Circuit, flavour="spice") -> h.Module:
    """Hdl21 module of the circuit: ports in order outputs, inputs, VDD, VSS."""
    if flavour not in _EXT:
        raise NetlistError(f"unknown netlist flavour '{flavour}'")
    nets = circuit.nets
    if len(set(nets)) != len(nets):
        raise NetlistError(f"{circuit.name}: duplicate net names in {nets}")
    if len({x.lower() for x in nets}) != len(nets):
        # SPICE readers fold case: 'A' and 'a' would be shorted in every netlist.
        raise NetlistError(f"{circuit.name}: net names differ only by case in {nets}")
    mod = h.Module(name=circuit.name)
    sig = {}
    for name in circuit.outputs:
        sig[name] = mod.add(h.Output(name=name))
    for name in circuit.inputs:
        sig[name] = mod.add(h.Input(name=name))
    for name in ("VDD", "VSS"):
        sig[name] = mod.add(h.Inout(name=name))
    for name in circuit.internal:
        sig[name] = mod.add(h.Signal(name=name))
    seen = set()
    for d in circuit.devices:
        if d.kind not in MODELS:
            raise NetlistError(f"{circuit.name}: device {d.name} has kind '{d.kind}'")
        for net in (d.d, d.g, d.s):
            if net not in sig:
                raise NetlistError(f"{circuit.name}: device {d.name} uses undeclared net '{net}'")
        iname = _inst_name(d.name)
        if iname in seen or iname in sig:
            raise NetlistError(f"{circuit.name}: device name {d.name} clashes")
        seen.add(iname)
        params = MosParams(w=_um(d.w), l=_um(d.l), ng=int(d.ng), m=1)
        inst = _EXT[flavour][d.kind](params)(d=sig[d.d], g=sig[d.g], s=sig[d.s], b=sig[BULK[d.kind]])
        inst.name = iname
        mod.add(inst)
    return mod


def _netlist(circuit, flavour):
    buf = io.StringIO()
    try:
        h.netlist(to_module(circuit, flavour), buf, fmt="spice")
    except NetlistError:
        raise
    except Exception as e:  # Hdl21 raises plain RuntimeError/ValueError on bad input
        raise NetlistError(f"{circuit.name}: Hdl21 could not netlist: {e}") from e
    return buf.getvalue()


def _join_continuations(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out and not out[-1].startswith("*"):
            out[-1] = out[-1].rstrip() + " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def to_spice(circuit: Circuit) -> str:
    """Simulation netlist: `.SUBCKT` with X calls to sg13_lv_nmos/pmos (w/l in um, ng, m)."""
    return _netlist(circuit, "spice")


_PARAM = re.compile(r"(\w+)='([^']*)'")


def to_cdl(circuit: Circuit) -> str:
    """LVS reference netlist: one `M d g s b model w=..u l=..u ng=.. m=..` line per device.

    Hdl21 emits the M lines itself (SpiceType.MOS); only the layout of the text is changed:
    continuation lines are joined, parameter quotes dropped ('0.64u' is an expression
    to a SPICE reader, a plain value to CDL readers) and the 'm' prefix upper-cased.
    """
    lines = []
    for line in _join_continuations(_netlist(circuit, "cdl")):
        if line[:1] in ("m", "M"):
            line = "M" + _PARAM.sub(r"\1=\2", line[1:])
        lines.append(line)
    text = "\n".join(lines).strip() + "\n"
    _check_cdl(circuit, text)
    return text


_MLINE = re.compile(r"^M(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=(\S+) l=(\S+) ng=(\d+) m=(\d+)$")


def _check_cdl(circuit, text):
    """Fail loudly if Hdl21 ever changes what it emits (units, order, line shape)."""
    mlines = [l for l in text.splitlines() if l.startswith("M")]
    if len(mlines) != len(circuit.devices):
        raise NetlistError(f"{circuit.name}: {len(mlines)} M lines for {len(circuit.devices)} devices")
    for line, d in zip(mlines, circuit.devices):
        m = _MLINE.match(line)
        if not m:
            raise NetlistError(f"{circuit.name}: unexpected CDL device line: {line!r}")
        w = m.group(7)
        if not w.endswith("u") or abs(float(w[:-1]) - d.w) > 1e-6:
            raise NetlistError(f"{circuit.name}: {d.name} width {w!r} is not {d.w}u")
    header = f".SUBCKT {circuit.name} " + " ".join(circuit.pins)
    if header not in text.splitlines():
        raise NetlistError(f"{circuit.name}: CDL lacks the header {header!r}")


from ..fileio import write_atomic as _write_atomic


def write_views(circuit: Circuit, outdir) -> dict:
    """Write <cell>.cdl and <cell>.spice into outdir; return {'cdl': path, 'spice': path}."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    paths = {"cdl": outdir / f"{circuit.name}.cdl", "spice": outdir / f"{circuit.name}.spice"}
    texts = {"cdl": to_cdl(circuit), "spice": to_spice(circuit)}
    for k, p in paths.items():
        _write_atomic(p, texts[k])
    return paths
