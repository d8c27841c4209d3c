"""Open items of the layout checker in signoff/pending"""

from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

from .inputs import CheckError

PREFIX = "check:"


@dataclass
class Row:
    """A row check:CELL:CHECK[:NET] of the open list; CELL, CHECK and NET may hold * and ?.

    NET is matched against each word of a finding's subject, which names its net and layer.
    """
    key: str
    cell: str
    check: str
    net: str
    reason: str
    used: bool = False

    def about(self, cell):
        return fnmatchcase(cell, self.cell)

    def covers(self, cell, finding):
        # a finding names its net and layer in either order
        words = finding.subject.split() or [""]
        return (fnmatchcase(cell, self.cell) and fnmatchcase(finding.check, self.check)
                and any(fnmatchcase(word, self.net) for word in words))


def read(path):
    """The checker's rows of the open list; a garbled row or a missing file raises CheckError."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no open list {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split(None, 1)
        if not words or not words[0].startswith(PREFIX):
            continue
        key = words[0]
        parts = key[len(PREFIX):].split(":")
        if len(parts) not in (2, 3) or not all(parts):
            raise CheckError(f"{path}:{number}: {key} is not check:CELL:CHECK or check:CELL:CHECK:NET")
        if len(words) < 2 or not words[1].strip():
            raise CheckError(f"{path}:{number}: {key} gives no reason")
        cell, check = parts[:2]
        rows.append(Row(key, cell, check, parts[2] if len(parts) == 3 else "*", words[1].strip()))
    return rows


def cover(rows, cell, finding):
    """The first row that covers a finding, marked as used, or None."""
    for row in rows:
        if row.covers(cell, finding):
            row.used = True
            return row
    return None
