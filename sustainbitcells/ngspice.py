"""ngspice shared-library session"""

import ctypes
import ctypes.util
import re
from pathlib import Path

import numpy as np

# Lines that void a run. ngspice returns 0 from every command, so its output
# is the only sign that an analysis failed or a command was refused.
FAILURE = re.compile(r"error|abort|fatal|singular|too small|no such|not found|failed|cannot|can't|unknown",
                     re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_session = None


class Session:
    """One ngspice instance in this process, driven command by command.

    The library holds one circuit at a time and keeps its mismatch draw from
    the moment the deck is read, so every analysis of a session sees the same
    sample.
    """

    def __init__(self, log_path):
        global _session
        if _session is not None:
            raise NgspiceError("ngspice is already running in this process")
        name = ctypes.util.find_library("ngspice") or "libngspice.so"
        try:
            self._lib = ctypes.CDLL(name)
        except OSError as error:
            raise NgspiceError(f"cannot load the ngspice shared library: {error}") from error
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.log_path = Path(log_path)
        self.lines = []
        self.exited = None

        # keep the callbacks alive as long as the library may call them
        self._callbacks = (_SEND_CHAR(self._output), _SEND_STAT(self._status), _EXIT(self._exit))
        if self._lib.ngSpice_Init(*self._callbacks, None, None, None, None) != 0:
            raise NgspiceError("ngSpice_Init failed")
        _session = self

    def _output(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def save_log(self):
        self.log_path.write_text("\n".join(self.lines) + "\n")

    def _refuse(self, message):
        self.save_log()
        raise NgspiceError(f"{message} (see {self.log_path})")

    def command(self, text):
        """Run one command and raise NgspiceError if ngspice reports a failure."""
        start = len(self.lines)
        self.lines.append(f"> {text}")
        self._lib.ngSpice_Command(text.encode())
        reported = [line for line in self.lines[start + 1:] if line.startswith("stderr") and FAILURE.search(line)]
        if self.exited is not None:
            reported.append(f"ngspice exited with status {self.exited}")
        if reported:
            self._refuse(f"'{text}': {reported[0].removeprefix('stderr ').strip()}")

    def vector(self, name):
        """Return a copy of a vector of the current plot."""
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            self._refuse(f"no vector {name} in the current plot")
        length = info.contents.v_length
        if length < 1 or not info.contents.v_realdata:
            self._refuse(f"vector {name} holds no real data")
        values = np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()
        if not np.isfinite(values).all():
            self._refuse(f"vector {name} holds NaN or infinite values")
        return values
