"""Wiring capacitance report"""

import argparse
import hashlib
import json
import subprocess
import sys
import textwrap
from pathlib import Path

from . import wiring
from .slices import SLICES as GENERATORS

LATCHES = ("lutra_latch_ecl", "lutra_latch_e2cl")
DIVIDERS = ("lutra_div2_ecl", "lutra_div2_e2cl")
SLICES = ("lutra_bias", "lutra_tail", "lutra_gap", "lutra_buf_x1", "lutra_buf_x2", "lutra_ef1", "lutra_ef2", *LATCHES,
          *DIVIDERS)
# the cells that every recorded run must hold; slices drawn later are absent from older runs
RECORDED = ("lutra_bias", "lutra_tail", "lutra_gap", "lutra_buf_x1", "lutra_buf_x2")
BUFFERS = ("lutra_buf_x1", "lutra_buf_x2")
RING_CELLS = ("lutra_bias", "lutra_buf_x1")
BUDGETS = {"ratio": 1.5, "effective_ff": 8.5, "clock_ff": 14.0, "area_um2": 1000.0}
# a divider's clock nets feed both latches and have a budget of their own
CLOCKS = ("CLK", "CLK_N")
MASTER_OUTPUTS = ("MQ", "MQ_N")
HAND_FACTOR = 0.69
HAND_WINDOW = (0.6, 1.6)
EXTRACT = "signoff extract signoff/lutra.toml"
EXTRACTOR = 'Magic, parasitics "c"'
RING = "benches/ring_buf/ring.py"
RECORD = "python -m lutra.wiring_report --record"
REPORT = "make wiring"
DOCUMENT = "doc/reports/wiring.rst"


class ReportError(Exception):
    """A figure that the report can't get."""


def commit_of(checkout):
    """Short commit of the checkout, marked when it has local changes."""
    def git(*args):
        return subprocess.run(["git", "-C", str(checkout), *args], capture_output=True, text=True)
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        raise ReportError(f"{checkout} is not a git checkout")

    # leave out the document itself, which every run rewrites
    dirty = git("status", "--porcelain", "--untracked-files=no", "--", ".", f":(exclude){DOCUMENT}").stdout.strip()
    return head.stdout.strip() + (" with local changes" if dirty else "")


def load_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise ReportError(f"can't read {what} {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{what} {path} is not valid JSON: {error.msg} at line {error.lineno}") from None


