from dataclasses import dataclass

from .characterise.logic import vectors
from .netlist import CLASSES, HV_NMOS, HV_PMOS, NMOS, P_CHANNEL, PMOS, SUPPLIES

# the device type that each mechanism ages
AGED = {"nbti": PMOS, "pbti": NMOS, "nbti_hv": HV_PMOS, "pbti_hv": HV_NMOS}

# the profile table without which a cell that holds devices of a class is refused; the lv law ([model]) is never
# missing from a valid profile
CLASS_LAWS = {"hv": "nbti_hv"}


class StressError(ValueError):
    pass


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
            if device.model in CLASSES and device.gate not in SUPPLIES}


def vector_probability(vector, probabilities):
    value = 1.0
    for pin, level in vector.items():
        value *= probabilities[pin] if level else 1.0 - probabilities[pin]
    return value


def stressed(model, volts, vdd):
    """Whether a gate at volts holds the device under stress: low for a PMOS (NBTI), high for an NMOS (PBTI)."""
    if model in P_CHANNEL:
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


def law_problems(subcircuit, profile):
    """One line for each device class of the cell for which the profile states no law."""
    problems = []
    for device_class, table in CLASS_LAWS.items():
        models = sorted({device.model for device in subcircuit.devices if CLASSES[device.model] == device_class})
        if models and getattr(profile, table) is None:
            problems.append(f"{subcircuit.name}: holds {device_class} devices ({', '.join(models)}), and profile "
                            f"{profile.path} has no [{table}] table")
    return problems


def stress(subcircuit, levels, probabilities, vdd, profile, alone=None):
    """Duty and shift of every device that the profile ages, each by the law of its own class.

    alone names one mechanism (nbti, pbti, nbti_hv or pbti_hv) whose shift is applied by itself: the devices of the
    others keep their duty and a shift of 0, so that the netlist holds the same sources and each mechanism's share
    of a delay is taken on one circuit."""
    problems = law_problems(subcircuit, profile)
    if problems:
        raise StressError("\n".join(problems))
    mechanisms = profile.mechanisms + profile.hv_mechanisms
    if alone is not None and alone not in mechanisms:
        raise StressError(f"{alone}: not a mechanism of profile {profile.path} ({', '.join(mechanisms)})")
    laws = {AGED[name]: getattr(profile, name) for name in mechanisms}
    applied = {AGED[name] for name in (mechanisms if alone is None else (alone,))}
    models = {device.name: device.model for device in subcircuit.devices}
    duty = duties(subcircuit, levels, probabilities, vdd, tuple(laws))
    shift = {}
    for device, alpha in duty.items():
        model = models[device]
        shift[device] = laws[model].shift(alpha) if model in applied else 0.0
    return Stress(duty, shift)
