"""Writes that name their file when they fail, and moves that put back what they replaced."""

import errno
import os
import tempfile
from pathlib import Path


def named(error, path):
    """The error of a write, naming the file when the system's error does not."""
    if error.filename is not None:
        return error
    return OSError(error.errno, error.strerror or str(error), str(path))


def read_text(path, what, error):
    """The text of a file, or error("cannot read WHAT PATH: reason")."""
    try:
        return Path(path).read_text()
    except OSError as failure:
        raise error(f"cannot read {what} {path}: {failure.strerror}") from None


def write_text(path, text):
    try:
        Path(path).write_text(text)
    except OSError as error:
        raise named(error, path) from None


def _umask():
    mask = os.umask(0)
    os.umask(mask)
    return mask


def write_whole(path, write):
    """Has write(temporary) write a file beside path and moves it in once whole, with the mode
    that a plain write would have given it."""
    path = Path(path)
    folder = path.absolute().parent
    folder.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=f".{path.name}.", suffix=".part")
    os.close(handle)
    try:
        try:
            write(temporary)
        except OSError as error:
            raise named(error, path) from None
        os.chmod(temporary, 0o666 & ~_umask())
        os.replace(temporary, path)
    finally:
        Path(temporary).unlink(missing_ok=True)


def move_in(pairs):
    """Moves each (source, target) in, all or none.

    A target that is replaced is first moved aside beside its source, so a move that fails, or a
    stop, puts back every target replaced before it and takes every new one back to its source.
    """
    pairs = [(Path(source), Path(target)) for source, target in pairs]
    for source, target in pairs:
        if target.is_dir() and not source.is_dir():
            raise IsADirectoryError(errno.EISDIR, "a folder stands where a file is to be moved in", str(target))
    done = []
    try:
        for source, target in pairs:
            aside = None
            if target.exists() or target.is_symlink():
                aside = source.with_name(f"{source.name}.replaced")
                os.replace(target, aside)
            done.append((source, target, aside))
            os.replace(source, target)
    except BaseException:
        for source, target, aside in reversed(done):
            if not source.exists() and (target.exists() or target.is_symlink()):
                os.replace(target, source)
            if aside is not None and (aside.exists() or aside.is_symlink()):
                os.replace(aside, target)
        raise
