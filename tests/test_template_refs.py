"""The row template regenerates byte-equal from the kit; the reference copies equal the
shared ones."""
import filecmp
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]


def test_template_regenerates_equal(tmp_path):
    out = tmp_path / "row.yaml"
    subprocess.run([sys.executable, str(REPO / "scripts" / "extract_row_template.py"), str(out)],
                   check=True)
    committed = REPO / "sel_weave" / "tech" / "sg13g2_row.yaml"
    assert out.read_text() == committed.read_text(), "run `make template` and review the diff"


def test_template_has_what_the_compactor_needs():
    from sel_weave.tech import load
    t = load()
    assert t.site_width == 480 and t.row_height == 3780
    assert t.layer("Metal1", "pin") == (8, 2) and t.layer("Metal1", "text") == (8, 25)
    for rule in ("Act.b", "Gat.a", "Cnt.a", "M1.b", "V1.a", "pSD.i"):
        assert t.rule(rule) > 0


def test_references_equal_shared():
    shared = REPO.parent / "shared" / "references"
    ours = REPO / "docs" / "references"
    names = sorted(p.name for p in shared.iterdir() if p.suffix in (".txt", ".md"))
    assert names, "no shared references found beside the repository"
    assert sorted(p.name for p in ours.iterdir()) == names
    for n in names:
        assert filecmp.cmp(shared / n, ours / n, shallow=False), n
