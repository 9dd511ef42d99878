from pathlib import Path

from .model import TABLES


def write(path, plans, profile, fresh, aged, seconds):
    lines = [f"# icwear run at {fresh.base}", "",
             f"Written by `icwear age` for the cells {', '.join(plan.name for plan in plans)}, "
             f"corners {fresh.name} and {aged.name}, in {seconds:.0f} s of wall time.", "",
             f"Profile {profile.path} (sha256 {profile.sha256[:16]}), lifetime {profile.lifetime_text} "
             f"({profile.lifetime_s:.4g} s), mission {profile.temperature:g} degC and {profile.voltage:g} V.", ""]
    lines += [f"Note: {warning}." for warning in profile.warnings]
    lines += ["", "## Stress", "", "| cell | device | duty | shift (mV) |", "|---|---|---|---|"]
    for plan in plans:
        for device, duty in plan.stress.duty.items():
            lines.append(f"| {plan.name} | {device} | {duty:.4f} | {plan.stress.shift[device] * 1e3:.3f} |")
    lines += ["", "## Arcs", "",
              "Worst error of bilinear interpolation at the cell centres, as a share of the allowance "
              "max(3%, 1.2 ps), after refinement (a figure of 1 or less passes).", "",
              "| arc | index | added (slew, load) | corner | worst | table | missed |", "|---|---|---|---|---|---|---|"]
    for plan in plans:
        for arc in plan.arcs:
            for corner in (fresh, aged):
                worst = max(((arc.worst[(corner.name, table)][0], table) for table in TABLES))
                lines.append(f"| {arc.name} | {len(arc.slews)}x{len(arc.loads)} | {arc.added['slew']}, {arc.added['load']} "
                             f"| {corner.name} | {worst[0]:.3f} | {worst[1]} | {'yes' if arc.missed else 'no'} |")
    lines += ["", "## Pin capacitance (fF)", "", "| cell | pin | corner | rise | fall |", "|---|---|---|---|---|"]
    for plan in plans:
        for corner in (fresh, aged):
            for pin, found in plan.capacitance[corner.name].items():
                lines.append(f"| {plan.name} | {pin} | {corner.name} | {found['rise'] * 1e15:.4f} | {found['fall'] * 1e15:.4f} |")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
