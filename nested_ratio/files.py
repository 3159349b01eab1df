"""Writing outputs so that a failed step never leaves a finished-looking file.

Every output is written under a temporary name in its own folder and renamed into place only when
whole. Its mode is what `open()` would give a new file: 0666 less the process's umask (0644 under the
usual 022), like the GDS klayout writes; `tempfile.mkstemp` alone would leave 0600.
"""
from __future__ import annotations

import os
import re
import tempfile
from contextlib import contextmanager
from pathlib import Path


def umask() -> int:
    """The process's umask, read without changing it (Linux: /proc/self/status); elsewhere by setting
    it and putting it back at once."""
    try:
        m = re.search(r"^Umask:\s*([0-7]+)", Path("/proc/self/status").read_text(), re.M)
        if m:
            return int(m.group(1), 8)
    except OSError:
        pass
    old = os.umask(0o022)
    os.umask(old)
    return old


def file_mode() -> int:
    """The mode a new output file gets: 0666 less the umask."""
    return 0o666 & ~umask()


@contextmanager
def staged(path: Path, suffix: str = ""):
    """A temporary path beside `path` for a writer that takes a file name (klayout's GDS writer); it
    gets the output mode and is renamed to `path` when the block ends without an error, else removed."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=".tmp_", suffix=suffix)
    os.close(fd)
    try:
        yield Path(tmp)
        os.chmod(tmp, file_mode())
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.remove(tmp)


def atomic_write(path: Path, text: str) -> None:
    """Write `text` to `path` under a temporary name and rename it into place only when whole."""
    with staged(path) as tmp:
        tmp.write_text(text)


def require_writable(folder: Path, what: str) -> None:
    """Refuse, before any work is done, a folder the run could not write its outputs into: the folder
    (or, where it does not exist yet, the nearest folder above it, where it would be made) must be
    a folder and take a file. Probed by writing one, since root passes every permission test."""
    from .errors import NestedError
    folder = Path(folder)
    probe = folder.resolve()
    while not probe.exists() and probe != probe.parent:
        probe = probe.parent
    if not probe.is_dir():
        raise NestedError(f"{what} {folder}: {probe} is not a folder; nothing was done")
    try:
        fd, tmp = tempfile.mkstemp(dir=probe, prefix=".nested_probe_")
        os.close(fd)
        os.remove(tmp)
    except OSError as e:
        raise NestedError(f"{what} {folder} cannot be written ({e.strerror or e}); nothing was done") from None


def write_or_check(path: Path, text: str, check: bool) -> int:
    """A committed file rendered from the sources: with `check`, compare and write nothing (exit code
    1 when it differs); else write it whole. Prints which."""
    path = Path(path)
    if check:
        same = path.is_file() and path.read_text() == text
        print(f"{path}: {'current' if same else 'differs from its sources; run without --check'}")
        return 0 if same else 1
    atomic_write(path, text)
    print(f"wrote {path}")
    return 0
