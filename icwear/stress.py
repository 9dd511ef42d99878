from dataclasses import dataclass

from .characterise.logic import vectors
from .netlist import NMOS, PMOS, SUPPLIES

# the device type that each mechanism ages
AGED = {"nbti": PMOS, "pbti": NMOS}


@dataclass
class Stress:
    duty: dict
    shift: dict


def node(subcircuit, net):
    """The top-level name of a subcircuit net, as ngspice lists it at the operating point."""
    if net in subcircuit.ports:
        return net.lower()
    return f"xdut.{net}".lower()


def gate_nets(subcircuit):
    return {device.name: node(subcircuit, device.gate) for device in subcircuit.devices
            if device.model in (PMOS, NMOS) and device.gate not in SUPPLIES}


def vector_probability(vector, probabilities):
    value = 1.0
    for pin, level in vector.items():
        value *= probabilities[pin] if level else 1.0 - probabilities[pin]
    return value


def stressed(model, volts, vdd):
    """Whether a gate at volts holds the device under stress: low for a PMOS (NBTI), high for an NMOS (PBTI)."""
    if model == PMOS:
        return volts < vdd / 2
    return volts > vdd / 2


def duties(subcircuit, levels, probabilities, vdd, models=(PMOS,)):
    """Probability that the gate of each device of models is at its stress level, from its level at every input
    vector's operating point.

    levels: one {net: volts} per vector of logic.vectors(subcircuit.signals inputs), in that order."""
    inputs = list(probabilities)
    found = {}
    for device in subcircuit.devices:
        if device.model in models and device.gate not in SUPPLIES:
            net = node(subcircuit, device.gate)
            found[device.name] = sum(vector_probability(vector, probabilities)
                                     for vector, level in zip(vectors(inputs), levels)
                                     if stressed(device.model, level[net], vdd))
    for device in subcircuit.devices:
        if device.model in models and device.gate in SUPPLIES:
            found[device.name] = 1.0 if stressed(device.model, vdd if device.gate == "VDD" else 0.0, vdd) else 0.0
    return found


def stress(subcircuit, levels, probabilities, vdd, profile, alone=None):
    """Duty and shift of every device that the profile ages.

    alone names one mechanism (nbti or pbti) whose shift is applied by itself: the devices of the other keep their
    duty and a shift of 0, so that the netlist holds the same sources and each mechanism's share of a delay is
    taken on one circuit."""
    if alone is not None and alone not in profile.mechanisms:
        raise ValueError(f"{alone}: not a mechanism of profile {profile.path} ({', '.join(profile.mechanisms)})")
    laws = {AGED[name]: getattr(profile, name) for name in profile.mechanisms}
    applied = {AGED[name] for name in (profile.mechanisms if alone is None else (alone,))}
    models = {device.name: device.model for device in subcircuit.devices}
    duty = duties(subcircuit, levels, probabilities, vdd, tuple(laws))
    shift = {}
    for device, alpha in duty.items():
        model = models[device]
        shift[device] = laws[model].shift(alpha) if model in applied else 0.0
    return Stress(duty, shift)
