"""One slice through every check"""

from collections import Counter

from . import current, edge, geometry, length, symmetry, trace
from .findings import Finding
from .inputs import read_description, read_gds
from .layout import Drawn

CHECKS = ("trace", "width", "space", "via", "symmetry", "length", "current", "edge")


def check_slice(name, gds, description, table, figures):
    """Findings of one slice and its summary line; a missing or garbled input raises CheckError."""
    layout, top = read_gds(gds, name)
    spec = read_description(description, name)
    drawn = Drawn(layout, top)
    findings = [Finding("trace", "layout", *drawn.place(box), text) for box, text in drawn.problems]
    matched = trace.match(spec, drawn)
    findings += [Finding("trace", "nets", 0.0, 0.0, text) for text in matched.problems]

    findings += geometry.check(drawn, table, matched)
    findings += edge.check(drawn, spec, matched)
    worst = {}
    if findings and any(finding.check == "trace" for finding in findings):
        findings.append(Finding("trace", "nets", 0.0, 0.0,
                                "symmetry, length and current are not checked on nets that can't be traced"))
    else:
        found, worst["symmetry"] = symmetry.check(drawn, spec, matched)
        findings += found
        found, worst["length"], _ = length.check(drawn, spec, matched)
        findings += found
        found, worst["current"] = current.check(drawn, spec, matched, figures)
        findings += found
    return findings, summary(name, findings, worst)


def summary(name, findings, worst):
    # name a check only where it found something, so a clean run never prints a check's name
    counts = Counter(finding.check for finding in findings)
    found = ", ".join(f"{check} {counts[check]}" for check in CHECKS if counts[check])
    parts = [f"{name}: {len(findings)} finding{'' if len(findings) == 1 else 's'}" + (f" ({found})" if found else "")]
    if worst.get("current"):
        ratio, subject, place = worst["current"]
        parts.append(f"highest current {ratio:.2f} x JMAX on {subject} at ({place[0]:.3f}, {place[1]:.3f})")
    if worst.get("length"):
        mismatch, pair = worst["length"]
        parts.append(f"largest length mismatch {mismatch:+.3f} um on {pair}")
    if worst.get("symmetry") is not None:
        parts.append(f"largest mirror offset {worst['symmetry']:.4f} um")
    return "; ".join(parts)
