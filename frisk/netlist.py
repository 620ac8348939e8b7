# ----------------------------------------------------------------------------
# netlist.py  Flattening of hand-written subcircuits to kit devices
# ----------------------------------------------------------------------------
from dataclasses import dataclass


class NetlistError(Exception):
    pass


@dataclass
class Device:
    path: str        # ngspice instance path, as xdut.xlim.xq1
    model: str       # kit subcircuit, lower case
    nodes: list      # node names as ngspice prints them


def cards(text):
    """Logical lines of a SPICE text, continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Map of subcircuit name to (ports, instances), instances as (name, nodes, cell)."""
    found, current = {}, None
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w]
            current = found.setdefault(words[1].lower(), (ports, []))
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            plain = [w for w in words if "=" not in w]
            current[1].append((plain[0].lower(), [w.lower() for w in plain[1:-1]], plain[-1].lower()))
    return found


def flatten(text, top, instance, connections):
    """Kit devices under one instance of top, with the nets it is connected to."""
    cells = subcircuits(text)
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def walk(cell, path, nets):
        ports, instances = cells[cell]
        if len(ports) != len(nets):
            raise NetlistError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {cell}")
        local = dict(zip(ports, nets))
        for name, nodes, child in instances:
            mapped = [local.get(node, f"{path}.{node}") for node in nodes]
            if child in cells:
                walk(child, f"{path}.{name}", mapped)
            else:
                devices.append(Device(f"{path}.{name}", child, mapped))

    walk(top, instance.lower(), [net.lower() for net in connections])
    return devices
