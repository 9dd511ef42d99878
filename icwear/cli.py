import sys

import click

from . import profile as profile_module, studies


@click.group()
def main():
    pass


@main.group()
def profile():
    pass


@profile.command("check")
@click.argument("path")
def profile_check(path):
    sys.exit(profile_module.check_command(path))


@main.command()
@click.option("--cells", required=True, help="comma-separated cell names")
@click.option("--profile", "profile_path", required=True)
@click.option("--corner", default="typ_1p20V_25C", show_default=True)
@click.option("--out", default="build/eol", show_default=True)
@click.option("--build", default="build", show_default=True)
@click.option("--jobs", type=int, default=None)
def age(cells, profile_path, corner, out, build, jobs):
    from . import age as age_module
    try:
        loaded = profile_module.load(profile_path)
    except profile_module.ProfileError as error:
        for line in error.errors:
            click.echo(line, err=True)
        sys.exit(2)
    from .characterise.measure import MeasurementError
    from .liberty import LibertyError
    from .spice.ngspice import SimulationError

    def progress(line):
        click.echo(f"icwear age: {line}", err=True)

    names = [cell.strip() for cell in cells.split(",") if cell.strip()]
    try:
        plans = age_module.run(names, loaded, corner, out, build, jobs, progress)
    except age_module.AgeError as error:
        for line in error.problems:
            click.echo(line, err=True)
        sys.exit(2)
    except (SimulationError, MeasurementError, LibertyError, OSError) as error:
        click.echo(f"icwear age failed, the outputs of the previous run are kept: {error}", err=True)
        sys.exit(1)
    missed = [arc.name for plan in plans for arc in plan.arcs if arc.missed]
    for name in missed:
        click.echo(f"missed after refinement, left out of the library: {name}")
    click.echo(f"wrote {out}")


def law_problems(loaded, device):
    """The profile's missing law for a device that the aged netlist writer ages, as a problem line."""
    from . import vth as vth_module
    if loaded is None or device not in vth_module.MECHANISMS:
        return []
    try:
        vth_module.mechanism(loaded, device)
    except vth_module.VthError as error:
        return error.problems
    return []


@main.command()
@click.option("--device", required=True,
              help="sg13_lv_pmos or sg13_hv_pmos (NBTI), sg13_lv_nmos or sg13_hv_nmos (PBTI)")
@click.option("--sizes", required=True, help="comma-separated W/L, such as 620n/180n,2480n/360n")
@click.option("--profile", "profile_path", required=True)
@click.option("--samples", type=int, default=50, show_default=True)
@click.option("--seed", type=int, default=7, show_default=True)
@click.option("--out", default="build/vth", show_default=True)
@click.option("--build", default="build", show_default=True)
def vth(device, sizes, profile_path, samples, seed, out, build):
    from . import vth as vth_module
    from .fit import FitError
    from .spice.ngspice import SimulationError

    problems = []
    loaded = None
    try:
        loaded = profile_module.load(profile_path)
    except profile_module.ProfileError as error:
        problems += error.errors
    try:
        vth_module.check(device, sizes, samples, seed)
    except vth_module.VthError as error:
        problems += error.problems
    problems += law_problems(loaded, device)
    if problems:
        for line in problems:
            click.echo(line, err=True)
        sys.exit(2)

    def compute():
        try:
            study = vth_module.run(device, sizes, loaded, samples, seed, out, build)
        except (SimulationError, FitError, vth_module.VthError, OSError) as error:
            click.echo(f"icwear vth failed: {error}", err=True)
            sys.exit(1)
        ratio, worst_size = study.shift_error_ratio
        n_error, n_shift = study.n_fit_error
        return [f"shift_error_ratio = {ratio:.6g}",
                *(f"{reading}_shift_error_ratio = {study.errors[reading][0]:.6g}" for reading in vth_module.READINGS),
                f"n_fit_error = {n_error:.6g}",
                f"judged reading {study.judged}, worst shift error at {worst_size}, worst n error in the "
                f"{n_shift * 1e3:g} mV set; {study.points} operating points in {study.seconds:.1f} s"]

    options = {"device": device, "sizes": sizes, "samples": samples, "seed": seed}
    echo_study(studies.run(build, "vth", options, profile_path, out, compute), out)


def echo_study(printed, out):
    for line in printed[:-1]:
        click.echo(line)
    click.echo(f"{printed[-1]}; wrote {out}")


@main.command()
@click.option("--device", required=True,
              help="sg13_lv_pmos or sg13_hv_pmos (NBTI), sg13_lv_nmos or sg13_hv_nmos (PBTI)")
@click.option("--sizes", required=True, help="comma-separated W/L, such as 620n/180n,2480n/360n")
@click.option("--profile", "profile_path", required=True)
@click.option("--samples", type=int, default=100, show_default=True)
@click.option("--seed", type=int, default=7, show_default=True)
@click.option("--out", default="build/mc", show_default=True)
@click.option("--build", default="build", show_default=True)
def mc(device, sizes, profile_path, samples, seed, out, build):
    from . import mc as mc_module
    from .spice.ngspice import SimulationError

    problems = []
    loaded = None
    try:
        loaded = profile_module.load(profile_path)
    except profile_module.ProfileError as error:
        problems += error.errors
    try:
        mc_module.check(device, sizes, samples, seed)
    except mc_module.McError as error:
        problems += error.problems
    problems += law_problems(loaded, device)
    if problems:
        for line in problems:
            click.echo(line, err=True)
        sys.exit(2)

    def compute():
        try:
            study = mc_module.run(device, sizes, loaded, samples, seed, out, build)
        except (SimulationError, mc_module.McError, OSError) as error:
            click.echo(f"icwear mc failed: {error}", err=True)
            sys.exit(1)
        repeat, _, _ = study.repeat
        return [f"shift_slope = {study.shift_fit[0]:.6g}", f"fresh_slope = {study.fresh_fit[0]:.6g}",
                f"{len(study.sizes)} sizes, {len(study.samples)} samples, {study.readings} readings in "
                f"{study.seconds:.1f} s; fresh Vth repeated within {repeat * 1e6:.3g} uV"]

    options = {"device": device, "sizes": sizes, "samples": samples, "seed": seed}
    echo_study(studies.run(build, "mc", options, profile_path, out, compute), out)


@main.command(context_settings={"ignore_unknown_options": True})
@click.argument("arguments", nargs=-1, type=click.UNPROCESSED)
def histograms(arguments):
    """--library LIB --corner BASE --out DIR [--states FILE]: fresh tables against the kit's."""
    from .histograms import main as histograms_main
    sys.exit(histograms_main(list(arguments)))


@main.command(context_settings={"ignore_unknown_options": True})
@click.argument("arguments", nargs=-1, type=click.UNPROCESSED)
def merge(arguments):
    """OUT [--manifest FILE] [LIB...]: merge per-cell libraries that share one header."""
    from .liberty.merge import main as merge_main
    sys.exit(merge_main(list(arguments)))


if __name__ == "__main__":
    main()
