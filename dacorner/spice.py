# ----------------------------------------------------------------------------
# dacorner/spice.py
# ngspice decks from templates, run one thread each
# ----------------------------------------------------------------------------

import functools
import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from dacorner import ROOT, DacornerError
from dacorner.guards import end_with_parent, write_whole
from dacorner.kit import KIT, kit_root

DECKS = ROOT / "decks"
PLACEHOLDER = re.compile(r"@(\w+)@")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|is not available|failed!|can't evaluate|"
                   r"^Too (few|many) parameters|doAnalyses: |singular matrix", re.I | re.M)
INCLUDE = re.compile(r"^\s*\.(?:lib\s+['\"]?([^'\"\s]+)['\"]?\s+\w|inc(?:lude)?\s+['\"]?([^'\"\s]+))", re.I | re.M)
OSDI = re.compile(r"^\s*osdi\s+['\"]?([^'\"\s]+)", re.I | re.M)
ENTRY_HEAD = b"* dacorner cache entry, deck key and sha256 of key and log: "


def render(template, **values):
    """A deck from decks/TEMPLATE with every @name@ filled."""
    path = DECKS / template
    text = path.read_text()
    missing = sorted(set(PLACEHOLDER.findall(text)) - set(values))
    if missing:
        raise DacornerError(f"{path}: no value for {', '.join(missing)}")
    return PLACEHOLDER.sub(lambda match: str(values[match[1]]), text)


def kit_setup(corner):
    """The lines that load the kit's device models and cell netlists at a corner."""
    values = model_values(corner)
    return f".lib {values['models']} mos_{values['process']}\n.include {values['cells']}"


def model_values(corner):
    """Template values that load the kit's models and cells at a corner."""
    root = kit_root()
    return {"models": root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib",
            "process": corner.process,
            "cells": root / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice",
            "temp": f"{corner.temp:g}",
            "vdd": f"{corner.vdd:g}"}


# ----------------------------------------------------------------------------
# Result cache
# ----------------------------------------------------------------------------

def cache_folder():
    return Path(os.environ.get("DACORNER_CACHE", ROOT / "build" / "cache"))


@functools.lru_cache(maxsize=None)
def _digest(path, stamp):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def digest(path):
    """SHA-256 of a file, kept per process while its size and time stamp hold."""
    status = Path(path).stat()
    return _digest(str(path), (status.st_size, status.st_mtime_ns))


def _included(text, folder, search):
    for library, include in INCLUDE.findall(text):
        name = library or include
        for place in (folder, *search):
            path = (Path(place) / os.path.expandvars(name)).resolve()
            if path.is_file():
                yield path
                break
        else:
            raise DacornerError(f"include {name} of a deck is not found, so its cache key cannot be made")


def includes(deck, init, environment, folder):
    """Every file the deck reads, through nested .lib and .include cards, and the OSDI models of its .spiceinit."""
    root = kit_root()
    search = (root / "libs.tech" / "ngspice" / "models", root / "libs.ref" / "sg13g2_stdcell" / "spice")
    found = {Path(os.path.expandvars(name.replace("$PDK_ROOT", environment["PDK_ROOT"]).replace("$PDK", KIT)))
             for name in OSDI.findall(init)}
    queue = list(_included(deck, folder, search))
    while queue:
        path = queue.pop()
        if path in found:
            continue
        found.add(path)
        if path.suffix != ".osdi":
            queue += _included(path.read_text(errors="replace"), path.parent, search)
    return sorted(found)


def cache_key(deck, init, environment, folder):
    """Digest of the deck, its start-up file, every file they read and the ngspice program."""
    parts = [deck, init, f"ngspice {digest(shutil.which('ngspice'))}"]
    for path in includes(deck, init, environment, folder):
        if not path.is_file():
            raise DacornerError(f"file {path} read by a deck is missing")
        parts.append(f"{path} {digest(path)}")
    return hashlib.sha256("\n\0".join(parts).encode()).hexdigest()


def entry_path(key):
    return cache_folder() / key[:2] / f"{key}.entry"


