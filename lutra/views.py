"""Verilog models and datasheets from the characterisation"""

import argparse
import json
import sys
import tomllib
from pathlib import Path

from .characterise import core, latch, liberty, run
from .characterise.run import FEMTO, PICO

MADE_BY = "python -m lutra.views"
LIMITS = Path("signoff/lutra.limits.toml")
NOMINAL_SLEW_PS, NOMINAL_LOAD_FF = core.NOMINAL_SLEW / PICO, core.NOMINAL_LOAD / FEMTO
CAPTURE_LOAD_FF = latch.CAPTURE_LOAD / FEMTO
SETTLE_PS = run.DIVIDER_SETTLE / PICO
LARGEST_INPUT_MV = 400
CORNER_NAMES = {"tt": "typical", "slow": "slow"}

SWITCH = ("It switches its tail current between two rsil loads, so each output swings by the tail "
          "current times the load, and its supply current does not depend on the input state. The "
          "tail takes its current from VB, which lutra_bias drives.")
FOLLOWER = ("Each output follows its input through {stages}, each pulled down by an rppd resistor to "
            "about 1.0 mA, so the output swing is the input swing less a few percent and the supply "
            "current moves with the levels. {extra}VB only passes through the slice.")
DESCRIPTIONS = {
    "lutra_buf_x1": ("a CML buffer and inverter with rsil loads, 1.0 mA at tt", SWITCH),
    "lutra_buf_x2": ("a CML buffer and inverter with rsil loads, Nx = 2, 2.0 mA at tt", SWITCH),
    "lutra_ef1": ("an emitter-follower level shifter from L0 to L1, two followers of Nx = 2",
                  FOLLOWER.format(stages="one npn13G2 follower (Nx = 2)", extra="")),
    "lutra_ef2": ("a double emitter follower from L0 to L2, four followers of Nx = 2",
                  FOLLOWER.format(stages="two npn13G2 followers in series (Nx = 2)",
                                  extra="The second follower's collector returns to VCC through a "
                                        "diode-connected npn13G2, which holds its Vce near one Vbe. ")),
}
LATCH = ("While CLK is high the clock pair steers the tail current into the data pair, so Q follows D. "
         "When CLK falls the current moves to the cross-coupled storage pair, which holds the value that D "
         "had as the clock fell. {core} The tail takes its current from VB, which lutra_bias drives.")
LATCHES = {
    "lutra_latch_ecl": ("an ECL D-latch with D at L0 and CLK at L1, transparent while CLK is high, 1.5 mA at tt",
                        LATCH.format(core="Both pairs switch between two rsil loads at L0, and a diode-connected "
                                          "npn13G2 between the clock pair and the tail keeps the tail inside its "
                                          "Vce window.")),
    "lutra_latch_e2cl": ("an E2CL D-latch with D at L0 and CLK at L2, transparent while CLK is high, a 1.5 mA "
                         "core and four 1.0 mA followers at tt",
                         LATCH.format(core="Four internal emitter followers shift D and the fed-back outputs "
                                           "to L1 for the data and storage pairs, whose collectors reach the "
                                           "rsil loads through common-base npn13G2 with their bases at VCC. "
                                           "An rppd resistor between the emitters of the data and storage "
                                           "pairs keeps a small current in the pair that the clock has "
                                           "switched off, which holds its emitters near the on level and "
                                           "keeps the falling clock's kick on the low output small. While the "
                                           "latch holds, that current in the data pair still follows D, so a "
                                           "D against the held value pulls both outputs toward each other and "
                                           "the held swing is less than the swing.")),
}
DESCRIPTIONS.update(LATCHES)
DIVIDER = ("A master latch, transparent while CLK is high, takes the complement of Q, and a slave latch, "
           "transparent while CLK is low, passes it on to Q and Q_N. The outputs therefore toggle as CLK falls "
           "and run at half the clock frequency. {core} Each latch has its own tail, which takes its current "
           "from VB, driven by lutra_bias.")
DIVIDERS = {
    "lutra_div2_ecl": ("a static divide-by-2 from two ECL latches with CLK at L1 and Q at L0, 3.0 mA at tt",
                       DIVIDER.format(core="Each latch is the core of lutra_latch_ecl, with its data and "
                                           "storage pairs at L0 and a diode-connected npn13G2 between its "
                                           "clock pair and its tail.")),
    "lutra_div2_e2cl": ("a static divide-by-2 from two E2CL latches with CLK at L2 and Q at L0, two 1.5 mA "
                        "cores and eight 1.0 mA followers at tt",
                        DIVIDER.format(core="Each latch is the core of lutra_latch_e2cl, whose internal "
                                            "followers shift its data and fed-back outputs to L1 and whose "
                                            "keep-alive resistor leaves a small current in the pair that the "
                                            "clock has switched off. The slave holds while its data, the "
                                            "master's output, stands against the held value, so its outputs "
                                            "swing less while CLK is high than while it is low.")),
}
DESCRIPTIONS.update(DIVIDERS)
SUPPLIES = [("VCC", "supply", "3.6 V", "positive supply"), ("VEE", "supply", "0 V", "ground and substrate")]


