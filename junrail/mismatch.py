# ------------------------------------------------------------------
# mismatch.py  per-instance threshold offsets for seeded runs
# ------------------------------------------------------------------
import re
import zlib
from pathlib import Path

import numpy as np

from junrail.measure import MeasureError

SIGMA_VTH = 0.015                # V, every device instance
SEEDS = tuple(range(101, 121))   # the 20 named seeds
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE | re.MULTILINE)


# ---------------------------------------------------------------- netlist text
def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    return lines


def subcircuits(text, folder=None, seen=None):
    """Every .subckt of a deck and the files it includes, by lower-case name."""
    seen = set() if seen is None else seen
    found = {}
    for path in INCLUDE.findall(text):
        path = Path(path) if Path(path).is_absolute() or folder is None else Path(folder) / path
        if path in seen or path.suffix.lower() in (".pm", ".lib"):
            continue
        seen.add(path)
        if not path.is_file():
            raise MeasureError(f"{path} is included but missing")
        found |= subcircuits(path.read_text(errors="replace"), path.parent, seen)

    body = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            body = [line]
            name = words[1].lower()
        elif keyword == ".ends" and body is not None:
            body.append(line)
            found[name] = body
            body = None
        elif body is not None:
            body.append(line)
    return found


# ---------------------------------------------------------------- offsets
def offset(seed, path, sigma):
    """One instance's threshold offset, fixed by the seed and the instance path alone."""
    generator = np.random.default_rng([seed, zlib.crc32(path.encode())])
    return float(generator.normal(0.0, sigma))


def contains(library, name, blocks, seen=()):
    """Whether a subcircuit is one of the blocks or holds one at any depth."""
    if name in blocks:
        return True
    if name not in library or name in seen:
        return False
    children = [line.split()[-1].lower() for line in library[name] if line.split()[0].lower().startswith("x")]
    return any(contains(library, child, blocks, seen + (name,)) for child in children)


def copy_tree(library, name, path, seed, sigma, copies, offsets, blocks=None, hits=None):
    """A renamed copy of one subcircuit and everything under it, each transistor with its own offset.

    With blocks given, only transistors inside those blocks are offset, and
    a subcircuit is copied only where it is one of them or holds one.
    """
    if name not in library:
        raise MeasureError(f"subcircuit {name} is not defined")
    inside = blocks is None or name in blocks
    if inside and blocks is not None:
        hits.add(name)
        blocks = None
    unique = f"{name}__{path.replace('.', '_')}"
    lines = []
    for line in library[name]:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            words[1] = unique
        elif first.startswith("n") and inside:
            device = f"{path}.{first}"
            value = offset(seed, device, sigma)
            offsets[device] = value
            words = [word for word in words if not word.lower().startswith("delvtrand=")]
            words.append(f"delvtrand={value:.6e}")
        elif first.startswith("x"):
            child = words[-1].lower()
            if blocks is None or contains(library, child, blocks):
                words[-1] = copy_tree(library, child, f"{path}.{first}", seed, sigma, copies, offsets, blocks, hits)
        lines.append(" ".join(words))
    copies.append("\n".join(lines))
    return unique


def scatter(deck, blocks, seed, sigma=SIGMA_VTH, folder=None):
    """The deck with every transistor inside the named blocks offset by its own draw.

    The blocks may sit at any depth. Returns the new deck text and the
    offsets by instance path (x<top>.x<sub>.n<device>).
    """
    library = subcircuits(deck, folder)
    blocks = {block.lower() for block in blocks}
    missing = blocks - set(library)
    if missing:
        raise MeasureError(f"no subcircuit for {sorted(missing)}")

    # Only instances outside any definition are top-level paths. An inlined
    # deck (merged_units) holds its definitions in its own text.
    copies, offsets, lines, hits, depth = [], {}, [], set(), 0
    for line in deck.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        depth += (keyword == ".subckt") - (keyword == ".ends")
        if depth == 0 and keyword.startswith("x") and contains(library, words[-1].lower(), blocks):
            words[-1] = copy_tree(library, words[-1].lower(), words[0].lower(), seed, sigma, copies, offsets,
                                  blocks, hits)
            line = " ".join(words)
        lines.append(line)
    if hits != blocks:
        raise MeasureError(f"the deck has no instance of {sorted(blocks - hits)}")

    # new definitions go ahead of the control section
    anchor = next((k for k, line in enumerate(lines) if line.strip().lower() in (".control", ".end")), len(lines))
    text = "\n".join(lines[:anchor] + ["* per-instance threshold offsets, seed " + str(seed)] + copies + lines[anchor:])
    return text + "\n", offsets


