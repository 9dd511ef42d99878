from pathlib import Path

from .model import TABLES


def write(path, plans, profile, fresh, aged, cost):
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
    lines += ["", "Phases: the side-state probes and the rounds of full grids and centre checks of each arc, and the pin "
              "capacitance of each cell. "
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
    lines += ["", "## Arcs", "",
              "Worst error of bilinear interpolation at the cell centres, as a share of the allowance "
              "max(3%, 1.2 ps), after refinement (a figure of 1 or less passes).", "",
              "| arc | group | index | added (slew, load) | states with a full grid | states at the centres | corner "
              "| worst | table | missed |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for plan in plans:
        for arc in plan.arcs:
            for group in arc.groups:
                full = sum(key in arc.selected for key in group.keys)
                centred = len(arc.at_centres(group.keys))
                for corner in (fresh, aged):
                    worst = max(((group.worst[(corner.name, table)][0], table) for table in TABLES))
                    lines.append(f"| {arc.name} | {group.label} | {len(arc.slews)}x{len(arc.loads)} "
                                 f"| {arc.added['slew']}, {arc.added['load']} | {full} of {len(group.keys)} | {centred} "
                                 f"| {corner.name} | {worst[0]:.3f} | {worst[1]} | {'yes' if arc.missed else 'no'} |")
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