def ports_table(output_level, vb):
    return [("A", "input", "L0", "true input"), ("A_N", "input", "L0", "complement input"),
            ("Y", "output", output_level, "true output, Y = A"),
            ("Y_N", "output", output_level, "complement output, Y_N = !A"), ("VB", "input", "bias", vb)] + SUPPLIES


def latch_ports(clock_level):
    return [("D", "input", "L0", "data"), ("D_N", "input", "L0", "complement data"),
            ("CLK", "input", clock_level, "clock, transparent while high"),
            ("CLK_N", "input", clock_level, "complement clock"),
            ("Q", "output", "L0", "stored value"), ("Q_N", "output", "L0", "complement of the stored value"),
            ("VB", "input", "bias", "tail bias line from lutra_bias")] + SUPPLIES


def divider_ports(clock_level):
    return [("CLK", "input", clock_level, "clock, Q toggles as it falls"),
            ("CLK_N", "input", clock_level, "complement clock"),
            ("Q", "output", "L0", "half the clock frequency"), ("Q_N", "output", "L0", "complement of Q"),
            ("VB", "input", "bias", "tail bias line from lutra_bias")] + SUPPLIES


PORTS = {
    "lutra_buf_x1": ports_table("L0", "tail bias line from lutra_bias"),
    "lutra_buf_x2": ports_table("L0", "tail bias line from lutra_bias"),
    "lutra_ef1": ports_table("L1", "tail bias line, not used inside"),
    "lutra_ef2": ports_table("L2", "tail bias line, not used inside"),
    "lutra_latch_ecl": latch_ports("L1"),
    "lutra_latch_e2cl": latch_ports("L2"),
    "lutra_div2_ecl": divider_ports("L1"),
    "lutra_div2_e2cl": divider_ports("L2"),
}
CLOCK_LEVELS = {"lutra_latch_ecl": ("L1", "VCC - vbe_ef"), "lutra_latch_e2cl": ("L2", "VCC - 2 vbe_ef"),
                "lutra_div2_ecl": ("L1", "VCC - vbe_ef"), "lutra_div2_e2cl": ("L2", "VCC - 2 vbe_ef")}
SWEEP_BENCHES = {"lutra_div2_ecl": "sweep_div2_ecl", "lutra_div2_e2cl": "sweep_div2_e2cl"}


class ViewError(Exception):
    """A view that can't be written from its sources."""


def ports_of(netlist, cell):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ViewError(f"{netlist} holds no .subckt {cell}")


def nominal(rows, slews, loads):
    """Table value at the nominal slew and load, which must be grid points."""
    try:
        return rows[slews.index(NOMINAL_SLEW_PS)][loads.index(NOMINAL_LOAD_FF)]
    except ValueError:
        raise ViewError(f"the tables have no point at {NOMINAL_SLEW_PS:g} ps, {NOMINAL_LOAD_FF:g} fF") from None


def grid_of(path, variables=("input_net_transition", "total_output_net_capacitance")):
    """Indices of the library's one table template over the given variables."""
    library = liberty.parse(Path(path).read_text())
    templates = [template for template in liberty.children(library, "lu_table_template")
                 if (template[2].get("variable_1"), template[2].get("variable_2")) == variables]
    if len(templates) != 1:
        raise ViewError(f"{path}: expected one table template over {' and '.join(variables)}, "
                        f"found {len(templates)}")
    attributes = templates[0][2]
    try:
        first = [float(v) for v in attributes["index_1"][0][0].split(",")]
        second = [float(v) for v in attributes["index_2"][0][0].split(",")]
    except (KeyError, IndexError, ValueError):
        raise ViewError(f"{path}: the table template has no readable indices") from None
    return first, second


def constraint_grid_of(path):
    return grid_of(path, ("related_pin_transition", "constrained_pin_transition"))


def constraint_point(rows, related, constrained):
    """Constraint at the nominal slew on both pins, which must be a grid point."""
    try:
        return rows[related.index(NOMINAL_SLEW_PS)][constrained.index(NOMINAL_SLEW_PS)]
    except ValueError:
        raise ViewError(f"the constraint tables have no point at {NOMINAL_SLEW_PS:g} ps on both pins") from None


