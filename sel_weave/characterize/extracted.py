"""The netlists the committed Liberty is characterized on: each cell's Magic extraction
(ext2spice cthresh 0) of its freshly built layout, as the kit's own Liberty includes
parasitics."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Dict, Iterable, Optional
from .. import nproc

SOURCE = "Magic extraction of the layout (ext2spice cthresh 0)"


def extracted_netlists(cells: Iterable[str], outdir: Optional[Path] = None) -> Dict[str, str]:
    """Build and extract every cell (Magic, in parallel); cell -> extracted netlist path.
    Raises PexError when an extraction disagrees with the schematic's devices or pins."""
    from ..build import build_cell
    from ..verify import pex

    def one(c):
        out = Path(outdir) / c if outdir else None
        return c, str(pex.extract(c, build_cell(c).gds, out))
    cells = list(cells)
    with ThreadPoolExecutor(max_workers=nproc() or 2) as ex:
        return dict(ex.map(one, cells))


def characterize_extracted(cells: Iterable[str], corner: str, pex_dir: Path, jobs: Optional[int] = None,
                           netlists: Optional[Dict[str, str]] = None, cache_dir: Optional[Path] = None,
                           progress: bool = True, timing: Optional[dict] = None):
    """The committed Liberty's way: every cell characterized at `corner` on its Magic
    extraction (extracted into pex_dir; `netlists` given by hand are used as they are), the
    netlist kind written once in the header. -> LibraryData."""
    from dataclasses import replace
    from .engine import characterize
    cells = list(cells)
    netlists = dict(netlists or {})
    extracted = extracted_netlists([c for c in cells if c not in netlists], pex_dir)
    data = characterize(cells, corner, netlists={**extracted, **netlists}, jobs=jobs,
                        cache_dir=cache_dir, progress=progress, timing=timing)
    return replace(data, cells=tuple(replace(c, source=SOURCE) if c.name in extracted else c
                                     for c in data.cells))
