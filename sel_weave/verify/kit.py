"""Where the kit's verification runners lie, and how to call them."""
import os
import subprocess
from pathlib import Path

from .. import SelWeaveError


class KitError(SelWeaveError):
    """A kit runner could not be found or did not produce its report."""


def kit_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not root.is_dir():
        raise KitError(f"IHP SG13G2 kit not found at {root} (set PDK_ROOT)")
    return root


def kit_python() -> str:
    """The kit's runners want the Python that has klayout/docopt ($PYTHON_EXE)."""
    exe = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if not Path(exe).exists():
        raise KitError(f"kit Python not found at {exe} (set PYTHON_EXE)")
    return exe


def run(args, log: Path, timeout=1800):
    """Run a kit command, its whole output to `log`; the exit code is returned, never
    trusted as a verdict (the LVS runner exits 0 on a mismatch)."""
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        proc = subprocess.run([str(a) for a in args], stdout=f, stderr=subprocess.STDOUT,
                              timeout=timeout, env={**os.environ, "PDK": "ihp-sg13g2"})
    return proc.returncode
