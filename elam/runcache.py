import fcntl
import hashlib
import json
import os
import re
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PARAM = re.compile(r"^\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
WORD = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
ABSOLUTE = re.compile(r"(/[^\s'\"()]+)")

# written again by every run, so never stored or compared
OWN_FILES = {"header.spice", "cells.spice", "spiceinit"}


class Busy(Exception):
    """Another process is simulating the same deck now."""


def folder(environment=None):
    environment = os.environ if environment is None else environment
    chosen = environment.get("ELAM_RUN_CACHE")
    return Path(chosen) if chosen else ROOT / "build" / "run-cache"


def significant(text):
    """Text less its comment lines, which no run reads."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def logical_lines(text):
    """Lines with SPICE's '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def split_netlist(text):
    """Subcircuit bodies by lower-case name, and the lines outside every subcircuit.

    Returns None when a subcircuit is left open or closed twice.
    """
    cells, loose, name, body = {}, [], None, []
    for line in logical_lines(text):
        opened = SUBCKT.match(line)
        if opened:
            if name is not None:
                return None
            name, body = opened.group(1).lower(), [line]
            continue
        if ENDS.match(line):
            if name is None:
                return None
            body.append(line)
            cells[name] = "\n".join(body)
            name = None
            continue
        (body if name is not None else loose).append(line)
    if name is not None:
        return None
    return cells, loose


def instance_words(text):
    words = set()
    for line in logical_lines(text):
        stripped = line.strip()
        if stripped[:1].lower() == "x":
            words.update(word.lower() for word in WORD.findall(stripped))
    return words


def cells_used(deck_text, netlist_text):
    """The part of the cell netlist that the deck can reach through its instances.

    A netlist that cannot be split is taken whole.
    """
    parts = split_netlist(netlist_text)
    if parts is None:
        return netlist_text
    cells, loose = parts
    reached, frontier = set(), instance_words(deck_text) & set(cells)
    while frontier:
        name = frontier.pop()
        reached.add(name)
        frontier |= (instance_words(cells[name]) & set(cells)) - reached
    return "\n".join(loose + [cells[name] for name in sorted(reached)])


def header_used(header_text, words, optional):
    """The header less those of the corner's parameters that neither the deck nor its cells name.

    Other parameters stay, since the kit's libraries may read them.
    """
    optional = {name.lower() for name in optional}
    kept = []
    for line in header_text.splitlines():
        match = PARAM.match(line)
        name = match.group(1).lower() if match else None
        if name in optional and name not in words:
            continue
        kept.append(line)
    return "\n".join(kept)


def file_stamps(root, *texts):
    """A stamp of every file that the texts name by an absolute path.

    Model libraries, OSDI files and the simulator are large and fixed, so their size
    and modification time stand for their contents. A file of the project is read,
    because a copy of the project has new times.
    """
    stamps = []
    for text in texts:
        for path in sorted(set(ABSOLUTE.findall(text))):
            candidate = Path(path)
            if not candidate.is_file():
                continue
            if Path(root) in candidate.resolve().parents:
                stamps.append(f"{local(path, root)} {hashlib.sha256(candidate.read_bytes()).hexdigest()}")
            else:
                status = candidate.stat()
                stamps.append(f"{path} {status.st_size} {status.st_mtime_ns}")
    return stamps


def local(text, root):
    """Text with the project's own folder named the same in every copy of the project."""
    return text.replace(str(root), "<project>")


def run_key(body, header_text, netlist_text, init_text, run_dir, simulator, optional=(), root=ROOT, deck_name=None):
    """Digest of everything a run reads: its deck, the cells it reaches, its header, init and input files.

    optional names the corner's own parameters, which count only where the deck or its cells name them.
    The run deck itself (deck_name) names its run folder and is read as body.
    Comment lines count nowhere, so a header titled with its bench's parameters or a
    cell whose comments change keeps the key.
    """
    body, header_text, netlist_text, init_text = map(significant, (body, header_text, netlist_text, init_text))
    cells = cells_used(body, netlist_text)
    words = {word.lower() for word in WORD.findall(body + "\n" + cells)}
    header = header_used(header_text, words, optional)
    stamps = file_stamps(root, header, init_text, simulator)
    digest = hashlib.sha256()
    for part in (body, cells, header, init_text, *stamps):
        digest.update(local(part, root).encode())
        digest.update(b"\0")
    for path in sorted(Path(run_dir).iterdir()):
        if path.is_file() and path.name not in OWN_FILES and path.name != deck_name and path.name in body:
            digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


class Entry:
    """One stored run, held under an exclusive lock while it is read or made."""

    def __init__(self, cache, key):
        self.path = Path(cache) / key
        self.lock_path = Path(cache) / f"{key}.lock"
        self.handle = None

    def claim(self, wait):
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.handle = open(self.lock_path, "a")
        flags = fcntl.LOCK_EX if wait else fcntl.LOCK_EX | fcntl.LOCK_NB
        try:
            fcntl.flock(self.handle, flags)
        except BlockingIOError:
            self.handle.close()
            self.handle = None
            raise Busy(self.path.name) from None
        return self

    def release(self):
        if self.handle is not None:
            fcntl.flock(self.handle, fcntl.LOCK_UN)
            self.handle.close()
            self.handle = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.release()

    def stored(self):
        meta = self.path / "run.json"
        if not meta.is_file():
            return None
        return json.loads(meta.read_text())

    def restore(self, run_dir):
        """Copy the stored outputs into run_dir."""
        shutil.copytree(self.path / "files", run_dir, dirs_exist_ok=True)

    def store(self, run_dir, record, before, log=None):
        """Keep the files the run wrote or changed in run_dir, with its output and CPU seconds.

        The log is left out, since it is written again from the output.
        """
        scratch = self.path.with_name(self.path.name + ".new")
        shutil.rmtree(scratch, ignore_errors=True)
        (scratch / "files").mkdir(parents=True)
        for path in Path(run_dir).iterdir():
            if path.name in OWN_FILES or path.name == log or not path.is_file():
                continue
            if before.get(path.name) == path.stat().st_mtime_ns:
                continue
            shutil.copy2(path, scratch / "files" / path.name)
        (scratch / "run.json").write_text(json.dumps(record))
        shutil.rmtree(self.path, ignore_errors=True)
        scratch.rename(self.path)


def snapshot(run_dir):
    return {path.name: path.stat().st_mtime_ns for path in Path(run_dir).iterdir() if path.is_file()}
