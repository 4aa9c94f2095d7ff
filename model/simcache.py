# =============================================================================
# simcache.py   Reuse of ngspice runs with the same inputs
# =============================================================================

"""A deck run again with the same text and the same files reuses the first run.

The model, loop and frac benches fit the same blocks at the same corner, and
a planted fault changes one cell, so many decks repeat exactly. A run is
keyed by the deck's text, the command, the ngspice version, the kit files it
includes, and of the project's netlists that it includes, every statement
outside a subcircuit and every subcircuit that the deck reaches through its
instances. Any other existing file that a word of the deck names is keyed by
its content. The entry holds every file that the run wrote or changed in its
folder, and its log. Only a run that passed its checks is stored. A lock per
key makes a second bench wait for the first run rather than repeat it.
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

INCLUDE   = re.compile(r'^[ \t]*\.(?:include|inc|lib)[ \t]+"?([^"\s]+)"?', re.I | re.M)
WORD      = re.compile(r'[\w./+-]*[./][\w./+-]*')
PARAMETER = re.compile(r"""\w+\s*=\s*('[^']*'|"[^"]*"|\{[^}]*\}|\S+)""")
KIT       = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()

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
    """Digest of a file and of every file it includes, to any depth."""
    path = Path(path).resolve()
    stat = path.stat()
    memo = (path, stat.st_size, stat.st_mtime_ns)
    if memo in _digests:
        return _digests[memo]
    data = path.read_bytes()
    digest = hashlib.sha256(data)
    for name in INCLUDE.findall(data.decode("latin-1")):
        included = resolve(path.parent, name)
        digest.update((file_digest(included) if included.is_file() else f"missing {name}").encode())
    _digests[memo] = digest.hexdigest()
    return _digests[memo]


def resolve(folder, name):
    return Path(name) if os.path.isabs(name) else folder / name


def statements(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def instance_cells(lines):
    """Cells named by the x lines, parameters left out."""
    cells = set()
    for line in lines:
        if line[0] in "xX":
            words = [word for word in PARAMETER.sub(" ", line).split()[1:] if word.lower() != "params:"]
            if words:
                cells.add(words[-1].lower())
    return cells


def netlist_parts(files):
    """Subcircuits by name, and the statements outside them, of the project's netlists."""
    cells, loose = {}, []
    for path in files:
        current = None
        for line in statements(path.read_text(errors="replace")):
            keyword = line.split()[0].lower()
            if keyword == ".subckt":
                current = [line]
            elif current is not None:
                current.append(line)
                if keyword == ".ends":
                    cells[current[0].split()[1].lower()] = current
                    current = None
            elif not INCLUDE.match(line):
                loose.append(line)
    return cells, loose


def included_files(folder, text):
    """Kit files and project netlists that a text includes, to any depth."""
    kit, project, queue = set(), [], [(folder, text)]
    seen = set()
    while queue:
        base, body = queue.pop()
        for name in INCLUDE.findall(body):
            path = resolve(base, name).resolve()
            if path in seen or not path.is_file():
                continue
            seen.add(path)
            if str(path).startswith(str(KIT)):
                kit.add(path)
            else:
                project.append(path)
                queue.append((path.parent, path.read_text(errors="replace")))
    return sorted(kit), project


def key(folder, deck, command):
    """Key of a run of deck in folder."""
    digest = hashlib.sha256()
    digest.update(version().encode())
    digest.update("\0".join(command[:-1]).encode())

    kit, project = included_files(folder, deck)
    for path in kit:
        digest.update(f"kit {path.name} {file_digest(path)}\n".encode())
    cells, loose = netlist_parts(project)
    reached, wanted = set(), instance_cells(statements(deck)) | instance_cells(loose)
    while wanted:
        name = wanted.pop()
        if name in reached or name not in cells:
            continue
        reached.add(name)
        wanted |= instance_cells(cells[name])
    for line in loose:
        digest.update(f"{line}\n".encode())
    for name in sorted(reached):
        digest.update("\n".join(cells[name]).encode())

    text = deck
    for name in set(INCLUDE.findall(deck)):
        text = text.replace(name, "<include>")
    named = {}
    for word in set(WORD.findall(text)):
        path = resolve(folder, word)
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
