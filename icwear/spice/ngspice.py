import ctypes
import ctypes.util
import os
import re

import numpy as np


class SimulationError(Exception):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

FATAL = re.compile(r"^(error|fatal)\b|\berror:|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|could not find|unknown subckt|no such command|singular matrix|"
                   r"is not a valid|too (few|many) parameters", re.I)


def library_path():
    for candidate in (os.environ.get("ICWEAR_LIBNGSPICE"), ctypes.util.find_library("ngspice")):
        if candidate:
            return candidate
    raise SimulationError("libngspice not found (set ICWEAR_LIBNGSPICE to its path)")


class Ngspice:
    """One libngspice per process; it must be created in the run folder, where .spiceinit lies."""

    _instance = None

    def __init__(self):
        if Ngspice._instance is not None:
            raise SimulationError("libngspice is loaded once per process")
        Ngspice._instance = self
        self.lines = []
        self.exited = False
        self.library = ctypes.CDLL(library_path())
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(lambda *_: 0), _EXIT(self._exit),
                           _SEND_DATA(lambda *_: 0), _INIT_DATA(lambda *_: 0), _BG_RUNNING(lambda *_: 0))
        self.library.ngSpice_Init(*self._callbacks, None)
        self.version = self._version()

    def _print(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def _version(self):
        self.lines.clear()
        self.library.ngSpice_Command(b"version -s")
        found = [line for line in self.lines if "ngspice" in line.lower()]
        return found[0].split(None, 1)[-1].strip() if found else "unknown"

    def command(self, text):
        start = len(self.lines)
        self.library.ngSpice_Command(text.encode())
        said = self.lines[start:]
        bad = [line for line in said if FATAL.search(line.removeprefix("stderr ").removeprefix("stdout ").strip())]
        if bad or self.exited:
            raise SimulationError(f"ngspice failed on '{text[:80]}': " + " | ".join(bad[:4] or ["ngspice exited"]))
        return said

    def load(self, deck):
        self.lines.clear()
        lines = [line for line in deck.splitlines()]
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        self.library.ngSpice_Circ(array)
        bad = [line for line in self.lines if FATAL.search(line.removeprefix("stderr ").removeprefix("stdout ").strip())
               and "warning" not in line.lower()]
        if bad:
            raise SimulationError("ngspice could not load the deck: " + " | ".join(bad[:4]))

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real:
            raise SimulationError(f"no vector {name} in plot {self.library.ngSpice_CurPlot().decode()}")
        length = info.contents.length
        return np.ctypeslib.as_array(info.contents.real, shape=(length,)).copy()