def verilog(cell, ports, pins, slews, loads):
    """A behavioural model whose specify delays are the typical tables' nominal points."""
    inputs = [port for port in ports if port not in pins and port not in ("VCC", "VEE")]
    outputs = [port for port in ports if port in pins]
    lines = ["// Generated by " + MADE_BY + " from the typical Liberty, lutra_tt.lib; do not edit.",
             f"// Delays are the tables' values at {NOMINAL_SLEW_PS:g} ps input slew and "
             f"{NOMINAL_LOAD_FF:g} fF load.",
             "`timescale 1ps/1fs", "",
             f"module {cell} ({', '.join(ports)});",
             f"  input {', '.join(inputs)};", f"  output {', '.join(outputs)};", "  inout VCC, VEE;", ""]
    for pin in outputs:
        arcs = pins[pin]
        if len(arcs) != 1:
            raise ViewError(f"{cell}/{pin}: expected one timing arc")
        function = arcs[0]["function"]
        related = arcs[0]["related"]
        if function == related:
            value = f"{related}"
        elif function == "!" + related:
            value = f"~{related}"
        else:
            raise ViewError(f"{cell}/{pin}: function {function!r} is not the related pin or its inverse")
        # an input pair that does not differ gives an unknown output
        lines.append(f"  assign {pin} = ({related} ^ {related}_N) ? {value} : 1'bx;")
    lines += ["", "  specify"]
    for pin in outputs:
        tables = pins[pin][0]["tables"]
        rise = nominal(tables["cell_rise"], slews, loads)
        fall = nominal(tables["cell_fall"], slews, loads)
        lines.append(f"    ({pins[pin][0]['related']} => {pin}) = ({rise:.2f}, {fall:.2f});")
    lines += ["  endspecify", "endmodule", ""]
    return "\n".join(lines)


def latch_verilog(cell, ports, found, slews, loads, related, constrained):
    """A behavioural latch whose specify delays are the typical tables' nominal points, and whose
    timing checks are the constraint tables' points at the nominal slew on both pins."""
    group = found["latch"]
    if not group:
        raise ViewError(f"{cell} has no latch group")
    state, complement = group["states"]
    enable, data = group["enable"], group["data_in"]
    pins = found["outputs"]
    outputs = [port for port in ports if port in pins]
    inputs = [port for port in ports if port not in pins and port not in ("VCC", "VEE")]
    for pair in (enable, data):
        if f"{pair}_N" not in inputs:
            raise ViewError(f"{cell}: input {pair} has no complement {pair}_N")
    lines = ["// Generated by " + MADE_BY + " from the typical Liberty, lutra_tt.lib; do not edit.",
             f"// Delays are the tables' values at {NOMINAL_SLEW_PS:g} ps input slew and "
             f"{NOMINAL_LOAD_FF:g} fF load, setup and hold at {NOMINAL_SLEW_PS:g} ps on {enable} and {data}.",
             "`timescale 1ps/1fs", "",
             f"module {cell} ({', '.join(ports)});",
             f"  input {', '.join(inputs)};", f"  output {', '.join(outputs)};", "  inout VCC, VEE;", "",
             f"  reg {state};", "",
             f"  // store {data} while {enable} is high and {enable}_N low; a data pair whose pins agree "
             "stores an unknown",
             f"  always @({data} or {data}_N or {enable} or {enable}_N)",
             f"    if ({enable} && !{enable}_N)",
             f"      {state} = ({data} ^ {data}_N) ? {data} : 1'bx;", ""]
    for pin in outputs:
        functions = {arc["function"] for arc in pins[pin]}
        if functions == {state}:
            lines.append(f"  assign {pin} = {state};")
        elif functions == {complement}:
            lines.append(f"  assign {pin} = ~{state};")
        else:
            raise ViewError(f"{cell}/{pin}: function {' or '.join(sorted(map(str, functions)))} is not "
                            f"{state} or {complement}")
    lines += ["", "  specify"]
    for pin in outputs:
        for source in (enable, data):
            arcs = [arc for arc in pins[pin] if arc["related"] == source]
            if len(arcs) != 1:
                raise ViewError(f"{cell}/{pin}: expected one arc from {source}, found {len(arcs)}")
            tables = arcs[0]["tables"]
            rise = nominal(tables["cell_rise"], slews, loads)
            fall = nominal(tables["cell_fall"], slews, loads)
            lines.append(f"    ({source} => {pin}) = ({rise:.2f}, {fall:.2f});")
    checks = {(entry["type"], edge): entry["tables"][f"{edge}_constraint"]
              for entry in found["constraints"].get(data, []) if entry["related"] == enable
              for edge in ("rise", "fall")}
    for edge, event in (("rise", "posedge"), ("fall", "negedge")):
        if ("setup_falling", edge) not in checks or ("hold_falling", edge) not in checks:
            raise ViewError(f"{cell}: {data} lacks a setup or hold against the falling {enable} for its {edge}")
        setup_value = constraint_point(checks[("setup_falling", edge)], related, constrained)
        hold_value = constraint_point(checks[("hold_falling", edge)], related, constrained)
        lines.append(f"    $setuphold(negedge {enable}, {event} {data}, {setup_value:.3f}, {hold_value:.3f});")
    lines += ["  endspecify", "endmodule", ""]
    return "\n".join(lines)


