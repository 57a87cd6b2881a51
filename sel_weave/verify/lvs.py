"""The kit's KLayout LVS (run_lvs.py) of a layout against the Hdl21 netlist.

The runner exits 0 even when the netlists differ, so the verdict is read from the
.lvsdb cross-reference (every circuit, net, device and pin matched) and from the log.
"""
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .kit import KitError, kit_python, kit_root, run


@dataclass
class LvsResult:
    cell: str
    match: bool
    detail: str
    lvsdb: Path
    log: Path

    def summary(self) -> str:
        return f"{self.cell}: LVS {'MATCH' if self.match else 'MISMATCH'} ({self.detail})"


def _parameter_difference(layout: kdb.Device, schematic: kdb.Device) -> str:
    """The primary parameters that differ, 'W 0.58 (layout) vs 0.575 (schematic)'."""
    diffs = []
    for p in layout.device_class().parameter_definitions():
        if p.is_primary:
            x, y = layout.parameter(p.name), schematic.parameter(p.name)
            if abs(x - y) > 1e-9 * max(abs(x), abs(y), 1.0):
                diffs.append(f"{p.name} {x:.6g} (layout) vs {y:.6g} (schematic)")
    return "; ".join(diffs) or "parameters differ"


def _findings(xref, cp) -> list:
    """What does not match in one circuit pair of a cross-reference (empty: it matches)."""
    bad = []
    if cp.status() != kdb.NetlistCrossReference.Match:
        bad.append(f"circuit {cp.first().name if cp.first() else cp.second().name}: {cp.status()}")
    # A pin matched by position but named differently is a mislabelled layout.
    for pair in xref.each_pin_pair(cp):
        a, b = pair.first(), pair.second()
        if a and b and a.name() and b.name() and a.name().upper() != b.name().upper():
            bad.append(f"pin {a.name()} (layout) <-> {b.name()} (schematic)")
    # Devices first: their pairing says what differs, the nets only where.
    for kind, it in (("device", xref.each_device_pair(cp)), ("net", xref.each_net_pair(cp)),
                     ("pin", xref.each_pin_pair(cp))):
        for pair in it:
            a = pair.first().expanded_name() if pair.first() else "-"
            b = pair.second().expanded_name() if pair.second() else "-"
            if kind == "device" and pair.first() and pair.second() \
                    and pair.status() == kdb.NetlistCrossReference.MatchWithWarning:
                # Paired by their nets, but the parameters differ (a W off by a grid
                # step, or two parallel devices combined into one of twice the W).
                bad.append(f"device {a} <-> {b}: {_parameter_difference(pair.first(), pair.second())}")
            elif pair.status() not in (kdb.NetlistCrossReference.Match,
                                       kdb.NetlistCrossReference.MatchWithWarning):
                bad.append(f"{kind} {a} <-> {b}")
    return bad


def _detail(bad: list) -> str:
    return ("all circuits, nets, devices and pins matched" if not bad
            else "; ".join(bad[:8]) + (" ..." if len(bad) > 8 else ""))


def _read(lvsdb: Path) -> kdb.LayoutVsSchematic:
    """The database (its cross-reference lives only as long as it does)."""
    db = kdb.LayoutVsSchematic()
    db.read(str(lvsdb))
    return db


def verdict_from_lvsdb(lvsdb: Path):
    """(match, detail) from the cross-reference of a KLayout LVS database, every circuit."""
    db = _read(lvsdb)
    xref = db.xref()
    if xref is None:
        return False, "no cross-reference in the database"
    bad = [f for cp in xref.each_circuit_pair() for f in _findings(xref, cp)]
    return (not bad), _detail(bad)


def circuit_verdicts(lvsdb: Path) -> dict:
    """{CIRCUIT NAME (upper case): (match, detail, findings)}: each circuit pair of the
    cross-reference on its own (a library of cells compared in one run)."""
    db = _read(lvsdb)
    xref = db.xref()
    if xref is None:
        raise KitError(f"{lvsdb}: no cross-reference in the database")
    out = {}
    for cp in xref.each_circuit_pair():
        bad = _findings(xref, cp)
        out[(cp.first() or cp.second()).name.upper()] = (not bad, _detail(bad), bad)
    return out


def run_lvs(gds: Path, netlist: Path, cell: str, run_dir: Path, mode="flat") -> LvsResult:
    runner = kit_root() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    log = run_dir / "run_lvs.log"
    run([kit_python(), runner, f"--layout={gds}", f"--netlist={netlist}", f"--topcell={cell}",
         f"--run_mode={mode}", f"--run_dir={run_dir}"], log)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise KitError(f"{cell}: run_lvs.py wrote no .lvsdb; see {log}")
    match, detail = verdict_from_lvsdb(dbs[0])
    text = log.read_text(errors="replace")
    says = re.search(r"Comparison mode: (PASS|FAIL)", text)
    if says is None:
        raise KitError(f"{cell}: LVS log states no comparison verdict; see {log}")
    if (says.group(1) == "PASS") != match:
        raise KitError(f"{cell}: LVS log says {says.group(1)} but the database says "
                       f"{'match' if match else 'mismatch'}; see {log}")
    return LvsResult(cell, match, detail, dbs[0], log)