# ---------------------------------------------------------------- nominal decks
def inlined(text, folder=None, seen=None):
    """Logical lines of a deck with every circuit include replaced by its file's lines."""
    seen = set() if seen is None else seen
    lines = []
    for line in logical_lines(text):
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        path = Path(match.group(1))
        path = path if path.is_absolute() or folder is None else Path(folder) / path
        if path.suffix.lower() in (".pm", ".lib"):
            lines.append(line)
        elif path not in seen:
            seen.add(path)
            if not path.is_file():
                raise MeasureError(f"{path} is included but missing")
            lines += inlined(path.read_text(errors="replace"), path.parent, seen)
    return lines


def merged_units(text, folder=None, keep=()):
    """The deck inlined, with identical parallel transistors of each subcircuit joined into one device.

    Units drawn one a device for matching carry the same nodes, model and
    sizes, and without offsets a device with m = k carries exactly their
    summed currents and charges, so a nominal deck needs one evaluation
    where it had k. A deck with any delvtrand is refused, because its
    units are no longer alike. The subcircuits named in keep and every
    one they hold are left whole, so that offsets can be scattered on
    their units afterwards. Returns the text and the devices removed.
    """
    title, _, body = text.partition("\n")

    # The control section passes through as written, because a '$' there
    # is a variable and not a comment.
    raw = body.splitlines()
    starts = [k for k, line in enumerate(raw) if line.strip().lower().startswith(".control")]
    control = []
    if starts:
        ends = [k for k, line in enumerate(raw) if line.strip().lower() == ".endc" and k > starts[0]]
        if not ends:
            raise MeasureError("the deck's control section has no .endc")
        control = raw[starts[0]:ends[0] + 1]
        raw = raw[:starts[0]] + raw[ends[0] + 1:]
    lines = inlined("\n".join(raw), folder)
    if any("delvtrand=" in line.lower() for line in lines):
        raise MeasureError("a deck with threshold offsets can't have its units merged")
    library = subcircuits("\n".join(lines))
    keep = {name.lower() for name in keep}
    if keep - set(library):
        raise MeasureError(f"no subcircuit for {sorted(keep - set(library))} to keep unmerged")
    keep = {name for name in library if any(contains(library, kept, {name}) for kept in keep)}

    output, removed, groups = [title], 0, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            groups = None if words[1].lower() in keep else {}
        elif keyword == ".ends" and groups is not None:
            for key, (name, count) in groups.items():
                output.append(" ".join([name, *key] + ([f"m={count}"] if count > 1 else [])))
                removed += count - 1
            groups = None
        elif groups is not None and keyword.startswith("n"):
            multiplier = [word for word in words[1:] if word.lower().startswith("m=")]
            if multiplier:
                raise MeasureError(f"'{line}' already has a multiplier")
            key = tuple(word.lower() for word in words[1:])
            name, count = groups.get(key, (words[0], 0))
            groups[key] = (name, count + 1)
            continue
        output.append(line)
    if control:
        end = next((k for k, line in enumerate(output) if line.strip().lower() == ".end"), len(output))
        output[end:end] = control
    return "\n".join(output) + "\n", removed
