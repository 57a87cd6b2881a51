"""The resume cache of `characterize --resume` (make views): a job's key follows what
decides its result, so a changed netlist never reuses an old result, while Magic's varying
element order of the same extraction does."""
from dataclasses import replace
from pathlib import Path

from sel_weave.characterize.bench import Job
from sel_weave.characterize.engine import _cache_key

REPO = Path(__file__).resolve().parents[1]
WORK = REPO / "build" / "test_char_cache"

NETLIST = """.subckt inv A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.58u l=0.13u
C0 A Y 0.1f
C1 Y VSS 0.5f
.ends
"""


def _job(netlist: Path, workdir="w1") -> Job:
    return Job(cell="inv", corner="typ", kind="leak", netlist=str(netlist), subckt="inv",
               ports=("A", "Y", "VDD", "VSS"), inputs=("A",), outputs=("Y",), three_state=(),
               workdir=workdir, states=((("A", 0),), (("A", 1),)))


def test_key_ignores_paths_and_element_order_but_not_values():
    WORK.mkdir(parents=True, exist_ok=True)
    a, b, c = WORK / "a.spice", WORK / "b.spice", WORK / "c.spice"
    a.write_text(NETLIST)
    lines = NETLIST.splitlines()
    b.write_text("\n".join(lines[:3] + [lines[4], lines[3]] + lines[5:]) + "\n")   # caps swapped
    c.write_text(NETLIST.replace("0.5f", "0.6f"))                                # a value changed
    k = _cache_key(_job(a))
    assert k == _cache_key(_job(b, workdir="elsewhere"))
    assert k != _cache_key(_job(c))
    assert k != _cache_key(replace(_job(a), corner="slow"))
