"""Threshold mismatch: a seeded 15 mV offset on every transistor instance, set with alter."""

import re
import zlib
from pathlib import Path

import numpy as np

SIGMA_V = 15e-3

_INCLUDE = re.compile(r"(?i)^\s*\.include\s+(\S+)")


def _logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(paths):
    """Subcircuit name to its body lines, from the netlist files given."""
    found, body, name = {}, None, None
    for path in paths:
        for line in _logical_lines(Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                name, body = words[1].lower(), []
            elif keyword == ".ends":
                found[name] = body
                name = body = None
            elif body is not None:
                body.append(words)
    return found


def _instance_cell(words):
    """The subcircuit an X line calls: the last word that is no parameter."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[-1].lower()


def transistors(cells, top_lines):
    """Hierarchical ngspice names of every OSDI transistor under the X lines given (n.x1.x2.nname)."""
    names = []

    def walk(lines, path):
        for words in lines:
            first = words[0].lower()
            if first.startswith("x"):
                cell = _instance_cell(words)
                if cell not in cells:
                    raise KeyError(f"no subcircuit {cell} for {words[0]}")
                walk(cells[cell], path + [first])
            elif first.startswith("n"):
                names.append(".".join(["n"] + path + [first]))

    walk([line.split() for line in top_lines], [])
    return names


def netlist_files(include_lines):
    """Files named by .include lines, less the model header."""
    files = []
    for line in include_lines:
        if match := _INCLUDE.match(line):
            files.append(Path(match.group(1)))
    return files


def device_key(name, root=""):
    """A device's name inside the BAFRA top cell, so a seed draws the same offset in every deck.

    root names the deck's instance of the top cell (xbafra in the loop deck); block decks instantiate
    the blocks at top level under the top cell's own instance names.
    """
    path = name.split(".", 1)[1]
    if root and path.startswith(root + "."):
        path = path[len(root) + 1:]
    return path


def offsets(names, seed, sigma=SIGMA_V, root=""):
    """One normal draw for each device; seed 0 is the matched part.

    Each device draws from its own stream of (seed, key), so adding a device moves no other offset.
    """
    if seed == 0:
        return {name: 0.0 for name in names}
    return {name: float(np.random.default_rng([seed, zlib.crc32(device_key(name, root).encode())]).normal(0.0, sigma))
            for name in names}


def alter_lines(values):
    """.control lines that set each device's delvtrand before the analysis."""
    return [f"alter {name} delvtrand={value:.6g}" for name, value in values.items() if value != 0.0]
