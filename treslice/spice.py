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


# the shared library holds one circuit for the whole process, whichever session loaded it
_LOADED = {"deck": False, "tag": None}
_SHARED = {}


class Session:
    """One shared-library ngspice in this process, with one thread; every circuit is loaded, run and
    dropped in turn, and a run that prints an error or leaves a vector out fails."""

    def __init__(self, osdi=(), library="ngspice"):
        # ngspice takes one set of callbacks for the whole process, so every session shares the first one's
        shared = _SHARED.get(library)
        if shared is None:
            path = ctypes.util.find_library(library)
            if path is None:
                raise SpiceError(f"no shared lib{library} on this machine")
            shared = _SHARED[library] = {"lib": ctypes.CDLL(path), "lines": [], "exited": [], "osdi": set()}
            lib = shared["lib"]
            lib.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
            lib.ngSpice_CurPlot.restype = ctypes.c_char_p

            def printed(text, ident, user):
                shared["lines"].append(text.decode(errors="replace"))
                return 0

            def exited(status, unload, quit, ident, user):
                shared["exited"].append(status)
                return 0

            # the callbacks must outlive every session, so they stay in the shared entry
            shared["callbacks"] = (_PRINT(printed), _STATUS(lambda text, ident, user: 0), _EXIT(exited))
            lib.ngSpice_Init(*shared["callbacks"], None, None, None, None)
        self.lib = shared["lib"]
        self.lines = shared["lines"]
        self.shared = shared
        self.runs = 0
        self.command("set num_threads=1")
        for path in osdi:
            if str(path) not in shared["osdi"]:
                self.command(f"osdi {path}")
                shared["osdi"].add(str(path))

    @property
    def exited(self):
        return self.shared["exited"][-1] if self.shared["exited"] else None

    def errors(self, start):
        return [line for line in self.lines[start:]
                if line.startswith("stderr") and ("rror" in line or "failed" in line or "abort" in line)]

    def command(self, text):
        start = len(self.lines)
        if self.lib.ngSpice_Command(text.encode()) != 0 or self.errors(start) or self.exited is not None:
            raise SpiceError(f"ngspice: {text}: " + " | ".join(self.errors(start)[:3] or self.lines[start:][-3:]))

    def run(self, lines, vectors):
        """Load a deck, run its analysis and return the named vectors as arrays."""
        self.load(lines)
        try:
            return self.analyse("run", vectors)
        finally:
            self.drop()

    def load(self, lines, tag=None):
        """Load a deck that stays until the next load, so that its analyses can be run by command; the tag
        tells its user whether the loaded deck is still its own."""
        self.drop()
        start = len(self.lines)
        deck = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        if self.lib.ngSpice_Circ(deck) != 0 or self.errors(start):
            self.lib.ngSpice_Command(b"remcirc")
            raise SpiceError("ngspice refused the deck: " + " | ".join(self.errors(start)[:3]))
        _LOADED.update(deck=True, tag=tag)

    @property
    def tag(self):
        return _LOADED["tag"]

    def drop(self):
        if _LOADED["deck"]:
            self.lib.ngSpice_Command(b"remcirc")
            _LOADED.update(deck=False, tag=None)

    def analyse(self, command, vectors):
        """Run one analysis of the loaded deck and return the named vectors of its plot, which is then dropped."""
        if not _LOADED["deck"]:
            raise SpiceError(f"ngspice: {command} with no deck loaded")
        try:
            self.command(command)
            plot = self.lib.ngSpice_CurPlot()
            found = {}
            for name in vectors:
                pointer = self.lib.ngGet_Vec_Info(plot + b"." + name.encode())
                if not pointer:
                    raise SpiceError(f"ngspice: no vector {name} after {command}")
                vector = pointer.contents
                if vector.length < 1 or not vector.real:
                    raise SpiceError(f"ngspice: vector {name} is empty")
                found[name] = numpy.ctypeslib.as_array(vector.real, (vector.length,)).copy()
        finally:
            self.runs += 1
            self.lib.ngSpice_Command(b"destroy all")
        return found

    def value(self, expression):
        """The value that ngspice prints for one expression, such as an instance parameter."""
        start = len(self.lines)
        self.command(f"print {expression}")
        for line in reversed(self.lines[start:]):
            words = line.split("=")
            if len(words) == 2 and words[0].split()[-1:] == [expression.lower()]:
                try:
                    return float(words[1])
                except ValueError:
                    break
        raise SpiceError(f"ngspice: print {expression} gave no value: " + " | ".join(self.lines[start:][-3:]))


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
