"""The netlists the committed Liberty is characterized on: each cell's Magic extraction
(ext2spice cthresh 0) of its freshly built layout, as the kit's own Liberty includes
parasitics."""
import os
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
