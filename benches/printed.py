# Values that a bench deck prints after its state markers

import math
import os
import re
from pathlib import Path

MARKER = re.compile(r"^state\s+(\S+)\s*$")
VALUE = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")


def read_states(text, states, names, error):
    """Return {state: {name: value}} from the 'state N' markers and print lines of an ngspice log.

    Every listed state must hold every listed name once, as a finite number; other states and
    names are ignored. Anything else raises error.
    """
    found, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        marker = MARKER.match(line.strip())
        if marker:
            current = marker.group(1)
            if current in found:
                raise error(f"line {number}: state {current} is printed twice")
            found[current] = {}
            continue
        match = VALUE.match(line.strip())
        if current is None or not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise error(f"line {number}: {name} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise error(f"line {number}: {name} is {match.group(2)}")
        if name in found[current]:
            raise error(f"line {number}: {name} is printed twice in state {current}")
        found[current][name] = value

    for state in states:
        if state not in found:
            raise error(f"the log has no state {state}")
        missing = [name for name in names if name not in found[state]]
        if missing:
            raise error(f"state {state} lacks {', '.join(missing)}")
    return found


def log_of(given, error):
    """The ngspice log a post script reads: the one given, else run.log in $SIGNOFF_DIR."""
    if given:
        path = Path(given)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        raise error("no log given and SIGNOFF_DIR is not set")
    if not path.is_file():
        raise error(f"no log {path}")
    return path
