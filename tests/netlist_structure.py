# =============================================================================
# netlist_structure.py  Resistor chains and their shunting capacitors
# =============================================================================
"""Read one subcircuit of a SPICE netlist and pair its rppd resistors with
the cap_cmim devices across them.

Extraction cuts a drawn resistor into unit segments joined by internal nets,
so a resistor is taken as a chain: rppd segments in series, whose inner nets
touch no other device terminal. Parasitic capacitors (C lines) and Magic's
float resistors are not devices here. A segment with both ends on one net is
a dummy and is left out.
"""


class NetlistError(Exception):
    """The netlist cannot be read as the subcircuit asked for."""


def read_subcircuit(text, name):
    """Return the device lines of subcircuit ``name`` as (model, nets) pairs."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()

        # xschem comments out the top cell's own .subckt and .ends
        if line.lower().startswith(("**.subckt", "**.ends")):
            line = line[2:]
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)

    devices = []
    inside = False
    found = False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = found = True
            continue
        if head == ".ends" and inside:
            inside = False
            continue
        if not inside or head.startswith("*"):
            continue
        if head.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) < 2:
                raise NetlistError("device line without a model: %r" % line)
            devices.append((nets[-1].lower(), [net.lower() for net in nets[:-1]]))
        elif head.startswith("c") or head.startswith("rfloat"):
            continue
        elif head.startswith("."):
            raise NetlistError("unexpected %s inside subcircuit %s" % (words[0], name))
        else:
            raise NetlistError("unread line in subcircuit %s: %r" % (name, line))
    if not found:
        raise NetlistError("no subcircuit %s" % name)
    if inside:
        raise NetlistError("subcircuit %s has no .ends" % name)
    return devices


def resistor_chains(devices, model="rppd"):
    """Return the end nets of every series chain of ``model`` segments."""
    segments = [tuple(nets[:2]) for kind, nets in devices
                if kind == model and nets[0] != nets[1]]
    terminals = {}
    for kind, nets in devices:
        for net in nets[:2] if kind == model else nets:
            terminals[net] = terminals.get(net, 0) + 1

    # an inner net joins exactly two segments and nothing else
    def inner(net):
        return terminals.get(net, 0) == 2 and sum(net in seg for seg in segments) == 2

    chains = []
    left = list(segments)
    while left:
        ends = list(left.pop())
        for side in (0, 1):
            while inner(ends[side]):
                joined = [seg for seg in left if ends[side] in seg]
                if not joined:
                    break
                seg = joined[0]
                left.remove(seg)
                ends[side] = seg[1] if seg[0] == ends[side] else seg[0]
        chains.append(tuple(sorted(ends)))
    return sorted(chains)


def shunting_capacitors(devices, ends, model="cap_cmim"):
    """Return the number of ``model`` devices whose plates sit on ``ends``."""
    return sum(1 for kind, nets in devices
               if kind == model and sorted(nets[:2]) == sorted(ends))


def peaking_report(text, name="feedback"):
    """Return {chain ends: capacitors across} for every rppd chain."""
    devices = read_subcircuit(text, name)
    chains = resistor_chains(devices)
    if not chains:
        raise NetlistError("subcircuit %s has no rppd resistor" % name)
    return {ends: shunting_capacitors(devices, ends) for ends in chains}
