import multiprocessing
import os
import shutil
from concurrent.futures import Future, ProcessPoolExecutor
from pathlib import Path

from .. import kit
from .cache import Cache, digest
from .ngspice import Ngspice, SimulationError

_engine = None

# the measurement code, so that a change to it is never served old values
CODE = [Path(__file__).parent.parent / "characterise" / name for name in ("tasks.py", "measure.py")]


class Deck:
    def __init__(self, name, text, files=()):
        if not text.startswith("*"):
            raise ValueError(f"deck {name} needs a title line")
        self.name, self.text, self.files = name, text, [str(path) for path in files]

    def key(self, version):
        parts = [self.text, version, *(_file_digest(path) for path in [kit.spiceinit(), *CODE])]
        for path in self.files:
            parts += [path, _file_digest(path)]
        return digest(*parts)


_digests = {}


def _file_digest(path):
    state = os.stat(path)
    stamp = (str(path), state.st_mtime_ns, state.st_size)
    if stamp not in _digests:
        _digests[stamp] = digest(Path(path).read_bytes())
    return _digests[stamp]


class Engine:
    def __init__(self, folder, cache):
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit.spiceinit(), folder / ".spiceinit")
        os.environ.update(kit.environment())
        os.chdir(folder)
        self.folder = folder
        self.cache = Cache(cache)
        self.ngspice = Ngspice()
        # ngspice starts two OpenMP threads unless told, whatever OMP_NUM_THREADS says
        self.ngspice.command("set num_threads=1")
        self.loaded = None
        self.deck = None
        self.stopped = False

    def use(self, deck):
        key = deck.key(self.ngspice.version)
        if key != self.loaded:
            if self.loaded is not None:
                self.ngspice.command("remcirc")
            self.loaded, self.deck = None, deck
            try:
                self.ngspice.load(deck.text)
            except SimulationError as error:
                raise SimulationError(f"deck {deck.name}: {error}") from None
            self.loaded = key
        return key

    def _commands(self, commands):
        lines = self._send(commands)
        if _stale_pause(lines):
            # A stop condition met at the last time point of a run leaves its pause pending, and the next analysis
            # ends at once at 0 s, so the commands are sent once more.
            self.ngspice.command("delete all")
            lines = self._send(commands)
        return _said_stop(lines)

    def _send(self, commands):
        return [line for command in commands for line in self.ngspice.command(command)]

    def point_key(self, deck, point):
        """The cache key of a point, without loading its deck, so that a rerun served from the cache loads none."""
        return digest(deck.key(self.ngspice.version), point)

    def run(self, commands, vectors, then=None):
        """The vectors after commands; then(vectors, stopped) may return commands that take a run on from where a
        stop condition paused it. stopped tells afterwards whether a stop condition ended the run."""
        try:
            self.stopped = self._commands(commands)
            found = {name: self.ngspice.vector(name) for name in vectors}
            more = then(found, self.stopped) if then else None
            if more:
                self.stopped = self._commands(more)
                found = {name: self.ngspice.vector(name) for name in vectors}
            return found
        except SimulationError as error:
            raise SimulationError(f"deck {self.deck.name}: {error}") from None
        finally:
            self.ngspice.command("delete all")
            self.ngspice.command("destroy all")


def _said_stop(lines):
    return any("condition met: stop" in line for line in lines)


def _stale_pause(lines):
    return any("pause requested" in line for line in lines) and not _said_stop(lines)


def _start(runs, cache):
    global _engine
    name = multiprocessing.current_process().name.replace("-", "_")
    _engine = Engine(Path(runs) / f"{name}_{os.getpid()}", cache)


def engine():
    if _engine is None:
        raise SimulationError("no ngspice engine in this process")
    return _engine


def local(build, cache):
    """An engine in this process, for tests and single runs."""
    global _engine
    if _engine is None:
        here = os.getcwd()
        _start(Path(build) / "run", cache)
        os.chdir(here)
    return _engine


def pool(build, workers, label="pool"):
    """Workers with run folders under build/run/label, which is emptied first, so that two pools of one build
    with different labels can run side by side on one cache."""
    build = Path(build).resolve()
    runs = build / "run" / label
    shutil.rmtree(runs, ignore_errors=True)
    context = multiprocessing.get_context("spawn")
    return ProcessPoolExecutor(max_workers=workers, mp_context=context, initializer=_start,
                               initargs=(str(runs), str(build / "cache")))


class InProcess:
    """An executor that runs each task at once in this process, on the local engine."""

    def submit(self, function, *arguments):
        future = Future()
        try:
            future.set_result(function(*arguments))
        except Exception as error:
            future.set_exception(error)
        return future
