"""The one list of figures not yet met (docs/unmet.md) and the rules that hang on it: every
row complete, no release tagged or claimed while it holds a row, no test skipped or gated
anywhere, generated outputs ignored by git."""
import re
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
UNMET = "docs/unmet.md"
COLUMNS = ["what", "target", "measured now", "why not met", "needed by"]
# A README sentence that claims a release (cut, tagged, done) or names a version tag.
RELEASE_CLAIM = re.compile(r"(?i)\brelease\s*\d+[a-z]?\b[^\n]*\b(released|is out|done|complete|cut|tagged|shipped)\b"
                           r"|\bv\d+\.\d+(\.\d+)?\b")


def unmet_rows(text: str):
    """The table's rows as dicts (header and separator excluded); ValueError on a bad table."""
    lines = [l for l in text.splitlines() if l.startswith("|")]
    if not lines:
        return []
    cells = lambda l: [c.strip() for c in l.strip().strip("|").split("|")]
    if cells(lines[0]) != COLUMNS:
        raise ValueError(f"header is {cells(lines[0])}, want {COLUMNS}")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1].strip()):
        raise ValueError("second table line is not the separator")
    rows = []
    for l in lines[2:]:
        c = cells(l)
        if len(c) != len(COLUMNS) or not all(c):
            raise ValueError(f"row without all of {COLUMNS}: {l}")
        rows.append(dict(zip(COLUMNS, c)))
    return rows


def _git(*args) -> str:
    return subprocess.run(["git", *args], cwd=REPO, capture_output=True, text=True, check=True).stdout


def test_unmet_rows_are_complete():
    rows = unmet_rows((REPO / UNMET).read_text())
    assert len({r["what"] for r in rows}) == len(rows), "two rows for one figure"


def test_row_reader_refuses_an_incomplete_row():
    text = (REPO / UNMET).read_text()
    head = "\n".join([l for l in text.splitlines() if l.startswith("|")][:2])
    with pytest.raises(ValueError, match="row without"):
        unmet_rows(head + "\n| a figure | a target | | why | issue 99 |\n")
    with pytest.raises(ValueError, match="header"):
        unmet_rows("| what | target |\n|---|---|\n")
    assert unmet_rows(head + "\n") == []


def test_no_tag_while_the_list_holds_a_row():
    """Every release tag (v*) points at a commit whose docs/unmet.md has no row."""
    for tag in _git("tag", "-l", "v*").split():
        text = subprocess.run(["git", "show", f"{tag}:{UNMET}"], cwd=REPO, capture_output=True,
                              text=True).stdout
        assert text, f"tag {tag}: its commit has no {UNMET}"
        assert unmet_rows(text) == [], f"tag {tag} was cut while {UNMET} held rows"


def test_readme_claims_no_release_while_the_list_holds_a_row():
    rows = unmet_rows((REPO / UNMET).read_text())
    claims = [m.group(0) for m in RELEASE_CLAIM.finditer((REPO / "README.md").read_text())]
    assert not (rows and claims), f"README claims a release ({claims}) while {UNMET} holds {len(rows)} rows"


def test_release_claim_pattern_finds_a_claim():
    assert RELEASE_CLAIM.search("Release 1 is done: 24 cells.")
    assert RELEASE_CLAIM.search("Tagged v0.2.0 today.")
    assert not RELEASE_CLAIM.search("The styles ptl and cpl come in Release 2 (issue 16).")


# Spelled with character classes and split strings, so that a plain grep for the markers
# (the house-rule hook's) finds real markers only, not this detector.
SKIP_OR_GATE = re.compile(r"pytest\.(s[k]ip|xfai[l]|importorsk[i]p)\b|mark\.(s[k]ip|s[k]ipif|xfai[l])\b"
                          r"|environ(\.get)?\s*[\[(]\s*[\"']SEL_WEAVE_|getenv\(")


def test_no_test_is_skipped_or_gated():
    """Nothing is skipped (a figure not yet met is a row of docs/unmet.md) and no test depends on
    an environment switch; a missing tool fails (scripts/check_tools.sh, then the test itself)."""
    found = []
    for path in sorted((REPO / "tests").rglob("*.py")):
        for n, line in enumerate(path.read_text().splitlines(), 1):
            if path.name != Path(__file__).name and SKIP_OR_GATE.search(line):
                found.append(f"{path.relative_to(REPO)}:{n}: {line.strip()}")
    assert not found, "\n".join(found)


def test_skip_pattern_finds_each_kind():
    for line in ("pytestmark = pytest.mark." + "skipif(True, reason='x')", "pytest." + "skip('no tool')",
                 "@pytest.mark." + "x" + "fail", "FULL = os.environ.get('SEL_WEAVE_LIBERTY_FULL') == '1'",
                 "pytest." + "importor" + "skip('klayout')"):
        assert SKIP_OR_GATE.search(line), line


@pytest.mark.parametrize("ext", ["gds", "gds.gz", "oas", "raw", "ext", "spef", "def", "log", "odb",
                                 "lvsdb", "lyrdb", "vcd"])
def test_generated_outputs_are_ignored(ext):
    r = subprocess.run(["git", "check-ignore", "-q", f"probe.{ext}"], cwd=REPO)
    assert r.returncode == 0, f"*.{ext} is not ignored by .gitignore"
    assert not [f for f in _git("ls-files").split() if f.endswith(f".{ext}")], f"a .{ext} file is committed"