def divider_verilog(cell, ports, found, slews, loads):
    """A behavioural divider of two level-sensitive latches, which powers up in state 0, and whose
    specify delays are the typical tables' nominal points."""
    flop = found["ff"]
    state, complement = flop["states"]
    clocked_on = flop["clocked_on"]
    if not clocked_on.startswith("!") or flop["next_state"] not in (complement, f"!{state}"):
        raise ViewError(f"{cell}: the ff group is not a divider that toggles on a falling clock "
                        f"(clocked_on {clocked_on!r}, next_state {flop['next_state']!r})")
    clock = clocked_on[1:]
    pins = found["outputs"]
    outputs = [port for port in ports if port in pins]
    inputs = [port for port in ports if port not in pins and port not in ("VCC", "VEE")]
    if f"{clock}_N" not in inputs:
        raise ViewError(f"{cell}: input {clock} has no complement {clock}_N")
    lines = ["// Generated by " + MADE_BY + " from the typical Liberty, lutra_tt.lib; do not edit.",
             f"// Delays are the tables' values at {NOMINAL_SLEW_PS:g} ps input slew and "
             f"{NOMINAL_LOAD_FF:g} fF load.",
             "`timescale 1ps/1fs", "",
             f"module {cell} ({', '.join(ports)});",
             f"  input {', '.join(inputs)};", f"  output {', '.join(outputs)};", "  inout VCC, VEE;", "",
             f"  reg {state}, MASTER;", "",
             "  // power up in state 0, with the master holding the same value",
             "  initial begin",
             f"    {state} = 1'b0;",
             "    MASTER = 1'b0;",
             "  end", "",
             f"  // the master takes the complement of {state} while {clock} is high, and the slave passes it on "
             f"while {clock} is low",
             f"  always @({clock} or {clock}_N or {state})",
             f"    if ({clock} && !{clock}_N)",
             f"      MASTER = ~{state};",
             f"  always @({clock} or {clock}_N or MASTER)",
             f"    if (!{clock} && {clock}_N)",
             f"      {state} = MASTER;", ""]
    for pin in outputs:
        functions = {arc["function"] for arc in pins[pin]}
        if functions == {state}:
            lines.append(f"  assign {pin} = {state};")
        elif functions == {complement}:
            lines.append(f"  assign {pin} = ~{state};")
        else:
            raise ViewError(f"{cell}/{pin}: function {' or '.join(sorted(map(str, functions)))} is not "
                            f"{state} or {complement}")
    lines += ["", "  specify"]
    for pin in outputs:
        arcs = [arc for arc in pins[pin] if arc["related"] == clock]
        if len(arcs) != 1 or arcs[0]["type"] != "falling_edge":
            raise ViewError(f"{cell}/{pin}: expected one falling_edge arc from {clock}")
        tables = arcs[0]["tables"]
        rise = nominal(tables["cell_rise"], slews, loads)
        fall = nominal(tables["cell_fall"], slews, loads)
        lines.append(f"    ({clock} => {pin}) = ({rise:.2f}, {fall:.2f});")
    lines += ["  endspecify", "endmodule", ""]
    return "\n".join(lines)


def model_of(cell, ports, found, library):
    """The Verilog model of one cell of a library, as read by liberty.read_library."""
    slews, loads = grid_of(library)
    if found.get("ff"):
        return divider_verilog(cell, ports, found, slews, loads)
    if found["latch"]:
        related, constrained = constraint_grid_of(library)
        return latch_verilog(cell, ports, found, slews, loads, related, constrained)
    return verilog(cell, ports, found["outputs"], slews, loads)


def table_rows(header, rows):
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return lines


def sweep_rows(limits, bench):
    """The least fmax (GHz) and the largest sensitivity at 20 GHz (mVppd) that the specification
    asks of a divider's sweep bench, from the limits file."""
    path = Path(limits)
    if not path.is_file():
        raise ViewError(f"no limits file {path}")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise ViewError(f"{path}: {error}") from None
    found = {}
    for key, figure, bound in (("fmax_ghz", "fmax_ghz", "min"), ("sens_mvppd", "sens_mvppd_20g", "max")):
        values = [row[bound] for row in rows if row.get("figure") == f"{bench}.{figure}"
                  and not row.get("stretch") and bound in row]
        if len(values) != 1:
            raise ViewError(f"{path}: expected one binding {bound} row of {bench}.{figure}, found {len(values)}")
        found[key] = values[0]
    return found


