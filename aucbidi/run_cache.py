# Shared results of identical ngspice runs

import fcntl
import hashlib
import os
import re
import shutil
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^\s'\"]+)", re.IGNORECASE)
DEPTH = 3


class CacheError(RuntimeError):
    pass


def folder():
    return Path(os.environ.get("AUCBIDI_RUN_CACHE", ROOT / "build" / "run_cache"))


def digest_text(text, hasher, base, depth, seen):
    """Hash a deck's text and, in place of each include's path, the included file's text.

    Comment lines are left out, because signoff heads each bench's copy of the
    cells with the bench's name.
    """
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        match = INCLUDE.match(line)
        if not match:
            hasher.update(line.encode() + b"\n")
            continue
        path = Path(match[1])
        if not path.is_absolute():
            path = base / path
        hasher.update(b".include\n")
        if path in seen or depth >= DEPTH or not path.is_file():
            hasher.update(str(path).encode() + b"\n")
            continue
        seen.add(path)
        try:
            included = path.read_text(errors="replace")
        except OSError as error:
            raise CacheError(f"cannot read {path}: {error.strerror}") from None
        digest_text(included, hasher, path.parent, depth + 1, seen)


def key(text, base, extra=""):
    """Key of a run: its deck with every include's contents, and the ngspice start-up lines."""
    hasher = hashlib.sha256()
    hasher.update(extra.encode() + b"\n")
    digest_text(text, hasher, Path(base), 0, set())
    return hasher.hexdigest()[:32]


@contextmanager
def locked(run_key):
    """Hold a run's lock, so that a second bench waits for the first one's result."""
    store = folder()
    store.mkdir(parents=True, exist_ok=True)
    with open(store / f"{run_key}.lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield store / run_key
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def fetch(entry, target):
    """Copy a stored run's files into its run folder; False when none is stored."""
    if not (entry / "complete").is_file():
        return False
    target.mkdir(parents=True, exist_ok=True)
    for path in entry.iterdir():
        if path.name != "complete":
            shutil.copy2(path, target / path.name)
    return True


def files_key(paths, root, extra=""):
    """Key of a build: its options and every source file's name and contents."""
    hasher = hashlib.sha256()
    hasher.update(extra.encode() + b"\n")
    for path in sorted(Path(path) for path in paths):
        try:
            contents = path.read_bytes()
        except OSError as error:
            raise CacheError(f"cannot read {path}: {error.strerror}") from None
        hasher.update(str(path.relative_to(root)).encode() + b"\n")
        hasher.update(hashlib.sha256(contents).digest())
    return hasher.hexdigest()[:32]


def store(entry, source, names=None):
    """Keep a finished run's files; the marker goes last, so a half copy is never read."""
    if entry.exists():
        shutil.rmtree(entry)
    entry.mkdir(parents=True)
    for path in Path(source).iterdir():
        if path.is_file() and (names is None or path.name in names):
            shutil.copy2(path, entry / path.name)
    (entry / "complete").write_text("")
