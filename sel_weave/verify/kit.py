"""Where the kit's verification runners lie, and how to call them."""
import os
import subprocess
from pathlib import Path

from .. import SelWeaveError


KIT = "ihp-sg13g2"


class KitError(SelWeaveError):
    """The kit is not the one asked for, a kit runner could not be found, or it did not
    produce its report."""


def check_selected() -> Path:
    """The kit the environment selects must be ours (PDK unset or ihp-sg13g2) and present
    under PDK_ROOT; its root. Called before anything is written."""
    pdk = os.environ.get("PDK")
    if pdk and pdk != KIT:
        raise KitError(f"PDK={pdk}: sel-weave makes cells for {KIT} only (set PDK={KIT})")
    return kit_root()


def kit_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    if not root.is_dir():
        raise KitError(f"IHP SG13G2 kit not found at {root} (set PDK_ROOT)")
    return root


def kit_python() -> str:
    """The kit's runners want the Python that has klayout/docopt ($PYTHON_EXE)."""
    exe = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if not Path(exe).exists():
        raise KitError(f"kit Python not found at {exe} (set PYTHON_EXE)")
    return exe


def run(args, log: Path):
    """Run a kit command, its whole output to `log`; the exit code is returned, never
    trusted as a verdict (the LVS runner exits 0 on a mismatch). No time limit: the deck
    ends by itself, and CI's own limit bounds the whole run."""
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        proc = subprocess.run([str(a) for a in args], stdout=f, stderr=subprocess.STDOUT,
                              env={**os.environ, "PDK": KIT})
    return proc.returncode