def datasheet(cell, results, limits=LIMITS):
    """Datasheet text of one cell from its characterisation at every corner."""
    if cell not in DESCRIPTIONS:
        raise ViewError(f"no description of {cell}")
    summary, behaviour = DESCRIPTIONS[cell]
    corners = [name for name in ("tt", "slow") if name in results]
    if corners != ["tt", "slow"]:
        raise ViewError(f"{cell}: the results lack a corner (have {', '.join(results) or 'none'})")
    kinds = {results[name].get("kind", "gate") for name in corners}
    kind = "latch" if cell in LATCHES else "divider" if cell in DIVIDERS else "gate"
    if kinds != {kind}:
        raise ViewError(f"{cell}: the results are not those of a {kind}")
    try:
        if kind == "divider":
            return divider_sheet(cell, results, summary, behaviour, corners, sweep_rows(limits, SWEEP_BENCHES[cell]))
        if kind == "latch":
            return latch_sheet(cell, results, summary, behaviour, corners)
        return sheet(cell, results, summary, behaviour, corners)
    except KeyError as error:
        raise ViewError(f"{cell}: the results lack {error}") from None
    except (IndexError, TypeError, ValueError) as error:
        raise ViewError(f"{cell}: the results can't be read ({error})") from None


def sheet(cell, results, summary, behaviour, corners):
    title = f"{cell} datasheet"
    lines = [".. Generated by " + MADE_BY + " from build/characterise/results.json; do not edit.", "",
             title, "=" * len(title), "",
             f"{cell} is {summary}. {behaviour}",
             "", "Ports", "-----", ""]
    lines += table_rows(["pin", "direction", "level", "function"], [list(row) for row in PORTS[cell]])
    lines += ["", "The inputs take L0 levels: high at VCC and low at VCC - 0.30 V. A and A_N must "
              "always differ, so the pair switches together.", "",
              "Characterisation", "----------------", "",
              "The figures below come from ngspice on the netlist that ``signoff extract`` writes, "
              "with the extracted lutra_bias on VB and IREF open (no trim). Delays run from the "
              "input's 50 % point to the output's 50 % point, each output at 50 % of its own swing; "
              "slews are 20 % to 80 % of the output's own swing. Delays and slews are given at "
              f"{NOMINAL_SLEW_PS:g} ps input slew and {NOMINAL_LOAD_FF:g} fF on each output; "
              "the Liberty files hold the full tables.", ""]
    header = ["figure"] + [f"{name} ({results[name]['vdd']:g} V, {results[name]['temp']:g} C)"
                           for name in corners]
    rows = []

    def add(label, values):
        rows.append([label] + values)

    add("supply current (mA)", [f"{max(results[n]['supply_ma'].values()):.3f}" for n in corners])
    for pin in ("Y", "Y_N"):
        add(f"{pin} swing (mV)", [f"{results[n]['swing_mv'][pin]:.0f}" for n in corners])
    for pin in ("Y", "Y_N"):
        for edge in ("rise", "fall"):
            values = []
            for name in corners:
                result = results[name]
                arc = result["arcs"][pin][edge]
                values.append(f"{nominal(arc['delay_ps'], result['slews_ps'], result['loads_ff']):.2f}")
            add(f"A to {pin} delay, {pin} {edge} (ps)", values)
    for pin in ("Y", "Y_N"):
        for edge in ("rise", "fall"):
            values = []
            for name in corners:
                result = results[name]
                arc = result["arcs"][pin][edge]
                values.append(f"{nominal(arc['slew_ps'], result['slews_ps'], result['loads_ff']):.2f}")
            add(f"{pin} {edge} slew (ps)", values)
    for edge in ("rise", "fall"):
        add(f"differential crossing after A {edge}s (ps)",
            [f"{results[n]['crossing_ps'][edge]:.2f}" for n in corners])
    for pin in ("A", "A_N"):
        add(f"{pin} capacitance (fF)",
            [f"{sum(results[n]['capacitance_ff'][pin].values()) / 2:.2f}" for n in corners])
    add("largest clock frequency (GHz)", [f"{results[n]['rate']['largest_ghz']:g}" for n in corners])
    add("largest input amplitude (mV, single-ended)", [str(LARGEST_INPUT_MV) for _ in corners])
    lines += table_rows(header, rows)
    rate = results["tt"]["rate"]
    lines += ["", "The differential crossing is reported only and is never written into Liberty. "
              "The largest clock frequency is the highest point of a sweep in "
              f"{rate['step_ghz']:g} GHz steps up to which both outputs keep at least "
              f"{rate['least_swing_mv']:.0f} mV of single-ended swing, with a clock of L0 levels "
              f"and {rate['input_slew_ps']:g} ps edges and {rate['load_ff']:g} fF on each output. "
              "The data rate of a non-return-to-zero signal is twice that frequency.", "",
              f"An input must not swing more than {LARGEST_INPUT_MV} mV single-ended, because a larger "
              "amplitude starves the off branch of a pair and lifts its transistor's Vce toward the "
              "1.40 V limit (\"lutra-slice architecture\", section \"Stacks and headroom\"). The DC "
              "operating-point benches hold every npn13G2 of the cell to its limits with inputs of 300 mV "
              "and of 400 mV; the characterisation drives 300 mV.", ""]
    return "\n".join(lines)


