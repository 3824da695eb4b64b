"""Safe outputs: every file the project writes goes to a temporary name beside its target
and is renamed over it only once it is whole, so a kill, a missing tool or a failed run
never leaves a half-written file and never deletes a good result before its successor
exists.

    atomic_write(path, text_or_bytes)      one file
    with staged(path) as tmp: ...           a tool writes tmp; renamed to path on success
    with staged_dir(folder) as tmp: ...     a folder of outputs; moved over folder on success
    commit_all([(tmp, path), ...])          several files checked first, then renamed together
    write_section(path, section, begin, end, new_head)   one generated section of a Markdown file
"""
from __future__ import annotations

import os
import shutil
import tempfile
from contextlib import contextmanager
from pathlib import Path


def temp_beside(path: Path) -> Path:
    """A new empty temporary file in `path`'s folder (so a rename over `path` is atomic)."""
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    os.close(fd)
    return Path(tmp)


def atomic_write(path, data) -> Path:
    """Write text or bytes to `path` through a temporary file in the same folder."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = temp_beside(path)
    try:
        if isinstance(data, (bytes, bytearray)):
            tmp.write_bytes(data)
        else:
            tmp.write_text(data)
        os.replace(tmp, path)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise
    return path


@contextmanager
def staged(path):
    """Yield a temporary path beside `path`; on a clean exit it replaces `path`, on an
    exception it is removed and `path` is left as it was."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = temp_beside(path)
    try:
        yield tmp
        os.replace(tmp, path)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise


def commit_all(pairs) -> None:
    """Rename each (tmp, final) pair; call only after every tmp has been written and
    checked, so a set of files (a Liberty per corner) is replaced together."""
    for tmp, final in pairs:
        os.replace(tmp, final)


@contextmanager
def staged_dir(folder):
    """Yield an empty temporary folder beside `folder`; on a clean exit its contents
    replace `folder` (the old folder is removed only after the new one is in place under
    a temporary name), on an exception the temporary folder is removed and `folder` kept."""
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=f".{folder.name}.", suffix=".tmp", dir=folder.parent))
    try:
        yield tmp
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        raise
    old = None
    if folder.exists():
        old = Path(tempfile.mkdtemp(prefix=f".{folder.name}.", suffix=".old", dir=folder.parent))
        os.replace(folder, old / folder.name)
    os.replace(tmp, folder)
    if old is not None:
        shutil.rmtree(old, ignore_errors=True)


def write_section(path, section: str, begin: str, end: str, new_head: str, old_begins=()) -> Path:
    """Rewrite one generated section of a Markdown file, from its `begin` marker to the first
    `end` marker after it (or from the first of `old_begins` there, a marker an older writer
    used, when `begin` is not in the file), and keep the rest of the file; a file without
    the section gets it appended, a new file is `new_head` and the section."""
    path = Path(path)
    text = path.read_text() if path.exists() else new_head
    b = next((m for m in (begin, *old_begins) if m in text), begin)
    if b in text and end in text[text.index(b):]:
        i = text.index(b)
        j = text.index(end, i) + len(end)
        text = text[:i] + section.rstrip("\n") + text[j:]
    else:
        text = text.rstrip("\n") + "\n\n" + section
    return atomic_write(path, text)
