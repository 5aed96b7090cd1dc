"""Reuse of ngspice sessions within one build.

The dco, model and loop benches run some sessions that are the same
simulation: the DCO's tuning session at either end of the temperature range
(dco bench and model bench at one corner, and the loop bench's preset
session at the ss and ff corners), the detector's offset sweep (model and
loop bench), and, under the planted DCO fault, every block session that
does not instantiate the DCO. Each such session is simulated once a build;
a later caller gets the files it wrote and its log.

Two sessions are the same when their keys are. The key is the SHA-256 of
the simulator's version, the start-up file, and the deck as ngspice reads
it: every .include expanded by its content, continuation lines joined,
comment and blank lines and the title left out, only the last .temp card
kept (ngspice uses the last one), and only the subcircuits that the deck
instantiates, directly or through other subcircuits, kept, in the order of
their names. A deck that reads a file the key can't see (d_cosim, OSDI,
code models, .lib, source, load, shell, a file source) or writes outside
its own folder has no key and is always simulated.

Only sessions that ended without an error are stored, and a stored entry
is written whole before it is renamed into place. An entry without its log
is an error, never a miss.
"""
import fcntl
import functools
import hashlib
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

STORE = Path(__file__).resolve().parents[1] / "build" / "spice-sessions"
LOG = "ngspice.log"

# what makes a deck read a file that its key can't see: anywhere in a card, and as a card's first word
UNSEEN_WORDS = ("d_cosim", "osdi", "codemodel", "sim_args", "filesource")
UNSEEN_FILE = re.compile(r"\bfile\s*=")
UNSEEN_CARDS = (".lib", "source", "load", "shell")
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(?P<path>\"[^\"]+\"|'[^']+'|\S+)\s*$", re.IGNORECASE)
WRITES = re.compile(r"^\s*(?:wrdata|write|wrs2p|wrnodev)\s+(?P<path>\S+)|>>?\s*(?P<target>\S+)\s*$",
                    re.IGNORECASE)
EQUALS = re.compile(r"\s*=\s*")


class UnkeyedDeck(ValueError):
    """A deck whose simulation depends on something that its key can't hold."""


@functools.lru_cache(maxsize=1)
def simulator_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    lines = [line.strip() for line in (done.stdout + done.stderr).splitlines() if "ngspice" in line.lower()]
    if done.returncode != 0 or not lines:
        raise UnkeyedDeck("ngspice -v printed no version")
    return lines[0]


def _expanded(text, where, depth=0):
    """Lines of text with every .include replaced by the lines of its file,
    a relative path taken from where."""
    if depth > 20:
        raise UnkeyedDeck("includes nested more than 20 deep")
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        path = Path(match["path"].strip("\"'"))
        if not path.is_absolute():
            path = Path(where) / path
        if not path.is_file():
            raise UnkeyedDeck(f"include {path} does not exist")
        stat = path.stat()
        lines += _expanded_file(str(path.resolve()), stat.st_size, stat.st_mtime_ns, depth + 1)
    return lines


@functools.lru_cache(maxsize=256)
def _expanded_file(path, size, mtime_ns, depth):
    """An included file's expanded lines, read once a process while its size and time stay."""
    return tuple(_expanded(Path(path).read_text(errors="replace"), Path(path).parent, depth))


def _cards(lines):
    """Continuation lines joined to their card; comments and blank lines dropped."""
    cards = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise UnkeyedDeck("a continuation line opens the deck")
            cards[-1] += " " + stripped[1:].strip()
        else:
            cards.append(" ".join(stripped.split()))
    return cards


def _instance_of(card):
    """Subcircuit named by an X card: the last word that is no parameter."""
    words = [word for word in EQUALS.sub("=", card).split()[1:] if "=" not in word and word.lower() != "params:"]
    return words[-1].lower() if words else None


