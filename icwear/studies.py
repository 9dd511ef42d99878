import hashlib
import json
import os
import shutil
import subprocess
from pathlib import Path

from .characterise.flow import model_files
from .netlist import device_class
from .release import inputs_digest
from .spice.cache import digest
from .spice.ngspice import library_path


def library_file():
    """The file of the ngspice library that the engine loads."""
    name = library_path()
    if Path(name).is_file():
        return Path(name)
    listed = subprocess.run(["ldconfig", "-p"], capture_output=True, text=True, timeout=30).stdout
    for line in listed.splitlines():
        if line.strip().startswith(f"{name} ") and "=>" in line:
            return Path(line.split("=>")[1].strip())
    raise OSError(f"cannot find the file of {name}")


def key(name, options, profile_path):
    """The study's key: its command and options, the bytes of the profile, the package's sources, the kit's netlist
    and models, the models of the studied device's class, and the ngspice library."""
    engine = hashlib.sha256(library_file().read_bytes()).hexdigest()
    models = [digest(path.read_bytes()) for path in model_files(device_class(options["device"]))]
    return digest(name, json.dumps(options, sort_keys=True), inputs_digest(profile_path), engine, *models)


def folder(build, study_key):
    return Path(build) / "cache" / "studies" / study_key


def complete(kept):
    """The printed lines and the files of a complete entry, or None."""
    try:
        printed = json.loads((kept / "printed.json").read_text())
        files = sorted(path for path in (kept / "files").iterdir())
    except (OSError, ValueError):
        return None
    if not isinstance(printed, list) or not all(isinstance(line, str) for line in printed) or not files:
        return None
    return printed, files


def recall(build, study_key, out):
    """The printed lines of a study kept under study_key, with its files copied into out, or None. An entry without
    its lines or files, or one that cannot be copied, is taken as missing."""
    entry = complete(folder(build, study_key))
    if entry is None:
        return None
    printed, files = entry
    out = Path(out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        for path in files:
            if path.is_dir():
                shutil.copytree(path, out / path.name, dirs_exist_ok=True)
            else:
                shutil.copy2(path, out / path.name)
    except OSError:
        return None
    return printed


def keep(build, study_key, out, printed):
    """Keeps the files of out and the printed lines under study_key. A complete entry is never changed: where a run
    of the same study in another process kept one first, that one stays; a damaged one is moved aside and removed."""
    kept = folder(build, study_key)
    staging = kept.with_name(f"{kept.name}.{os.getpid()}.tmp")
    shutil.rmtree(staging, ignore_errors=True)
    shutil.copytree(out, staging / "files")
    (staging / "printed.json").write_text(json.dumps(list(printed)))
    if kept.exists() and complete(kept) is None:
        aside = kept.with_name(f"{kept.name}.{os.getpid()}.old")
        try:
            kept.rename(aside)
        except OSError:
            pass
        shutil.rmtree(aside, ignore_errors=True)
    try:
        staging.rename(kept)
    except OSError:
        if complete(kept) is None:
            raise
    finally:
        shutil.rmtree(staging, ignore_errors=True)


def run(build, name, options, profile_path, out, compute):
    """The printed lines of a study: those of compute(), which runs it into out, or, where an earlier run had the same
    key, those of that run with its files copied into out."""
    study_key = key(name, options, profile_path)
    printed = recall(build, study_key, out)
    if printed is not None:
        return [*printed[:-1], f"{printed[-1]}, from the study cache"]
    printed = compute()
    keep(build, study_key, out, printed)
    return printed
