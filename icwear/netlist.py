import re
from dataclasses import dataclass
from pathlib import Path

from . import kit

SUPPLIES = ("VDD", "VSS")
PMOS = "sg13_lv_pmos"
NMOS = "sg13_lv_nmos"
HV_PMOS = "sg13_hv_pmos"
HV_NMOS = "sg13_hv_nmos"

# device class of each model, and the models stressed while their gate is low
CLASSES = {PMOS: "lv", NMOS: "lv", HV_PMOS: "hv", HV_NMOS: "hv"}
P_CHANNEL = (PMOS, HV_PMOS)

# gate source of each aged device type: its name prefix and the sign of its value against the shift. The internal
# gate of a PMOS sits the shift above the driven net and that of an NMOS below it, so that |Vth| rises on both.
GATE_SOURCES = {
    PMOS: ("Vnbti", 1.0),
    NMOS: ("Vpbti", -1.0),
    HV_PMOS: ("Vnbti", 1.0),
    HV_NMOS: ("Vpbti", -1.0),
}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: dict
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list
    devices: list

    @property
    def signals(self):
        return [port for port in self.ports if port not in SUPPLIES]

    def text(self):
        return "\n".join(self.lines) + "\n"


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def device_class(model):
    if model not in CLASSES:
        raise NetlistError(f"device {model}: neither an lv ({PMOS}, {NMOS}) nor an hv ({HV_PMOS}, {HV_NMOS}) device")
    return CLASSES[model]


def read(cell, path=None):
    text = Path(path or kit.spice_netlist()).read_text()
    lines = _logical_lines(text)
    start = next((i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)), None)
    if start is None:
        raise NetlistError(f"cell {cell} is not in {path or kit.spice_netlist()}")
    end = next((i for i in range(start, len(lines)) if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    body = lines[start:end + 1]
    ports = body[0].split()[2:]
    devices = []
    for number, line in enumerate(body[1:-1], 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if not words[0].upper().startswith("X") or len(words) < 6:
            raise NetlistError(f"{cell}: unexpected line {line!r}")
        parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        devices.append(Device(words[0], *words[1:5], words[5], parameters, number))
    unknown = {device.model for device in devices} - set(CLASSES)
    if unknown:
        raise NetlistError(f"{cell}: devices of model {sorted(unknown)} are neither lv ({PMOS}, {NMOS}) nor hv "
                           f"({HV_PMOS}, {HV_NMOS}) devices")
    return Subcircuit(cell, ports, body, devices)


def gate_source(device, shift):
    """(name, value in volts) of the source in series with the gate of an aged device."""
    prefix, sign = GATE_SOURCES[device.model]
    # adding 0.0 turns -0.0 into 0.0, so a zero shift of an NMOS is written as 0
    return f"{prefix}_{device.name}", sign * shift + 0.0


def aged(subcircuit, shifts, duties, comment_lines=()):
    """The subcircuit with a DC source in series with the gate of each device named in shifts (volts). Every PMOS,
    lv or hv, must be named; an NMOS is aged only where it is named."""
    lines = list(subcircuit.lines)
    extra = []
    for device in subcircuit.devices:
        if device.name not in shifts:
            continue
        source, value = gate_source(device, shifts[device.name])
        inner = f"{device.gate}_age_{device.name}"
        words = lines[device.line].split()
        words[2] = inner
        lines[device.line] = " ".join(words)
        extra.append(f"{source} {inner} {device.gate} DC {value:.9g}")
    missing = [device.name for device in subcircuit.devices
               if device.model in P_CHANNEL and device.name not in shifts]
    if missing:
        raise NetlistError(f"{subcircuit.name}: no shift for {missing}")
    notes = [f"* {line}" for line in comment_lines]
    notes += [f"* {device.name} duty {duties[device.name]:.6f} shift {shifts[device.name] * 1e3:.6f} mV"
              for device in subcircuit.devices if device.name in shifts]
    return "\n".join(notes + lines[:-1] + extra + lines[-1:]) + "\n"


def fresh(subcircuit):
    return subcircuit.text()
