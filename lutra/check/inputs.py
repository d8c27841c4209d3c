"""Checker inputs"""

import json
import math
from pathlib import Path

import klayout.db as db


class CheckError(Exception):
    """An input that can't be checked: a missing or garbled GDS or description."""


def read_gds(path, name):
    """The slice's layout and its one top cell, which must carry the slice's name."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{name}: no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).strip().splitlines()[0] if str(error).strip() else "unreadable"
        raise CheckError(f"{name}: {path} is not a readable GDS ({reason})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{name}: {path} has {len(tops)} top cells, not one")
    if tops[0].name != name:
        raise CheckError(f"{name}: the top cell of {path} is {tops[0].name}")
    return layout, tops[0]


def read_description(path, name):
    """The generator's description of the slice, with every field checked for kind."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{name}: no description at {path}")
    try:
        description = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise CheckError(f"{name}: {path} is not a readable description ({type(error).__name__})") from None
    problem = _problem(description, name)
    if problem:
        raise CheckError(f"{name}: {path} is garbled: {problem}")
    return description


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value >= 0


def _names(value, count=None):
    return (isinstance(value, list) and all(isinstance(item, str) and item for item in value)
            and (count is None or len(value) == count))


def _problem(description, name):
    """The first thing wrong with a description, or None."""
    if not isinstance(description, dict):
        return "not an object"
    for key in ("cell", "ports", "parts", "stacks", "pairs", "mirrored"):
        if key not in description:
            return f"no {key}"
    if description["cell"] != name:
        return f"it describes {description['cell']!r}"

    # ports
    ports = description["ports"]
    if not isinstance(ports, dict):
        return "ports is not an object"
    for port, value in ports.items():
        if not isinstance(value, dict) or not _number(value.get("current_ma")):
            return f"port {port} has no current"
        if value.get("edge") not in (None, "left", "right"):
            return f"port {port} has edge {value.get('edge')!r}"
        if value.get("edge") and not _number(value.get("lane_um")):
            return f"port {port} has no lane height"

    # parts
    parts = description["parts"]
    if not isinstance(parts, list):
        return "parts is not a list"
    names = set()
    for part in parts:
        if not isinstance(part, dict) or not isinstance(part.get("name"), str) or not part["name"]:
            return "a part has no name"
        label = part["name"]
        if label in names:
            return f"part {label} is listed twice"
        names.add(label)
        if not isinstance(part.get("kind"), str) or not isinstance(part.get("size"), dict):
            return f"part {label} has no kind or size"
        if not _number(part.get("current_ma")):
            return f"part {label} has no current"
        terminals = part.get("terminals")
        if not isinstance(terminals, dict) or not terminals:
            return f"part {label} has no terminals"
        for terminal, value in terminals.items():
            if (not isinstance(value, dict) or not isinstance(value.get("net"), str) or not value["net"]
                    or not _number(value.get("current_ma"))):
                return f"terminal {label}.{terminal} has no net or current"

    # stacks, pairs and mirrored parts
    stacks = description["stacks"]
    if not isinstance(stacks, list) or not all(isinstance(stack, list) and all(_names(row) for row in stack)
                                               for stack in stacks):
        return "stacks is not a list of rows of part names"
    for stack in stacks:
        for row in stack:
            for part in row:
                if part not in names:
                    return f"stack part {part} is not a part"
    nets = {value["net"] for part in parts for value in part["terminals"].values()} | set(ports)
    for pair in description["pairs"] if isinstance(description["pairs"], list) else [None]:
        if not _names(pair, 2):
            return "pairs is not a list of net pairs"
        for net in pair:
            if net not in nets:
                return f"pair net {net} is on no terminal or port"
    for pair in description["mirrored"] if isinstance(description["mirrored"], list) else [None]:
        if not _names(pair, 2):
            return "mirrored is not a list of part pairs"
        for part in pair:
            if part not in names:
                return f"mirrored part {part} is not a part"
    return None
