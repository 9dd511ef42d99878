import os
import re
import subprocess
from pathlib import Path

from icwear import kit

VALUE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def run(folder, text):
    """Run a deck through the ngspice program in batch mode, apart from the project's libngspice runner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit.batch_spiceinit(folder)
    (folder / "check.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={**os.environ, **kit.environment()})
    output = done.stdout + done.stderr
    if done.returncode or re.search(r"^\s*error", output, re.I | re.M):
        raise RuntimeError(f"ngspice failed: {output[-2000:]}")
    return {name.lower(): float(value) for name, value in VALUE.findall(output)}
