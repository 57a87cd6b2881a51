"""python -m sel_weave.flow [--build DIR] [-j N]: the routed block and its checks."""
import argparse
import os
import sys
from pathlib import Path

from .. import SelWeaveError
from . import run_block
from .. import nproc


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m sel_weave.flow", description=__doc__)
    p.add_argument("--build", type=Path, default=None, help="build directory (default: build/)")
    p.add_argument("-j", "--jobs", type=int, default=nproc() or 2,
                   help="cores for ORFS and the kit DRC (default: nproc)")
    args = p.parse_args(argv)
    try:
        rep = run_block(args.build, args.jobs, progress=lambda m: print(m, flush=True))
    except SelWeaveError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(rep.summary())
    print(f"report: {rep.paths['report']}")
    return 0 if rep.ok else 1


if __name__ == "__main__":
    sys.exit(main())