def canonical(text, folder):
    """The deck as the key sees it, one card a line (see the module's note)."""
    lines = text.splitlines()
    cards = _cards(_expanded("\n".join(lines[1:]), folder))
    lowered = "\n".join(cards).lower()
    unseen = [word for word in UNSEEN_WORDS if word in lowered] + UNSEEN_FILE.findall(lowered)
    unseen += [card.split()[0] for card in cards if card.split()[0].lower() in UNSEEN_CARDS]
    if unseen:
        raise UnkeyedDeck(f"the deck reads a file through {unseen[0]!r}")

    subckts, body, top, current, in_control = {}, {}, [], None, False
    for card in cards:
        word = card.split()[0].lower()
        if word == ".control":
            in_control = True
        if in_control:
            match = WRITES.search(card)
            target = match and (match["path"] or match["target"])
            if target and "/" in target:
                raise UnkeyedDeck(f"the deck writes outside its folder: {card!r}")
            top.append(card)
            if word == ".endc":
                in_control = False
            continue
        if word == ".subckt":
            if current is not None:
                raise UnkeyedDeck("a .subckt inside a .subckt")
            name = card.split()[1].lower()
            if name in subckts:
                raise UnkeyedDeck(f"subcircuit {name} is defined twice")
            current, subckts[name], body[name] = name, [card], []
            continue
        if word == ".ends":
            if current is None:
                raise UnkeyedDeck(".ends without .subckt")
            subckts[current].append(card)
            current = None
            continue
        if current is not None:
            subckts[current].append(card)
            if word.startswith("x"):
                body[current].append(_instance_of(card))
        else:
            top.append(card)
    if current is not None:
        raise UnkeyedDeck(f"subcircuit {current} has no .ends")

    # the subcircuits that the deck reaches
    reached, queue = set(), [_instance_of(card) for card in top if card.split()[0].lower().startswith("x")]
    while queue:
        name = queue.pop()
        if name in subckts and name not in reached:
            reached.add(name)
            queue += body[name]

    # the last .temp only
    temps = [index for index, card in enumerate(top) if card.split()[0].lower() == ".temp"]
    top = [card for index, card in enumerate(top) if index not in temps[:-1]]
    return "\n".join(top + [card for name in sorted(reached) for card in subckts[name]]) + "\n"


def key(text, folder, startup):
    """Hex key of a session: the simulator, its start-up file and the
    canonical deck. Raises UnkeyedDeck where the deck has none."""
    digest = hashlib.sha256()
    for part in (simulator_version(), startup, canonical(text, folder)):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def _files(folder):
    stamps = {}
    for path in Path(folder).iterdir():
        if path.is_file():
            stat = path.stat()
            stamps[path.name] = (stat.st_size, stat.st_mtime_ns)
    return stamps


def session(name, folder, run, leave=(), store=None):
    """Run run() (which returns the log) in folder, or give back the files and
    log of the stored session name. Files of folder named in leave (the deck,
    the start-up file, the log) are not stored."""
    store = Path(store or STORE)
    store.mkdir(parents=True, exist_ok=True)
    entry = store / name[:2] / name
    folder = Path(folder)
    with open(store / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if entry.exists():
            log_file = entry / LOG
            if not log_file.is_file():
                raise RuntimeError(f"stored session {entry} has no log")
            for path in entry.iterdir():
                if path.name != LOG:
                    shutil.copyfile(path, folder / path.name)
            return log_file.read_text()

        before = _files(folder)
        log = run()
        written = [file_name for file_name, stamp in _files(folder).items()
                   if before.get(file_name) != stamp and file_name not in leave]
        entry.parent.mkdir(parents=True, exist_ok=True)
        partial = Path(tempfile.mkdtemp(prefix=f".{name}.", dir=entry.parent))
        for file_name in written:
            shutil.copyfile(folder / file_name, partial / file_name)
        (partial / LOG).write_text(log)
        os.rename(partial, entry)
        return log
