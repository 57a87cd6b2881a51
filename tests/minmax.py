"""Min against max: where the product takes a least or greatest value, and the swap that a test
applies to a COPY of the tree to show that the suite notices min and max changing places.

A site is one line of the product that takes an extreme (a `min`/`max`, or a comparison that
keeps the smaller or larger). `swapped(site)` is that line with every `min` and `max` (or the
comparison) exchanged; `run_swapped(site, root)` copies the tree into root, applies the swap
there and runs the site's own unit tests in the copy: they must fail. The unit tests live
beside the sites they cover (tests/test_min_max_*.py, each with a SITES list).
"""
import io
import os
import re
import shutil
import subprocess
import sys
import tokenize
from dataclasses import dataclass
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

REPO = Path(__file__).resolve().parents[1]
# What a copy of the tree needs to run a unit test: the package, the tests, the flow's spec
# and scripts, the committed views.
COPY = ("sel_weave", "tests", "flow", "libs", "pyproject.toml")


@dataclass(frozen=True)
class Site:
    path: str                    # repo-relative file
    snippet: str                 # text that occurs exactly once in that file
    tests: Tuple[str, ...]       # pytest node ids (repo-relative) that must fail when swapped
    swap: Optional[Tuple[str, str]] = None   # (old, new) inside the snippet; default min<->max

    def swapped(self) -> str:
        """The snippet with min and max exchanged (or `swap` applied)."""
        if self.swap:
            old, new = self.swap
            assert self.snippet.count(old) == 1, (self.snippet, old)
            return self.snippet.replace(old, new)
        out = re.sub(r"\b(min|max)\b", lambda m: {"min": "max", "max": "min"}[m.group(1)], self.snippet)
        assert out != self.snippet, f"{self.path}: no min or max in {self.snippet!r}"
        return out


def apply(site: Site, root: Path) -> None:
    """Apply the site's swap to the copy of its file under root (the snippet must be found
    exactly once: a site that moved or changed is an error, never a silent pass)."""
    f = root / site.path
    text = f.read_text()
    n = text.count(site.snippet)
    if n != 1:
        raise AssertionError(f"{site.path}: snippet found {n} times: {site.snippet!r}")
    f.write_text(text.replace(site.snippet, site.swapped()))


def copy_tree(root: Path) -> Path:
    """A copy of what the unit tests need (no build/, no .git)."""
    root = Path(root).resolve()
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    for name in COPY:
        src = REPO / name
        if src.is_dir():
            shutil.copytree(src, root / name, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
        else:
            shutil.copy2(src, root / name)
    return root


def run_tests(root: Path, tests: Sequence[str]) -> subprocess.CompletedProcess:
    """pytest on the copy at root, importing the copy's package (PYTHONPATH before the
    editable install), one process, no cache written. pytest exits 1 when a test failed;
    any other non-zero code (no test collected, a usage error) is not a test that caught
    something."""
    root = Path(root).resolve()
    env = {**os.environ, "PYTHONPATH": str(root), "PYTHONDONTWRITEBYTECODE": "1"}
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider",
                           "--rootdir", str(root), *tests],
                          cwd=root, env=env, capture_output=True, text=True)


def run_swapped(site: Site, root: Path) -> subprocess.CompletedProcess:
    root = copy_tree(root)
    apply(site, root)
    return run_tests(root, site.tests)


def extremes(path: Path) -> List[Tuple[int, str]]:
    """Every use of the names `min` and `max` in a Python file's code (not in its strings or
    comments): (line number, line text)."""
    out = []
    text = path.read_text()
    lines = text.splitlines()
    for tok in tokenize.generate_tokens(io.StringIO(text).readline):
        # Python 3.11 gives an f-string as one token: its replacement fields are code too.
        if tok.type == tokenize.STRING and re.match(r"[rRbB]?[fF]", tok.string) \
                and re.search(r"\{[^}]*\b(min|max)\(", tok.string):
            out.append((tok.start[0], lines[tok.start[0] - 1]))
            continue
        if tok.type == tokenize.NAME and tok.string in ("min", "max"):
            line = lines[tok.start[0] - 1]
            # a keyword argument or an attribute named min/max is not the builtin
            before, after = line[:tok.start[1]], line[tok.end[1]:]
            if before.endswith(".") or re.match(r"\s*=(?!=)", after):
                continue
            out.append((tok.start[0], line))
    return out


def inventory(paths: Sequence[Path]) -> Dict[Tuple[str, int], str]:
    return {(str(p.relative_to(REPO)), n): line for p in paths for n, line in extremes(p)}
