import math
from dataclasses import dataclass
from pathlib import Path

from .model import TABLES

EDGES = ("rise", "fall")


@dataclass
class Shares:
    """Delays in seconds of one arc at one point, {output edge: delay} fresh, with each mechanism alone and with
    both."""

    arc: str
    state: str
    slew: float
    load: float
    fresh: dict
    nbti: dict
    pbti: dict
    both: dict


def mechanism_shares(fresh, nbti, pbti, both):
    """Aged minus fresh delay of one output edge with NBTI alone, PBTI alone and both, the sum of the two alone,
    each one's share of that sum, and both over the sum; a share is nan where the sum is 0."""
    given = {"fresh": fresh, "nbti": nbti, "pbti": pbti, "both": both}
    for name, value in given.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} delay {value!r}: must be a finite number")
    alone = {"nbti": nbti - fresh, "pbti": pbti - fresh}
    total = alone["nbti"] + alone["pbti"]

    def share(value):
        return value / total if total else math.nan

    return {**alone, "both": both - fresh, "sum": total, "nbti_share": share(alone["nbti"]),
            "pbti_share": share(alone["pbti"]), "both_over_sum": share(both - fresh)}


def share_rows(shares):
    for edge in EDGES:
        found = mechanism_shares(*(getattr(shares, name)[edge] for name in ("fresh", "nbti", "pbti", "both")))
        yield edge, shares.fresh[edge], found


def share_row(edge, fresh, found):
    def ratio(value):
        return "-" if math.isnan(value) else f"{value:.3f}"

    return (f"| {edge} | {fresh * 1e12:.3f} | {found['nbti'] * 1e12:.3f} | {found['pbti'] * 1e12:.3f} "
            f"| {found['both'] * 1e12:.3f} | {found['sum'] * 1e12:.3f} | {ratio(found['nbti_share'])} "
            f"| {ratio(found['pbti_share'])} | {ratio(found['both_over_sum'])} |")


def share_lines(shares):
    lines = ["", "## Mechanisms", "",
             f"Aged minus fresh delay of {shares.arc} (state {shares.state}) at the middle of the kit's index, "
             f"{shares.slew * 1e9:.6g} ns and {shares.load * 1e12:.6g} pF, with NBTI alone, PBTI alone and both. "
             "Each mechanism alone is run on a netlist whose sources of the other mechanism are held at 0 V. A share "
             "is the mechanism's delay over the sum of the two alone.", "",
             "| output edge | fresh (ps) | NBTI alone (ps) | PBTI alone (ps) | both (ps) | sum of the two alone (ps) "
             "| NBTI share | PBTI share | both over the sum |",
             "|---|---|---|---|---|---|---|---|---|"]
    return lines + [share_row(*row) for row in share_rows(shares)]


