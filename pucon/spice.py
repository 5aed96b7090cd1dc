import math
import os
import re
import signal
import subprocess
from pathlib import Path

import numpy as np

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# ngspice exits with status 0 after many of these, so the log is searched as well
ERROR_PATTERN = re.compile(
    "|".join(
        (
            r"\berror\b",
            r"could not find a valid modelname",
            r"singular matrix",
            r"timestep too small",
            r"simulation\(s\) aborted",
            r"no such vector",
            r"is not available or has zero length",
            r"unknown subckt",
            r"\bfailed!",
            r"unable to open input file",
            r"mismatched xspice/co-simulator",
        )
    ),
    re.IGNORECASE,
)

MEASURE_LINE = re.compile(r"^\s*(?P<name>[A-Za-z_][\w.()\[\],#:+-]*)\s*=\s*(?P<value>\S+)(?P<rest>.*)$")
MEASURE_EXTRA = re.compile(r"^(\s+\w+=\s*\S+)*\s*$")
FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\S+\s+(?P<name>\S+)\s.*\bfailed!", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^\s*error:\s*measure\s+(?P<name>\S+)", re.IGNORECASE)


class SpiceError(RuntimeError):
    """An ngspice run or its output that can't be trusted. The log, where
    there is one, is kept in the attribute log."""

    def __init__(self, message, log=""):
        super().__init__(message)
        self.log = log


def first_error(log_text):
    """First line of an ngspice log that reports an error, or None. The
    echoed title line (Circuit: ...) is not searched."""
    for line in log_text.splitlines():
        if line.startswith("Circuit:"):
            continue
        if ERROR_PATTERN.search(line):
            return line.strip()
    return None


