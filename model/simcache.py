# =============================================================================
# simcache.py   Reuse of ngspice runs with the same inputs
# =============================================================================

"""A deck run again with the same text and the same files reuses the first run.

The model, loop and frac benches fit the same blocks at the same corner, and
a planted fault changes one cell, so most decks repeat exactly. A run is
keyed by the deck's text, the command, the ngspice version and the content
of every file the deck names: its includes and libraries to any depth, and
any other existing file that a word of the deck names. The entry holds every
file that the run wrote or changed in its folder, and its log. Only a run
that passed its checks is stored. A lock per key makes a second bench wait
for the first run rather than repeat it.
"""

import contextlib
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "simcache"
LIMIT  = 20_000_000              # bytes of outputs kept for one run

INCLUDE = re.compile(r'^[ \t]*\.(?:include|inc|lib)[ \t]+"?([^"\s]+)"?', re.I | re.M)
WORD    = re.compile(r'[\w./+-]*[./][\w./+-]*')

_digests = {}
_version = None

reused = []


# -----------------------------------------------------------------------------
# Key
# -----------------------------------------------------------------------------

def version():
    global _version
    if _version is None:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
        _version = done.stdout.strip()
        if done.returncode or not _version:
            raise RuntimeError("ngspice -v printed no version")
    return _version


def file_digest(path):
    """Digest of a file and, for a netlist, of every file it includes."""
    path = Path(path).resolve()
    stat = path.stat()
    memo = (path, stat.st_size, stat.st_mtime_ns)
    if memo in _digests:
        return _digests[memo]
    data = path.read_bytes()
    digest = hashlib.sha256(data)
    text = data.decode("latin-1")
    for name in INCLUDE.findall(text):
        included = (path.parent / name) if not os.path.isabs(name) else Path(name)
        if included.is_file():
            digest.update(file_digest(included).encode())
        else:
            digest.update(f"missing {name}".encode())
    _digests[memo] = digest.hexdigest()
    return _digests[memo]


def key(folder, deck, command):
    """Key of a run of deck in folder, with every file it names replaced by its digest."""
    digest = hashlib.sha256()
    digest.update(version().encode())
    digest.update("\0".join(command[:-1]).encode())
    text = deck
    named = {}
    for word in set(WORD.findall(deck)) | set(INCLUDE.findall(deck)):
        path = Path(word) if os.path.isabs(word) else folder / word
        if path.is_file():
            named[word] = file_digest(path)
    for word in sorted(named, key=len, reverse=True):
        text = text.replace(word, f"<{named[word]}>")
    digest.update(text.encode())
    return digest.hexdigest()


# -----------------------------------------------------------------------------
# Entries
# -----------------------------------------------------------------------------

def listing(folder):
    return {entry.name: (entry.stat().st_size, entry.stat().st_mtime_ns)
            for entry in folder.iterdir() if entry.is_file()}


class Entry:
    def __init__(self, folder, name, run_key):
        self.folder = folder
        self.name = name
        self.path = FOLDER / run_key
        self.before = None

    def restore(self, log):
        """Copy a stored run into the folder; False when there is none."""
        if not self.path.is_dir():
            return False
        for stored in self.path.iterdir():
            if stored.name == "run.log":
                continue
            shutil.copyfile(stored, self.folder / stored.name)
        text = (self.path / "run.log").read_text(errors="replace")
        log.write_text(text + f"\nnote: reused the outputs of an earlier run with the same inputs "
                              f"(build/simcache/{self.path.name})\n")
        reused.append(self.name)
        return True

    def watch(self):
        self.before = listing(self.folder)

    def store(self, deck_file, log):
        """Keep every file the run wrote, unless they are too large to keep."""
        after = listing(self.folder)
        written = [name for name, stamp in after.items()
                   if self.before.get(name) != stamp and name not in (deck_file.name, log.name)]
        if sum(after[name][0] for name in written) > LIMIT:
            return
        staging = FOLDER / f"{self.path.name}.{os.getpid()}"
        shutil.rmtree(staging, ignore_errors=True)
        staging.mkdir(parents=True)
        for name in written:
            shutil.copyfile(self.folder / name, staging / name)
        shutil.copyfile(log, staging / "run.log")
        if self.path.exists():
            shutil.rmtree(staging)
        else:
            staging.rename(self.path)


@contextlib.contextmanager
def claim(folder, name, deck, command):
    """The cache entry of a run, held under its lock until the run is stored."""
    run_key = key(folder, deck, command)
    FOLDER.mkdir(parents=True, exist_ok=True)
    with open(FOLDER / f"{run_key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield Entry(folder, name, run_key)
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
