import sys

import click

from . import profile as profile_module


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
    plans = age_module.run([cell.strip() for cell in cells.split(",") if cell.strip()], loaded, corner, out, build, jobs)
    missed = [arc.name for plan in plans for arc in plan.arcs if arc.missed]
    for name in missed:
        click.echo(f"missed after refinement, left out of the library: {name}")
    click.echo(f"wrote {out}")


@main.command()
@click.argument("out")
@click.argument("paths", nargs=-1, required=True)
def merge(out, paths):
    from .liberty.merge import main as merge_main
    sys.exit(merge_main([out, *paths]))


if __name__ == "__main__":
    main()