def _last_line(log_text):
    lines = [line.strip() for line in log_text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def run(deck, folder, timeout_s=None):
    """Run ngspice in batch mode on deck and return its log.

    deck is the text of a deck (anything with a line break, written to
    folder/deck.cir) or the path of a deck file. ngspice runs in folder,
    where the project's .spiceinit is written and where wrdata files land.
    The log is also written beside the deck as <deck>.log in folder.

    SpiceError is raised on a non-zero exit, on any log line that reports an
    error (see first_error) and when timeout_s seconds pass. Because every
    line is searched, a deck must not echo text containing the word error.
    """
    # deck and start-up file
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(deck, str) and "\n" in deck:
        path = folder / "deck.cir"
        path.write_text(deck if deck.endswith("\n") else deck + "\n")
        title = deck.lstrip("\n").splitlines()[0].strip()
        name = f"{path} ({title})"
    else:
        path = Path(deck).resolve()
        if not path.is_file():
            raise FileNotFoundError(f"deck {path} does not exist")
        name = str(path)
    if timeout_s is not None and not timeout_s > 0:
        raise ValueError(f"timeout_s must be positive, got {timeout_s}")
    (folder / ".spiceinit").write_text(SPICEINIT)

    log_path = folder / (path.stem + ".log")

    return _simulate(path, folder, name, log_path, timeout_s)


def _simulate(path, folder, name, log_path, timeout_s):
    # A process group of its own lets a time-out end ngspice together with anything it started.
    # It stays in the caller's session: where the kernel groups processes by session for
    # scheduling (autogroup), a session of its own gave every ngspice the processor share of
    # everything else in the sign-off together, and starved the flow, the logic bench and the
    # sign-off's own deck runs.
    try:
        process = subprocess.Popen(
            ["ngspice", "-b", str(path.resolve())],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            process_group=0,
        )
    except FileNotFoundError as error:
        raise SpiceError(f"ngspice is not on PATH, so {name} can't run") from error
    try:
        output, _ = process.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        log = output.decode(errors="replace")
        log_path.write_text(log)
        raise SpiceError(f"ngspice timed out after {timeout_s} s on {name}", log) from None

    # exit status, then every line
    log = output.decode(errors="replace")
    log_path.write_text(log)
    error = first_error(log)
    if process.returncode < 0:
        raise SpiceError(f"ngspice was killed by signal {-process.returncode} on {name}: {error or _last_line(log)}", log)
    if process.returncode != 0:
        raise SpiceError(f"ngspice exited with status {process.returncode} on {name}: {error or _last_line(log)}", log)
    if error:
        raise SpiceError(f"ngspice reported an error on {name}: {error}", log)
    return log


def read_wrdata(path, complex=False):
    """Vectors of a file written by ngspice wrdata, as a dict of name to
    numpy array.

    The file must be written with set wr_singlescale and set wr_vecnames: one
    line of vector names, then one row of numbers a time point. Vector names
    must not contain spaces (v(a)-v(b), not v(a) - v(b)). wrdata writes a
    complex vector as two columns of the same name, real part first. These
    pairs are read as one complex array when complex is true and raise
    otherwise. Real vectors of an AC plot (the frequency scale, mag(...))
    stay real either way.

    A missing, empty, truncated or garbled file raises (FileNotFoundError or
    ValueError), as does a NaN or an infinity in the data.
    """
    # whole lines only
    path = Path(path)
    text = path.read_text()
    if not text.strip():
        raise ValueError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line is incomplete, so the file may be truncated")

    lines = text.rstrip().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    if any(not line.strip() for line in lines):
        raise ValueError(f"{path}: blank line inside the data, which may be several plots in one file")
    # header of vector names
    names = lines[0].split()
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")

    try:
        data = np.loadtxt(lines[1:], dtype=float, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: garbled data ({error})") from None
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} data columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: data contains a non-finite value")

    # columns to vectors
    vectors = {}
    column = 0
    while column < len(names):
        name = names[column]
        if name in vectors:
            hint = " (complex data needs complex=True)" if not complex else ""
            raise ValueError(f"{path}: vector {name} appears more than once{hint}")
        paired = column + 1 < len(names) and names[column + 1] == name
        if complex and paired:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return vectors


def measures(log_text, required=(), strict=True):
    """Values of the name = value lines that ngspice prints for .meas, meas
    and print, as a dict of name to float. A name printed more than once
    keeps its last value.

    ngspice keeps the old value of a failed measurement and may print it
    again, so a name that failed anywhere in the log, or whose value is not
    finite, is never returned as a number. With strict (the default) it
    raises SpiceError, otherwise its value is NaN. A name in required that
    the log never gives raises as well.
    """
    values = {}
    failed = set()
    for line in log_text.splitlines():
        for pattern in (FAILED_MEASURE, MEASURE_ERROR):
            match = pattern.match(line)
            if match:
                failed.add(match["name"].lower())
        match = MEASURE_LINE.match(line)
        if not match or not MEASURE_EXTRA.match(match["rest"]):
            continue
        try:
            value = float(match["value"])
        except ValueError:
            continue
        name = match["name"].lower()
        values[name] = value
        if not math.isfinite(value):
            failed.add(name)

    if failed and strict:
        raise SpiceError(f"failed measurements: {', '.join(sorted(failed))}", log_text)
    for name in failed:
        values[name] = math.nan
    missing = sorted({name.lower() for name in required} - values.keys())
    if missing:
        raise SpiceError(f"measurements missing from the log: {', '.join(missing)}", log_text)
    return values


# every PWL time of a deck is written on this grid, as a whole count of it, so that
# two sources meant to switch at one instant get the same number and ngspice merges
# their breakpoints, and two that differ lie at least 10 fs apart
PWL_GRID = 10e-15


def pwl_time(t):
    """A PWL time on the deck's grid, as a whole count of 10 fs."""
    return f"{round(t / PWL_GRID)}e-14"


def pwl(name, nodes, points):
    """A PWL voltage source card from (time, value) points, its times on the grid."""
    words = [f"{pwl_time(t)} {v:g}" for t, v in points]
    return wrap(words + [")"], f"{name} {nodes} pwl(")


def wrap(words, first, width=100):
    """A SPICE card split over continuation lines of at most width characters."""
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)