def arc_of(result, pin, related):
    arcs = [arc for arc in result["arcs"][pin] if arc["related"] == related]
    if len(arcs) != 1:
        raise ViewError(f"{result['cell']} {result['corner']}: expected one arc from {related} to {pin}, "
                        f"found {len(arcs)}")
    return arcs[0]


def latch_sheet(cell, results, summary, behaviour, corners):
    title = f"{cell} datasheet"
    clock_level, clock_expression = CLOCK_LEVELS[cell]
    lines = [".. Generated by " + MADE_BY + " from build/characterise/results.json; do not edit.", "",
             title, "=" * len(title), "",
             f"{cell} is {summary}. {behaviour}",
             "", "Ports", "-----", ""]
    lines += table_rows(["pin", "direction", "level", "function"], [list(row) for row in PORTS[cell]])
    lines += ["", f"D and D_N take L0 levels, high at VCC and low at VCC - 0.30 V. CLK and CLK_N take "
              f"{clock_level} levels, high at {clock_expression} and low 0.30 V below, where vbe_ef is the "
              "Vbe of an npn13G2 follower at 0.5 mA per Nx (0.845 V at tt, 0.808 V at slow). The two pins "
              "of each pair must always differ, so each pair switches together.", "",
              "Characterisation", "----------------", "",
              "The figures below come from ngspice on the netlist that ``signoff extract`` writes, "
              "with the extracted lutra_bias on VB and IREF open (no trim). Delays run from the "
              "input's 50 % point to the output's 50 % point, each output at 50 % of its own swing, and "
              "slews are 20 % to 80 % of the output's own swing. Delays and slews are given at "
              f"{NOMINAL_SLEW_PS:g} ps input slew and {NOMINAL_LOAD_FF:g} fF on each output, setup and hold "
              f"at {NOMINAL_SLEW_PS:g} ps on both CLK and D. The Liberty files hold the full tables.", ""]
    header = ["figure"] + [f"{name} ({results[name]['vdd']:g} V, {results[name]['temp']:g} C)"
                           for name in corners]
    rows = []

    def add(label, values):
        rows.append([label] + values)

    def delay(result, pin, related, edge, key="delay_ps"):
        table = arc_of(result, pin, related)[edge][key]
        return f"{nominal(table, result['slews_ps'], result['loads_ff']):.2f}"

    def constraint(result, kind, edge):
        grid = result["constraint_slews_ps"]
        value = constraint_point(result["constraints"][kind][edge], grid["related"], grid["constrained"])
        return f"{value:+.2f}"

    add("supply current (mA)", [f"{max(results[n]['supply_ma'].values()):.3f}" for n in corners])
    add("CLK high level (V)", [f"{results[n]['input_levels_v']['CLK'][1]:.3f}" for n in corners])
    for pin in ("Q", "Q_N"):
        add(f"{pin} swing (mV)", [f"{results[n]['swing_mv'][pin]:.0f}" for n in corners])
    add("held swing, D against the held value (mV)", [f"{results[n]['held_swing_mv']:.0f}" for n in corners])
    for related in ("CLK", "D"):
        for pin in ("Q", "Q_N"):
            for edge in ("rise", "fall"):
                add(f"{related} to {pin} delay, {pin} {edge} (ps)",
                    [delay(results[n], pin, related, edge) for n in corners])
    for pin in ("Q", "Q_N"):
        for edge in ("rise", "fall"):
            add(f"{pin} {edge} slew after CLK (ps)",
                [delay(results[n], pin, "CLK", edge, "slew_ps") for n in corners])
    for edge, word in (("rise", "rising"), ("fall", "falling")):
        add(f"differential crossing after CLK rises, Q {word} (ps)",
            [f"{results[n]['crossing_ps'][edge]:.2f}" for n in corners])
    for kind, name in (("setup_falling", "setup"), ("hold_falling", "hold")):
        for edge in ("rise", "fall"):
            add(f"{name}, D {edge} (ps)", [constraint(results[n], kind, edge) for n in corners])
    loaded = results["tt"]["nominal_load_constraints"]["load_ff"]
    for name in ("setup", "hold"):
        for edge in ("rise", "fall"):
            add(f"{name} with {loaded:g} fF, D {edge} (ps)",
                [f"{results[n]['nominal_load_constraints'][name][edge]:+.2f}" for n in corners])
    for pin in ("D", "D_N", "CLK", "CLK_N"):
        add(f"{pin} capacitance (fF)",
            [f"{sum(results[n]['capacitance_ff'][pin].values()) / 2:.2f}" for n in corners])
    add("largest clock amplitude (mV, single-ended)", [str(LARGEST_INPUT_MV) for _ in corners])
    lines += table_rows(header, rows)
    search = results["tt"]["search"]
    after, before = search["bounds_ps"]

    # level that a standing output must not cross, below VCC
    middles = set()
    for name in corners:
        result = results[name]
        found = {round(result["vdd"] - sum(result["output_levels_v"][pin]) / 2, 6) for pin in ("Q", "Q_N")}
        if len(found) != 1:
            raise ViewError(f"{cell} {name}: Q and Q_N have different logic levels")
        middles |= found
    if len(middles) != 1:
        raise ViewError(f"{cell}: the middle of the output levels moves against VCC between corners")
    middle = middles.pop()
    lines += ["", "Setup is the least time from D's 50 % point to the falling CLK's 50 % point at which "
              "the latch still stores the new value, read "
              f"{search['verdict_ps']:g} ps after the clock as the sign of Q - Q_N with at least half of its "
              "static difference. Hold is the least time from the falling CLK's 50 % point to D's at which "
              f"neither output ever crosses VCC - {middle:.2f} V, the middle between the highest low level "
              "and the lowest high level of the outputs that signoff holds them to. The kick that the "
              "falling clock itself gives the low output counts too, so hold can be positive where the "
              "stored value would survive an earlier change of D. Both come from one search of the "
              f"data-to-clock time between {-after:g} ps after and {before:g} ps before the clock, which "
              f"ends each of them to within {search['resolution_ps']:.3f} ps, and are rounded up to the "
              "femtosecond.", "",
              "The outputs are the storage nodes, so setup and hold depend on their load. The Liberty "
              f"tables hold {search['load_ff']:g} fF on each output, the lightest load of the delay "
              "tables, at which signoff checks them. The rows with "
              f"{loaded:g} fF give the same figures at a load nearer to that of a latch input with its "
              f"wiring. Both rows hold for complementary {NOMINAL_SLEW_PS:g} ps edges on D and CLK. With D "
              "from a real lutra_buf_x1, whose pins rise and fall at different rates, setup from D's own "
              "50 % point is longer than either row, so a timing budget takes setup from a run with the real "
              "driver and load.",
              "", "The differential crossing is reported only and is never written into Liberty.", "",
              f"The clock must not swing more than {LARGEST_INPUT_MV} mV single-ended, because a larger "
              "amplitude starves the off branch of the clock pair and lifts the off transistor's Vce "
              "toward the 1.40 V limit (\"lutra-slice architecture\", section \"Stacks and headroom\"). "
              "The characterisation drives 300 mV on both pairs.", ""]
    return "\n".join(lines)


