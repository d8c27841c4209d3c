"""Parts of the description matched to drawn devices"""

import itertools


class Trace:
    """The outcome of a match: part to device, description net to drawn net, and what failed."""

    def __init__(self):
        self.devices = {}
        self.nets = {}
        self.problems = []
        self.terminal_current = {}

    def net_name(self, net):
        return next((name for name, number in self.nets.items() if number == net), "unnamed")


def match(description, drawn):
    """Find the devices and nets of every part and net the description names.

    Port nets are fixed by their pins; the rest follow from the devices' terminals by a search
    over the devices of each part's kind and size.
    """
    trace = Trace()
    names = drawn.names()

    # nets of the ports
    fixed = {}
    for net, found in names.items():
        if len(found) > 1:
            trace.problems.append(f"pins {', '.join(sorted(found))} are joined in one net")
        for name in found:
            if name in fixed and fixed[name] != net:
                trace.problems.append(f"the pins of {name} stand on two unjoined nets")
            fixed[name] = net
    for port in description["ports"]:
        if port not in fixed:
            trace.problems.append(f"port {port} has no pin")
    for name in fixed:
        if name not in description["ports"]:
            trace.problems.append(f"pin {name} is no port of the description")
    if trace.problems:
        return trace

    # parts to devices, most constrained first
    parts = sorted(description["parts"], key=lambda part: -sum(value["net"] in fixed
                                                                for value in part["terminals"].values()))
    assigned = dict(fixed)
    owner = {net: name for name, net in fixed.items()}
    used = set()

    def options(part):
        for device in drawn.devices:
            if device.index in used or device.kind != part["kind"]:
                continue
            if device.kind == "npn13G2" and device.nx != part["size"].get("Nx", 1):
                continue
            names = list(part["terminals"])
            drawn_names = sorted(device.terminals)
            if len(names) != len(drawn_names):
                continue
            if device.kind == "npn13G2":
                orders = [names] if set(names) == set(drawn_names) else []
                yield from ((device, dict(zip(order, order))) for order in orders)
            else:
                for order in itertools.permutations(drawn_names):
                    yield device, dict(zip(names, order))

    def search(position):
        if position == len(parts):
            return True
        part = parts[position]
        for device, mapping in options(part):
            added = []
            fits = True
            for terminal, value in part["terminals"].items():
                net = device.terminals[mapping[terminal]].net
                want = value["net"]
                if want in assigned:
                    fits = assigned[want] == net
                elif net in owner:
                    fits = owner[net] == want
                else:
                    assigned[want], owner[net] = net, want
                    added.append(want)
                if not fits:
                    break
            if fits:
                used.add(device.index)
                trace.devices[part["name"]] = (device, mapping)
                if search(position + 1):
                    return True
                used.discard(device.index)
                del trace.devices[part["name"]]
            for want in added:
                del owner[assigned.pop(want)]
        return False

    if not search(0):
        trace.problems.append("no assignment of the parts to the drawn devices joins the nets as described")
        return trace
    trace.nets = assigned

    # devices and terminals the description does not account for
    for device in drawn.devices:
        if device.index not in used:
            trace.problems.append(f"device {device.label} ({device.kind}) is no part of the description")
    for part, (device, mapping) in trace.devices.items():
        device.part = part
        spec = next(item for item in description["parts"] if item["name"] == part)
        for terminal, value in spec["terminals"].items():
            trace.terminal_current[id(device.terminals[mapping[terminal]])] = value["current_ma"]
    return trace
