# ==============================================================================
# deck.py      Fills deck templates and hashes them
# ==============================================================================

import functools
import hashlib
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .kit import file_hash

DECKS = Path(__file__).resolve().parent.parent / "decks"
PLACEHOLDER = re.compile(r"\{\{([A-Z_]+)\}\}")
POINT = re.compile(r"^\*@point\s*\n(.*?)^\*@end\s*\n", re.MULTILINE | re.DOTALL)


class DeckError(Exception):
    pass


@dataclass
class Deck:
    name: str
    text: str
    includes: list
    points: list
    hash: str = ""
    meta: dict = field(default_factory=dict)
    # what each point runs, such as its arc, slew and load, for failure messages
    labels: dict = field(default_factory=dict)


@functools.lru_cache(maxsize=1)
def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise DeckError("ngspice is not on PATH") from None
    for line in done.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise DeckError("ngspice -v printed no version line")


@functools.lru_cache(maxsize=64)
def _included_hash(path, mtime, size):
    return file_hash(path)


def included_hash(path):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"included file missing: {path}")
    stat = path.stat()
    return _included_hash(str(path), stat.st_mtime_ns, stat.st_size)


def substitute(text, fields, where):
    def replace(match):
        key = match.group(1)
        if key not in fields:
            raise DeckError(f"{where}: no value for {{{{{key}}}}}")
        return str(fields[key])
    return PLACEHOLDER.sub(replace, text)


def fill(template, fields, points, includes, version=None):
    """Deck text with the point block repeated once for each point.

    A point's 'where' entry, if it has one, says what the point runs (its arc,
    slew and load), and names it when its run fails.
    """
    path = DECKS / template
    if not path.is_file():
        raise DeckError(f"deck template missing: {path}")
    text = path.read_text()
    block = POINT.search(text)
    if not block:
        raise DeckError(f"{template} has no *@point ... *@end block")
    if not points:
        raise DeckError(f"{template}: a deck needs at least one point")
    ids = [point["ID"] for point in points]
    if len(set(ids)) != len(ids):
        raise DeckError(f"{template}: point names repeat")
    body = "".join(substitute(block.group(1), {**fields, **point}, template) for point in points)
    text = text[:block.start()] + body + text[block.end():]
    text = substitute(text, fields, template)

    digest = hashlib.sha256(text.encode())
    for include in includes:
        digest.update(included_hash(include).encode())
    digest.update((version or ngspice_version()).encode())
    labels = {point["ID"]: point.get("where", point["ID"]) for point in points}
    return Deck(name=template, text=text, includes=[str(i) for i in includes],
                points=ids, hash=digest.hexdigest(), labels=labels)


# ------------------------------------------------------------------------------
# Number and stimulus formatting
# ------------------------------------------------------------------------------

def si(value):
    return f"{value:.12g}"


# Every time written into a deck lies on a grid of QUANTUM seconds, and every
# largest step on a grid of STEP_QUANTUM. ngspice reaches a PWL corner by
# summing its steps, and after a corner it steps by a tenth of its largest step
# and doubles. Corner times printed to 12 significant digits put a corner up to
# a few zeptoseconds past the end of such a run of steps; ngspice then took one
# step of that length to reach it, no Newton iteration converged at a step that
# short, and each cut of the step made it shorter. On the grids a run of steps
# ends on a corner within ngspice's own tolerance of 100 ulps or at least
# 0.1 fs short of it.
QUANTUM = 1e-15
STEP_QUANTUM = 1e-14


def ticks(seconds):
    """A time in seconds as a whole number of QUANTUM."""
    count = round(seconds / QUANTUM)
    if count < 0:
        raise DeckError(f"time {seconds:g} s is negative")
    return count


def grid_text(count):
    """A whole number of QUANTUM printed exactly, in picoseconds."""
    return f"{count // 1000}.{count % 1000:03d}e-12"


def time_text(seconds):
    """A time on the deck grid."""
    return grid_text(ticks(seconds))


def step_text(seconds):
    """A largest time step on its grid, printed exactly; never zero."""
    count = max(1, round(seconds / STEP_QUANTUM))
    return f"{count // 100}.{count % 100:02d}e-12"


def vector(points, unit):
    """PWL vector text of (time in time_unit, volts) points on the deck grid."""
    counts = [ticks(time * unit) for time, _ in points]
    for before, after in zip(counts, counts[1:]):
        if after <= before:
            raise DeckError(f"PWL time {after * QUANTUM:g} s does not follow "
                            f"{before * QUANTUM:g} s on the deck grid")
    return "[ " + " ".join(f"{grid_text(count)} {si(volts)}"
                           for count, (_, volts) in zip(counts, points)) + " ]"


def pwl(edges, vdd, initial, header):
    """PWL vector of one pin from its edges (start, direction, slew), in time_unit."""
    unit = header.unit_scale["time_unit"]
    level = initial
    points = [(0.0, level * vdd)]
    last = 0.0
    for start, direction, slew in sorted(edges):
        times, fractions = header.waveform(direction).edge(slew)
        if start <= last:
            raise DeckError(f"edge at {start:g} overlaps the one before it")
        want = 1 if direction == "rise" else 0
        if want == level:
            raise DeckError(f"a {direction} edge at {start:g} leaves the level unchanged")
        for time, fraction in zip(times, fractions):
            value = fraction if direction == "rise" else 1.0 - fraction
            points.append((start + time, value * vdd))
        last = start + times[-1]
        level = want
    return vector(points, unit)


def crossing(header, direction, slew, fraction):
    """Time from an edge's start to its crossing of a fraction of the swing."""
    times, fractions = header.waveform(direction).edge(slew)
    return float(numpy.interp(fraction, fractions, times))


def duration(header, direction, slew):
    times, _ = header.waveform(direction).edge(slew)
    return float(times[-1])