def entry_digest(key, body):
    return hashlib.sha256(key.encode() + b"\n" + body).hexdigest()


def entry_bytes(key, body):
    """A cache entry: the key of its deck and the digest of key and log, then the log."""
    return ENTRY_HEAD + f"{key} {entry_digest(key, body)}".encode() + b"\n" + body


def write_entry(kept, key, log):
    write_whole(kept, entry_bytes(key, log.read_bytes()))


def set_aside(kept, reason):
    """Move a cache entry to the suffix .rejected and name it on stderr; its deck is simulated again."""
    aside = kept.with_suffix(".rejected")
    try:
        os.replace(kept, aside)
    except FileNotFoundError:
        pass
    print(f"dacorner: cache entry {kept} {reason}; moved to {aside.name} and simulated again",
          file=sys.stderr, flush=True)


def read_entry(kept, key):
    """The log that a cache entry holds, or None when there is none or it is set aside.

    An entry made under another key, as an entry copied from another deck
    at the same points would be, or one whose log does not match its digest
    is set aside.
    """
    try:
        data = kept.read_bytes()
    except FileNotFoundError:
        return None
    head, _, body = data.partition(b"\n")
    recorded, _, found = head.removeprefix(ENTRY_HEAD).decode(errors="replace").partition(" ")
    if not head.startswith(ENTRY_HEAD) or found != entry_digest(recorded, body):
        set_aside(kept, "does not match its digest")
        return None
    if recorded != key:
        set_aside(kept, f"was made by the deck of key {recorded[:16]}..., not by this deck")
        return None
    return body


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def start_file(osdi=()):
    """The kit's .spiceinit with one ngspice thread and each OSDI model of osdi loaded.

    ngspice's OpenMP threads busy-wait, so several runs side by side slow
    each other tenfold unless each keeps one thread.
    """
    init = (kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text() + "\nset num_threads=1\n"
    return init + "".join(f"osdi '{Path(path).resolve()}'\n" for path in osdi)


def environment():
    return dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_root().parent), OMP_NUM_THREADS="1")


def deck_key(deck, folder, osdi=()):
    """The cache key of a deck run in folder, as run() makes it."""
    return cache_key(deck, start_file(osdi), environment(), folder)


def run(deck, folder, name="deck", osdi=(), read=None):
    """Run a deck in its own folder with the kit's .spiceinit; read(log text), or the text, or a stop.

    A deck whose key is in the cache is not simulated again, and its log is
    copied from the cache entry once the entry holds that key and matches
    its digest. A cached log that read refuses, such as one whose points
    are not the deck's, is set aside and simulated again. Only a run that
    passed and was read is kept. Each file of osdi is loaded too.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise DacornerError("ngspice is not on PATH")
    read = read or (lambda text: text)
    init = start_file(osdi)
    (folder / ".spiceinit").write_text(init)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)

    # cached result
    key = cache_key(deck, init, environment(), folder)
    kept = entry_path(key)
    body = read_entry(kept, key)
    if body is not None:
        log.write_bytes(body)
        try:
            return read(log.read_text(errors="replace"))
        except DacornerError as error:
            set_aside(kept, f"does not fit its deck ({error})")

    # ngspice buffers its output but not its notes, so a note on the shared
    # stream could split a result line. The notes are put after the output.
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment(), stdout=stream,
                                stderr=subprocess.PIPE, stdin=subprocess.DEVNULL, text=True, errors="replace",
                                preexec_fn=end_with_parent)
        stream.write(result.stderr)
    text = log.read_text(errors="replace")
    found = ERROR.search(text)
    if result.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {result.returncode}"
        raise DacornerError(f"ngspice failed ({reason}): deck {path}, log {log}")

    answer = read(text)
    write_entry(kept, key, log)
    return answer


def records(text, tag, count):
    """Numbers of every line that starts with tag, each line holding count of them."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise DacornerError(f"unreadable result line {line.strip()!r}") from None
        if len(numbers) != count:
            raise DacornerError(f"result line {line.strip()!r} holds {len(numbers)} numbers, expected {count}")
        rows.append(numbers)
    return rows