def field(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise ReportError(f"{where} has no {key}")
    return data[key]


def hand_check(schematic_ps, extracted_ps, r_load_ohm, effective_ff):
    """Compare the ring's delay increase with 0.69 R_load C_eff and fail outside the window."""
    predicted = HAND_FACTOR * r_load_ohm * effective_ff * 1e-3
    increase = extracted_ps - schematic_ps
    if predicted <= 0:
        raise ReportError(f"hand check has no prediction (R_load {r_load_ohm:g} ohm, C_eff {effective_ff:g} fF)")
    ratio = increase / predicted
    low, high = HAND_WINDOW
    if not low <= ratio <= high:
        raise ReportError(f"ring delay rose by {increase:.2f} ps against {predicted:.2f} ps from "
                          f"{HAND_FACTOR} x {r_load_ohm:.1f} ohm x {effective_ff:.2f} fF, ratio {ratio:.2f}, "
                          f"outside {low} to {high}")
    return {"increase_ps": increase, "predicted_ps": predicted, "ratio": ratio}


def met(value, budget):
    return "met" if value <= budget else "not met"


def budget(cell, net):
    """Effective wiring budget of a signal net: the clock budget for a divider's clock nets."""
    return BUDGETS["clock_ff"] if cell in DIVIDERS and net in CLOCKS else BUDGETS["effective_ff"]


def latch_nets(reader, cell, netlist):
    """Figures of every signal net that the generator names, inner nets included, in its order."""
    nets = {}
    for net in GENERATORS[cell]().signal_nets:
        if not reader.has(net):
            raise ReportError(f"{netlist} has no net {net}, a signal net of {cell}; run make cells and make extract")
        figures = reader.figures(net)
        nets[net] = {key: round(figures[key] / wiring.FEMTO, 4) for key in ("total", "ground", "p_to_n", "effective")}
    return nets


def worst_net(nets):
    """The net with the largest effective wiring, the first one on a tie."""
    net = wiring.largest(list(nets), key=lambda name: nets[name]["effective"])
    return net, nets[net]["effective"]


# measurement of one checkout
def measure(checkout, ring_file, command=REPORT):
    """Gather every figure of one checkout's build/ and its ring run."""
    checkout = Path(checkout)
    build = checkout / "build"
    commit = commit_of(checkout)
    report = load_json(build / "report.json", "generator report")

    # check that extraction follows generation
    netlists = {}
    for cell in SLICES:
        netlist, gds = build / "extracted" / f"{cell}.spice", build / "gds" / f"{cell}.gds"
        for path in (netlist, gds):
            if not path.is_file():
                raise ReportError(f"missing {path}; run make cells and make extract")
        if netlist.stat().st_mtime_ns < gds.stat().st_mtime_ns:
            raise ReportError(f"{netlist} is older than its GDS; run make extract")
        netlists[cell] = netlist

    # read sizes and wiring
    cells, readers = {}, {}
    for cell in SLICES:
        entry = field(report, cell, "build/report.json")
        readers[cell] = wiring.read(netlists[cell])
        if readers[cell].cell.lower() != cell:
            raise ReportError(f"{netlists[cell]} holds {readers[cell].cell}, not {cell}")
        nets = {}
        for net in readers[cell].signal_nets:
            figures = readers[cell].figures(net)
            nets[net] = {key: round(figures[key] / wiring.FEMTO, 4) for key in ("total", "ground", "p_to_n", "effective")}
        cells[cell] = {"width_um": field(entry, "width_um", f"build/report.json {cell}"),
                       "area_um2": field(entry, "area_um2", f"build/report.json {cell}"), "nets": nets}
    latches = {cell: latch_nets(readers[cell], cell, netlists[cell]) for cell in LATCHES}
    dividers = {cell: latch_nets(readers[cell], cell, netlists[cell]) for cell in DIVIDERS}
    loads = {}
    for cell in BUFFERS:
        load = wiring.output_load(readers[cell])
        loads[cell] = {"output": load["output"], "input": load["input"],
                       **{f"{key}_ff": round(load[key] / wiring.FEMTO, 4) for key in ("ground", "p_to_n", "effective")}}

    # take the ring figures of this very build
    ring = load_json(ring_file, "ring result")
    prints = field(ring, "netlists", "ring result")
    for cell in RING_CELLS:
        for kind, path in (("schematic", checkout / "cells" / f"{cell}.spice"), ("extracted", netlists[cell])):
            recorded = field(field(prints, kind, "ring result netlists"), cell, f"ring result {kind} netlists")
            if recorded != hashlib.sha256(path.read_bytes()).hexdigest():
                raise ReportError(f"the ring result was made from another {kind} {cell}; run {RING} again")
    schematic_ps = field(field(ring, "schematic", "ring result"), "stage_delay_ps", "ring result schematic")
    extracted_ps = field(field(ring, "extracted", "ring result"), "stage_delay_ps", "ring result extracted")
    r_load = field(ring, "r_load_ohm", "ring result")
    if not schematic_ps > 0 or not extracted_ps > 0:
        raise ReportError(f"ring result holds a stage delay that is not positive: {schematic_ps}, {extracted_ps}")
    ring_figures = {"schematic_ps": round(schematic_ps, 4), "extracted_ps": round(extracted_ps, 4),
                    "ratio": round(extracted_ps / schematic_ps, 4), "r_load_ohm": round(r_load, 2),
                    "corner": field(ring, "corner", "ring result"),
                    "crossings": field(ring, "crossings", "ring result")}
    check = hand_check(schematic_ps, extracted_ps, r_load, loads["lutra_buf_x1"]["effective_ff"])
    return {"made_by": f"{command}, on build/ of commit {commit} (make cells, then {EXTRACT} with {EXTRACTOR}) "
                       f"and on the {RING} result of that build",
            "command": command, "commit": commit, "extract": f"{EXTRACT} with {EXTRACTOR}", "ring_command": RING,
            "cells": cells, "latches": latches, "dividers": dividers, "output_load": loads, "ring": ring_figures,
            "hand_check": {key: round(value, 4) for key, value in check.items()}}


def check_record(record, name):
    """Fail on a recorded run that lacks a figure the document prints."""
    for key in ("commit", "command", "made_by", "cells", "output_load", "ring", "hand_check"):
        field(record, key, name)
    cells = field(record, "cells", name)
    for cell in RECORDED + tuple(cell for cell in SLICES if cell in cells and cell not in RECORDED):
        entry = field(cells, cell, f"{name} cells")
        for key in ("width_um", "area_um2", "nets"):
            field(entry, key, f"{name} {cell}")

    # check the latch and divider nets of a run that has them
    for key, group in (("latches", LATCHES), ("dividers", DIVIDERS)):
        found = record.get(key, {})
        if not isinstance(found, dict):
            raise ReportError(f"{name} {key} is not a table of cells")
        for cell in group:
            if cell in found:
                nets = found[cell]
                if not isinstance(nets, dict) or not nets:
                    raise ReportError(f"{name} {key} {cell} holds no nets")
                for net, figures in nets.items():
                    field(figures, "effective", f"{name} {cell} net {net}")
    for cell in BUFFERS:
        for key in ("output", "input", "ground_ff", "p_to_n_ff", "effective_ff"):
            field(field(record["output_load"], cell, f"{name} output_load"), key, f"{name} {cell} output load")
    for key in ("schematic_ps", "extracted_ps", "ratio", "r_load_ohm", "corner", "crossings"):
        field(record["ring"], key, f"{name} ring")
    for key in ("increase_ps", "predicted_ps", "ratio"):
        field(record["hand_check"], key, f"{name} hand_check")


# reStructuredText
def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), 90) + [""]


