"""The kit LVS, and it alone, fails a cell whose CDL is damaged while its layout is the signed-off
one: two ports exchanged on the `.subckt` line (signal ports; VDD and VSS), one device's L one
grid step longer and one shorter, one W one step wider (one step narrower is the fault suite's,
tests/test_faults.py). A just-inside copy -- the same W and the same L written in other units --
passes.

Each damaged copy is a COPY of the sign-off's CDL, edited here; its layout is the sign-off's GDS
itself. The kit DRC runs on it in the same library run as the LVS and is clean; the sign-off's
other gates (schematic function, Magic extraction simulated against the Verilog at tt and ss,
Liberty against the re-simulation, novelty) passed on those very bytes and read no CDL; the LVS
fails naming the device and its parameter, or the exchanged pins. The undamaged original matches
in the same run.

The ports are exchanged on the `.subckt` line only (every device line untouched): a one-cell LVS
matches pins by name and would pass it; the library LVS instantiates each cell in its
description's port order (verify.library.description_pins), so the exchanged ports land on the
other pins' nets. A VDD/VSS exchange runs in a library of its own: the library top's VSS is the
one substrate net of every layout, so its mismatch there could not be given to one layout.
"""
import hashlib
import random
import re
from pathlib import Path

import pytest

from sel_weave.cells import RELEASE
from sel_weave.verify import library
from sel_weave.verify.damage import grid_step

OUT = Path(__file__).resolve().parents[1] / "build" / "test_lvs_damage"
SEED = 1729          # fixed: CI damages the same devices every run
STEP_UM = grid_step() / 1000          # dbu are nm: one grid step, 0.005 um
_MOS = re.compile(r"^(M\S+) .*$", re.M)


def _ports(text: str, a: str, b: str) -> str:
    """Ports a and b exchanged on the .SUBCKT line; nothing else changed."""
    def head(m):
        ports = m.group(2).split()
        assert a in ports and b in ports, ports
        return m.group(1) + " ".join({a: b, b: a}.get(p, p) for p in ports)
    return re.sub(r"^(\.SUBCKT \S+ )(.*)$", head, text, count=1, flags=re.M)


def _um(x: float) -> str:
    return f"{round(x, 6):g}u"


def _device(text: str, device: str, param: str, fn) -> str:
    """One parameter (w= or l=, in um as Hdl21 writes it) of one MOS line rewritten by fn."""
    def line(m):
        return re.sub(rf"\b{param}=([0-9.]+)u\b", lambda p: f"{param}={fn(float(p.group(1)))}", m.group(0), count=1)
    out, n = re.subn(rf"^{re.escape(device)} .*$", line, text, count=1, flags=re.M)
    assert n == 1, device
    return out


def _pick(cell: str, case: str, root: Path) -> str:
    """The device a case damages, drawn from the cell's MOS lines by SEED."""
    devices = _MOS.findall((root / "netlist" / f"{cell}.cdl").read_text())
    return random.Random(f"{SEED}:{case}:{cell}").choice(sorted(devices))


# (case, cell, what changes, caught by the LVS)
CASES = [
    ("ports-a0-a1", "sw_mux2_cm_1", ("ports", "A0", "A1"), True),
    ("ports-a0-a1", "sw_mux2_tg_2", ("ports", "A0", "A1"), True),
    ("ports-a-te", "sw_einvn_tg_1", ("ports", "A", "TE_B"), True),
    ("ports-vdd-vss", "sw_einvn_cm_2", ("ports", "VDD", "VSS"), True),
    ("l-longer", "sw_mux2i_cm_1", ("l", +1), True),
    ("l-shorter", "sw_einv_tg_2", ("l", -1), True),
    ("w-wider", "sw_mux2_tg_1", ("w", +1), True),
    ("w-in-nm", "sw_mux2_tg_1", ("w-nm",), False),
    ("l-in-nm", "sw_einv_tg_2", ("l-nm",), False),
]
POWER = ("ports-vdd-vss",)


def _edit(text: str, case: str, cell: str, how, root: Path):
    """(damaged text, what changed, the device or None)."""
    if how[0] == "ports":
        return _ports(text, how[1], how[2]), f".SUBCKT ports {how[1]} and {how[2]} exchanged", None
    dev = _pick(cell, case, root)
    if how[0] in ("l", "w"):
        param, sign = how
        old = float(re.search(rf"^{re.escape(dev)} .*\b{param}=([0-9.]+)u", text, re.M).group(1))
        new = old + sign * STEP_UM
        return _device(text, dev, param, lambda _: _um(new)), f"{dev} {param}={old:g}u -> {new:g}u", dev
    param = how[0][0]
    return (_device(text, dev, param, lambda v: f"{round(v * 1000)}n"),
            f"{dev} {param} written in nm, the same value", dev)


