import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
PROCESSES = {"typ": "tt", "slow": "ss", "fast": "ff"}


class KitError(Exception):
    pass


def root():
    base = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(base) / KIT
    if not path.is_dir():
        raise KitError(f"kit {KIT} not found under PDK_ROOT={base}")
    return path


def stdcell():
    return root() / "libs.ref" / "sg13g2_stdcell"


def spice_netlist():
    return stdcell() / "spice" / "sg13g2_stdcell.spice"


def io_netlist():
    return root() / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"


def liberty(corner):
    path = stdcell() / "lib" / f"sg13g2_stdcell_{corner}.lib"
    if not path.is_file():
        raise KitError(f"no shipped Liberty for corner {corner}: {path}")
    return path


def lef():
    return stdcell() / "lef" / "sg13g2_stdcell.lef"


def models():
    return root() / "libs.tech" / "ngspice" / "models"


def spiceinit():
    return root() / "libs.tech" / "ngspice" / ".spiceinit"


def batch_spiceinit(folder):
    """The kit's .spiceinit in folder for a batch ngspice, held to one thread. ngspice starts two OpenMP threads
    whatever OMP_NUM_THREADS says, and two threads on cores that other runs keep busy wait on each other for
    minutes (a disable deck of sg13g2_ebufn_2 ran over 7 minutes for 40 s alone)."""
    text = spiceinit().read_text()
    (Path(folder) / ".spiceinit").write_text(text + ("" if text.endswith("\n") else "\n") + "set num_threads=1\n")


def environment():
    return {"PDK_ROOT": str(root().parent), "PDK": KIT, "OMP_NUM_THREADS": "1"}


@dataclass(frozen=True)
class Corner:
    name: str
    base: str
    process: str
    vdd: float
    temp: float
    aged: bool

    def model_lines(self):
        return [f".lib {models()}/cornerMOSlv.lib mos_{self.process}"]


def corner(name):
    aged = name.startswith("eol_")
    base = name[4:] if aged else name
    match = re.fullmatch(r"(typ|slow|fast)_(\d+)p(\d+)V_(m?)(\d+)C", base)
    if not match:
        raise KitError(f"corner {name!r} is not of the form typ_1p20V_25C, with an optional eol_ prefix")
    kind, whole, fraction, minus, degrees = match.groups()
    liberty(base)
    vdd = float(f"{whole}.{fraction}")
    temp = -float(degrees) if minus else float(degrees)
    return Corner(name, base, PROCESSES[kind], vdd, temp, aged)
