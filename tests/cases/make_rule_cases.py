#!/usr/bin/env python3
# Rule-table cases for the solver tests

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from lutra import rules  # noqa: E402

# case name: the rule raised and its new value in um
CASES = {
    "rules_m1_e_past_ring_gap": ("M1_e", 0.485),
    "rules_mn_e_past_pair_gap": ("Mn_e", 0.645),
    "rules_mn_b_raised": ("Mn_b", 0.30),
    "rules_extb_b_raised": ("EXTB_b", 0.45),
}


def main():
    kit = json.loads((rules.kit_root() / rules.RULE_FILE).read_text())["drc_rules"]
    for name, (rule, value) in CASES.items():
        table = {key: kit[key] for key in rules.NEEDED}
        about = (f"Written by tests/cases/make_rule_cases.py: the kit's values of the rules that lutra reads, "
                 f"with {rule} raised from {kit[rule]} to {value} um.")
        table[rule] = value
        path = HERE / f"{name}.json"
        path.write_text(json.dumps({"about": about, "drc_rules": table}, indent=1, sort_keys=True) + "\n")
        print(f"wrote {path.name}: {rule} = {value}")


if __name__ == "__main__":
    main()
