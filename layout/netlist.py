import re
from dataclasses import dataclass, field
from pathlib import Path

# model: (kind, number of nets)
MODELS = {
    "sg13_hv_nmos": ("nmos", 4),
    "sg13_hv_pmos": ("pmos", 4),
    "rppd": ("rppd", 3),
    "rhigh": ("rhigh", 3),
    "cap_cmim": ("cmim", 2),
    "cparasitic": ("wire", 2),
}

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)

# sizes in um, as the kit's PCells take them
SIZES = {"w", "l"}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str
    model: str
    nets: tuple
    params: dict
    where: str

    @property
    def fingers(self):
        return int(self.params.get("ng", 1))


@dataclass
class Subckt:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def logical_lines(text, source):
    """Joined lines with their first line number; comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            lines[-1][1] += " " + stripped[1:].strip()
            continue
        lines.append([number, stripped])
    return [(f"{source}:{number}", line) for number, line in lines]


def device(fields, where, subckts):
    name = fields[0].lower()
    nets, params = [], {}
    for item in fields[1:]:
        if "=" in item:
            key, _, text = item.partition("=")
            key = key.strip().lower()
            if not key or not text:
                raise NetlistError(f"{where}: cannot read {item!r}")
            number = value(text, where)
            params[key] = round(number * 1e6, 6) if key in SIZES else number
        elif params:
            raise NetlistError(f"{where}: {item!r} after the parameters")
        else:
            nets.append(item.lower())
    if not nets:
        raise NetlistError(f"{where}: {name} names no model")
    model = nets.pop()
    if "m" in params:
        raise NetlistError(f"{where}: {name} has m=, repeat the instance instead")
    if model in MODELS:
        kind, count = MODELS[model]
    elif model in subckts:
        kind, count = "subckt", len(subckts[model])
    else:
        raise NetlistError(f"{where}: {name} uses the unknown model {model!r}")
    if len(nets) != count:
        raise NetlistError(f"{where}: {name} has {len(nets)} nets, {model} takes {count}")
    if kind in ("nmos", "pmos", "rppd", "rhigh", "cmim"):
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{where}: {name} has no {key}")
    if kind in ("nmos", "pmos"):
        fingers = params.get("ng", 1)
        if fingers != int(fingers) or fingers < 1:
            raise NetlistError(f"{where}: {name} has ng={fingers:g}")
    return Device(name, kind, model, tuple(nets), params, where)


def parse(text, source="netlist", known=None):
    """Subcircuits of one netlist text. known maps the subcircuits of other
    files to their ports, so that instances of them parse."""
    lines = logical_lines(text, source)
    subckts = dict(known or {})
    for where, line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            subckts[fields[1].lower()] = tuple(f.lower() for f in fields[2:])

    found = {}
    current = None
    for where, line in lines:
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            current = Subckt(fields[1].lower(), tuple(f.lower() for f in fields[2:]))
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            found[current.name] = current
            current = None
        elif head[0] == "x" and current is not None:
            current.devices.append(device(fields, where, subckts))
        else:
            raise NetlistError(f"{where}: cannot read {line!r}")
    if current is not None:
        raise NetlistError(f"{source}: {current.name} has no .ends")
    return found


def ports(texts):
    """Ports of every subcircuit that the texts define."""
    found = {}
    for text in texts:
        for line in text.splitlines():
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                found[fields[1].lower()] = tuple(f.lower() for f in fields[2:])
    return found


def read(paths):
    """Subcircuits of several files, which may instantiate each other."""
    texts = [(Path(path), Path(path).read_text()) for path in paths]
    known = ports(text for _, text in texts)
    found = {}
    for path, text in texts:
        for name, subckt in parse(text, path.name, known).items():
            if name in found:
                raise NetlistError(f"{path.name}: {name} is defined twice")
            found[name] = subckt
    return found


def flatten(subckts, top):
    """Leaf devices of top one level down, on top's nets. Inner nets of a block
    keep their own names, which must not clash with another block's."""
    if top not in subckts:
        raise NetlistError(f"no subcircuit {top}")
    devices = {}
    owner = {}
    outer = set(subckts[top].ports)
    for instance in subckts[top].devices:
        outer.update(instance.nets)
    for instance in subckts[top].devices:
        if instance.kind != "subckt":
            raise NetlistError(f"{instance.where}: {top} holds a leaf device {instance.name}")
        block = subckts.get(instance.model)
        if block is None:
            raise NetlistError(f"{instance.where}: no netlist of {instance.model}")
        mapping = dict(zip(block.ports, instance.nets))
        for leaf in block.devices:
            if leaf.kind == "subckt":
                raise NetlistError(f"{leaf.where}: {block.name} nests {leaf.model}")
            nets = []
            for net in leaf.nets:
                if net in mapping:
                    nets.append(mapping[net])
                    continue
                if net in outer:
                    raise NetlistError(f"{leaf.where}: inner net {net} of {block.name} "
                                       f"is also a net of {top}")
                if owner.setdefault(net, block.name) != block.name:
                    raise NetlistError(f"{leaf.where}: inner net {net} of {block.name} "
                                       f"is also an inner net of {owner[net]}")
                nets.append(net)
            if leaf.name in devices:
                raise NetlistError(f"{leaf.where}: {leaf.name} is in two blocks")
            devices[leaf.name] = Device(leaf.name, leaf.kind, leaf.model, tuple(nets),
                                        leaf.params, leaf.where)
    return devices
