import ctypes
import ctypes.util
import os

import numpy
from pathlib import Path

os.environ.setdefault("OMP_NUM_THREADS", "1")


class SpiceError(RuntimeError):
    pass


class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One shared-library ngspice in this process, with one thread; every circuit is loaded, run and
    dropped in turn, and a run that prints an error or leaves a vector out fails."""

    def __init__(self, osdi=(), library="ngspice"):
        path = ctypes.util.find_library(library)
        if path is None:
            raise SpiceError(f"no shared lib{library} on this machine")
        self.lib = ctypes.CDLL(path)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lines = []
        self.exited = None
        # the callbacks must outlive the session, so they stay on it
        self._print = _PRINT(self._on_print)
        self._status = _STATUS(lambda text, ident, user: 0)
        self._exit = _EXIT(self._on_exit)
        self.lib.ngSpice_Init(self._print, self._status, self._exit, None, None, None, None)
        self.runs = 0
        self.command("set num_threads=1")
        for path in osdi:
            self.command(f"osdi {path}")

    def _on_print(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def errors(self, start):
        return [line for line in self.lines[start:]
                if line.startswith("stderr") and ("rror" in line or "failed" in line or "abort" in line)]

    def command(self, text):
        start = len(self.lines)
        if self.lib.ngSpice_Command(text.encode()) != 0 or self.errors(start) or self.exited is not None:
            raise SpiceError(f"ngspice: {text}: " + " | ".join(self.errors(start)[:3] or self.lines[start:][-3:]))

    def run(self, lines, vectors):
        """Load a deck, run its analysis and return the named vectors as arrays."""
        start = len(self.lines)
        deck = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        if self.lib.ngSpice_Circ(deck) != 0 or self.errors(start):
            raise SpiceError("ngspice refused the deck: " + " | ".join(self.errors(start)[:3]))
        try:
            self.command("run")
            plot = self.lib.ngSpice_CurPlot()
            found = {}
            for name in vectors:
                pointer = self.lib.ngGet_Vec_Info(plot + b"." + name.encode())
                if not pointer:
                    raise SpiceError(f"ngspice: no vector {name} after the run")
                vector = pointer.contents
                if vector.length < 1 or not vector.real:
                    raise SpiceError(f"ngspice: vector {name} is empty")
                found[name] = numpy.ctypeslib.as_array(vector.real, (vector.length,)).copy()
        finally:
            self.runs += 1
            self.lib.ngSpice_Command(b"destroy all")
            self.lib.ngSpice_Command(b"remcirc")
        return found


def _resolve(base, word):
    target = Path(word.strip("'\""))
    return target if target.is_absolute() else Path(base).parent / target


def _included(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() in (".include", ".inc"):
            lines += _included(_resolve(path, words[1]))
        else:
            lines.append(line)
    return lines


def library_section(path, section):
    """The lines of one .lib section with its includes in place.

    ngspice in shared mode grows slower with every deck that reads a .lib file
    again, so the section goes into each deck as lines instead.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"{path}: {error.strerror}") from None
    lines, inside = [], False
    for line in text.splitlines():
        words = [word.lower() for word in line.split()]
        if not inside:
            inside = words == [".lib", section.lower()]
            continue
        if words[:1] == [".endl"]:
            return lines
        if words[:1] in ([".include"], [".inc"]):
            lines += _included(_resolve(path, line.split()[1]))
        elif words[:1] == [".lib"] and len(words) == 3:
            lines += library_section(_resolve(path, line.split()[1]), line.split()[2])
        else:
            lines.append(line)
    raise SpiceError(f"{path}: no section {section}" if not inside else f"{path}: section {section} has no .endl")
