"""sel-weave command line: build cells and their views, verify them, show sticks.

    sel-weave build [CELL ...]        build every (or the named) cell into build/
    sel-weave verify [CELL ...]       kit DRC + kit LVS + functional simulation
    sel-weave views                   library LEF and Verilog into libs/ (from build/)
    sel-weave datasheets [CELL ...]   one-page datasheets into docs/datasheets (typ Liberty)
    sel-weave abut                    abutment array (ours beside kit cells) through DRC
    sel-weave sticks CELL             print a cell's stick diagram
    sel-weave list                    the cells of the current release
    sel-weave damage --fault F CELL   damage a COPY of a cell in build/ and run the check
                                      that must catch it (see --help there)
"""
import argparse
import sys
from pathlib import Path

from . import SelWeaveError
from .verify.kit import check_selected


def parse_args(argv=None):
    p = argparse.ArgumentParser(prog="sel-weave", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = p.add_subparsers(dest="cmd", required=True)
    for name, help_ in (("build", "build cells and views"), ("verify", "verify cells")):
        s = sub.add_parser(name, help=help_)
        s.add_argument("cells", nargs="*", help="cell names (default: the release)")
        s.add_argument("-j", "--jobs", type=int, default=None, help="parallel cells (default: nproc)")
    sub.add_parser("abut", help="DRC of the abutment array")
    s = sub.add_parser("datasheets", help="one-page datasheets (Markdown + layout PNG)")
    s.add_argument("cells", nargs="*", help="cell names (default: the release)")
    s.add_argument("--out", default="docs/datasheets", help="output folder")
    s = sub.add_parser("views", help="write libs/sel_weave.lef and libs/sel_weave.v")
    s.add_argument("--out", default="libs", help="output folder (default: libs)")
    s = sub.add_parser("sticks", help="print a stick diagram")
    s.add_argument("cell")
    sub.add_parser("list", help="list release cells")
    s = sub.add_parser("damage", help="fault injection on a copy", add_help=False)
    s.add_argument("rest", nargs=argparse.REMAINDER)
    return p.parse_args(argv)


def _cells(args):
    from .cells import RELEASE
    return args.cells or list(RELEASE)


def cmd_build(args) -> int:
    from .build import build_cell
    for name in _cells(args):
        b = build_cell(name)
        print(f"{name}: {b.width_sites} sites -> {b.gds.parent.parent}")
    return 0


def cmd_verify(args) -> int:
    from .build import BUILD
    from .signoff import QUICK, run
    rep = run(_cells(args), args.jobs, root=BUILD / "verify", stages=QUICK, library=False,
              block=False)
    print("\nsummary:")
    for r in rep.cells.values():
        print("  " + r.line())
        if not r.ok and not r.error:
            for what in (r.drc_rules and f"DRC {r.drc_rules}", not r.lvs and r.lvs_detail,
                         r.function_detail):
                if what:
                    print(f"      {what}")
    ok = sum(r.ok for r in rep.cells.values())
    print(f"{ok}/{len(rep.cells)} cells clean")
    return 0 if ok == len(rep.cells) else 1


def cmd_views(args) -> int:
    from .cells import RELEASE
    from .views.lef import write_library_lef
    from .views.verilog import write_library_verilog
    from .views.delays import liberty_delays
    from .views.point import load
    out = Path(args.out)
    lef = write_library_lef(RELEASE, out / "sel_weave.lef")
    delays = liberty_delays(out, RELEASE)
    v = write_library_verilog(RELEASE, out / "sel_weave.v", delays=delays)
    pt = load()
    print(f"wrote {lef} and {v} ("
          + (f"delays from {out / pt.liberty} at input slew {pt.slew_ns:g} ns, load "
             f"{pt.load_pf * 1000:g} fF" if delays else "zero delays: no Liberty yet") + ")")
    return 0


def cmd_datasheets(args) -> int:
    from .views.datasheet import write_datasheets
    names = _cells(args)
    out = write_datasheets(names, Path("libs") / "sel_weave_typ_1p20V_25C.lib", Path(args.out))
    print(f"wrote {len(names)} datasheets into {out}")
    return 0


def cmd_abut(args) -> int:
    from .build import BUILD, build_cell
    from .cells import RELEASE
    from .verify.abut import TOP, build_array
    from .verify.drc import run_drc
    gds = build_array({n: build_cell(n).gds for n in RELEASE}, BUILD / "abut" / f"{TOP}.gds")
    res = run_drc(gds, TOP, BUILD / "drc" / TOP, parts=1)
    print(res.summary())
    return 0 if res.clean else 1


def cmd_sticks(args) -> int:
    from .cells import describe
    print(describe(args.cell).sticks.render(), end="")
    return 0


def cmd_list(args) -> int:
    from .cells import RELEASE
    print("\n".join(RELEASE))
    return 0


def cmd_damage(args) -> int:
    from .verify import damage
    return damage.main(args.rest)


# Commands that read nothing of the kit and write nothing.
KIT_FREE = ("list", "sticks")


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        if argv[:1] == ["damage"]:   # its options start with '--': hand them over whole
            from .verify import damage
            if not {"-h", "--help", "--list"} & set(argv):
                check_selected()
            return damage.main(argv[1:])
        args = parse_args(argv)
        if args.cmd not in KIT_FREE:
            check_selected()         # a wrong kit is refused before anything is written
        return globals()[f"cmd_{args.cmd}"](args)
    except SelWeaveError as e:
        print(f"sel-weave: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
