import json
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np
from InSpice.Spice.NgSpice.Shared import NgSpiceCommandError, NgSpiceShared

from icwear import kit


def find(plot, name):
    for candidate in (name, name.lower()):
        if candidate in plot:
            return plot[candidate]
    node = re.fullmatch(r"v\((\S+)\)", name, re.I)
    if node and node.group(1).lower() in plot:
        return plot[node.group(1).lower()]
    return None


# the lines of a transient that a stop condition ended, which InSpice takes for errors
STOPPED = re.compile(r"^(\d+ : condition met: stop\s+when .*|tran simulation interrupted|doAnalyses: pause requested)$")


def run(ngspice, command):
    try:
        ngspice.exec_command(command)
    except NgSpiceCommandError:
        said = [line.strip() for line in ngspice.stderr.splitlines() if line.strip()]
        if not command.startswith("tran") or not said or not all(STOPPED.match(line) for line in said):
            raise


def main(request_path, answer_path):
    request_path, answer_path = Path(request_path).resolve(), Path(answer_path).resolve()
    request = json.loads(request_path.read_text())

    # environment before libngspice starts
    folder = request_path.parent
    os.chdir(folder)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    os.environ.update(kit.environment())

    ngspice = NgSpiceShared.new_instance()
    ngspice.exec_command("set num_threads=1")

    # load_circuit only raises on errors printed to stdout, and ngspice prints deck errors to stderr
    ngspice.load_circuit(request["deck"])
    errors = [line for line in ngspice.stderr.splitlines() if line.strip().lower().startswith("error")]
    if errors:
        sys.exit("InSpice could not load the deck: " + " | ".join(errors[:4]))

    for command in request["commands"]:
        run(ngspice, command)

    # vectors
    plot = ngspice.plot(None, ngspice.last_plot)
    found = {name: find(plot, name) for name in request["vectors"]}
    missing = [name for name, vector in found.items() if vector is None]
    if missing:
        sys.exit(f"no vector {', '.join(missing)} in plot {ngspice.last_plot}")
    vectors = {name: np.asarray(vector.to_waveform(), dtype=float).tolist() for name, vector in found.items()}
    answer = {"version": ngspice.ngspice_version, "library": ngspice.library_path, "plot": ngspice.last_plot,
              "vectors": vectors}
    answer_path.write_text(json.dumps(answer))


if __name__ == "__main__":
    main(*sys.argv[1:])
