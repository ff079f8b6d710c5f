"""A shared ngspice session in this process, for searches that need many runs of one sample."""

import ctypes
import ctypes.util
import math


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One ngspice instance. Errors printed by ngspice make the next check fail."""

    def __init__(self, log):
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        try:
            self._library = ctypes.CDLL(name)
        except OSError as error:
            raise SimulationError(f"cannot load the ngspice library: {error}") from error
        self._log = log
        self._errors = []
        self._exited = False
        self._callbacks = (
            _SEND_CHAR(self._on_text),
            _SEND_STAT(lambda text, ident, user: 0),
            _EXIT(self._on_exit),
            _SEND_DATA(lambda data, count, ident, user: 0),
            _SEND_INIT(lambda data, ident, user: 0),
            _RUNNING(lambda running, ident, user: 0),
        )
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._library.ngSpice_Init(*self._callbacks, None)

    def _on_text(self, text, ident, user):
        line = text.decode("latin-1")
        self._log.write(line + "\n")
        stream, _, message = line.partition(" ")
        lowered = message.lower()
        if stream == "stderr" and (lowered.startswith("error") or "fatal" in lowered
                                   or "timestep too small" in lowered):
            self._errors.append(message)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = True
        self._errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, line):
        self._log.write(f"> {line}\n")
        self._library.ngSpice_Command(line.encode())
        if self._errors or self._exited:
            errors = "; ".join(self._errors)
            self._errors = []
            raise SimulationError(f"'{line}' failed: {errors}")

    def value(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1 or not info.contents.real:
            raise SimulationError(f"ngspice has no vector {name}")
        number = info.contents.real[info.contents.length - 1]
        if not math.isfinite(number):
            raise SimulationError(f"{name} is not finite")
        return number