def grid(header, rows):
    table = [list(header)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in table) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in table]
    return [rule, body[0], rule, *body[1:], rule, ""]


def spoken(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def number(value, digits=2):
    return f"{value:,.{digits}f}"


def net_table(record):
    rows = []
    for cell in (cell for cell in SLICES if cell in record["cells"]):
        for net, figures in record["cells"][cell]["nets"].items():
            rows.append((cell, net, *(number(figures[key]) for key in ("total", "ground", "p_to_n", "effective"))))
    return grid(("slice", "net", "total (fF)", "to ground (fF)", "P-to-N (fF)", "effective (fF)"), rows)


def latch_table(record):
    rows = []
    for cell in LATCHES:
        for net, figures in record["latches"][cell].items():
            rows.append((cell, net, *(number(figures[key]) for key in ("total", "ground", "p_to_n", "effective")),
                         met(figures["effective"], BUDGETS["effective_ff"])))
    return grid(("slice", "net", "total (fF)", "to ground (fF)", "P-to-N (fF)", "effective (fF)",
                 f"{number(BUDGETS['effective_ff'], 1)} fF budget"), rows)


def divider_table(record):
    rows = []
    for cell in DIVIDERS:
        for net, figures in record["dividers"][cell].items():
            rows.append((cell, net, *(number(figures[key]) for key in ("total", "ground", "p_to_n", "effective")),
                         number(budget(cell, net), 1), met(figures["effective"], budget(cell, net))))
    return grid(("slice", "net", "total (fF)", "to ground (fF)", "P-to-N (fF)", "effective (fF)",
                 "budget (fF)", "verdict"), rows)


def largest_latch_net(record, cell):
    """Budget cell of a latch's largest net, for a run that may predate the latch or its inner nets."""
    if cell not in record.get("latches", {}):
        return "not drawn" if cell not in record["cells"] else "inner nets not recorded"
    net, value = worst_net(record["latches"][cell])
    return f"{number(value)} {net} ({met(value, BUDGETS['effective_ff'])})"


def largest_divider_net(record, cell, clocks):
    """Budget cell of a divider's largest clock net, or of its largest other signal net."""
    if cell not in record.get("dividers", {}):
        return "not drawn" if cell not in record["cells"] else "inner nets not recorded"
    nets = {net: figures for net, figures in record["dividers"][cell].items() if (net in CLOCKS) == clocks}
    net, value = worst_net(nets)
    return f"{number(value)} {net} ({met(value, budget(cell, net))})"


def over_budget(record):
    found = [(cell, net) for cell in LATCHES for net, figures in record["latches"][cell].items()
             if met(figures["effective"], BUDGETS["effective_ff"]) != "met"]
    return found + [(cell, net) for cell in DIVIDERS for net, figures in record["dividers"][cell].items()
                    if met(figures["effective"], budget(cell, net)) != "met"]


def verdict(record, key, cells):
    """The sentence under a table of nets: which of them are over their budget."""
    over = [(cell, net) for cell, net in over_budget(record) if cell in cells]
    count = sum(len(record[key][cell]) for cell in cells)
    if not over:
        return paragraph("Every net is within its budget.")
    return paragraph(f"{len(over)} of {count} nets {'is' if len(over) == 1 else 'are'} over the budget: "
                     f"{spoken([f'{net} of {cell}' for cell, net in over])}.")


def write(before, after):
    runs = (("before", before), ("after", after))
    low, high = HAND_WINDOW
    lines = [".. Generated by make wiring from the current build and the recorded run of the old layout.",
             "   Do not edit by hand: the next run of make wiring overwrites it.", "",
             "Wiring capacitance and ring delay", "=================================", ""]
    lines += paragraph(
        "A current-mode slice switches as fast as its load resistors charge the output nodes, so every "
        "femtofarad of wiring on an output or on the next slice's input adds to the stage delay. This "
        "report gives the wiring capacitance of every signal net of every slice and the delay of a ring "
        "of lutra_buf_x1, for the current build (after) and for the recorded run of commit "
        f"{before['commit']} (before). It is generated by ``{REPORT}`` and must not be edited by hand. "
        "You can make it again after ``make cells`` and ``make extract``.")
    lines += paragraph(
        f"The capacitances are read by ``python -m lutra.wiring`` from the netlists that ``{EXTRACT}`` "
        f"writes ({EXTRACTOR}). For a net X with a partner X_N, P-to-N is the coupling between the two, and to ground "
        "is every other coupling, with every other net taken as AC ground. The effective value is to "
        "ground plus twice P-to-N, because the P-to-N coupling sees twice the swing. A net without a "
        "partner has no P-to-N coupling, and its effective value is its total.")

    # runs
    lines += ["Runs", "----", ""]
    lines += paragraph(
        "Each run reads build/ of its commit, made by ``make cells`` and ``make extract``, and the "
        f"result of ``{RING}`` on that same build. A commit marked with local changes was measured "
        "from a working tree that differs from it.")
    lines += grid(("run", "commit", "made by"), [(name, record["commit"], record["command"]) for name, record in runs])

    # budgets
    lines += ["Budgets", "-------", ""]
    lines += paragraph(
        "The budgets are those of the lutra-slice architecture, section \"Signal core and speed "
        "budget\", at tt on the extracted netlists. The output load is the effective wiring of one buffer output net plus "
        "the input net of the next slice, here a slice of the same kind. It is worked out for both "
        "polarities, and the table gives the larger with the nets that make it. For a latch the table gives "
        "the signal net with the most effective wiring, and for a divider its clock net and its other "
        "signal net with the most.")
    rows = [("ring stage delay, extracted over schematic", f"at most {BUDGETS['ratio']}",
             *(f"{record['ring']['ratio']:.2f} ({met(record['ring']['ratio'], BUDGETS['ratio'])})"
               for _, record in runs))]
    for cell in BUFFERS:
        rows.append((f"{cell} output load (fF)", f"at most {BUDGETS['effective_ff']}",
                     *(f"{number(load['effective_ff'])} {load['output']} with {load['input']} "
                       f"({met(load['effective_ff'], BUDGETS['effective_ff'])})"
                       for load in (record["output_load"][cell] for _, record in runs))))
    for cell in LATCHES:
        rows.append((f"{cell} largest signal net (fF)", f"at most {BUDGETS['effective_ff']}",
                     *(largest_latch_net(record, cell) for _, record in runs)))
    for cell in DIVIDERS:
        rows.append((f"{cell} largest clock net (fF)", f"at most {number(BUDGETS['clock_ff'], 1)}",
                     *(largest_divider_net(record, cell, True) for _, record in runs)))
        rows.append((f"{cell} largest other signal net (fF)", f"at most {BUDGETS['effective_ff']}",
                     *(largest_divider_net(record, cell, False) for _, record in runs)))
    rows.append(("lutra_buf_x1 area (um2)", f"at most {number(BUDGETS['area_um2'], 0)}",
                 *(f"{number(area)} ({met(area, BUDGETS['area_um2'])})"
                   for area in (record["cells"]["lutra_buf_x1"]["area_um2"] for _, record in runs))))
    lines += grid(("figure", "budget", "before", "after"), rows)

    # slices
    lines += ["Slices", "------", ""]
    lines += paragraph("Width and area come from build/report.json, which ``make cells`` writes. A slice "
                       "that a run did not draw yet is marked so.")

    def size(record, cell, key):
        return number(record["cells"][cell][key]) if cell in record["cells"] else "not drawn"

    lines += grid(("slice", "width before (um)", "width after (um)", "area before (um2)", "area after (um2)"),
                  [(cell, *(size(record, cell, "width_um") for _, record in runs),
                    *(size(record, cell, "area_um2") for _, record in runs)) for cell in SLICES])

    # signal nets
    lines += ["Signal nets", "-----------", ""]
    silent = [cell for cell in SLICES
              if not any(record["cells"].get(cell, {}).get("nets") for _, record in runs)]
    lines += paragraph(
        "Signal nets are the ports other than VCC, VEE and VB. "
        + (f"{' and '.join(silent)} {'has' if len(silent) == 1 else 'have'} none. " if silent else "")
        + "Each slice is extracted alone, so the wiring between abutted slices is not included. "
        "The inner signal nets of the latches and the dividers are given in the next two sections.")
    for name, record in runs:
        lines += [f"{name.capitalize()}, commit {record['commit']}:", ""]
        lines += net_table(record)
    lines += paragraph("The output loads that the budget is set on:")
    lines += grid(("output load", "before (fF)", "after (fF)"),
                  [(f"{cell} {part}", *(number(record["output_load"][cell][key]) for _, record in runs))
                   for cell in BUFFERS
                   for part, key in (("to ground", "ground_ff"), ("P-to-N", "p_to_n_ff"), ("effective", "effective_ff"))])

    # latch nets
    lines += ["Latch signal nets", "-----------------", ""]
    inner = ""
    for cell in LATCHES:
        nets = [net for net in after["latches"][cell] if net not in after["cells"][cell]["nets"]]
        if nets:
            inner += f" and, in {cell}, the inner nets {spoken(nets)}"
    lines += paragraph(
        f"Every signal net of a latch must carry at most {BUDGETS['effective_ff']} fF of effective wiring. "
        "The nets are those that the latch generator marks as signal nets, which are the ports"
        + inner + ". "
        "The report is not written when an extracted latch lacks one of these nets. A net over the budget "
        "is marked not met and does not stop the report, because it stands as an open item of sign-off "
        "with its measured value. The dividers are given in the next section.")
    lines += [f"After, commit {after['commit']}:", ""]
    lines += latch_table(after)
    lines += verdict(after, "latches", LATCHES)

    # divider nets
    lines += ["Divider signal nets", "-------------------", ""]
    inner = ""
    for cell in DIVIDERS:
        nets = [net for net in after["dividers"][cell] if net not in after["cells"][cell]["nets"]
                and net not in MASTER_OUTPUTS]
        if nets:
            inner += f" In {cell} the inner nets are {spoken(nets)}."
    lines += paragraph(
        f"A divider places two latch cores, the master M and the slave S. Its clock nets CLK and CLK_N "
        f"feed both latches and must carry at most {number(BUDGETS['clock_ff'], 1)} fF of effective wiring. "
        f"Every other signal net that the generator marks, the ports Q and Q_N, which the slave drives and the "
        f"master takes back, the master's outputs MQ and MQ_N, and the inner nets of both cores, must carry "
        f"at most {BUDGETS['effective_ff']} fF." + inner + " As for the latches, the report is not written "
        "when one of these nets is missing, and a net over its budget is marked not met.")
    lines += [f"After, commit {after['commit']}:", ""]
    lines += divider_table(after)
    lines += verdict(after, "dividers", DIVIDERS)

    # ring
    lines += ["Ring oscillator", "---------------", ""]
    lines += paragraph(
        f"``{RING}`` runs a ring of five lutra_buf_x1, every stage crossed and the real lutra_bias on "
        f"VB, once on the schematics in cells/ and once on the extracted netlists, at {after['ring']['corner']}. "
        f"The period is taken from {after['ring']['crossings']}, and the stage delay is a tenth of it. "
        "The load resistance comes from a DC run of the schematic buffer with 1 mA drawn from Y "
        "while its transistor is off.")
    lines += grid(("figure", "before", "after"),
                  [("schematic stage delay (ps)", *(f"{record['ring']['schematic_ps']:.2f}" for _, record in runs)),
                   ("extracted stage delay (ps)", *(f"{record['ring']['extracted_ps']:.2f}" for _, record in runs)),
                   ("ratio", *(f"{record['ring']['ratio']:.2f}" for _, record in runs)),
                   ("load resistance (ohm)", *(f"{record['ring']['r_load_ohm']:.1f}" for _, record in runs))])

    # hand check
    lines += ["Hand check", "----------", ""]
    lines += paragraph(
        f"The rise of the stage delay from schematic to extracted should be close to {HAND_FACTOR} x "
        "R_load x C_eff, with C_eff the output load of lutra_buf_x1 above. The report is not written "
        f"when the measured rise over that figure lies outside {low} to {high}, which catches a factor of 2 "
        "either way.")
    lines += grid(("figure", "before", "after"),
                  [("rise of the stage delay (ps)", *(f"{record['hand_check']['increase_ps']:.2f}" for _, record in runs)),
                   (f"{HAND_FACTOR} x R_load x C_eff (ps)",
                    *(f"{record['hand_check']['predicted_ps']:.2f}" for _, record in runs)),
                   ("ratio", *(f"{record['hand_check']['ratio']:.2f}" for _, record in runs))])
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lutra.wiring_report",
                                     description="Write doc/reports/wiring.rst, or record one run.")
    parser.add_argument("--checkout", default=".", help="checkout whose build/ is measured")
    parser.add_argument("--ring", default="build/ring_buf/ring.json", help=f"ring.json written by {RING}")
    parser.add_argument("--record", help="write the measured run to this JSON file and stop")
    parser.add_argument("--before", default="doc/reports/wiring_before.json", help="recorded run of the old layout")
    parser.add_argument("--out", default=DOCUMENT)
    args = parser.parse_args(argv)
    try:
        print(f"measuring the build of {args.checkout} with the ring result {args.ring}", flush=True)
        after = measure(args.checkout, args.ring, RECORD if args.record else REPORT)
        if args.record:
            Path(args.record).write_text(json.dumps(after, indent=1) + "\n")
            print(f"recorded commit {after['commit']} in {args.record}")
            return 0
        before = load_json(args.before, "recorded run")
        check_record(before, args.before)
        Path(args.out).write_text(write(before, after))
    except (ReportError, wiring.WiringError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    over = over_budget(after)
    print(f"wrote {args.out}: ring ratio {after['ring']['ratio']:.2f}, "
          f"lutra_buf_x1 output load {after['output_load']['lutra_buf_x1']['effective_ff']:.2f} fF, "
          f"{len(over)} latch and divider nets over their budgets"
          + (f" ({', '.join(f'{cell} {net}' for cell, net in over)})" if over else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
