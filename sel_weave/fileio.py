"""Files are written whole or not at all: a temp file beside the target, then a rename."""
import os
import tempfile
from pathlib import Path


def write_atomic(path, text: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(fd, "w", newline="\n") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return path


def first_difference(a: bytes, b: bytes):
    """None when a == b, else where they first differ (the byte-equality gates' verdict)."""
    if a == b:
        return None
    n = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
    if n == min(len(a), len(b)) and len(a) != len(b):
        return f"lengths {len(a)} and {len(b)}, equal up to byte {n}"
    line = a[:n].count(b"\n") + 1
    return f"byte {n} (line {line}): {a[n:n + 1]!r} != {b[n:n + 1]!r}"


def change_one_byte(src, dst) -> str:
    """Copy src to dst with one byte changed: the digit nearest the middle of the file, plus
    one (mod 10). For the just-past cases of the byte-equality gates; returns what changed."""
    data = bytearray(Path(src).read_bytes())
    mid = len(data) // 2
    at = min((i for i, c in enumerate(data) if 48 <= c <= 57), key=lambda i: (abs(i - mid), i),
             default=None)
    if at is None:
        raise ValueError(f"{src} has no digit to change")
    old = data[at]
    data[at] = 48 + (old - 48 + 1) % 10
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_bytes(bytes(data))
    return f"byte {at}: {chr(old)!r} -> {chr(data[at])!r}"


def write_layout(layout, path, options=None) -> Path:
    """A KLayout layout written whole or not at all (temp file beside the target, then a
    rename); `options` a klayout.db.SaveLayoutOptions, if any."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp.gds")
    try:
        if options is None:
            layout.write(str(tmp))
        else:
            layout.write(str(tmp), options)
        os.replace(tmp, path)
    except BaseException:
        if tmp.exists():
            tmp.unlink()
        raise
    return path
