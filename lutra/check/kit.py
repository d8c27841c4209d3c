"""Kit current densities"""

import re

from .. import rules, template
from .inputs import CheckError

TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYERS = ("Metal1", "Metal2", "Metal3", "Via1", "Via2")
METALS = ("Metal1", "Metal2", "Metal3")


class Figures:
    """JMAX of each layer (mA per um of width for a metal, mA per cut for a via) and metal sheet resistance."""

    def __init__(self, jmax, sheet):
        self.jmax, self.sheet = jmax, sheet


def load(path=None):
    """Read the figures from the kit's tech LEF, and stop on any that is missing.

    The JMAX figures are those of the template, which the generator sizes every wire and via by,
    and each must equal the LEF's DCCURRENTDENSITY, so that the two can never disagree unseen.
    Both follow the SG13G2 Process Specification, section "Maximum Current Densities" (11 years
    at 105 C): JMAXM1 1 mA/um, JMAXM2 and JMAXM3 2 mA/um, JMAXVIA1 and JMAXVIA2 0.4 mA per via.
    For a cut layer the LEF value is read as mA per cut, as that section gives it. The same section allows a fixed IMAX on wires narrower than
    0.36 um (Metal1) or 0.3 um (Metal2, Metal3); width times JMAX stays below it there, so it
    is the bound used for every width. Sheet resistance (RPERSQ) follows the section
    "Resistances, Line Width Deltas, Temperature Coefficients" and only shares a current among
    stacked wires.
    """
    path = path or rules.kit_root() / TECH_LEF
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckError(f"the kit's tech LEF {path} can't be read: {error.strerror}") from None

    # collect each LAYER block
    blocks = {}
    for match in re.finditer(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        blocks[match.group(1)] = match.group(2)

    jmax, sheet = {}, {}
    for layer in LAYERS:
        body = blocks.get(layer, "")
        found = re.search(r"^\s*DCCURRENTDENSITY\s+AVERAGE\s+([0-9.eE+-]+)\s*;", body, re.M)
        value = _number(found.group(1)) if found else None
        if value is None or value <= 0:
            raise CheckError(f"the kit's tech LEF {path} gives no DCCURRENTDENSITY for {layer}")
        if abs(value - template.JMAX[layer]) > 1e-9:
            raise CheckError(f"the kit's tech LEF {path} gives DCCURRENTDENSITY {value:g} for {layer}, "
                             f"the template's JMAX {template.JMAX[layer]:g}")
        jmax[layer] = template.JMAX[layer]
        if layer in METALS:
            found = re.search(r"^\s*RESISTANCE\s+RPERSQ\s+([0-9.eE+-]+)\s*;", body, re.M)
            value = _number(found.group(1)) if found else None
            if value is None or value <= 0:
                raise CheckError(f"the kit's tech LEF {path} gives no RESISTANCE RPERSQ for {layer}")
            sheet[layer] = value
    return Figures(jmax, sheet)


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None
