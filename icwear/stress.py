from dataclasses import dataclass

from .characterise.logic import vectors
from .netlist import PMOS, SUPPLIES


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
            if device.model == PMOS and device.gate not in SUPPLIES}


def vector_probability(vector, probabilities):
    value = 1.0
    for pin, level in vector.items():
        value *= probabilities[pin] if level else 1.0 - probabilities[pin]
    return value


def duties(subcircuit, levels, probabilities, vdd):
    """Probability that each PMOS gate is low, from its level at every input vector's operating point.

    levels: one {net: volts} per vector of logic.vectors(subcircuit.signals inputs), in that order."""
    inputs = list(probabilities)
    found = {}
    for device, net in gate_nets(subcircuit).items():
        found[device] = sum(vector_probability(vector, probabilities)
                            for vector, level in zip(vectors(inputs), levels) if level[net] < vdd / 2)
    for device in subcircuit.devices:
        if device.model == PMOS and device.gate == "VSS":
            found[device.name] = 1.0
        elif device.model == PMOS and device.gate == "VDD":
            found[device.name] = 0.0
    return found


def stress(subcircuit, levels, probabilities, vdd, profile):
    duty = duties(subcircuit, levels, probabilities, vdd)
    return Stress(duty, {device: profile.shift(alpha) for device, alpha in duty.items()})
