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

    def _errors(self, since, paused=False):
        errors = []
        for line in self.output[since:]:
            lower = line.lstrip().lower()
            if paused and "simulation interrupted" in lower:
                continue
            if (lower.startswith("error") or "simulation interrupted" in lower or "exited with status" in line
                    or "timestep too small" in lower):
                errors.append(line)
        return errors

    def command(self, text, paused=False):
        since = len(self.output)
        self.library.ngSpice_Command(text.encode())
        errors = self._errors(since, paused)
        if errors:
            raise SpiceError(f"{text}: {errors[0]}")
        return self.output[since:]

    def _pause(self, text, seconds):
        self.command("delete all")
        self.command(f"stop when time = {seconds:.9e}")
        # a pause that ngspice steps over stops at the next point, so it fails at once
        self.command(f"stop when time > {seconds:.9e}")
        self.command(text, paused=True)
        reached = float(self.vector("time")[-1])
        if abs(reached - seconds) > 1e-15 + 1e-9 * seconds:
            raise SpiceError(f"{text}: the transient stopped at {reached:.6g} s, not at {seconds:.6g} s")

    def transient(self, step, stop, pause, max_step=None):
        """Start a transient that runs to stop, and pause it at the time pause (all in seconds)."""
        limit = "" if max_step is None else f" 0 {max_step:.6e}"
        self._pause(f"tran {step:.6e} {stop:.6e}{limit}", pause)

    def resume(self, pause):
        """Run the paused transient on to the time pause, where it pauses again."""
        self._pause("resume", pause)

    def now(self, name):
        """Last value of a vector of the paused transient."""
        return float(self.vector(name)[-1])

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

    def names(self):
        """Names of every vector of the current plot."""
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        plot = self.library.ngSpice_CurPlot()
        if not plot:
            raise SpiceError("no plot to list")
        listing = self.library.ngSpice_AllVecs(plot)
        result = []
        index = 0
        while listing and listing[index]:
            result.append(listing[index].decode())
            index += 1
        if not result:
            raise SpiceError("the current plot has no vectors")
        return result

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SpiceError(f"no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()
