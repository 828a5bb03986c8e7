import re

KIT_CAPACITOR = "cap_cmim"
KIT_RESISTOR = "rppd"

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    def __repr__(self):
        return f"Device({self.name}, {self.nodes}, {self.model})"


def parse(text):
    """Subcircuits as {name: (ports, [lines])}, names in lower case."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current and not words[0].startswith("."):
            cells[current][1].append(" ".join(words))
    return cells


def flatten(cells, top):
    """Every device below top, with its nodes named as seen from top (a.b.node inside instances)."""
    if top not in cells:
        raise NetlistError(f"no subcircuit {top} in the netlist")
    devices = []

    def walk(cell, prefix, mapping):
        ports, lines = cells[cell]
        for line in lines:
            words = line.split()
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            fields = [word for word in words[1:] if "=" not in word]
            name = prefix + words[0]

            def net(node):
                if node in ("0", "gnd"):
                    return "0"
                return mapping.get(node, prefix + node)

            if words[0].startswith("x"):
                model = fields[-1]
                nodes = [net(node) for node in fields[:-1]]
                if model in cells:
                    inner_ports = cells[model][0]
                    if len(inner_ports) != len(nodes):
                        raise NetlistError(f"{name} gives {len(nodes)} nodes to {model}, which has {len(inner_ports)} ports")
                    walk(model, name + ".", dict(zip(inner_ports, nodes)))
                else:
                    devices.append(Device(name, nodes, model, params))
            elif words[0][0] in "cr":
                devices.append(Device(name, [net(fields[0]), net(fields[1])], words[0][0], {"value": fields[2]}))
            elif words[0][0] in "vimdlqejfgh":
                devices.append(Device(name, [net(node) for node in fields[:2]], words[0][0], params))

    walk(top, "", {port: port for port in cells[top][0]})
    return devices


def capacitor_sizes(devices):
    """The distinct (w, l) of the kit's MIM capacitors, in metres."""
    return sorted({(number(device.params["w"]), number(device.params["l"])) for device in devices if device.model == KIT_CAPACITOR})


def mim_value(device, unit_caps):
    key = (number(device.params["w"]), number(device.params["l"]))
    if key not in unit_caps:
        raise NetlistError(f"no simulated value for cap_cmim w={key[0]:g} l={key[1]:g}")
    return unit_caps[key]


def node_capacitance(devices, node, unit_caps, driven=()):
    """Capacitance on node in farads: (total, the part that goes to the driven nodes)."""
    total = toward_driven = 0.0
    for device in devices:
        if device.model not in (KIT_CAPACITOR, "c") or node not in device.nodes[:2]:
            continue
        other = device.nodes[1] if device.nodes[0] == node else device.nodes[0]
        if other == node:
            continue
        value = mim_value(device, unit_caps) if device.model == KIT_CAPACITOR else number(device.params["value"])
        total += value
        if other in driven:
            toward_driven += value
    return total, toward_driven


def resistor_chain(devices, start, end):
    """The kit resistors in series from start to end, in order."""
    # Dummy strips have both ends on one net and carry no current.
    resistors = [device for device in devices if device.model == KIT_RESISTOR and device.nodes[0] != device.nodes[1]]
    chain, node, used = [], start, set()
    while node != end:
        step = [device for device in resistors if device.name not in used and node in device.nodes[:2]]
        if len(step) != 1:
            raise NetlistError(f"the resistor chain from {start} to {end} splits or stops at node {node}")
        device = step[0]
        used.add(device.name)
        chain.append(device)
        node = device.nodes[1] if device.nodes[0] == node else device.nodes[0]
    if len(used) != len(resistors):
        raise NetlistError(f"{len(resistors) - len(used)} {KIT_RESISTOR} devices lie outside the chain from {start} to {end}")
    return chain


def first_device(devices, model, nodes):
    """The first device of this model whose nodes start with the given ones."""
    for device in devices:
        if device.model == model and device.nodes[:len(nodes)] == list(nodes):
            return device
    raise NetlistError(f"no {model} on nodes {' '.join(nodes)}")