def write(path, plans, profile, fresh, aged, cost, shares=None):
    points = sum(len(arc.slews) * len(arc.loads) for plan in plans for arc in plan.arcs) * 2
    lines = [f"# icwear run at {fresh.base}", "",
             f"Written by `icwear age` for the cells {', '.join(plan.name for plan in plans)}, "
             f"corners {fresh.name} and {aged.name}, in {cost['wall']:.0f} s of wall time.", "",
             "| wall (s) | CPU (s) | workers | CPU over wall times workers | transients | points simulated | "
             "points from the cache | grid points of the final indices | transients per grid point |",
             "|---|---|---|---|---|---|---|---|---|",
             f"| {cost['wall']:.1f} | {cost['cpu']:.1f} | {cost['jobs']} | {cost['cpu'] / (cost['wall'] * cost['jobs']):.2f} "
             f"| {cost['transients']} | {cost['simulated']} | {cost['cached']} | {points} "
             f"| {cost['transients'] / points:.1f} |", "",
             "CPU time counts this process and its workers, and includes the netlists, operating points and pin "
             "capacitance. Grid points count each arc's final index once per corner.", "",
             "| arc or cell | phase | CPU in the workers (s) | transients | points simulated |", "|---|---|---|---|---|"]
    for (name, phase), spent in sorted(cost["parts"].items(), key=lambda item: (-item[1]["cpu"], item[0])):
        lines.append(f"| {name} | {phase} | {spent['cpu']:.1f} | {spent['transients']} | {spent['simulated']} |")
    phases = ("the side-state probes and the rounds of full grids and centre checks of each arc, and the pin "
              "capacitance of each cell")
    if shares is not None:
        phases = ("the side-state probes and the rounds of full grids and centre checks of each arc, the pin "
                  "capacitance of each cell, and the runs of one arc with each mechanism alone")
    lines += ["", f"Phases: {phases}. "
              "The worker time of the netlists and operating points is left out of this table.", "",
             f"Profile {profile.path} (sha256 {profile.sha256[:16]}), lifetime {profile.lifetime_text} "
             f"({profile.lifetime_s:.4g} s), mission {profile.temperature:g} degC and {profile.voltage:g} V.", ""]
    lines += [f"Note: {warning}." for warning in profile.warnings]
    lines += ["", "## Stress", ""]
    if profile.pbti is not None:
        lines += ["The duty of a PMOS is the probability that its gate is low (NBTI), and that of an NMOS the "
                  "probability that its gate is high (PBTI).", ""]
    lines += ["| cell | device | duty | shift (mV) |", "|---|---|---|---|"]
    for plan in plans:
        for device, duty in plan.stress.duty.items():
            lines.append(f"| {plan.name} | {device} | {duty:.4f} | {plan.stress.shift[device] * 1e3:.3f} |")
    if shares is not None:
        lines += share_lines(shares)
    lines += ["", "## Arcs", "",
              "Worst error of bilinear interpolation at the cell centres, as a share of the allowance "
              "max(3%, 1.2 ps), after refinement (a figure of 1 or less passes).", "",
              "| arc | group | index | added (slew, load) | states with a full grid | states at the centres | corner "
              "| worst | table | at slew (ps), load (fF) | table, ngspice (ps) | missed |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for plan in plans:
        for arc in plan.arcs:
            for group in arc.groups:
                full = sum(key in arc.selected for key in group.keys)
                centred = len(arc.at_centres(group.keys))
                for corner in (fresh, aged):
                    worst = max(((group.worst[(corner.name, table)][0], table) for table in TABLES))
                    place = group.worst[(corner.name, worst[1])][1]
                    at = "-" if place is None else f"{place['slew'] * 1e12:.1f}, {place['load'] * 1e15:.2f}"
                    values = "-" if place is None else f"{place['table_s'] * 1e12:.2f}, {place['ngspice_s'] * 1e12:.2f}"
                    lines.append(f"| {arc.name} | {group.label} | {len(arc.slews)}x{len(arc.loads)} "
                                 f"| {arc.added['slew']}, {arc.added['load']} | {full} of {len(group.keys)} | {centred} "
                                 f"| {corner.name} | {worst[0]:.3f} | {worst[1]} | {at} | {values} "
                                 f"| {'yes' if arc.missed else 'no'} |")
    lines += ["", "## Pin capacitance", "",
              "The charge drawn from the ramp start to its 50% point, over half the swing, at the middle slew and load "
              "of the kit index, largest over the side states. The kit's value and range are those of the shipped "
              "Liberty of the base corner, which is fresh.", "",
              "| cell | pin | corner | edge | written (fF) | kit (fF) | written/kit | kit range (fF) | in range |",
              "|---|---|---|---|---|---|---|---|---|"]
    lines += [capacitance_row(*row) for row in capacitance_rows(plans, (fresh, aged))]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def capacitance_rows(plans, corners):
    """(cell, pin, corner, edge, written F, kit F or None, kit range F or None) for every input pin."""
    for plan in plans:
        for corner in corners:
            for pin, found in plan.capacitance[corner.name].items():
                kit = plan.kit_cell["pins"][pin]
                for edge in ("rise", "fall"):
                    value = kit.get(f"{edge}_capacitance")
                    span = kit.get(f"{edge}_capacitance_range")
                    yield (plan.name, pin, corner.name, edge, found[edge],
                           None if value is None else value * 1e-12,
                           None if span is None else (span[0] * 1e-12, span[1] * 1e-12))


def capacitance_row(cell, pin, corner, edge, written, kit, span):
    ratio = "-" if kit is None else f"{written / kit:.3f}"
    inside = "-" if span is None else ("yes" if span[0] <= written <= span[1] else "no")
    kit_text = "-" if kit is None else f"{kit * 1e15:.4f}"
    span_text = "-" if span is None else f"{span[0] * 1e15:.4f} to {span[1] * 1e15:.4f}"
    return f"| {cell} | {pin} | {corner} | {edge} | {written * 1e15:.4f} | {kit_text} | {ratio} | {span_text} | {inside} |"
