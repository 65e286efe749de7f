"""ngspice session through the shared library."""
import ctypes
import ctypes.util
import math
import os

_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int),
                ("v_flags", ctypes.c_short), ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.c_void_p), ("v_length", ctypes.c_int)]


class SpiceError(RuntimeError):
    """ngspice reported an error, or a wanted value is missing."""


# Messages that void a run even when ngspice goes on.
_FATAL = ("error", "timestep too small", "singular matrix", "simulation interrupted",
          "no such vector", "could not find", "unknown", "failed", "ignored", "not a valid")
# The settings signoff gives its own runs: one thread, the kit's HSPICE dialect.
_SETUP = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa")


class Session:
    """A single ngspice instance; only one can exist in a process."""

    _lib = None

    def __init__(self, lib_path=None):
        if Session._lib is not None:
            raise SpiceError("one ngspice session per process")
        path = lib_path or os.environ.get("NGSPICE_LIB") or ctypes.util.find_library("ngspice")
        if not path:
            raise SpiceError("libngspice not found")
        lib = ctypes.CDLL(path)
        lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.log = []
        self._errors = []
        self.exited = False
        self._cb = (_SendChar(self._on_char), _SendStat(lambda *a: 0), _Exit(self._on_exit))
        if lib.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], None, None, None, None) != 0:
            raise SpiceError("ngSpice_Init failed")
        Session._lib = lib
        self.lib = lib
        for command in _SETUP:
            self.cmd(command)

    def _on_char(self, text, _id, _user):
        line = text.decode(errors="replace")
        self.log.append(line)
        low = line.lower()
        # a warning is fatal only where it says a line was dropped or misread
        if any(word in low for word in _FATAL):
            self._errors.append(line)
        return 0

    def _on_exit(self, status, _unload, _quit, _id, _user):
        self.exited = True
        self._errors.append(f"ngspice exited with status {status}")
        return 0

    def cmd(self, command):
        """Send one command; raise if ngspice complained while running it."""
        self._errors.clear()
        if self.exited:
            raise SpiceError("ngspice has exited")
        self.lib.ngSpice_Command(command.encode())
        if self._errors:
            raise SpiceError(f"{command!r}: " + " | ".join(self._errors[:5]))

    def load(self, deck_path):
        self.cmd(f"source {deck_path}")

    def _real(self, name):
        """The real data of a vector of the current plot; raise if absent or empty."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.v_length < 1 or not info.contents.v_realdata:
            raise SpiceError(f"no value for {name!r}")
        return info.contents.v_realdata, info.contents.v_length

    def vector(self, name):
        """Every value of a real vector of the current plot (a sweep or a
        waveform); raise if absent, empty or not finite anywhere."""
        data, n = self._real(name)
        values = [data[i] for i in range(n)]
        if not all(math.isfinite(x) for x in values):
            raise SpiceError(f"{name!r} has values that are not finite")
        return values

    def value(self, name):
        """Last value of a real vector of the current plot; raise if absent or not finite."""
        data, n = self._real(name)
        x = data[n - 1]
        if not math.isfinite(x):
            raise SpiceError(f"{name!r} is not finite: {x}")
        return x
