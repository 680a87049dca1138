import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str  # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str
    width: int  # nm
    length: int  # nm

    def diffusion_nets(self):
        return (self.source, self.drain)


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise NetlistError(f"{self.name}: no device {name}")

    def nets(self):
        names = set()
        for device in self.devices:
            names.update((device.drain, device.gate, device.source))
        return names


def _length_nm(text, where):
    match = re.fullmatch(r"([0-9.eE+-]+)\s*([unp]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the length {text!r}")
    scale = {"u": 1000.0, "n": 1.0, "p": 0.001, "": 1e9}[match.group(2)]
    try:
        return round(float(match.group(1)) * scale)
    except ValueError:
        raise NetlistError(f"{where}: cannot read the length {text!r}")


def read_cdl(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: not found")
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))

    cell = None
    for number, line in lines:
        where = f"{path}:{number}"
        stripped = line.strip()
        if stripped.upper().startswith("*.PININFO") and cell:
            for item in stripped.split()[1:]:
                pin, _, direction = item.partition(":")
                cell.directions[pin] = direction
            continue
        if not stripped or stripped.startswith("*"):
            continue
        words = stripped.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            if cell:
                raise NetlistError(f"{where}: one subcircuit per file")
            if len(words) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            cell = Cell(words[1], words[2:])
        elif head == ".ENDS":
            if not cell:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            break
        elif head.startswith("M"):
            if not cell:
                raise NetlistError(f"{where}: device outside a subcircuit")
            cell.devices.append(_device(words, where))
        else:
            raise NetlistError(f"{where}: cannot read {stripped!r}")
    else:
        raise NetlistError(f"{path}: no complete subcircuit")

    if not cell.devices:
        raise NetlistError(f"{path}: {cell.name} has no devices")
    names = [device.name for device in cell.devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{path}: repeated device names")
    for supply in SUPPLIES:
        if supply not in cell.ports:
            raise NetlistError(f"{path}: {cell.name} has no port {supply}")
    # SPICE and netgen read names without case, so d and D would be one net
    nets = set(cell.ports) | {net for device in cell.devices for net in (device.drain, device.gate, device.source)}
    folded = {}
    for net in sorted(nets):
        if net.lower() in folded:
            raise NetlistError(f"{path}: nets {folded[net.lower()]} and {net} differ only in case")
        folded[net.lower()] = net
    return cell


def _device(words, where):
    if len(words) < 6:
        raise NetlistError(f"{where}: a MOS device needs four nets and a model")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in MODELS:
        raise NetlistError(f"{where}: unknown model {model}")
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"{where}: cannot read {word!r}")
        params[key.lower()] = value
    for key in params:
        if key not in ("w", "l", "ng", "m"):
            raise NetlistError(f"{where}: unknown parameter {key}")
    if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
        raise NetlistError(f"{where}: write a repeated or folded device as separate devices")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: {name} has no {key}")
    kind = MODELS[model]
    expected_bulk = "VSS" if kind == "n" else "VDD"
    if bulk != expected_bulk:
        raise NetlistError(f"{where}: {name} bulk is {bulk}, the row ties it to {expected_bulk}")
    return Device(name, kind, drain, gate, source, bulk,
                  _length_nm(params["w"], where), _length_nm(params["l"], where))
