"""Rule table"""

import json
import os
from pathlib import Path

from . import template

KIT = "ihp-sg13g2"
RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# rules the generators and the checker read, by the kit's names
NEEDED = (
    "grid",
    "Act_a", "Act_b", "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_g2", "pSD_c1", "pSD_b",
    "M1_a", "M1_b", "M1_e", "M1_e_w", "M1_e_cr",
    "V1_a", "V1_b", "V1_c", "V1_c1",
    "Mn_a", "Mn_b", "Mn_e", "Mn_e_w", "Mn_e_cr",
    "Vn_a", "Vn_b", "Vn_c", "Vn_c1",
    "Mn_d", "EXTB_b", "EXTB_c", "Sal_b",
    "Rsil_a", "Rppd_a", "LU_b",
)


class RuleError(Exception):
    """A rule table that can't be built."""


def kit_root(kit=None, pdk_root=None):
    """Return the kit folder, or stop on an unset PDK_ROOT or a kit other than this one."""
    kit = kit or os.environ.get("LUTRA_KIT", KIT)
    if kit != KIT:
        raise RuleError(f"kit {kit!r} is not supported; lutra-slice is drawn for {KIT}")
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    folder = Path(root) / kit
    if not folder.is_dir():
        raise RuleError(f"{kit} is not installed under PDK_ROOT ({root})")
    return folder


def load(kit=None, pdk_root=None, path=None):
    """Read the kit's rule values at run time and return them in um."""
    path = Path(path) if path else kit_root(kit, pdk_root) / RULE_FILE
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"rule file {path} can't be read: {error.strerror}") from None
    try:
        table = json.loads(text)["drc_rules"]
    except (ValueError, KeyError, TypeError):
        raise RuleError(f"rule file {path} is not the kit's rule JSON") from None
    if not isinstance(table, dict):
        raise RuleError(f"rule file {path} is not the kit's rule JSON")
    rules = {}
    for name in NEEDED:
        value = table.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise RuleError(f"rule {name} is missing from {path}")
        rules[name] = float(value)

    # template numbers that must stay clear of their rule
    for margin, (size, name, what) in template.MARGINS.items():
        if rules[name] > size + 1e-9:
            raise RuleError(f"rule {name} ({rules[name]:g} um) is wider than the template's {margin} "
                            f"({size:g} um, {what})")
    return Rules(rules)


class Rules(dict):
    """Rule values by the kit's names, in um."""

    def __getattr__(self, name):
        try:
            return self[name]
        except KeyError:
            raise AttributeError(name) from None

    def space(self, layer, width=0.0, run=0.0):
        """Least space to a shape on a routing layer, with the wide-metal rule."""
        key = "M1" if layer == "Metal1" else "Mn"
        wide = width > self[f"{key}_e_w"] and run > self[f"{key}_e_cr"]
        return self[f"{key}_e"] if wide else self[f"{key}_b"]

    def width(self, layer):
        return self["M1_a"] if layer == "Metal1" else self["Mn_a"]

    def gap(self, first, second):
        """Least gap between two device outlines of these kinds; the ring counts as "ptap1".

        Two npn13G2 abut, since their pSD outlines merge. A resistor keeps its EXTBlock and pSD
        space, and two rppd also their SalBlock space.
        """
        if first == second == "npn13G2" or {first, second} == {"npn13G2", "ptap1"}:
            return 0.0
        gap = max(self["EXTB_b"], self["EXTB_c"], self["pSD_b"])
        if first == second == "rppd":
            gap = max(gap, self["Sal_b"])
        return gap

    @property
    def device_gap(self):
        """The widest gap that any two devices need."""
        return self.gap("rppd", "rppd")
