"""One ngspice session in this process, through the shared library"""
import ctypes
import ctypes.util
import os
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    """ngspice reported an error, or a vector is missing."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)


def kit_osdi():
    """The compiled device models that the kit's own .spiceinit loads."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    return [folder / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]


class Session:
    """A live ngspice: load a deck once, then alter, run and read vectors."""

    _loaded = None

    def __init__(self, log=None):
        if Session._loaded is not None:
            raise SpiceError("only one ngspice session can live in a process")
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.library = ctypes.CDLL(name)
        self.log = log
        self.output = []
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(self._status), _EXIT(self._exit))
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                                  None, None, None, None)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        Session._loaded = self
        self.command("set num_threads=1")
        for path in kit_osdi():
            if not path.is_file():
                raise SpiceError(f"missing device model {path}")
            self.command(f"osdi '{path}'")

    def _print(self, text, _ident, _user):
        line = text.decode(errors="replace")
        if line.startswith("stdout "):
            line = line[7:]
        elif line.startswith("stderr "):
            line = line[7:]
        self.output.append(line)
        if self.log is not None:
            self.log.write(line + "\n")
        return 0

    def _status(self, _text, _ident, _user):
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.output.append(f"ngspice exited with status {status}")
        return 0

    def _errors(self, since):
        return [line for line in self.output[since:]
                if line.lstrip().lower().startswith("error") or "simulation interrupted" in line.lower()
                or "exited with status" in line]

    def command(self, text):
        since = len(self.output)
        self.library.ngSpice_Command(text.encode())
        errors = self._errors(since)
        if errors:
            raise SpiceError(f"{text}: {errors[0]}")
        return self.output[since:]

    def load(self, deck_text):
        """Load a deck given as text; .include lines are read by ngspice itself."""
        lines = [line for line in deck_text.splitlines() if line.strip()]
        if not lines or lines[-1].strip().lower() != ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        since = len(self.output)
        self.library.ngSpice_Circ(array)
        errors = self._errors(since)
        if errors:
            raise SpiceError(f"loading the deck: {errors[0]}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SpiceError(f"no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()
