"""LEF abstracts"""

from . import template


def _rect(box):
    return f"RECT {box[0]:.3f} {box[1]:.3f} {box[2]:.3f} {box[3]:.3f} ;"


def write(name, width, pins, ports):
    """A CLASS BLOCK abstract: pins on Metal3, OBS over all other metal."""
    height = template.HEIGHT
    band = template.EDGE_BAND
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
        "  SYMMETRY X Y ;",
    ]
    for port in ports:
        direction, use = _kind(port)
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", f"      LAYER {template.PIN_METAL} ;"]
        lines += [f"        {_rect(box)}" for box in pins.get(port, [])]
        lines += ["    END", f"  END {port}"]
    lines += [
        "  OBS",
        "    LAYER Metal1 ;",
        f"      {_rect((0, 0, width, height))}",
        "    LAYER Metal2 ;",
        f"      {_rect((0, 0, width, height))}",
        "    LAYER Metal3 ;",
        f"      {_rect((band, template.VB_TRACK[1] + 0.24, width - band, template.VCC_RAIL[0] - 0.24))}",
        "  END",
        f"END {name}",
        "",
        "END LIBRARY",
        "",
    ]
    return "\n".join(lines)


def _kind(port):
    if port == "VCC":
        return "INOUT", "POWER"
    if port == "VEE":
        return "INOUT", "GROUND"
    if port in ("VB", "IREF", "T"):
        return "INOUT", "ANALOG"
    if port.startswith(("Y", "Q")):
        return "OUTPUT", "SIGNAL"
    return "INPUT", "SIGNAL"