def divider_sheet(cell, results, summary, behaviour, corners, speed):
    title = f"{cell} datasheet"
    clock_level, clock_expression = CLOCK_LEVELS[cell]
    lows = {results[name]["divider"]["low_at_start"] for name in corners}
    if len(lows) != 1:
        raise ViewError(f"{cell}: the corners start in different states")
    low = lows.pop()
    high = "Q_N" if low == "Q" else "Q"
    lines = [".. Generated by " + MADE_BY + " from build/characterise/results.json; do not edit.", "",
             title, "=" * len(title), "",
             f"{cell} is {summary}. {behaviour}",
             "", "Ports", "-----", ""]
    lines += table_rows(["pin", "direction", "level", "function"], [list(row) for row in PORTS[cell]])
    lines += ["", f"CLK and CLK_N take {clock_level} levels, high at {clock_expression} and low 0.30 V below, where "
              "vbe_ef is the Vbe of an npn13G2 follower at 0.5 mA per Nx (0.845 V at tt, 0.808 V at slow). The "
              "two pins must always differ, so the pair switches together. Q and Q_N swing at L0 and can clock "
              "the next divider through a follower slice.", "",
              "The divider has no reset and can power up in either state. The sign-off configuration takes the "
              f"state with {low} low and {high} high as its power-up state, which the Liberty files call state 0 "
              "and in which the Verilog model starts. A design that needs a known phase must take it from "
              "elsewhere.", "",
              "Characterisation", "----------------", "",
              "The figures below come from ngspice on the netlist that ``signoff extract`` writes, "
              "with the extracted lutra_bias on VB and IREF open (no trim). Each timing run starts in the "
              "power-up state with CLK low, and CLK rises, falls, rises and falls again, one edge every "
              f"{SETTLE_PS:g} ps, so every output rises and falls once. Delays run from CLK's 50 % point to the "
              "output's 50 % point, each output at 50 % of its own swing, and slews are 20 % to 80 % of the "
              f"output's own swing. Delays and slews are given at {NOMINAL_SLEW_PS:g} ps clock slew and "
              f"{NOMINAL_LOAD_FF:g} fF on each output. The Liberty files hold the full tables.", "",
              "The npn13G2 model heats itself with a thermal time constant of a few nanoseconds, so a delay "
              "depends on how long the clock stood before the edge. A divider that has stood for a long time "
              "with CLK high is slower on its first falling edge than the tables give.", ""]
    header = ["figure"] + [f"{name} ({results[name]['vdd']:g} V, {results[name]['temp']:g} C)"
                           for name in corners]
    rows = []

    def add(label, values):
        rows.append([label] + values)

    def delay(result, pin, edge, key="delay_ps"):
        table = arc_of(result, pin, "CLK")[edge][key]
        return f"{nominal(table, result['slews_ps'], result['loads_ff']):.2f}"

    add("supply current (mA)", [f"{max(results[n]['supply_ma'].values()):.3f}" for n in corners])
    add("CLK high level (V)", [f"{results[n]['input_levels_v']['CLK'][1]:.3f}" for n in corners])
    for pin in ("Q", "Q_N"):
        add(f"{pin} swing while CLK is low (mV)", [f"{results[n]['swing_mv'][pin]:.0f}" for n in corners])
    for pin in ("Q", "Q_N"):
        add(f"{pin} swing while CLK is high (mV)", [f"{results[n]['held_swing_mv'][pin]:.0f}" for n in corners])
    for pin in ("Q", "Q_N"):
        for edge in ("rise", "fall"):
            add(f"CLK to {pin} delay, {pin} {edge} (ps)", [delay(results[n], pin, edge) for n in corners])
    for pin in ("Q", "Q_N"):
        for edge in ("rise", "fall"):
            add(f"{pin} {edge} slew (ps)", [delay(results[n], pin, edge, "slew_ps") for n in corners])
    for edge, word in (("rise", "rising"), ("fall", "falling")):
        add(f"differential crossing after CLK falls, Q {word} (ps)",
            [f"{results[n]['crossing_ps'][edge]:.2f}" for n in corners])
    for pin in ("CLK", "CLK_N"):
        add(f"{pin} capacitance (fF)",
            [f"{sum(results[n]['capacitance_ff'][pin].values()) / 2:.2f}" for n in corners])
    add("largest clock amplitude (mV, single-ended)", [str(LARGEST_INPUT_MV) for _ in corners])
    lines += table_rows(header, rows)
    bench = SWEEP_BENCHES[cell]
    lines += ["", "The differential crossing is reported only and is never written into Liberty.", "",
              f"The clock must not swing more than {LARGEST_INPUT_MV} mV single-ended, because a larger "
              "amplitude starves the off branch of a clock pair and lifts the off transistor's Vce toward the "
              "1.40 V limit (\"lutra-slice architecture\", section \"Stacks and headroom\"). The "
              "characterisation drives 300 mV.", "",
              "Speed", "-----", "",
              "The specification asks the divider to divide a sine clock of 400 mVppd at every frequency from "
              f"2 GHz up to at least {speed['fmax_ghz']:g} GHz, and a 20 GHz clock from {speed['sens_mvppd']:g} "
              "mVppd up, at both corners on the netlist that ``signoff extract`` writes. signoff measures this "
              f"with the bench {bench}, which prints fmax_ghz, sens_mvppd_20g and the self-oscillation "
              "frequency sof_ghz. The report \"ECL against E2CL dividers\" gives these figures on the "
              "schematics, with the sensitivity curves.", "",
              "The divider divides a sine clock from 2 GHz up at tt and slow. A slower sine, or a square "
              "clock with slow edges, leaves both latches partly open long enough for the pair to "
              "self-oscillate, and the outputs then toggle more than once per clock period; at 2 GHz this "
              "is also seen at the fast corner at 0 C and with device mismatch. A slow clock must be given "
              "fast edges before the follower.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Verilog models and datasheets.")
    parser.add_argument("--lib", default="lib/lutra_tt.lib", help="typical Liberty for the specify delays")
    parser.add_argument("--results", default="build/characterise/results.json")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file with the dividers' speed rows")
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("--verilog", default="build/verilog")
    parser.add_argument("--datasheets", default="build/datasheets")
    args = parser.parse_args(argv)
    try:
        cells = liberty.read_library(args.lib)
        results_path = Path(args.results)
        if not results_path.is_file():
            raise ViewError(f"no results {results_path}; run make characterise")
        try:
            results = json.loads(results_path.read_text())
        except json.JSONDecodeError as error:
            raise ViewError(f"{results_path}: {error}") from None
        texts = {}
        for cell, found in sorted(cells.items()):
            ports = ports_of(Path(args.schematics) / f"{cell}.spice", cell)
            texts[Path(args.verilog) / f"{cell}.v"] = model_of(cell, ports, found, args.lib)
            if cell not in results:
                raise ViewError(f"{results_path} has no results for {cell}")
            texts[Path(args.datasheets) / f"{cell}.rst"] = datasheet(cell, results[cell], args.limits)
    except (ViewError, liberty.LibertyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