@pytest.fixture(scope="module")
def damaged(signoff):
    """Every case's copy beside its cell's original: one library kit DRC and LVS run for all
    but the power exchange, one of its own for that (LVS and DRC)."""
    root = Path(signoff.paths["json"]).parent
    cases = []
    for case, cell, how, caught in CASES:
        text = (root / "netlist" / f"{cell}.cdl").read_text()
        bad, what, dev = _edit(text, case, cell, how, root)
        assert bad != text, (case, cell)
        dst = OUT / "copies" / case / f"{cell}.cdl"
        dst.parent.mkdir(parents=True, exist_ok=True)
        dst.write_text(bad)
        cases.append((case, cell, how, caught, what, dev, dst))
    runs = {}
    for part, chosen in (("lib", [c for c in cases if c[0] not in POWER]),
                         ("power", [c for c in cases if c[0] in POWER])):
        cells = sorted({c[1] for c in chosen})
        entries = [library.Entry(n, root / "gds" / f"{n}.gds", n, root / "netlist" / f"{n}.cdl") for n in cells]
        entries += [library.Entry(f"{cell}__{case.replace('-', '_')}", root / "gds" / f"{cell}.gds", cell, dst)
                    for case, cell, _, _, _, _, dst in chosen]
        runs[part] = library.check(entries, OUT / part)
    lines = []
    for case, cell, _, caught, what, _, _ in cases:
        run = runs["power" if case in POWER else "lib"]
        lv = run.lvs.cells[f"{cell}__{case.replace('-', '_')}"]
        lines.append(f"{case} {cell}: {what}: LVS {'match' if lv.match else 'MISMATCH'} ({lv.detail})")
    (OUT / "last_run.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return root, cases, runs


def _digest(p: Path) -> str:
    return hashlib.sha256(Path(p).read_bytes()).hexdigest()


@pytest.mark.parametrize("k", range(len(CASES)), ids=[f"{c[0]}-{c[1]}" for c in CASES])
def test_lvs_alone_fails_the_damaged_copy(damaged, signoff, k):
    root, cases, runs = damaged
    case, cell, how, caught, what, dev, dst = cases[k]
    run = runs["power" if case in POWER else "lib"]
    name = f"{cell}__{case.replace('-', '_')}"
    entry = next(e for e in run.library.entries if e.name == name)
    # the layout is the signed-off one, and every gate that reads it passed it
    assert _digest(entry.gds) == _digest(root / "gds" / f"{cell}.gds")
    s = signoff.cells[cell]
    assert s.ok and s.function and s.pex_tt and s.pex_ss and s.novel and not s.liberty_failures, s.line()
    assert run.drc.cells[name].errors == 0 == run.drc.cells[cell].errors, run.drc.cells[name].summary()
    # the CDL copy differs from the original in what the case says, and the original matches
    assert run.lvs.cells[cell].match, run.lvs.cells[cell].detail
    lv = run.lvs.cells[name]
    if not caught:
        assert lv.match, f"{what}: {lv.detail}"
        return
    assert not lv.match, f"{what}: LVS passed"
    if how[0] == "ports":
        a, b = how[1], how[2]
        if case in POWER:
            assert f"net {name}_VDD <-> {name.upper()}_VDD" in lv.detail, lv.detail
            stray = runs["power"].lvs.top_detail
            assert stray == f"circuit {library.LVS_TOP}: NoMatch; net VSS <-> VSS", stray
        else:
            pins = set(re.findall(rf"pin {name}_(\w+) \(layout\) <-> {name.upper()}_(\w+) \(schematic\)", lv.detail))
            assert pins == {(a, b), (b, a)}, lv.detail
    else:
        param = how[0].upper()
        old = float(re.search(r"=([0-9.]+)u -> ", what).group(1))
        new = old + how[1] * STEP_UM
        pat = rf"device \$\d+ <-> {re.escape(dev[1:])}: {param} {old:g} \(layout\) vs {new:g} \(schematic\)"
        assert re.search(pat, lv.detail, re.I), (pat, lv.detail)


def test_only_the_power_exchange_is_left_unattributed(damaged):
    """The library run of every other case has no finding of its top that is not a layout's."""
    _, _, runs = damaged
    assert runs["lib"].lvs.top_ok, runs["lib"].lvs.top_detail
    assert runs["lib"].drc.unattributed == [] and runs["power"].drc.unattributed == []


def test_description_pins_refuse_a_header_of_another_length(tmp_path, signoff):
    """A .SUBCKT line with a port missing is refused by name before any kit run."""
    root = Path(signoff.paths["json"]).parent
    cell = RELEASE[0]
    text = (root / "netlist" / f"{cell}.cdl").read_text()
    bad = tmp_path / f"{cell}.cdl"
    bad.write_text(re.sub(r"^(\.SUBCKT \S+ .*) VSS$", r"\1", text, count=1, flags=re.M))
    with pytest.raises(library.LibraryError, match=r"has 5 ports, its description 6"):
        library.build_library([library.Entry(cell, root / "gds" / f"{cell}.gds", cell, bad)], tmp_path / "lib")
